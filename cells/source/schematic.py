# Leaf schematic writer

import sys
from pathlib import Path

XSCHEM_HEADER = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

KIT = "sg13g2_pr/%s.sym"
STANDARD = "sg13g2_stdcells/sg13g2_%s.sym"

MOS_N = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
MOS_P = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
TWO_TERMINAL = {"c0": (0, -30), "c1": (0, 30)}

# Pin offsets are the centres of the B 5 boxes in the kit's symbols.
PINS = {
    KIT % "npn13G2": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    KIT % "rppd": {"P": (0, -30), "M": (0, 30)},
    KIT % "cap_cmim": TWO_TERMINAL,
    KIT % "cap_cpara": TWO_TERMINAL,
    KIT % "sg13_hv_nmos": MOS_N,
    KIT % "sg13_lv_nmos": MOS_N,
    KIT % "sg13_hv_pmos": MOS_P,
    KIT % "sg13_lv_pmos": MOS_P,
    STANDARD % "dfrbp_1": {"CLK": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20), "Q": (90, -20), "Q_N": (90, 0)},
}
for cell in ("inv_1", "inv_2", "inv_4"):
    PINS[STANDARD % cell] = {"A": (-40, 0), "Y": (40, 0)}
for cell in ("buf_1", "buf_2", "dlygate4sd1_1"):
    PINS[STANDARD % cell] = {"A": (-40, 0), "X": (40, 0)}
PINS[STANDARD % "nand2_1"] = {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)}
for cell in ("and2_1", "xor2_1"):
    PINS[STANDARD % cell] = {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)}

CELLS = Path(__file__).resolve().parent.parent
PORT_KINDS = ("iopin", "ipin", "opin")
COLUMNS = 6
PITCH_X = 500
PITCH_Y = 300


class Device:
    def __init__(self, symbol, name, attributes, nets, reason):
        self.symbol = symbol
        self.name = name
        self.attributes = attributes
        self.nets = nets
        self.reason = reason


# Kit devices

def npn(name, collector, base, emitter, emitters, reason, substrate="vss"):
    return Device(KIT % "npn13G2", name, {"model": "npn13G2", "spiceprefix": "X", "Nx": emitters},
                  {"C": collector, "B": base, "E": emitter, "S": substrate}, reason)


def rppd(name, plus, minus, w, l, reason, body="vss"):
    return Device(KIT % "rppd", name,
                  {"w": w, "l": l, "model": "rppd", "body": body, "spiceprefix": "X", "b": 0, "m": 1},
                  {"P": plus, "M": minus}, reason)


def cmim(name, plus, minus, w, l, reason):
    return Device(KIT % "cap_cmim", name, {"model": "cap_cmim", "w": w, "l": l, "m": 1, "spiceprefix": "X"},
                  {"c0": plus, "c1": minus}, reason)


def wire_load(name, net, capacitance, reason, ground="vss"):
    return Device(KIT % "cap_cpara", name, {"model": "cparasitic", "C": capacitance, "spiceprefix": "X"},
                  {"c0": net, "c1": ground}, reason)


def mos(kind, name, drain, gate, source, bulk, w, l, reason, ng=1, m=1, rfmode=False):
    model = f'"{kind} rfmode=1"' if rfmode else kind
    return Device(KIT % kind, name, {"model": model, "w": w, "l": l, "ng": ng, "m": m, "spiceprefix": "X"},
                  {"D": drain, "G": gate, "S": source, "B": bulk}, reason)


def standard(cell, name, nets, reason, vdd="vddd", vss="vss"):
    return Device(STANDARD % cell, name, {"VDD": vdd, "VSS": vss, "prefix": "sg13g2_"}, nets, reason)


# Compact tuples (kind, name, nets, sizes, reason) of the oscillator device lists
def compact(kind, name, nets, sizes, reason):
    if kind == "npn":
        return npn(name, *nets[:3], sizes.get("nx", 1), reason, substrate=nets[3])
    if kind == "res":
        return rppd(name, *nets, sizes["w"], sizes["l"], reason, body=sizes.get("body", "vss"))
    if kind == "cap":
        return cmim(name, *nets, sizes["w"], sizes["l"], reason)
    if kind in ("nhv", "phv"):
        model = "sg13_hv_nmos" if kind == "nhv" else "sg13_hv_pmos"
        return mos(model, name, *nets, sizes["w"], sizes["l"], reason, ng=sizes.get("ng", 1),
                   rfmode=bool(sizes.get("rf")))
    raise ValueError(f"{name}: unknown compact kind {kind}")


# Checks

def check(ports, devices):
    for name, kind in ports:
        if kind not in PORT_KINDS:
            raise ValueError(f"port {name}: unknown kind {kind}")
    seen = set()
    for device in devices:
        if device.name in seen:
            raise ValueError(f"{device.name}: device name used twice")
        seen.add(device.name)
        if device.symbol not in PINS:
            raise ValueError(f"{device.name}: unknown symbol {device.symbol}")
        missing = set(PINS[device.symbol]) - set(device.nets)
        extra = set(device.nets) - set(PINS[device.symbol])
        if missing or extra:
            raise ValueError(f"{device.name}: pins missing {sorted(missing)}, unknown {sorted(extra)}")
        if not device.reason:
            raise ValueError(f"{device.name}: no size reason")
        for text in [device.reason, *map(str, device.attributes.values()), *device.nets.values()]:
            if "{" in text or "}" in text:
                raise ValueError(f"{device.name}: braces in {text!r}")


# Text of one schematic

def render(cell, ports, devices):
    check(ports, devices)
    lines = list(XSCHEM_HEADER)
    lines.append(f"T {{Generated by cells/source/{cell}.py. Edit the device list there, not this file.}}"
                 " -400 -520 0 0 0.3 0.3 {}")

    for number, (name, kind) in enumerate(ports, 1):
        lines.append(f"C {{{kind}.sym}} -400 {-440 + 40 * number} 0 0 "
                     f"{{name=p{number} lab={name} sim_pinnumber={number}}}")

    label = 0
    for index, device in enumerate(devices):
        x = PITCH_X * (index % COLUMNS)
        y = PITCH_Y * (index // COLUMNS)
        attributes = " ".join(f"{key}={value}" for key, value in device.attributes.items())
        lines.append(f"C {{{device.symbol}}} {x} {y} 0 0 {{name={device.name} {attributes}}}")
        for pin, (dx, dy) in PINS[device.symbol].items():
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{label} lab={device.nets[pin]}}}")
        lines.append(f"T {{{device.reason}}} {x - 80} {y + 70} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(folder, cell, ports, devices):
    path = Path(folder) / f"{cell}.sch"
    path.write_text(render(cell, ports, devices))
    return path


def main(script, ports, devices):
    cell = Path(script).stem
    folder = sys.argv[1] if len(sys.argv) > 1 else CELLS
    print(f"{cell}: wrote {write(folder, cell, ports, devices)}")
