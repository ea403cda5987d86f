#!/usr/bin/env python3
"""Divider count at the highest band frequency"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.div2_count import read_point, swing_error, tank_swing  # noqa: E402
from model import measure  # noqa: E402

START = 12e-9
SWING_START = 3e-9
FEEDBACK_PERIODS = 4


def periods_per_feedback(time, reference, feedback, threshold, start=START, cycles=FEEDBACK_PERIODS):
    """Rising zero crossings of reference within each of the first feedback periods after start."""
    edges = measure.crossings(time, feedback, threshold, "rise")
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise ValueError(f"only {edges.size} feedback edges after {start * 1e9:g} ns, {cycles + 1} needed")
    inputs = measure.crossings(time, reference, 0.0, "rise")
    return [int(np.count_nonzero((inputs >= begin) & (inputs < end))) for begin, end in zip(edges[:cycles], edges[1:cycles + 1])]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    freq, target = read_point(folder / "divider_fast_point.txt")
    data = measure.read_wrdata(str(folder / "divider_fast.txt"), ["v(srcp)", "v(srcn)", "v(tkp)", "v(tkn)", "v(fb)"])
    time = data["time"]

    # check the swing that the chain saw
    swing = tank_swing(time, data["v(tkp)"] - data["v(tkn)"], SWING_START)
    print(f"swing_mv = {swing * 1e3:.2f}")
    error = swing_error(swing, target)
    if error:
        print(f"divider_fast: {error}, so no count is given")
        return 1

    # count input periods in each feedback period
    print(f"divider_fast: {freq / 1e9:g} GHz at {target * 1e3:g} mV", flush=True)
    try:
        counts = periods_per_feedback(time, data["v(srcp)"] - data["v(srcn)"], data["v(fb)"], 0.5 * vddd)
    except ValueError as error:
        print(f"divider_fast: no count, because {error}")
        return 1
    for count in counts:
        print(f"fb_input_periods = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
