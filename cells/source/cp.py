# Charge pump device list

import schematic
from schematic import cmim, mos, rppd, standard, wire_load

PORTS = [("vdda", "iopin"), ("vddd", "iopin"), ("vss", "iopin"), ("up", "ipin"), ("dn", "ipin"),
         ("vctrl", "iopin"), ("icp0", "ipin"), ("icp1", "ipin"), ("icp2", "ipin"), ("icp3", "ipin"),
         ("pre0", "ipin"), ("pre1", "ipin"), ("en", "ipin"), ("ib", "iopin")]

# DAC legs: tag, units, switch gate
WEIGHTS = [("base", 10, "vdda"), ("b0", 1, "icp0"), ("b1", 2, "icp1"), ("b2", 4, "icp2"), ("b3", 8, "icp3")]

# preset ladder, vss to vdda
TAPS = ["vss", "l1", "l2", "l3", "p4", "p5", "p6", "l7", "l8", "l9", "vdda"]


def nmos(name, drain, gate, source, width, length, reason, m=1, ng=1):
    return mos("sg13_hv_nmos", name, drain, gate, source, "vss", width, length, reason, ng=ng, m=m)


def pmos(name, drain, gate, source, width, length, reason, m=1, ng=1):
    return mos("sg13_hv_pmos", name, drain, gate, source, "vdda", width, length, reason, ng=ng, m=m)


def devices():
    found = []
    add = found.append

    # nmos reference, wide-swing cascode
    add(rppd("RN", "ib", "vbn", "1e-6", "47e-6", "12 kOhm x 20 uA lifts the cascode gate 0.24 V above vbn"))
    add(nmos("MN1", "sn", "vbn", "vss", "4u", "1u", "20 uA at the unit density of 15 uA per 3 um"))
    add(nmos("MN2", "vbn", "ib", "sn", "4u", "0.5u", "cascode, short for headroom"))

    # enable
    add(pmos("MEN1", "enb", "en", "vdda", "1u", "0.45u", "inverter for en"))
    add(nmos("MEN2", "enb", "en", "vss", "0.5u", "0.45u", "inverter for en"))
    add(nmos("MEN3", "vbn", "enb", "vss", "2u", "0.45u", "off: pulls the mirror gate down, ib flows here"))
    add(pmos("MEN4", "vbp", "en", "vdda", "2u", "0.45u", "off: pulls the pmos mirror gate up"))

    # two identical current DACs, one for DN, one feeding the pmos reference
    for dac, output in (("D", "ndn"), ("R", "vcp")):
        for tag, units, gate in WEIGHTS:
            source = f"{dac.lower()}{tag}s"
            cascode = f"{dac.lower()}{tag}c"
            switch = ("code switch, under 50 mV at 15 uA per unit" if gate != "vdda"
                      else "always on, matches the code switches")
            add(nmos(f"M{dac}{tag}1", source, "vbn", "vss", "3u", "1u", f"{units} x 15 uA unit", m=units))
            add(nmos(f"M{dac}{tag}2", cascode, "ib", source, "3u", "0.5u", "cascode, same density as MN2", m=units))
            add(nmos(f"M{dac}{tag}3", output, gate, cascode, "2u", "0.45u", switch, m=units))

    # pmos reference, wide-swing cascode, carries the DAC current
    add(pmos("MP1", "sp", "vbp", "vdda", "100u", "1u", "UP source copy, 1:1 with MU1", ng=10))
    add(pmos("MP2", "vbp", "vcp", "sp", "60u", "0.5u", "cascode copy of MU2", ng=6))
    add(rppd("RP", "vbp", "vcp", "2e-6", "11e-6", "1.5 kOhm: 0.22 to 0.56 V over the code range, inside Vth"))

    # UP source
    add(pmos("MU1", "su", "vbp", "vdda", "100u", "1u", "375 uA at about 0.4 V overdrive", ng=10))
    add(pmos("MU2", "nup", "vcp", "su", "60u", "0.5u", "cascode keeps Vds of MU1 equal to MP1", ng=6))

    # steering switches
    add(pmos("MS1", "vctrl", "upon", "nup", "20u", "0.45u", "UP to vctrl", ng=2))
    add(pmos("MS2", "vdum", "upoff", "nup", "20u", "0.45u", "UP to the dummy node", ng=2))
    add(nmos("MS3", "vctrl", "dnon", "ndn", "10u", "0.45u", "DN from vctrl", ng=1))
    add(nmos("MS4", "vdum", "dnoff", "ndn", "10u", "0.45u", "DN from the dummy node", ng=1))

    # level shifters, one latch layout for up and dn
    # The latch output falls fast through its nmos and rises slowly through its weak pmos. Each switch is
    # therefore turned on by a falling latch edge and off by a rising one, for UP (pmos switches, even
    # inversions) and DN (nmos switches, odd inversions) alike, so both pulses stretch by the same time.
    for signal, on, off, stages in (("up", "upon", "upoff", 2), ("dn", "dnon", "dnoff", 3)):
        add(standard("inv_2", f"x{signal}1", {"A": signal, "Y": signal + "a"}, "same input load on up and dn"))
        add(standard("inv_2", f"x{signal}2", {"A": signal + "a", "Y": signal + "b"},
                     "true copy for the second pull-down"))
        add(nmos(f"ML{signal}1", signal + "x1", signal + "b", "vss", "4u", "0.45u", "pull-down strong at 1.14 V"))
        add(nmos(f"ML{signal}2", signal + "x2", signal + "a", "vss", "4u", "0.45u", "pull-down strong at 1.14 V"))
        add(pmos(f"ML{signal}3", signal + "x1", signal + "x2", "vdda", "0.6u", "0.45u", "weak latch pmos"))
        add(pmos(f"ML{signal}4", signal + "x2", signal + "x1", "vdda", "0.6u", "0.45u", "weak latch pmos"))
        for side, target in (("1", on), ("2", off)):
            first = f"{signal}y{side}"
            add(pmos(f"MK{signal}{side}1", first, signal + "x" + side, "vdda", "1u", "0.45u", "small first stage, light latch load"))
            add(nmos(f"MK{signal}{side}2", first, signal + "x" + side, "vss", "0.5u", "0.45u", "small first stage, light latch load"))
            driven = first
            if stages == 3:
                driven = f"{signal}z{side}"
                add(pmos(f"MK{signal}{side}3", driven, first, "vdda", "2u", "0.45u", "third inversion for the nmos switches"))
                add(nmos(f"MK{signal}{side}4", driven, first, "vss", "1u", "0.45u", "third inversion for the nmos switches"))
            driver = ("5", "6") if side == "1" else ("7", "8")
            add(pmos(f"ML{signal}{driver[0]}", target, driven, "vdda", "4u", "0.45u", "drives the switch gate"))
            add(nmos(f"ML{signal}{driver[1]}", target, driven, "vss", "2u", "0.45u", "drives the switch gate"))

    # dummy-node buffer
    add(nmos("MA1", "ao", "vctrl", "at", "20u", "1u", "wide, so it works with vctrl down to 0.8 V", ng=2))
    add(nmos("MA2", "vdum", "vdum", "at", "20u", "1u", "matches MA1", ng=2))
    add(pmos("MA3", "ao", "ao", "vdda", "4u", "1u", "mirror load"))
    add(pmos("MA4", "vdum", "ao", "vdda", "4u", "1u", "mirror load"))
    add(nmos("MA5", "at", "vbn", "vss", "3u", "1u", "30 uA tail", m=2))
    add(cmim("CD", "vdum", "vss", "26e-6", "26e-6", "1 pF holds vdum through a pulse"))

    # preset ladder and switches
    for index in range(10):
        add(rppd(f"RL{index}", TAPS[index + 1], TAPS[index], "1e-6", "38e-6", "ten equal 10 kOhm units, 25 uA"))
    add(pmos("MQ1", "pre0b", "pre0", "vdda", "1u", "0.45u", "complement of pre0"))
    add(nmos("MQ2", "pre0b", "pre0", "vss", "0.5u", "0.45u", "complement of pre0"))
    add(pmos("MQ3", "pre1b", "pre1", "vdda", "1u", "0.45u", "complement of pre1"))
    add(nmos("MQ4", "pre1b", "pre1", "vss", "0.5u", "0.45u", "complement of pre1"))
    for tap, (n_first, n_second, p_first, p_second) in (("p4", ("pre0", "pre1b", "pre0b", "pre1")),
                                                        ("p5", ("pre1", "pre0b", "pre1b", "pre0")),
                                                        ("p6", ("pre1", "pre0", "pre1b", "pre0b"))):
        add(nmos(f"MT{tap}a", tap + "n", n_first, tap, "2u", "0.45u", "series pair decodes pre"))
        add(nmos(f"MT{tap}b", "vctrl", n_second, tap + "n", "2u", "0.45u", "series pair decodes pre"))
        add(pmos(f"MT{tap}c", tap + "p", p_first, tap, "4u", "0.45u", "pmos half passes the upper taps"))
        add(pmos(f"MT{tap}d", "vctrl", p_second, tap + "p", "4u", "0.45u", "pmos half passes the upper taps"))

    # wire load
    add(wire_load("CW", "vctrl", "5f", "estimated vctrl wiring"))
    return found


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
