"""Generated schematic tests"""

import sys
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "cells" / "source"
sys.path.insert(0, str(SOURCE))

import generate  # noqa: E402
import schematic  # noqa: E402


# Committed schematics

def test_committed_schematics_match_their_device_lists(tmp_path):
    cells = generate.scripts()
    assert cells, "no device lists found in cells/source"
    generate.generate(tmp_path, cells)
    differing = []
    for cell in cells:
        committed = schematic.CELLS / f"{cell}.sch"
        fresh = tmp_path / f"{cell}.sch"
        same = committed.exists() and committed.read_text() == fresh.read_text()
        print(f"{cell}: {'matches' if same else 'DIFFERS from'} cells/source/{cell}.py")
        if not same:
            differing.append(cell)
    assert not differing, f"regenerate with cells/source/generate.py: {', '.join(differing)}"


# Writer checks

def test_writer_refuses_unknown_symbol(tmp_path):
    device = schematic.Device("sg13g2_pr/npn13G3.sym", "Q1", {"Nx": 1},
                              {"C": "c", "B": "b", "E": "e", "S": "vss"}, "unit device")
    with pytest.raises(ValueError, match="unknown symbol"):
        schematic.write(tmp_path, "broken", [("vss", "iopin")], [device])
    assert not (tmp_path / "broken.sch").exists()


def test_writer_refuses_missing_pin(tmp_path):
    device = schematic.npn("Q1", "c", "b", "e", 1, "unit device")
    del device.nets["S"]
    with pytest.raises(ValueError, match=r"pins missing \['S'\]"):
        schematic.write(tmp_path, "broken", [("vss", "iopin")], [device])
    assert not (tmp_path / "broken.sch").exists()
