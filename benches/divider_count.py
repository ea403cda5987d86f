#!/usr/bin/env python3
"""Divider count and duty"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

START = 30e-9
INPUT_PERIODS = 1024
INPUT_LEVEL = 1.65


def count_periods(time, source, feedback, threshold, start=START, periods=INPUT_PERIODS):
    """Rising feedback edges in the time of the given number of input periods after start."""
    inputs = measure.crossings(time, source, INPUT_LEVEL, "rise")
    inputs = inputs[inputs >= start]
    if inputs.size < periods + 1:
        raise ValueError(f"only {inputs.size} input edges after {start * 1e9:g} ns")
    begin, end = inputs[0], inputs[periods]
    try:
        edges = measure.crossings(time, feedback, threshold, "rise")
    except ValueError:
        return 0
    return int(np.count_nonzero((edges >= begin) & (edges < end)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    data = measure.read_wrdata(str(folder / "divider.txt"), ["v(srcp)", "v(fb)", "v(c2c)"])
    time = data["time"]

    # Count feedback periods
    periods = count_periods(time, data["v(srcp)"], data["v(fb)"], 0.5 * vddd)
    print(f"fb_periods = {periods}")

    # Duty of the CML-to-CMOS output after settling
    late = time >= START
    try:
        duty = measure.duty(time[late], data["v(c2c)"][late], 0.5 * vddd)
    except ValueError as error:
        print(f"divider: no cml2cmos duty, because {error}")
        return 0
    print(f"duty_c2c_pct = {duty:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
