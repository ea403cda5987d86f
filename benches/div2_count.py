#!/usr/bin/env python3
"""One-stage divider count"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.divider_count import count_periods  # noqa: E402
from model import measure  # noqa: E402

START = 3e-9
INPUT_PERIODS = 64


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(str(folder / "div2.txt"), ["v(srcp)", "v(d1p)", "v(d1n)"])

    # count output periods of the differential output
    output = data["v(d1p)"] - data["v(d1n)"]
    periods = count_periods(data["time"], data["v(srcp)"], output, 0.0, start=START, periods=INPUT_PERIODS)
    print(f"out_periods = {periods}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
