#!/usr/bin/env python3
"""One-stage divider count"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

START = 3e-9
INPUT_PERIODS = 64
SWING_TOLERANCE = 0.03

# figure names of each drive point
POINTS = {"target": "", "fast": "_fast"}


def count_periods(time, reference, output, start=START, periods=INPUT_PERIODS):
    """Rising zero crossings of output in the time of the given number of reference periods after start."""
    inputs = measure.crossings(time, reference, 0.0, "rise")
    inputs = inputs[inputs >= start]
    if inputs.size < periods + 1:
        raise ValueError(f"only {inputs.size} input edges after {start * 1e9:g} ns")
    begin, end = inputs[0], inputs[periods]
    try:
        edges = measure.crossings(time, output, 0.0, "rise")
    except ValueError:
        return 0
    return int(np.count_nonzero((edges >= begin) & (edges < end)))


def tank_swing(time, tank, start=START):
    """Differential peak of the tank after start."""
    return float(np.max(np.abs(tank[time >= start])))


def swing_error(swing, target):
    """Why a produced swing does not stand for the target, or None."""
    if swing > target:
        return f"tank swing {swing * 1e3:.1f} mV is above the point's {target * 1e3:.1f} mV"
    if swing < (1 - SWING_TOLERANCE) * target:
        return f"tank swing {swing * 1e3:.1f} mV is more than {SWING_TOLERANCE:.0%} below the point's {target * 1e3:.1f} mV"
    return None


def read_point(path):
    """Frequency and swing that the deck printed for one point."""
    values = {}
    with open(path, encoding="ascii") as handle:
        for line in handle:
            match = re.match(r"\s*(freq|swing)\s*=\s*(\S+)", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    if set(values) != {"freq", "swing"}:
        raise ValueError(f"{path} lacks the point's frequency or swing")
    return values["freq"], values["swing"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failed = False
    for point, suffix in POINTS.items():
        freq, target = read_point(folder / f"div2_{point}_point.txt")
        names = ["v(srcp)", "v(srcn)", "v(tkp)", "v(tkn)", "v(d1p)", "v(d1n)"]
        data = measure.read_wrdata(str(folder / f"div2_{point}.txt"), names)
        time = data["time"]

        # check the swing that the stage saw
        swing = tank_swing(time, data["v(tkp)"] - data["v(tkn)"])
        print(f"swing{suffix}_mv = {swing * 1e3:.2f}")
        error = swing_error(swing, target)
        if error:
            print(f"div2: {point} point at {freq / 1e9:g} GHz: {error}, so its count is not given")
            failed = True
            continue

        # count output periods of the differential output
        reference = data["v(srcp)"] - data["v(srcn)"]
        periods = count_periods(time, reference, data["v(d1p)"] - data["v(d1n)"])
        print(f"div2: {point} point, {freq / 1e9:g} GHz at {target * 1e3:g} mV", flush=True)
        print(f"out_periods{suffix} = {periods}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
