# Level shifter device list

import schematic
from schematic import mos, standard

PORTS = [("vdda", "iopin"), ("vddd", "iopin"), ("vss", "iopin"), ("in", "ipin"), ("out", "opin"), ("outb", "opin")]


def devices():
    return [
        standard("inv_1", "x1", {"A": "in", "Y": "inb"}, "complement for the second pull-down"),
        mos("sg13_hv_nmos", "M1", "outb", "in", "vss", "vss", "2u", "0.45u", "wide: 1.14 V gate must overpower M3"),
        mos("sg13_hv_nmos", "M2", "out", "inb", "vss", "vss", "2u", "0.45u", "matches M1"),
        mos("sg13_hv_pmos", "M3", "outb", "out", "vdda", "vdda", "0.3u", "1u", "weak latch pmos, long to lose to M1"),
        mos("sg13_hv_pmos", "M4", "out", "outb", "vdda", "vdda", "0.3u", "1u", "matches M3"),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
