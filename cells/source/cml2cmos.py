# CML to CMOS converter device list

import schematic
from schematic import cmim, npn, rppd, standard, wire_load

PORTS = [("vdda", "iopin"), ("vddd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"),
         ("out", "opin"), ("ib", "iopin")]


def resistor(name, plus, minus, ohms, width, reason):
    # Subtract 70 ohm um of head resistance before dividing by 260 ohm/sq.
    length = (ohms - 70e-6 / width) * width / 260.0
    length = round(length * 1e8) / 1e8
    return rppd(name, plus, minus, "%.2fe-6" % (width * 1e6), "%.2fe-6" % (length * 1e6), reason)


def capacitor(name, plus, minus, side, reason):
    return cmim(name, plus, minus, "%.1fe-6" % side, "%.1fe-6" % side, reason)


def gate(cell, name, source, output, reason):
    pin = "Y" if cell.startswith("inv") else "X"
    return standard(cell, name, {"A": source, pin: output}, reason)


def devices():
    return [
        # bias
        npn("QREF", "ib", "ib", "eref", 1, "reference diode, 1 unit"),
        resistor("RREF", "eref", "vss", 7500, 1e-6, "0.15 V degeneration at 20 uA"),
        resistor("RA", "vdda", "rep", 15000, 0.5e-6, "replica drop 0.3 V"),
        npn("QREP", "rep", "rep", "cbias", 1, "replica of a pair Vbe"),
        npn("QBIAS", "cbias", "ib", "ebias", 1, "replica sink, 1 unit"),
        resistor("RBIAS", "ebias", "vss", 7500, 1e-6, "same as RREF"),

        # input pair
        capacitor("CCP", "inp", "bp", 8.2, "AC coupling 100 fF, any input common mode"),
        capacitor("CCN", "inn", "bn", 8.2, "AC coupling 100 fF"),
        resistor("RBP", "cbias", "bp", 20000, 0.5e-6, "base bias, corner 80 MHz"),
        resistor("RBN", "cbias", "bn", 20000, 0.5e-6, "base bias"),
        npn("QT", "tail", "ib", "et", 10, "tail 12.5 units, 0.25 mA"),
        resistor("RT", "et", "vss", 600, 1e-6, "RREF/12.5"),
        npn("QP", "an", "bp", "tail", 1, "input pair"),
        npn("QN", "ap", "bn", "tail", 1, "input pair"),
        resistor("RC", "vdda", "top", 2200, 1e-6, "common drop of 0.55 V keeps the off-side Vce under 1.6 V"),
        resistor("RLP", "top", "ap", 2000, 1e-6, "0.5 V swing drives the inverters hard"),
        resistor("RLN", "top", "an", 2000, 1e-6, "load"),

        # AC coupling into the VDDD inverters
        capacitor("CXP", "ap", "xp", 14.0, "300 fF, corner far below 400 MHz"),
        capacitor("CXN", "an", "xn", 14.0, "300 fF"),
        gate("inv_1", "XIP", "xp", "yp", "self-biased at its own threshold"),
        gate("inv_1", "XIN", "xn", "yn", "self-biased"),
        resistor("RFP", "yp", "xp", 100000, 0.5e-6, "100 k feedback sets the threshold bias"),
        resistor("RFN", "yn", "xn", 100000, 0.5e-6, "feedback"),
        gate("inv_1", "XZP", "yp", "zp", "gain stage"),
        gate("inv_1", "XZN", "yn", "zn", "gain stage"),
        gate("inv_1", "XKP", "zp", "zn", "cross-coupled pair pulls the two edges together"),
        gate("inv_1", "XKN", "zn", "zp", "cross-coupled"),
        gate("inv_2", "XO1", "zn", "ob", "buffer"),
        gate("inv_4", "XO2", "ob", "out", "drives both counter clocks"),
        wire_load("CWO", "out", "3f", "wire load estimate"),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
