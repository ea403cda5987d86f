# Bias generator device list

import schematic
from schematic import cmim, mos, npn, rppd

SIZES = dict(unit_width=4, unit_length=2, r1=20.7, r2=102, rc=38.5, ptat_share=0.6, vbe_share=1.0, vbe_width=4)

PORTS = [(name, "iopin") for name in
         "vdda vss en ib_cp ib_dac ib_neg ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win".split()]


def pmos(name, drain, gate, width, reason, source="vdda", length=None):
    return mos("sg13_hv_pmos", name, drain, gate, source, "vdda", f"{width:.3g}u",
               f"{length or SIZES['unit_length']}u", reason, ng=max(1, round(width / 2)))


def nmos(name, drain, gate, source, width, length, reason):
    return mos("sg13_hv_nmos", name, drain, gate, source, "vss", f"{width}u", f"{length}u", reason)


def resistor(name, plus, minus, width, length, reason):
    return rppd(name, plus, minus, f"{width}e-6", f"{length:.4g}e-6", reason)


def capacitor(name, plus, minus, side, reason):
    return cmim(name, plus, minus, f"{side}e-6", f"{side}e-6", reason)


def devices():
    unit = SIZES["unit_width"]
    ptat_share = SIZES["ptat_share"] * unit
    vbe_share = SIZES["vbe_share"] * SIZES["vbe_width"]
    return [
        # core
        npn("Q1", "vb", "vb", "vss", 1, "unit emitter of the 1:8 pair"),
        npn("Q2", "q2c", "vb", "ne", 8, "8 emitters give dVbe = VT ln 8"),
        resistor("R1", "ne", "vss", 1, SIZES["r1"], "dVbe / 10 uA"),
        resistor("RC", "pg", "q2c", 0.5, SIZES["rc"], "drops Q2 Vce below 1.6 V at 2.625 V"),
        pmos("MP1", "pg", "pg", unit, "PTAT unit 10 uA, long L for output resistance"),
        pmos("MP2", "vb", "pg", unit, "PTAT unit into Q1"),
        capacitor("CPG", "pg", "vdda", 26, "1 pF filters mirror-gate noise"),

        # Vbe over R
        pmos("MP3", "vs2", "pg", unit, "PTAT unit into the diode stack"),
        npn("Q5", "vs2", "vs2", "vs1", 1, "upper diode of the 2 Vbe stack"),
        npn("Q6", "vs1", "vs1", "vss", 1, "lower diode of the 2 Vbe stack"),
        npn("Q7", "pv", "vs2", "nv", 1, "follower puts one Vbe on R2"),
        resistor("R2", "nv", "vss", 0.5, SIZES["r2"], "Vbe / R2 is the CTAT part of the ZTAT current"),
        pmos("MV1", "pv", "pv", SIZES["vbe_width"], "diode of the Vbe/R mirror"),
        capacitor("CPV", "pv", "vdda", 26, "1 pF filters mirror-gate noise"),

        # start-up and enable
        pmos("MS1", "sdet", "pg", 2, "quarter-unit senses that the core runs"),
        nmos("MS2", "sdet", "en", "vss", 0.3, 50, "weak pull-down, far below the sense current"),
        pmos("MS3", "sx", "sdet", 0.5, "injects into Q1 while the core is off", length=2),
        nmos("MS4", "sx", "en", "vb", 0.5, 0.5, "blocks the start-up current while disabled"),
        pmos("ME1", "pg", "en", 0.5, "pulls the PTAT gates to VDDA while disabled", length=0.5),
        pmos("ME2", "pv", "en", 0.5, "pulls the Vbe/R gates to VDDA while disabled", length=0.5),

        # outputs
        pmos("MO1", "ib_neg", "pg", 2 * unit, "20 uA PTAT"),
        pmos("MO2", "ib_div1", "pg", 4 * unit, "40 uA PTAT"),
        pmos("MO3", "ib_div2", "pg", 3 * unit, "30 uA PTAT"),
        pmos("MO4", "ib_div3", "pg", 2 * unit, "20 uA PTAT"),
        pmos("MO5", "ib_c2c", "pg", 2 * unit, "20 uA PTAT"),
        pmos("MO6", "ib_buf", "pg", 2 * unit, "20 uA PTAT"),
        pmos("MO7", "ib_win", "pg", unit, "10 uA PTAT"),
        pmos("MZ1", "ib_cp", "pg", ptat_share, "PTAT share of the 20 uA ZTAT"),
        pmos("MZ2", "ib_cp", "pv", vbe_share, "Vbe/R share of the 20 uA ZTAT"),
        pmos("MZ3", "ib_dac", "pg", ptat_share, "PTAT share of the 20 uA ZTAT"),
        pmos("MZ4", "ib_dac", "pv", vbe_share, "Vbe/R share of the 20 uA ZTAT"),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
