#!/usr/bin/env python3
"""Kit logic cells on their own"""

import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import measure, stress  # noqa: E402

STOP = 200e-9
STEP = 2e-12
EDGE = 40e-12

# Each cell's inputs come through a kit buffer, and its outputs drive one
CASES = {
    "nand2": ["xnand y_nand a_nand b_nand vddd 0 sg13g2_nand2_1"],
    "dfrbp_clear": ["xflop q_flop qn_flop clk_flop d_flop rst_flop vddd 0 sg13g2_dfrbp_1"],
    "dfrbp_held": ["xheld q_held qn_held clk_flop d_flop vddd vddd 0 sg13g2_dfrbp_1"],
}
SOURCES = {
    # name: (period, delay), inputs at unrelated rates
    "a": (10e-9, 1e-9),
    "b": (7.3e-9, 2.1e-9),
    "clk": (10e-9, 3e-9),
    "d": (23e-9, 4.7e-9),
    "rst": (37e-9, 8.2e-9),
}
DRIVEN = {"a_nand": "a", "b_nand": "b", "clk_flop": "clk", "d_flop": "d", "rst_flop": "rst"}
LOADS = ["y_nand", "q_flop", "qn_flop", "q_held", "qn_held"]


def say(text):
    print(f"kit_cells: {text}", flush=True)


def deck(header, netlist, vddd, saves):
    lines = ["* kit logic cells on their own", f".include {header}", f".include {netlist}", "",
             "* supply", f"vddd vddd 0 {vddd}", "", "* sources through kit buffers"]
    for name, (period, delay) in SOURCES.items():
        high = period / 2 - EDGE
        lines.append(f"v{name} {name}_src 0 pulse(0 {vddd} {delay:g} {EDGE:g} {EDGE:g} {high:g} {period:g})")
    for node, source in DRIVEN.items():
        lines.append(f"xbuf_{node} {node} {source}_src vddd 0 sg13g2_buf_1")
    lines += ["", "* cells"]
    for instances in CASES.values():
        lines += instances
    lines += ["", "* loads"]
    lines += [f"xload_{node} load_{node} {node} vddd 0 sg13g2_buf_1" for node in LOADS]
    lines += ["", f".tran {STEP:g} {STOP:g} 0 {STEP:g}", ".options method=trap", ".control",
              "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata kit_cells.txt " + " ".join(f"v({node})" for node in saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDDD {vddd} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")

    # Find the rated devices of each cell
    text = netlist.read_text(errors="replace")
    header.read_text(errors="replace")
    found = {case: stress.devices(text, lines) for case, lines in CASES.items()}
    saves = sorted({node for devices in found.values() for node in stress.watched_nodes(devices)})

    # Run the deck
    (folder / "kit_cells.sp").write_text(deck(header, netlist, vddd, saves))
    result = subprocess.run(["ngspice", "-b", "kit_cells.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "kit_cells.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "kit_cells.txt").exists():
        say("ngspice failed, see kit_cells.log")
        return 1
    data = measure.read_wrdata(str(folder / "kit_cells.txt"), [f"v({node})" for node in saves])
    waveforms = {node: np.asarray(data[f"v({node})"]) for node in saves}

    # Report each cell's worst pair
    for case, devices in found.items():
        pct, path, (first, second) = stress.stress_pct(waveforms, devices)
        say(f"{case}: worst {path} {first}-{second}")
        print(f"{case}_stress_pct = {pct:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
