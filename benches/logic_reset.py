#!/usr/bin/env python3
"""Controller reset test"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
FIGURE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.MULTILINE)
TIMEOUT_S = 120


def rtl_sources():
    """RTL files in the order of rtl/dulgyro_ctrl.f."""
    listing = RTL / "dulgyro_ctrl.f"
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    if not names:
        raise RuntimeError(f"{listing} lists no files")
    sources = [RTL / name for name in names]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise RuntimeError(f"missing RTL: {', '.join(missing)}")
    return sources


def run_tool(command, work_dir):
    print("running", " ".join(str(part) for part in command), flush=True)
    try:
        done = subprocess.run(command, cwd=work_dir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise RuntimeError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def run_reset_test(work_dir):
    """Compile and run the reset testbench in work_dir and return the count of unknown output bits."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "reset_tb.vvp"

    # Compile, then simulate
    # The testbench alone carries a timescale, so that warning is turned off for it.
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(TESTBENCH),
              *map(str, rtl_sources())], work_dir)
    log = run_tool(["vvp", "-n", str(image)], work_dir)
    (work_dir / "reset_tb.log").write_text(log)
    for line in log.splitlines():
        print("  " + line, flush=True)

    figures = FIGURE.findall(log)
    if len(figures) != 1:
        raise RuntimeError(f"reset testbench printed {len(figures)} reset_unknowns lines")
    return int(figures[0])


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset"))
    try:
        unknowns = run_reset_test(work_dir)
    except RuntimeError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
