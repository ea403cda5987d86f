# CML divide-by-2 device list

import schematic
from schematic import cmim, npn, rppd, wire_load

LOAD = 870

PORTS = [("vdda", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"),
         ("outp", "opin"), ("outn", "opin"), ("ib", "iopin")]


def resistor(name, plus, minus, ohms, width, reason):
    # Subtract 70 ohm um of head resistance before dividing by 260 ohm/sq.
    length = (ohms - 70e-6 / width) * width / 260.0
    length = round(length * 1e8) / 1e8
    return rppd(name, plus, minus, "%.2fe-6" % (width * 1e6), "%.2fe-6" % (length * 1e6), reason)


def capacitor(name, plus, minus, side, reason):
    return cmim(name, plus, minus, "%.1fe-6" % side, "%.1fe-6" % side, reason)


def wire(name, net, femtofarads):
    return wire_load(name, net, "%gf" % femtofarads, "wire load estimate")


def devices():
    return [
        # bias
        npn("QREF", "ib", "ib", "eref", 1, "reference diode, 1 unit"),
        resistor("RREF", "eref", "vss", 3750, 1e-6, "0.15 V degeneration at 40 uA"),
        resistor("RA", "vdda", "rep", 7500, 0.5e-6, "replica drop 0.3 V, sets clock bias below the data emitters"),
        npn("QREP", "rep", "rep", "cbias", 1, "replica of a data-pair Vbe"),
        npn("QBIAS", "cbias", "ib", "ebias", 1, "replica sink, 1 unit"),
        resistor("RBIAS", "ebias", "vss", 3750, 1e-6, "same as RREF"),

        # clock input
        capacitor("CCP", "inp", "ckp", 8.2, "AC coupling 100 fF, frees the input common mode"),
        capacitor("CCN", "inn", "ckn", 8.2, "AC coupling 100 fF"),
        resistor("RBP", "cbias", "ckp", 20000, 0.5e-6, "20 k, light load on the tank, corner 80 MHz"),
        resistor("RBN", "cbias", "ckn", 20000, 0.5e-6, "20 k"),
        wire("CWP", "inp", 2),
        wire("CWN", "inn", 2),

        # master latch
        npn("QTM", "tm", "ib", "etm", 10, "tail 12.5 units"),
        resistor("RTM", "etm", "vss", 300, 2e-6, "RREF/12.5"),
        npn("QCM1", "dm", "ckp", "tm", 1, "clock pair, smallest device for low tank load"),
        npn("QCM2", "hm", "ckn", "tm", 1, "clock pair"),
        npn("QDM1", "mp", "sp", "dm", 1, "data pair, inverting from slave"),
        npn("QDM2", "mn", "sn", "dm", 1, "data pair"),
        npn("QHM1", "mn", "mp", "hm", 1, "hold pair"),
        npn("QHM2", "mp", "mn", "hm", 1, "hold pair"),
        resistor("RLMP", "vdda", "mp", LOAD, 2e-6, "load, 0.45 V swing at 0.5 mA"),
        resistor("RLMN", "vdda", "mn", LOAD, 2e-6, "load"),

        # slave latch
        npn("QTS", "ts", "ib", "ets", 10, "tail 12.5 units"),
        resistor("RTS", "ets", "vss", 300, 2e-6, "RREF/12.5"),
        npn("QCS1", "ds", "ckn", "ts", 1, "clock pair"),
        npn("QCS2", "hs", "ckp", "ts", 1, "clock pair"),
        npn("QDS1", "sn", "mp", "ds", 1, "data pair, follows master"),
        npn("QDS2", "sp", "mn", "ds", 1, "data pair"),
        npn("QHS1", "sn", "sp", "hs", 1, "hold pair"),
        npn("QHS2", "sp", "sn", "hs", 1, "hold pair"),
        resistor("RLSP", "vdda", "sp", LOAD, 2e-6, "load"),
        resistor("RLSN", "vdda", "sn", LOAD, 2e-6, "load"),

        # output followers
        npn("QFP", "vdda", "sp", "outp", 1, "follower, shifts one Vbe into the CML common mode"),
        npn("QFN", "vdda", "sn", "outn", 1, "follower"),
        resistor("RFP", "outp", "fp", 2000, 1e-6, "keeps the sink Vce under 1.6 V at the fast corner"),
        resistor("RFN", "outn", "fn", 2000, 1e-6, "same as RFP"),
        npn("QSP", "fp", "ib", "esp", 6, "follower sink about 6.5 units"),
        npn("QSN", "fn", "ib", "esn", 6, "follower sink"),
        resistor("RSP", "esp", "vss", 480, 2e-6, "trimmed for 40 units in the cell"),
        resistor("RSN", "esn", "vss", 480, 2e-6, "same as RSP"),
        wire("CWOP", "outp", 5),
        wire("CWON", "outn", 5),
    ]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
