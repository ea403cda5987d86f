# Clock buffer device list

import schematic
from schematic import cmim, mos, npn, rppd, wire_load

SIZES = dict(r1=560, r2=320, rt1=620, rt2=310, ref_r=20000, ref_ef=680, r_loc=8000, r_bleed=120000,
             r_nb=21200, rin=10000, rb=25000, cc=10, nx1=1, nx2=2, nxe=2)

PORTS = [(name, "iopin") for name in "vdda vss inp inn outp outn ib".split()]


def resistor(name, plus, minus, ohms, reason, width=1.0):
    # Subtract 70 ohm um of head resistance before dividing by 260 ohm/sq.
    length = (ohms - 70 / width) / 260 * width
    return rppd(name, plus, minus, f"{width}e-6", f"{length:.4g}e-6", reason)


def capacitor(name, plus, minus, side, reason):
    return cmim(name, plus, minus, f"{side}e-6", f"{side}e-6", reason)


def wire(name, net, femtofarads):
    return wire_load(name, net, f"{femtofarads}f", "estimated wire load")


def devices():
    s = SIZES
    return [
        # bias mirror
        npn("QB0", "ib", "ib", "eb0", 1, "reference diode at 20 uA"),
        resistor("RB0", "eb0", "vss", s["ref_r"], "0.4 V degeneration"),
        npn("QB2", "pd", "ib", "eb2", 1, "copies the reference to the local mirror"),
        resistor("RB2", "eb2", "vss", s["ref_r"], "same degeneration as the reference"),
        mos("sg13_hv_pmos", "MP0", "pd", "pd", "vdda", "vdda", "4u", "2u", "diode at 20 uA", ng=2),
        mos("sg13_hv_pmos", "MP1", "x", "pd", "vdda", "vdda", "10u", "2u", "50 uA local reference", ng=5),
        npn("QB3", "xc", "nt", "eb3", 1, "local reference diode at 50 uA"),
        resistor("RX", "x", "xc", 10000, "takes 0.5 V so the diode Vce stays under 1.6 V"),
        resistor("RB3", "eb3", "vss", s["r_loc"], "0.4 V degeneration sets the tail ratios"),
        npn("QH", "vdda", "x", "nt", 1, "supplies the tail base currents so beta does not set the ratios"),
        resistor("RH", "nt", "vss", s["r_bleed"], "keeps the helper biased near 10 uA"),
        npn("QB1", "nbc", "nt", "eb1", 1, "20 uA sink for the input bias"),
        resistor("RB1C", "nb", "nbc", 45000, "takes 0.9 V so the sink Vce stays under 1.6 V"),
        resistor("RB1", "eb1", "vss", s["r_nb"], "20 uA"),
        resistor("RB", "vdda", "nb", s["rb"], "input bias 0.5 V below VDDA keeps the first pair out of saturation"),

        # input coupling
        capacitor("CCP", "inp", "bp", s["cc"], "150 fF in series keeps the tank load near 15 fF"),
        capacitor("CCN", "inn", "bn", s["cc"], "150 fF in series keeps the tank load near 15 fF"),
        resistor("RIP", "nb", "bp", s["rin"], "high-pass corner near 90 MHz"),
        resistor("RIN", "nb", "bn", s["rin"], "high-pass corner near 90 MHz"),

        # first stage
        npn("Q1P", "c1n", "bp", "e1", s["nx1"], "one emitter for a small input capacitance"),
        npn("Q1N", "c1p", "bn", "e1", s["nx1"], "one emitter for a small input capacitance"),
        resistor("R1P", "t1", "c1p", s["r1"], "0.34 V swing at 0.6 mA", width=4),
        resistor("R1N", "t1", "c1n", s["r1"], "0.34 V swing at 0.6 mA", width=4),
        resistor("R1C", "vdda", "t1", 250, "0.15 V common drop keeps the second pair out of saturation", width=4),
        npn("QT1", "e1", "nt", "et1", 4, "0.6 mA tail"),
        resistor("RT1", "et1", "vss", s["rt1"], "tail degeneration, 0.6 mA", width=2),
        wire("CW1P", "c1p", 3),
        wire("CW1N", "c1n", 3),

        # second stage
        npn("Q2P", "c2n", "c1p", "e2", s["nx2"], "two emitters for 1.2 mA peaks"),
        npn("Q2N", "c2p", "c1n", "e2", s["nx2"], "two emitters for 1.2 mA peaks"),
        resistor("R2P", "vdda", "c2p", s["r2"], "0.38 V swing at 1.2 mA", width=4),
        resistor("R2N", "vdda", "c2n", s["r2"], "0.38 V swing at 1.2 mA", width=4),
        npn("QT2", "e2", "nt", "et2", 8, "1.2 mA tail"),
        resistor("RT2", "et2", "vss", s["rt2"], "tail degeneration, 1.2 mA", width=2),
        wire("CW2P", "c2p", 3),
        wire("CW2N", "c2n", 3),

        # output followers
        npn("QEP", "vdda", "c2p", "outp", s["nxe"], "follower shifts the output into the CML range"),
        npn("QEN", "vdda", "c2n", "outn", s["nxe"], "follower shifts the output into the CML range"),
        npn("QTP", "outp", "nt", "etp", 4, "0.55 mA slews the 40 fF load"),
        resistor("RTP", "etp", "vss", s["ref_ef"], "follower degeneration, 0.55 mA", width=2),
        npn("QTN", "outn", "nt", "etn", 4, "0.55 mA slews the 40 fF load"),
        resistor("RTN", "etn", "vss", s["ref_ef"], "follower degeneration, 0.55 mA", width=2),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
