# Control-voltage window comparator device list

import schematic
from schematic import mos, rppd, standard

SIZES = dict(rout=39.7e3, rhys=540, rmid=19.4e3, ladder_width=1.0)

PORTS = [(name, "iopin") for name in "vdda vddd vss vctrl en ib win_hi win_lo".split()]


def resistor(name, plus, minus, ohms, reason, width=SIZES["ladder_width"]):
    # Subtract 70 ohm um of head resistance before dividing by 260 ohm/sq.
    length = (ohms - 70 / width) / 260 * width
    return rppd(name, plus, minus, f"{width}e-6", f"{length:.4g}e-6", reason)


def nmos(name, drain, gate, source, width, length, reason, bulk="vss"):
    return mos("sg13_hv_nmos", name, drain, gate, source, bulk, f"{width}u", f"{length}u", reason)


def pmos(name, drain, gate, source, width, length, reason, bulk="vdda"):
    return mos("sg13_hv_pmos", name, drain, gate, source, bulk, f"{width}u", f"{length}u", reason)


def inverter(prefix, source, output, supply, reason, n_width=0.6, p_width=1.2, length=1.0):
    return [nmos(prefix + "N", output, source, "vss", n_width, length, reason),
            pmos(prefix + "P", output, source, supply, p_width, length, reason, bulk=supply)]


def devices():
    s = SIZES
    return [
        # ratiometric ladder
        resistor("RL1", "vdda", "hb", s["rout"], "0.397 of VDDA, 25 uA ladder"),
        resistor("RL2", "hb", "ha", s["rhys"], "hysteresis step 0.006 of VDDA"),
        resistor("RL3", "ha", "lb", s["rmid"], "0.194 of VDDA between the windows"),
        resistor("RL4", "lb", "la", s["rhys"], "hysteresis step 0.006 of VDDA"),
        resistor("RL5", "la", "vss", s["rout"], "0.397 of VDDA"),

        # bias
        nmos("MB0", "ib", "ib", "vss", 2, 2, "diode for the 10 uA input"),
        nmos("MB1", "th", "ib", "vss", 2, 2, "10 uA tail of the upper comparator"),
        nmos("MB2", "pb", "ib", "vss", 2, 2, "10 uA into the pmos tail diode"),
        pmos("MB3", "pb", "pb", "vdda", 8, 1, "pmos tail diode"),
        pmos("MB4", "tl", "pb", "vdda", 8, 1, "10 uA tail of the lower comparator"),

        # enable
        *inverter("MEI", "en", "enb", "vdda", "enable inverter", n_width=0.5, p_width=1, length=0.5),
        nmos("ME1", "ib", "enb", "vss", 0.5, 0.5, "parks the bias diode while disabled"),
        pmos("ME2", "pb", "en", "vdda", 0.5, 0.5, "turns the pmos tail off while disabled"),
        pmos("ME3", "oh", "en", "vdda", 0.5, 0.5, "holds win_hi low while disabled"),
        nmos("ME4", "ol", "enb", "vss", 0.5, 0.5, "holds win_lo low while disabled"),

        # upper comparator, nmos pair near 0.6 VDDA
        nmos("MH1", "oh", "vctrl", "th", 1, 0.5, "0.5 um2 of gate on the loop filter"),
        nmos("MH2", "dh", "refh", "th", 1, 0.5, "matches MH1"),
        pmos("MH3", "dh", "dh", "vdda", 2, 2, "long mirror load for gain"),
        pmos("MH4", "oh", "dh", "vdda", 2, 2, "long mirror load for gain"),
        *inverter("MH5", "oh", "ohb", "vdda", "long channel limits crowbar current on slow edges"),
        *inverter("MH6", "ohb", "oh2", "vdda", "drives the hysteresis switches"),
        nmos("MH7", "refh", "oh2", "hb", 0.5, 0.5, "upper tap while win_hi is low"),
        pmos("MH8", "refh", "ohb", "hb", 0.5, 0.5, "upper tap while win_hi is low"),
        nmos("MH9", "refh", "ohb", "ha", 0.5, 0.5, "lower tap while win_hi is high"),
        pmos("MH10", "refh", "oh2", "ha", 0.5, 0.5, "lower tap while win_hi is high"),
        *inverter("MH11", "oh2", "yh", "vddd", "thick oxide takes the 2.5 V gate, VDDD output",
                  n_width=1, p_width=2, length=0.5),
        standard("buf_1", "XH12", {"A": "yh", "X": "win_hi"}, "kit buffer drives the logic"),

        # lower comparator, pmos pair near 0.4 VDDA
        pmos("ML1", "ol", "vctrl", "tl", 4, 0.5, "W/L 8 keeps the tail in saturation at 2.375 V, 2 um2 of gate"),
        pmos("ML2", "dl", "refl", "tl", 4, 0.5, "matches ML1"),
        nmos("ML3", "dl", "dl", "vss", 2, 2, "long mirror load for gain"),
        nmos("ML4", "ol", "dl", "vss", 2, 2, "long mirror load for gain"),
        *inverter("ML5", "ol", "olb", "vdda", "long channel limits crowbar current on slow edges"),
        *inverter("ML6", "olb", "ol2", "vdda", "drives the hysteresis switches"),
        nmos("ML7", "refl", "olb", "la", 0.5, 0.5, "lower tap while win_lo is low"),
        pmos("ML8", "refl", "ol2", "la", 0.5, 0.5, "lower tap while win_lo is low"),
        nmos("ML9", "refl", "ol2", "lb", 0.5, 0.5, "upper tap while win_lo is high"),
        pmos("ML10", "refl", "olb", "lb", 0.5, 0.5, "upper tap while win_lo is high"),
        *inverter("ML11", "olb", "yl", "vddd", "thick oxide takes the 2.5 V gate, VDDD output",
                  n_width=1, p_width=2, length=0.5),
        standard("buf_1", "XL12", {"A": "yl", "X": "win_lo"}, "kit buffer drives the logic"),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
