# Loop filter device list

import schematic
from schematic import cmim, rppd

PORTS = [("vctrl", "iopin"), ("vss", "iopin")]


def devices():
    return [
        rppd("R1", "vctrl", "mid", "2e-6", "94.2e-6", "12.2 kOhm zero resistor, 2 um wide for matching"),
        cmim("C1", "mid", "vss", "100e-6", "100e-6", "15.0 pF integrating capacitor"),
        cmim("C2", "vctrl", "vss", "14.8e-6", "14.8e-6", "0.33 pF drawn, 0.48 pF with the 0.15 pF already on vctrl"),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
