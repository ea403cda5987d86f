#!/usr/bin/env python3
"""Controller lint and synthesis read"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_reset import rtl_sources, run_tool  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SERIOUS = re.compile(r"latch|multiple (conflicting )?drivers|undriven|no driver|logic loop|combinational loop", re.I)
SLANG_SUMMARY = re.compile(r"Build succeeded: (\d+) errors?, (\d+) warnings?")


def yosys_script(sources):
    files = " ".join(str(path) for path in sources)
    return (f"read_slang {files}; hierarchy -top dulgyro_ctrl; proc; check -assert; "
            "synth -top dulgyro_ctrl; check -assert; stat")


def lint(work_dir):
    """Return (warnings, cells, flops); raise RuntimeError on an error or a serious warning."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources()

    # Compile alone in Icarus with every warning on
    icarus = run_tool(["iverilog", "-g2012", "-Wall", "-o", str(work_dir / "rtl.vvp"), *map(str, sources)], work_dir)
    icarus_warnings = [line for line in icarus.splitlines() if "warning" in line.lower()]

    # Read and synthesise in Yosys
    log = run_tool(["yosys", "-q", "-l", str(work_dir / "yosys.log"), "-p", yosys_script(sources)], work_dir)
    log = (work_dir / "yosys.log").read_text()
    summary = SLANG_SUMMARY.search(log)
    if summary is None:
        raise RuntimeError("read_slang printed no build summary")
    yosys_warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    warnings = icarus_warnings + yosys_warnings
    for line in warnings:
        print("  " + line, flush=True)

    serious = [line for line in warnings if SERIOUS.search(line)]
    if serious:
        raise RuntimeError(f"{len(serious)} serious warnings, first: {serious[0]}")
    if re.search(r"Latch inferred", log):
        raise RuntimeError("a latch was inferred")

    # Count cells, and refuse any latch cell
    statistics = log[log.rfind("Printing statistics"):]
    cells = re.findall(r"^\s+(\d+)\s+cells$", statistics, re.MULTILINE)
    if not cells:
        raise RuntimeError("yosys stat printed no cell count")
    types = re.findall(r"^\s+(\d+)\s+(\$\S+)$", statistics, re.MULTILINE)
    if any("LATCH" in name.upper() for _, name in types):
        raise RuntimeError("synthesis left a latch cell")
    flops = sum(int(number) for number, name in types if "DFF" in name.upper())
    return len(warnings) + int(summary.group(2)), int(cells[-1]), flops


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_lint"))
    try:
        warnings, cells, flops = lint(work_dir)
    except (RuntimeError, OSError) as error:
        print(f"logic_lint: {error}", file=sys.stderr)
        return 1
    print(f"lint_warnings = {warnings}")
    print(f"lint_cells = {cells}")
    print(f"lint_flops = {flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
