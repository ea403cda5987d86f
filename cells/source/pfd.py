# Phase-frequency detector device list

import schematic
from schematic import cmim, rppd, standard

DELAY_LENGTH = 15e-6
DELAY_CAP_SIDE = 2.5e-6

PORTS = [("vddd", "iopin"), ("vss", "iopin"), ("ref", "ipin"), ("fb", "ipin"),
         ("up", "opin"), ("dn", "opin"), ("perr", "opin")]


def flop(name, clock, data, reset, q, q_n, reason):
    return standard("dfrbp_1", name, {"CLK": clock, "D": data, "RESET_B": reset, "Q": q, "Q_N": q_n}, reason)


def devices():
    return [
        standard("buf_1", "x1", {"A": "ref", "X": "refb"}, "same buffer on both inputs"),
        standard("buf_1", "x2", {"A": "fb", "X": "fbb"}, "matches x1"),
        flop("x3", "refb", "vddd", "rstb", "qu", "qun", "UP flop"),
        flop("x4", "fbb", "vddd", "rstb", "qd", "qdn", "DN flop"),
        standard("nand2_1", "x5", {"A": "qu", "B": "qd", "Y": "rstb"}, "the gate delay alone holds the reset long enough"),
        standard("buf_2", "x6", {"A": "qu", "X": "up"}, "keeps the pump load off the reset loop"),
        standard("buf_2", "x7", {"A": "qd", "X": "dn"}, "matches x6"),

        # error flag
        standard("xor2_1", "x8", {"A": "qu", "B": "qd", "X": "diff"}, "UP/DN difference"),
        standard("inv_4", "x9", {"A": "diff", "Y": "diffn"}, "strong driver, so R and C set the delay"),
        rppd("R1", "diffn", "diffrc", "0.5e-6", "%g" % DELAY_LENGTH,
             "RC sets most of the 300 ps threshold, so it tracks corners less than gates do"),
        cmim("C1", "diffrc", "vss", "%g" % DELAY_CAP_SIDE, "%g" % DELAY_CAP_SIDE, "RC line cap"),
        standard("inv_1", "x10", {"A": "diffrc", "Y": "diffd"}, "restores the delayed edge"),
        flop("x11", "diffd", "diff", "clrb", "seen", "seenn", "set when the difference outlasts the line"),
        standard("and2_1", "x12", {"A": "qu", "B": "qd", "X": "both"}, "end of every comparison"),
        standard("dlygate4sd1_1", "x13", {"A": "both", "X": "both1"}, "waits for x11 to settle"),
        standard("dlygate4sd1_1", "x14", {"A": "both1", "X": "sample"}, "waits for x11 to settle"),
        flop("x15", "sample", "seen", "vddd", "perr", "perrn", "holds perr for one cycle"),
        standard("dlygate4sd1_1", "x16", {"A": "sample", "X": "clr"}, "clears x11 after x15 has sampled it"),
        standard("inv_1", "x17", {"A": "clr", "Y": "clrb"}, "active-low clear"),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
