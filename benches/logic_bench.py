#!/usr/bin/env python3
"""Controller testbench around the plant, in Icarus through cocotb"""

import argparse
import contextlib
import importlib.util
import io
import json
import os
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
LOGIC = REPOSITORY / "benches" / "logic"
RTL = REPOSITORY / "rtl"
PLANT_CASES = REPOSITORY / "tests" / "cases"
RESET_SCRIPT = REPOSITORY / "benches" / "logic_reset.py"
TOP = "dulgyro_ctrl"
TEST_MODULE = "ctrl_cases"
CAL_FAIL_CASE = "cal_fail"
PLANT_CORNERS = ("typical", "slow", "fast")
CASES = (
    "cold_start_typical",
    "cold_start_slow",
    "cold_start_fast",
    "cold_start_dn_lead",
    "fb_delay_cold_start",
    "fb_delay_locked",
    "band_midway",
    "band_midway_low",
    "band_midway_high",
    "count_phase",
    "relock",
    "reference_stop",
    "cal_fail",
    "registers",
)

# The simulator gets its own CPU limit, so that a hung run fails inside the bench's budget.
SIMULATOR_CPU_LIMIT_S = 540


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic: {text}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    return REPOSITORY / "build" / "logic"


def rtl_sources():
    """The controller's sources, from its file list when there is one."""
    listing = RTL / f"{TOP}.f"
    if listing.is_file():
        sources = []
        for line in listing.read_text().splitlines():
            line = line.split("//")[0].strip()
            if not line or line.startswith(("+", "-")):
                continue
            path = (listing.parent / line).resolve()
            if not path.is_file():
                path = (REPOSITORY / line).resolve()
            if not path.is_file():
                raise BenchError(f"{listing.name} names {line}, which is missing")
            sources.append(path)
    else:
        sources = sorted(RTL.glob("*.sv")) + sorted(RTL.glob("*.v"))
    if not any(path.stem == TOP for path in sources):
        raise BenchError(f"no {TOP} source in {RTL}")
    return sources


def check_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not on PATH")
    try:
        import cocotb
        from cocotb_tools import runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    return cocotb.__version__, runner


def check_plant_sets(plant_dir):
    """Load every corner's plant set before the simulator starts, so that a missing or malformed one stops the bench."""
    sys.path.insert(0, str(LOGIC))
    sys.path.insert(0, str(REPOSITORY))
    from stimulus import StimulusError, load_parameters

    for corner in PLANT_CORNERS:
        path = plant_dir / f"plant_{corner}.json"
        try:
            load_parameters(path)
        except (StimulusError, ValueError, TypeError, KeyError) as error:
            raise BenchError(f"plant set {path}: {error}") from None
        say(f"plant set {corner}: {path}")


def limit_simulator_cpu():
    soft, hard = resource.getrlimit(resource.RLIMIT_CPU)
    wanted = SIMULATOR_CPU_LIMIT_S
    if hard != resource.RLIM_INFINITY:
        wanted = min(wanted, hard)
    resource.setrlimit(resource.RLIMIT_CPU, (wanted, hard))


def simulate(runner_module, folder, cases, plant_dir):
    """Build the controller and run the cases; the path of cocotb's results file."""
    runner = runner_module.get_runner("icarus")
    build_dir = folder / "sim_build"
    results = folder / "results.xml"
    say(f"building {TOP} from {len(rtl_sources())} sources with Icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit, OSError) as error:
        log = folder / "build.log"
        if log.is_file():
            print(log.read_text()[-4000:], flush=True)
        raise BenchError(f"Icarus could not build {TOP}: {error}") from None

    for path in (LOGIC, REPOSITORY):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    environment = {
        "DULGYRO_CASE_DIR": str(folder / "cases"),
        "DULGYRO_PLANT_DIR": str(plant_dir),
        "COCOTB_LOG_LEVEL": "INFO",
    }
    say(f"running {len(cases)} cases")
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build_dir, test_dir=folder,
                    results_xml=str(results), extra_env=environment,
                    testcase=None if len(cases) == len(CASES) else list(cases))
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulation stopped: {error}") from None
    if not results.is_file():
        raise BenchError("the simulation wrote no results file")
    return results


def read_results(path):
    """cocotb's verdict for each case that ran: True passed, False failed."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    verdicts = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name", "")
        bad = any(child.tag in ("failure", "error", "skipped") for child in testcase)
        verdicts[name.rsplit(".", 1)[-1]] = not bad
    return verdicts


def read_record(folder, case):
    path = folder / "cases" / f"{case}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError):
        return None


def case_line(case, verdict, record):
    if verdict is None:
        return f"{case}: FAIL, did not run"
    if record is None:
        return f"{case}: FAIL, wrote no record"
    passed = verdict and record.get("passed") is True
    parts = [f"{case}: {'PASS' if passed else 'FAIL'}"]
    for name, value in record.get("figures", {}).items():
        parts.append(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}")
    missed = [item["check"] for item in record.get("checks", []) if not item.get("passed")]
    if not record.get("finished"):
        stops = [note for note in record.get("notes", []) if note.startswith("stopped: ")]
        missed.append(stops[-1] if stops else "case stopped before its end")
    if not verdict and not missed:
        missed.append("cocotb marked it failed")
    if missed:
        parts.append("missed: " + "; ".join(missed))
    return ", ".join(parts)


def run_reset(folder):
    """reset_unknowns from the reset test, or None when it cannot run."""
    if not RESET_SCRIPT.is_file():
        say(f"the reset test {RESET_SCRIPT.relative_to(REPOSITORY)} is missing")
        return None
    specification = importlib.util.spec_from_file_location("logic_reset", RESET_SCRIPT)
    module = importlib.util.module_from_spec(specification)

    # Show the reset test's own lines as progress, without their "=", so that its figure is read once
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            specification.loader.exec_module(module)
            unknowns = int(module.run_reset_test(folder / "reset"))
    except Exception as error:
        unknowns = None
        failure = error
    for line in output.getvalue().splitlines():
        say("reset test: " + line.strip().replace(" = ", " "))
    if unknowns is None:
        say(f"the reset test failed to run: {failure}")
    return unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the controller's cocotb cases around the plant.")
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR/logic or build/logic)")
    parser.add_argument("--plant-dir", type=Path, default=PLANT_CASES,
                        help="folder of the plant parameter sets (default: tests/cases)")
    arguments = parser.parse_args(argv)
    cases = tuple(arguments.case) if arguments.case else CASES
    folder = (arguments.folder or work_folder()).resolve()

    # Clear the folder so that no record of an earlier run is read
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "cases").mkdir(parents=True)
    say(f"work folder {folder}")

    broken = []
    verdicts = {}
    try:
        version, runner_module = check_tools()
        say(f"cocotb {version}, Icarus {shutil.which('iverilog')}")
        check_plant_sets(arguments.plant_dir.resolve())
        limit_simulator_cpu()
        verdicts = read_results(simulate(runner_module, folder, cases, arguments.plant_dir.resolve()))
    except BenchError as error:
        say(str(error))
        broken.append(str(error))

    # Report each case
    failures = 0
    records = {}
    for case in cases:
        record = read_record(folder, case)
        records[case] = record
        verdict = verdicts.get(case)
        line = case_line(case, verdict, record)
        if not line.split(": ", 1)[1].startswith("PASS"):
            failures += 1
        say(line)
    mismatches = sum(int(record.get("figures", {}).get("mismatches", 0)) for record in records.values() if record)

    print(f"failures = {failures}", flush=True)
    print(f"reference_mismatches = {mismatches}", flush=True)
    calibration = records.get(CAL_FAIL_CASE)
    if calibration and "alarm" in calibration.get("figures", {}):
        print(f"cal_fail_alarm = {int(calibration['figures']['alarm'])}", flush=True)
    else:
        say("cal_fail_alarm not measured: the calibration-failure case did not run to its alarm check")

    # Reset test
    unknowns = run_reset(folder)
    if unknowns is None:
        broken.append("reset test")
    else:
        print(f"reset_unknowns = {unknowns}", flush=True)

    print(f"bench_cpu_s = {cpu_seconds():.1f}", flush=True)
    if broken:
        say("failed to run: " + "; ".join(broken))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
