# CMOS divide-by-4 device list

import schematic
from schematic import standard, wire_load

PORTS = [("vddd", "iopin"), ("vss", "iopin"), ("clk", "ipin"), ("rst_n", "ipin"),
         ("fb", "opin"), ("state0", "opin"), ("state1", "opin")]


def devices():
    return [
        standard("dfrbp_1", "XF0", {"CLK": "clk", "D": "q1b", "RESET_B": "rst_n", "Q": "q0", "Q_N": "q0b"},
                 "Johnson stage 0"),
        standard("dfrbp_1", "XF1", {"CLK": "clk", "D": "q0", "RESET_B": "rst_n", "Q": "q1", "Q_N": "q1b"},
                 "Johnson stage 1"),
        standard("buf_2", "XBF", {"A": "q1", "X": "fb"}, "drives the PFD input buffer"),
        standard("buf_1", "XB0", {"A": "q0", "X": "state0"}, "to the logic"),
        standard("buf_1", "XB1", {"A": "q1", "X": "state1"}, "to the logic"),
        wire_load("CWF", "fb", "5f", "wire load estimate"),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
