"""Loop filter values at the corner"""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spur  # noqa: E402

RESISTORS = ("rppd", "rhigh", "rsil")
CAPACITORS = ("cap_cmim",)
AC_HZ = 1e6
LOAD_AC_HZ = 10e6
PUMP_BIAS = 20e-6
WINDOW_BIAS = 10e-6


class FilterError(RuntimeError):
    pass


def subckt_devices(netlist_text, cell="lpf"):
    """(name, nodes, model, parameters) of every kit device line in a subcircuit, and its ports."""
    found = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not found:
        raise FilterError(f"the netlist has no subcircuit {cell}")
    lines = found.group(1).splitlines()
    ports = lines[0].split()
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("x"):
            raise FilterError(f"{cell}: the line {line.strip()!r} is not a kit device")
        names = [word for word in words[1:] if "=" not in word]
        parameters = " ".join(word for word in words[1:] if "=" in word)
        devices.append((words[0], names[:-1], names[-1].lower(), parameters))
    return ports, devices


def filter_elements(netlist_text):
    """The lpf's R (vctrl to the inner node), C1 (inner node to ground) and C2 (vctrl to ground)."""
    ports, devices = subckt_devices(netlist_text)
    if len(ports) != 2:
        raise FilterError(f"the lpf has ports {ports}, not vctrl and vss")
    vctrl, ground = (port.lower() for port in ports)
    resistors = [d for d in devices if d[2] in RESISTORS]
    capacitors = [d for d in devices if d[2] in CAPACITORS]
    if len(resistors) != 1 or len(capacitors) != 2 or len(devices) != 3:
        raise FilterError(f"the lpf holds {len(resistors)} resistors and {len(capacitors)} capacitors, "
                          "not one R with C1 and C2")
    resistor = resistors[0]
    ends = [node.lower() for node in resistor[1][:2]]
    if vctrl not in ends:
        raise FilterError("the lpf's resistor does not reach vctrl")
    inner = ends[1 - ends.index(vctrl)]
    elements = {"r": resistor}
    for capacitor in capacitors:
        nodes = {node.lower() for node in capacitor[1][:2]}
        if nodes == {inner, ground}:
            elements["c1"] = capacitor
        elif nodes == {vctrl, ground}:
            elements["c2"] = capacitor
    if set(elements) != {"r", "c1", "c2"}:
        raise FilterError("the lpf's capacitors are not C1 from the inner node and C2 from vctrl")
    return elements


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|no such vector|singular matrix|aborted", log, re.I | re.M):
        raise FilterError(f"{name} failed, see {folder / name}.log")
    return log


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise FilterError(f"the run printed {name} {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise FilterError(f"{name} is not finite")
    return value


def element_values(corner, elements):
    """R from a DC current and each C from its AC current, every element alone at the corner."""
    resistor, c1, c2 = elements["r"], elements["c1"], elements["c2"]
    lines = ["* loop filter elements alone", f".include {corner['header']}", f".include {corner['netlist']}",
             "vsub sub! 0 0",
             f"vr ra 0 dc 1", f"{resistor[0]} ra 0 0 {resistor[2]} {resistor[3]}",
             f"vc1 c1a 0 dc 0 ac 1", f"{c1[0]} c1a 0 {c1[2]} {c1[3]}",
             f"vc2 c2a 0 dc 0 ac 1", f"{c2[0]} c2a 0 {c2[2]} {c2[3]}",
             ".control", "set num_threads=1", "op", "let r_ohm = -1/i(vr)", "echo \"r_ohm = $&r_ohm\"",
             f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
             f"let c1_f = -imag(i(vc1))/(2*pi*{AC_HZ:g})", "echo \"c1_f = $&c1_f\"",
             f"let c2_f = -imag(i(vc2))/(2*pi*{AC_HZ:g})", "echo \"c2_f = $&c2_f\"",
             ".endc", ".end", ""]
    log = run(Path(corner["directory"]) / "filter", "filter", "\n".join(lines))
    return {key: printed(log, key) for key in ("r_ohm", "c1_f", "c2_f")}


def vctrl_load(corner, band, vctrl_v, parts=("pump", "window", "core")):
    """Capacitance on vctrl other than the filter: the pump's output with UP and DN off, the window
    comparator's input and the core's varactors at the lock band, held still as in the spur bench.
    parts picks which of them load the node."""
    unknown = set(parts) - {"pump", "window", "core"}
    if unknown or not parts:
        raise FilterError(f"vctrl load parts {parts} are not pump, window and core")
    bench = spur.Bench(dict(SIGNOFF_HEADER=str(corner["header"]), SIGNOFF_NETLIST=str(corner["netlist"]),
                            SIGNOFF_DIR=str(corner["directory"]), SIGNOFF_VDD=str(corner["vdda"]),
                            SIGNOFF_VDDD=str(corner["vddd"]), SIGNOFF_TEMP=str(corner["temp"])))
    lines = bench.opening("vctrl load of the " + ", ".join(parts))
    lines += ["", "* bias and static levels", f"ipump vdda ibcp {PUMP_BIAS:g}", f"iwin vdda ibwin {WINDOW_BIAS:g}",
              "xone one 0 vddd 0 sg13g2_inv_1", "xzero zero one vddd 0 sg13g2_inv_1",
              spur.instance("xlevel", "lvl_up", bench.ports["lvl_up"],
                            dict(vdda="vdda", vddd="vddd", vss="0", **{"in": "one"}, out="hi", outb="lo"))]
    if "pump" in parts:
        nets = dict(vdda="vdda", vddd="vddd", vss="0", up="zero", dn="zero", vctrl="vctrl", pre0="lo", pre1="lo",
                    en="hi", ib="ibcp")
        nets.update({f"icp{k}": ("hi" if (14 >> k) & 1 else "lo") for k in range(bench.icp_bits)})
        lines.append(spur.instance("xcp", "cp", bench.ports["cp"], nets))
    else:
        lines.append("rpump ibcp 0 20k")
    if "window" in parts:
        lines.append(spur.instance("xwin", "vctrl_win", bench.ports["vctrl_win"],
                                   dict(vdda="vdda", vddd="vddd", vss="0", vctrl="vctrl", en="hi", ib="ibwin",
                                        win_hi="win_hi", win_lo="win_lo")))
        lines += [f"xw{net} {net} 0 cparasitic C={spur.WIRE}" for net in ("win_hi", "win_lo")]
    else:
        lines.append("rwin ibwin 0 20k")
    if "core" in parts:
        lines += bench.core(band)
        lines.append(f"rdamp outp outn {spur.DAMPING_OHMS}")
    name = "vctrl_load" if len(parts) == 3 else "vctrl_load_" + "_".join(parts)
    lines += [f"vload vctrl 0 dc {vctrl_v:.6f} ac 1", ".options rshunt=1e10",
              ".control", "set num_threads=1", f"ac lin 1 {LOAD_AC_HZ:g} {LOAD_AC_HZ:g}",
              f"let load_f = -imag(i(vload))/(2*pi*{LOAD_AC_HZ:g})", "echo \"load_f = $&load_f\"",
              ".endc", ".end", ""]
    log = run(Path(corner["directory"]) / name, name, "\n".join(lines))
    return printed(log, "load_f")


def filter_values(corner, band, vctrl_v):
    """R, C1 and C2 of the lpf read from the netlist and valued at the corner, and the vctrl node's
    other capacitance at the lock point."""
    elements = filter_elements(Path(corner["netlist"]).read_text(errors="replace"))
    values = element_values(corner, elements)
    values["load_f"] = vctrl_load(corner, band, vctrl_v)
    for key, value in values.items():
        if not value > 0:
            raise FilterError(f"{key} = {value} is not positive")
    values["elements"] = {key: f"{device[0]} {device[2]} {device[3]}" for key, device in elements.items()}
    return values


def dac_filter_elements(netlist_text):
    """The gyro_dac's filter: the resistor into gyr and the capacitor from gyr to ground."""
    ports, devices = subckt_devices(netlist_text, "gyro_dac")
    names = [port.lower() for port in ports]
    if "gyr" not in names or "vss" not in names:
        raise FilterError(f"the gyro_dac has ports {ports}, without gyr and vss")
    resistors = [d for d in devices if d[2] in RESISTORS and "gyr" in [node.lower() for node in d[1][:2]]]
    capacitors = [d for d in devices if d[2] in CAPACITORS and {node.lower() for node in d[1][:2]} == {"gyr", "vss"}]
    if len(resistors) != 1 or len(capacitors) != 1:
        raise FilterError(f"the gyro_dac holds {len(resistors)} resistors into gyr and {len(capacitors)} "
                          "capacitors from gyr to vss, not one of each")
    return resistors[0], capacitors[0]


def dac_filter_values(corner):
    """R and C of the DAC's filter, each alone at the corner. The DAC's own output resistance ahead
    of the filter is left out of the time constant."""
    resistor, capacitor = dac_filter_elements(Path(corner["netlist"]).read_text(errors="replace"))
    lines = ["* DAC filter elements alone", f".include {corner['header']}", f".include {corner['netlist']}",
             "vsub sub! 0 0",
             "vr ra 0 dc 1", f"{resistor[0]} ra 0 0 {resistor[2]} {resistor[3]}",
             "vc ca 0 dc 0 ac 1", f"{capacitor[0]} ca 0 {capacitor[2]} {capacitor[3]}",
             ".control", "set num_threads=1", "op", "let r_ohm = -1/i(vr)", "echo \"r_ohm = $&r_ohm\"",
             f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
             f"let c_f = -imag(i(vc))/(2*pi*{AC_HZ:g})", "echo \"c_f = $&c_f\"",
             ".endc", ".end", ""]
    log = run(Path(corner["directory"]) / "dac_filter", "dac_filter", "\n".join(lines))
    values = {key: printed(log, key) for key in ("r_ohm", "c_f")}
    for key, value in values.items():
        if not value > 0:
            raise FilterError(f"DAC filter {key} = {value} is not positive")
    values["tau_s"] = values["r_ohm"] * values["c_f"]
    values["elements"] = {"r": f"{resistor[0]} {resistor[2]} {resistor[3]}",
                          "c": f"{capacitor[0]} {capacitor[2]} {capacitor[3]}"}
    return values
