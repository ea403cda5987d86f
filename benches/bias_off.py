#!/usr/bin/env python3
"""Top level with its bias off"""

import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))
from model import measure, stress  # noqa: E402

sys.path.insert(0, str(REPOSITORY / "benches"))
import loop  # noqa: E402

# controller outputs in reset (STEP_OFF)
RESET_CODES = dict(band=8, dac=32, icp=14)

# supplies ramp over SUPPLY_RAMP, bias_en rises at ENABLE_AT in the enable run, and every run reads
# READ_TIME past its event
SUPPLY_RAMP = 1e-6
ENABLE_AT = 1.2e-6
READ_TIME = 2e-6
START_STEP = 1e-12

# The truncation error sets the step while the oscillator runs. In the quiet ramps this limit sets it,
# at about 20,000 points and 5 CPU-minutes a run.
MAX_STEP = 100e-12

# The enable run takes the loop bench's largest step, because larger steps stop with "timestep too small"
# in the HBTs once the tank starts, and it reads ENABLE_READ past the edge. A restart from the ramp's
# last state would keep the large step before the edge, but its first time point failed to converge.
ENABLED_STEP = 6.25e-12
ENABLE_READ = 1e-6

WAVES = ["xdut.xcore.rail", "xdut.xcore.pgate", "xdut.xcore.clamp", "xdut.xcore.release", "xdut.ib_neg",
         "xdut.ib_cp", "xdut.tankp", "xdut.tankn", "xdut.bias_en_h", "i(vvdda)"]
RUNS = ("dc", "enable", "supply")


class BenchError(Exception):
    pass


def say(text):
    print(f"bias_off: {text}", flush=True)


def top_cells(top_text):
    """Cell of every instance of the dulgyro subcircuit, by instance name in lower case."""
    cells, inside = {}, False
    for raw in top_text.splitlines():
        line = raw.strip().lower()
        if line.startswith(".subckt dulgyro"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("x"):
            names = [word for word in line.split() if "=" not in word]
            cells[names[0]] = names[-1]
    if not cells:
        raise BenchError("the top level holds no instances")
    return cells


def block_worst(pairs, maxima, devices, cells):
    """Worst device of each block as {cell: (percent, device, (terminal, terminal))}.

    pairs and maxima are the watched node pairs and each pair's largest voltage, devices the rated
    devices of the top level, and cells the cell of each top-level instance."""
    if len(pairs) != len(maxima) or not pairs:
        raise BenchError("stress needs one maximum for each watched pair")
    largest = {}
    for (a, b, _), value in zip(pairs, maxima):
        value = float(value)
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"stress maximum of {a} {b} is {value!r}")
        largest[(a, b)] = largest[(b, a)] = value
    worst = {}
    for path, kind, terminals in devices:
        parts = path.split(".")
        if len(parts) < 3 or parts[1] not in cells:
            raise BenchError(f"{path} lies in no block of the top level")
        cell = cells[parts[1]]
        rating = stress.RATED[kind][1]
        for first, second in stress.RATED[kind][2]:
            a, b = (stress.GROUND[0] if terminals[t] in stress.GROUND else terminals[t] for t in (first, second))
            if a == b:
                continue
            if (a, b) not in largest:
                raise BenchError(f"no maximum for the pair {a} {b} of {path}")
            pct = 100.0 * largest[(a, b)] / rating
            if cell not in worst or pct > worst[cell][0]:
                worst[cell] = (pct, path, (first, second))
    return worst


class Bench:
    def __init__(self, environment):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_VDDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise BenchError(f"environment lacks {' '.join(missing)}")
        self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        self.directory = Path(environment["SIGNOFF_DIR"]).resolve()
        self.corner = environment["SIGNOFF_CORNER"]
        self.vdda = loop._finite(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
        self.vddd = loop._finite(environment["SIGNOFF_VDDD"], "SIGNOFF_VDDD")
        self.temp = loop._finite(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
        self.top = REPOSITORY / loop.DEFAULT_TOP
        self.fixture = REPOSITORY / loop.FIXTURE
        for label, path in (("header", self.header), ("netlist", self.netlist), ("top level", self.top),
                            ("driver fixture", self.fixture)):
            if not path.is_file():
                raise BenchError(f"{label} file {path} is missing")
        self.max_step = loop._finite(environment.get("DULGYRO_BIASOFF_STEP_PS", MAX_STEP * 1e12),
                                     "DULGYRO_BIASOFF_STEP_PS") * 1e-12
        self.method = environment.get("DULGYRO_BIASOFF_METHOD", "trap")
        if self.method not in ("trap", "gear"):
            raise BenchError(f"DULGYRO_BIASOFF_METHOD is {self.method!r}; it takes trap or gear")
        slice_ns = environment.get("DULGYRO_BIASOFF_SLICE_NS")
        self.slice = None if slice_ns is None else loop._finite(slice_ns, "DULGYRO_BIASOFF_SLICE_NS") * 1e-9
        self.read_time = READ_TIME if self.slice is None else self.slice
        self.fixture_in_header = "fcd_load" in self.header.read_text(errors="replace")

    def stop(self, run):
        if run == "enable":
            return ENABLE_AT + (ENABLE_READ if self.slice is None else self.slice)
        return self.read_time

    def deck(self, run, pairs):
        lines = [f"* dulgyro bias off, {run}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {self.top}",
                 *([] if self.fixture_in_header else [f".include {self.fixture}"]),
                 ""]

        # supplies: ramped together in the DC and enable runs, VDDA alone in the supply run
        ramp = f"pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})"
        if run == "supply":
            lines += ["* supplies", f"vvdda vdda 0 {ramp}", "vvddd vddd 0 0", f"vvfcd vfcd 0 {ramp}", "vsub sub! 0 0"]
            level = "0"
        else:
            lines += ["* supplies", f"vvdda vdda 0 {ramp}", f"vvddd vddd 0 pwl(0 0 {SUPPLY_RAMP:.6g} {{vddd}})",
                      f"vvfcd vfcd 0 {ramp}", "vsub sub! 0 0"]
            level = f"pwl(0 0 {SUPPLY_RAMP:.6g} {{vddd}})"

        # controller outputs of reset, bias_en rising in the enable run
        codes = {f"band{i}": b for i, b in enumerate(loop.bits(RESET_CODES["band"], 4))}
        codes.update({f"dac{i}": b for i, b in enumerate(loop.bits(RESET_CODES["dac"], 6))})
        codes.update({f"icp{i}": b for i, b in enumerate(loop.bits(RESET_CODES["icp"], 5))})
        codes.update(pre0=0, pre1=0, cp_en=0, bias_en=0, dac_fast=0, win_en=0, div_rst_n=0)
        lines += ["", "* reset codes"]
        for name, bit in codes.items():
            if run == "enable" and name == "bias_en":
                source = f"pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + loop.EDGE_TIME:.6g} {{vddd}})"
            else:
                source = level if bit and run != "supply" else "0"
            lines += [f"vcode_{name} code_{name} 0 {source}", f"rcode_{name} code_{name} {name} 1e3"]
        lines += ["vref ref_source 0 0", f"rref ref_source ref_in {loop.SOURCE_OHMS}"]

        lines += ["", "* device under test and its loads", loop.TOP_INSTANCE]
        lines += [f"cload_{name} {name} 0 5f" for name in loop.LOGIC_OUTPUTS]
        lines.append("xfcd clk_outp clk_outn vfcd 0 fcd_load")

        # The loop deck's 10 GOhm shunt lets the operating point of the disabled blocks converge.
        lines += [f".options method={self.method} klu rshunt=1e10"]
        saves = [node if node.startswith("i(") else f"v({node})" for node in WAVES]
        nodes = sorted({node for a, b, _ in pairs for node in (a, b)} - {"0"})
        lines.append(".save " + " ".join(saves + [f"v({node})" for node in nodes]))

        # Every run starts from zero supplies, where the solution is known, because the operating-point
        # search of the disabled top level fails (fast -40 C and slow 125 C, singular matrix in the bias cell).
        stop = self.stop(run)
        max_step = min(self.max_step, ENABLED_STEP) if run == "enable" else self.max_step
        control = ["set num_threads=1", f"tran {START_STEP:.6g} {stop:.6g} 0 {max_step:.6g} uic", "rusage all",
                   "set wr_singlescale", "set wr_vecnames", f"wrdata {run}.txt " + " ".join(saves)]

        # Take each watched pair's largest voltage inside ngspice, in the enable run also before the edge
        for index, (a, b, _) in enumerate(pairs):
            difference = f"v({a})" if b == "0" else (f"v({b})" if a == "0" else f"v({a})-v({b})")
            control += [f"let pair_{index} = vecmax(abs({difference}))", f"echo \"pair_{index} = $&pair_{index}\""]
            if run == "enable":
                control += [f"let swing_{index} = abs({difference})",
                            f"meas tran before_{index} max swing_{index} from=0 to={ENABLE_AT:.6g}",
                            f"echo \"before_{index} = $&before_{index}\""]
        return "\n".join(lines + ["", ".control"] + control + [".endc", ".end", ""])

    def simulate(self, run, pairs):
        folder = self.directory / run
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{run}.sp"
        log = folder / f"{run}.log"
        deck.write_text(self.deck(run, pairs))
        say(f"{run}: started")
        started = time.time()
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        output = log.read_text(errors="replace")
        problems = [line.strip() for line in output.splitlines()
                    if re.search(r"^\s*error|simulation interrupted|timestep too small|aborted|no such vector|"
                                 r"trouble with|solution failed", line, re.IGNORECASE)]
        if os.waitstatus_to_exitcode(status) != 0 or problems:
            detail = problems[0] if problems else f"exit code {os.waitstatus_to_exitcode(status)}"
            raise BenchError(f"{run} simulation failed ({detail}), see {log}")
        cpu = usage.ru_utime + usage.ru_stime
        windows = {}
        for window in ("pair", "before"):
            found = {int(index): float(value)
                     for index, value in re.findall(rf"^{window}_(\d+) = (\S+)$", output, re.M)}
            if window == "pair" or run == "enable":
                if len(found) != len(pairs):
                    raise BenchError(f"{run} gave {len(found)} of {len(pairs)} stress pairs ({window})")
                windows[window] = [found[index] for index in range(len(pairs))]
        points = re.search(r"Accepted timepoints\s*=\s*(\d+)", output)
        data = measure.read_wrdata(str(folder / f"{run}.txt"), WAVES)
        if data["time"][-1] < 0.999 * self.stop(run):
            raise BenchError(f"{run} stopped at {data['time'][-1]:.4g} s of {self.stop(run):.4g} s")
        ends = ", ".join(f"{name} {data[name][-1]:.3g}" for name in WAVES if not name.startswith("i("))
        say(f"{run}: at the end {ends}")
        say(f"{run}: {cpu:.0f} CPU-s, {time.time() - started:.0f} s"
            + (f", {points.group(1)} time points" if points else ""))
        return windows, cpu


def report(bench, run, pairs, maxima, devices, cells):
    worst = block_worst(pairs, maxima, devices, cells)
    path = bench.directory / f"stress_{run}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "device", "terminals", "pct"])
        for cell, (pct, device, terminals) in sorted(worst.items(), key=lambda item: -item[1][0]):
            writer.writerow([cell, device, "-".join(terminals), f"{pct:.1f}"])
            say(f"{run}: {cell:12s} {pct:6.1f}% {device} {'-'.join(terminals)}")
    pct, device, terminals = loop.worst_stress(pairs, maxima, devices)
    say(f"{run}: worst stress {pct:.1f}% on {device} {'-'.join(terminals)}")
    return pct


def main():
    bench = Bench(os.environ)
    say(f"corner {bench.corner}, VDDA {bench.vdda} V, VDDD {bench.vddd} V, {bench.temp:g} C")
    runs = [run.strip() for run in os.environ.get("DULGYRO_BIASOFF_RUNS", "dc").split(",") if run.strip()]
    unknown = [run for run in runs if run not in RUNS]
    if unknown or not runs:
        raise BenchError(f"DULGYRO_BIASOFF_RUNS names {', '.join(unknown) or 'no run'}; it takes {', '.join(RUNS)}")
    top_text = bench.top.read_text(errors="replace")
    devices = stress.devices(bench.netlist.read_text(errors="replace") + "\n" + top_text, [loop.TOP_INSTANCE])
    if not devices:
        raise BenchError("no rated devices found in the top level")
    pairs = stress.pairs(devices)
    cells = top_cells(top_text)
    say(f"{len(devices)} rated devices, {len(pairs)} node pairs watched")

    # Run the decks side by side, one thread each, and report every run that finished
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {run: pool.submit(bench.simulate, run, pairs) for run in runs}
    results, failures = {}, []
    for run, future in futures.items():
        try:
            results[run] = future.result()
        except BenchError as error:
            failures.append(str(error))
    for run in [run for run in runs if run in results]:
        windows, cpu = results[run]
        pct = report(bench, run, pairs, windows["pair"], devices, cells)
        print(f"stress_{run}_pct = {pct:.2f}")
        if "before" in windows:
            pct = report(bench, "enable_before_edge", pairs, windows["before"], devices, cells)
            print(f"stress_enable_before_edge_pct = {pct:.2f}")
        print(f"cpu_{run}_s = {cpu:.1f}")
    if failures:
        raise BenchError("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        say(f"FAILED: {error}")
        print(f"bias_off: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
