# Leaf schematic generator

import argparse
import importlib
from pathlib import Path

import schematic

SOURCE = Path(__file__).resolve().parent
TOOLS = {"schematic", "generate"}


def scripts():
    return sorted(path.stem for path in SOURCE.glob("*.py") if path.stem not in TOOLS)


def generate(folder, cells=None):
    available = scripts()
    cells = cells or available
    unknown = sorted(set(cells) - set(available))
    if unknown:
        raise SystemExit(f"no device list in cells/source for {', '.join(unknown)}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        module = importlib.import_module(cell)
        written.append(schematic.write(folder, cell, module.PORTS, module.devices()))
        print(f"{cell}: wrote {written[-1]}")
    return written


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write leaf schematics from their device lists.")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every device list)")
    parser.add_argument("--out", default=schematic.CELLS, help="output folder (default: cells/)")
    arguments = parser.parse_args()
    generate(arguments.out, arguments.cells)
