#!/usr/bin/env python3
"""Closed-loop lock bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))
sys.path.insert(0, str(REPOSITORY / "benches"))

from model import measure, stress  # noqa: E402
import osc  # noqa: E402

DEFAULT_TOP = "cells/dulgyro.spice"
FIXTURE = "benches/fcd_load.spice"

TARGET_HZ = 3.2e9
DIVIDE = 32
REFERENCE_PERIOD = 10e-9
BAND_STEP = 0.038
# Band 15 is the lowest frequency, so f falls as the code rises.
BAND_DIRECTION = -1

# middle half of the 0.2 to 0.8 VDDA window, where the lock point must sit
MIDDLE_LOW = 0.35
MIDDLE_HIGH = 0.65
DAC_CODE = 32
ICP_CODE = 14

# transient settings
TIME_STEP = 5e-12
MAX_STEP = 6.25e-12
RESET_RELEASE = 5e-9
SETTLE_TIME = 60e-9
EDGE_RUN_TIME = 28e-9
LOCK_TIME = 0.5e-6
EDGE_TIME = 50e-12
SOURCE_OHMS = 50

# Only the typical corner runs the whole transistor loop. At slow and fast the whole run would pass
# 30 minutes a corner, so the two-run method takes its place, and the bench stops after its checks.
WHOLE_RUN_CORNERS = ("typical",)

# phase step and figures
PHASE_STEP = 0.7e-9
LOCK_CYCLES = 20
POWER_WINDOW = 200e-9

# Nodes of the settled pre-run that the edge and lock runs solve afresh, because the pump is
# enabled in them: the enable level, its level shifter and the pump itself.
PUMP_NODES = re.compile(r"^(cp_en|code_cp_en|xdut\.cp_en_hb?|xdut\.xlvl_cp_en\..*|xdut\.xcp\..*)$")

# The pre-run holds dac_fast high, as the start-up sequence does, so that the gyrator bias settles
# through the bypassed DAC filter: behind the 0.43 us filter the bias of the loop deck, which
# differs from the oscillator bench's by a fraction of a millivolt, drifted through the whole lock
# run. The edge and lock runs release it, and solve its path afresh.
FAST_NODES = re.compile(r"^(dac_fast|xdut\.dac_fast_hb?|xdut\.xlvl_dac_fast\..*|xdut\.xdac\.fast_b)$")

PINS = ("vdda vddd 0 ref_in clk_outp clk_outn fb state0 state1 up dn perr win_hi win_lo "
        "band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 icp0 icp1 icp2 icp3 icp4 pre0 pre1 "
        "cp_en bias_en dac_fast win_en div_rst_n")
TOP_INSTANCE = f"xdut {PINS} dulgyro"
LOGIC_OUTPUTS = ("fb", "state0", "state1", "up", "dn", "perr", "win_hi", "win_lo")


class BenchError(Exception):
    pass


def say(text):
    print(f"loop: {text}", flush=True)


# Pure helpers

def _finite(value, label):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} is not finite")
    return value


def step_sign(vctrl, vdda):
    """+1 when feedback must lead the reference (DN first), -1 when it must lag.

    A control voltage above the window centre is pulled down by a leading
    feedback edge, one below it is pushed up by a lagging edge.
    """
    vctrl = _finite(vctrl, "vctrl")
    vdda = _finite(vdda, "VDDA")
    if vdda <= 0:
        raise ValueError(f"VDDA must be positive, got {vdda}")
    if not 0 <= vctrl <= vdda:
        raise ValueError(f"vctrl {vctrl} V lies outside 0 to VDDA ({vdda} V)")
    return 1 if vctrl >= 0.5 * vdda else -1


def reference_edge(fb_edges, vctrl, vdda, step=PHASE_STEP, period=REFERENCE_PERIOD):
    """Time of the first reference edge, placed a phase step from the first fb edge.

    The fb edges come from a run with the pump off, so they are the edges that
    the lock run's first comparison will see.
    """
    edges = np.asarray(fb_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("at least two fb edges are needed to place the reference")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("fb edges must be finite and increasing")
    step = _finite(step, "step")
    if not 0 < step < 0.5 * period:
        raise ValueError(f"phase step {step} s must lie between 0 and half a reference period")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing / period - 1) > 0.02):
        raise ValueError(f"fb edges are not 100 MHz apart (spacing {spacing.min():.4g} to {spacing.max():.4g} s)")
    first = edges[0] + step_sign(vctrl, vdda) * step
    if first <= EDGE_TIME:
        raise ValueError(f"the reference edge would fall at {first:.4g} s, before the run starts")
    return float(first)


def pulse_delay(edge_time, rise=EDGE_TIME):
    """Delay of a linear pulse source whose mid-swing crossing falls at edge_time."""
    delay = _finite(edge_time, "edge time") - 0.5 * _finite(rise, "rise time")
    if delay <= 0:
        raise ValueError(f"edge at {edge_time} s is too early for a {rise} s rise")
    return delay


def bits(code, width):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** width:
        raise ValueError(f"code {code!r} does not fit in {width} bits")
    return [(int(code) >> index) & 1 for index in range(width)]


def analysis_seconds(log_text):
    """CPU seconds of the analysis, from ngspice's rusage report."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    if not found:
        raise ValueError("the log has no analysis time (rusage missing)")
    return float(found[-1])


# Decks and runs

class Bench:
    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise BenchError(f"environment lacks {' '.join(missing)}")
        self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        self.directory = Path(environment["SIGNOFF_DIR"]).resolve()
        self.corner = environment["SIGNOFF_CORNER"]
        self.vdda = _finite(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
        self.vddd = _finite(environment["SIGNOFF_VDDD"], "SIGNOFF_VDDD")
        top = environment.get("DULGYRO_TOP") or DEFAULT_TOP
        self.top = Path(top) if Path(top).is_absolute() else (REPOSITORY / top)
        self.top = self.top.resolve()
        self.behavioural = self.top != (REPOSITORY / DEFAULT_TOP).resolve()
        self.fixture = REPOSITORY / FIXTURE
        for label, path in (("header", self.header), ("netlist", self.netlist),
                            ("top level", self.top), ("driver fixture", self.fixture)):
            if not path.is_file():
                raise BenchError(f"{label} file {path} is missing")
        self.directory.mkdir(parents=True, exist_ok=True)
        self.fixture_in_header = "fcd_load" in self.header.read_text(errors="replace")

    def deck(self, title, band, vctrl, pump, reference, saves, control, release=None, initial=(), kick=False,
             fast=False):
        lines = [f"* dulgyro loop {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {self.top}",
                 *([] if self.fixture_in_header else [f".include {self.fixture}"]),
                 ""]

        lines += ["* supplies", "vvdda vdda 0 {vdd}", "vvddd vddd 0 {vddd}", "vvfcd vfcd 0 {vdd}", "vsub sub! 0 0"]

        lines += ["", "* static codes at 1.2 V levels"]
        codes = {f"band{i}": b for i, b in enumerate(bits(band, 4))}
        codes.update({f"dac{i}": b for i, b in enumerate(bits(DAC_CODE, 6))})
        codes.update({f"icp{i}": b for i, b in enumerate(bits(ICP_CODE, 5))})
        codes.update(pre0=0, pre1=0, cp_en=int(pump), bias_en=1, dac_fast=int(fast), win_en=1)
        for name, level in codes.items():
            lines += [f"vcode_{name} code_{name} 0 {'{vddd}' if level else '0'}", f"rcode_{name} code_{name} {name} 1e3"]

        lines += ["", "* divider reset release"]
        if release is None:
            lines.append("vreset reset_source 0 0")
        else:
            lines.append(f"vreset reset_source 0 pwl(0 0 {release:.6g} 0 {release + EDGE_TIME:.6g} {{vddd}})")
        lines.append(f"rreset reset_source div_rst_n {SOURCE_OHMS}")

        lines += ["", "* reference"]
        if reference is None:
            lines.append("vref ref_source 0 0")
        else:
            delay = pulse_delay(reference)
            width = 0.5 * REFERENCE_PERIOD - EDGE_TIME
            lines.append(f"vref ref_source 0 pulse(0 {{vddd}} {delay:.9g} {EDGE_TIME:.6g} {EDGE_TIME:.6g} "
                         f"{width:.6g} {REFERENCE_PERIOD:.6g})")
        lines.append(f"rref ref_source ref_in {SOURCE_OHMS}")

        lines += ["", "* device under test, logic inputs and driver fixture as loads", TOP_INSTANCE]
        lines += [f"cload_{name} {name} 0 5f" for name in LOGIC_OUTPUTS]
        lines.append("xfcd clk_outp clk_outn vfcd 0 fcd_load")
        if kick:
            lines.append("ikick xdut.tankp 0 pwl(0 0 0.1n 100u 0.2n 0)")
        lines += list(initial)

        # The disabled pump leaves high-impedance nodes, on which the operating point fails. A 10 GOhm
        # shunt on every node lets it converge, and draws 125 pA from vctrl.
        lines += [".options method=trap klu rshunt=1e10"]
        if saves:
            lines.append(".save " + " ".join(saves))
        lines += ["", ".control"] + control + [".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, text):
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        deck.write_text(text)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, check=False)
        output = log.read_text(errors="replace")
        problems = [line.strip() for line in output.splitlines()
                    if re.search(r"^\s*error|simulation interrupted|timestep too small|"
                                 r"aborted|no such vector|trouble with", line, re.IGNORECASE)]
        if result.returncode != 0 or problems:
            detail = problems[0] if problems else f"exit code {result.returncode}"
            raise BenchError(f"{name} simulation failed ({detail}), see {log}")
        return folder, output

    def transient(self, name, band, vctrl, pump, reference, stop, vectors, stress_pairs=(), release=None,
                  initial=(), kick=False, snapshot=None, fast=False):
        saves = [f"v({node})" if not node.startswith("i(") else node for node in vectors]
        nodes = sorted({node for a, b, _ in stress_pairs for node in (a, b)} - {"0"})
        saves += [f"v({node})" for node in nodes]
        control = [f"tran {TIME_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
                   "rusage all",
                   "set wr_singlescale",
                   "set wr_vecnames",
                   f"wrdata {name}.txt " + " ".join(saves[:len(vectors)])]
        if snapshot:
            control.append(f"wrnodev {snapshot}")

        # Take each watched pair's largest voltage inside ngspice, which keeps the waveforms off the disk
        for index, (a, b, _) in enumerate(stress_pairs):
            difference = f"v({a})" if b == "0" else (f"v({b})" if a == "0" else f"v({a})-v({b})")
            control += [f"let pair_{index} = vecmax(abs({difference}))",
                        f"echo \"pair_{index} = $&pair_{index}\""]
        text = self.deck(name, band, vctrl, pump, reference, saves, control, release, initial=initial, kick=kick,
                         fast=fast)
        folder, log = self.simulate(name, text)
        data = measure.read_wrdata(str(folder / f"{name}.txt"), vectors)
        if data["time"][-1] < 0.999 * stop:
            raise BenchError(f"{name} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
        maxima = {int(index): float(value) for index, value in re.findall(r"^pair_(\d+) = (\S+)$", log, re.MULTILINE)}
        if len(maxima) != len(stress_pairs):
            raise BenchError(f"{name} gave {len(maxima)} of {len(stress_pairs)} stress pairs")
        return data, log, [maxima[index] for index in range(len(stress_pairs))]

    # Lock point, read warm on the core, its DAC, bias cell and tank loads
    def search(self):
        folder = self.directory / "core"
        folder.mkdir(parents=True, exist_ok=True)
        env = dict(SIGNOFF_HEADER=str(self.header), SIGNOFF_NETLIST=str(self.netlist), SIGNOFF_DIR=str(folder),
                   vdd=self.vdda, temp=float(os.environ["SIGNOFF_TEMP"]),
                   netlist_text=self.netlist.read_text(errors="replace"), anchors={})
        try:
            band, share, gain = osc.lock_point(env, BAND_STEP, BAND_DIRECTION, code=DAC_CODE)
            anchor = osc.nearest_anchor(env, band)
        except osc.BenchError as error:
            raise BenchError(f"lock-point search: {error}") from None
        vctrl = share * self.vdda
        if not MIDDLE_LOW * self.vdda <= vctrl <= MIDDLE_HIGH * self.vdda:
            raise BenchError(f"3.2 GHz needs vctrl {vctrl:.3f} V in band {band}, outside the middle half "
                             f"of the window ({MIDDLE_LOW * self.vdda:.3f} to {MIDDLE_HIGH * self.vdda:.3f} V)")
        return band, vctrl, gain, Path(anchor["path"])

    # Whole deck settled with the pump off and the divider held in reset, started from the core's
    # settled run at the lock band. The loop deck's own operating-point search fails on the core, also
    # with that run's nodes as a guide, so they are held at t = 0 instead.
    def settled_start(self, band, vctrl, anchor):
        guide = []
        # the DAC and gyr are solved afresh: the loop deck's bias gives them a slightly different level
        for line in osc.snapshot_lines(anchor.read_text(errors="replace"), [osc.FOLLOWS_CODE]):
            found = re.match(r"^\.ic v\(([^)]+)\)=(\S+)$", line)
            node = top_node(found.group(1))
            if node:
                guide.append(f".ic v({node})={found.group(2)}")
        held = [f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.mid)={vctrl:.6f}"]
        say(f"started from {len(guide)} nodes of the core's settled run")
        snapshot = self.directory / "settle" / "settled.ic"
        data, _, _ = self.transient("settle", band, vctrl, False, None, SETTLE_TIME,
                                    ["xdut.tankp", "xdut.tankn", "xdut.vctrl"], initial=guide + held,
                                    snapshot="settled.ic", fast=True)
        late = data["time"] >= SETTLE_TIME - 3e-9
        frequency = measure.frequency(data["time"][late], (data["xdut.tankp"] - data["xdut.tankn"])[late], 0.0)
        say(f"settled run: {frequency / 1e9:.4f} GHz after {SETTLE_TIME * 1e9:.0f} ns, vctrl "
            f"{data['xdut.vctrl'][-1]:.4f} V")
        return osc.snapshot_lines(snapshot.read_text(errors="replace"),
                                  [PUMP_NODES, FAST_NODES,
                                   re.compile(r"^(vddd|vfcd|sub!|code_.*|reset_source|ref_source)$")])


# The oscillator bench's nets and the top level's
TOP_NETS = {"outp": "xdut.tankp", "outn": "xdut.tankn", "gyr": "xdut.gyr", "gref": "xdut.gref",
            "ibneg": "xdut.ib_neg", "ibdac": "xdut.ib_dac", "ibcp": "xdut.ib_cp", "ibdiv1": "xdut.ib_div1",
            "ibdiv2": "xdut.ib_div2", "ibdiv3": "xdut.ib_div3", "ibc2c": "xdut.ib_c2c", "ibbuf": "xdut.ib_buf",
            "ibwin": "xdut.ib_win", "div1p": "xdut.div1p", "div1n": "xdut.div1n", "div2p": "xdut.div2p",
            "div2n": "xdut.div2n", "bufp": "clk_outp", "bufn": "clk_outn"}
TOP_CELLS = ("xcore.", "xdac.", "xbias.", "xdiv1.", "xdiv2.", "xbuf.")


def top_node(node):
    """The loop deck's name of an oscillator-bench node, or None where the loop has no such node."""
    node = node.lower()
    if node in TOP_NETS:
        return TOP_NETS[node]
    if node.startswith(TOP_CELLS):
        return "xdut." + node
    if node.startswith("xfcd."):
        return node
    return None


# Worst stress from each pair's largest voltage

def worst_stress(pairs, maxima, devices):
    """(percent, device, terminals) of the pair that comes nearest its rating."""
    if len(pairs) != len(maxima) or not pairs:
        raise BenchError("stress needs one maximum for each watched pair")
    ratios = [value / rating for (_, _, rating), value in zip(pairs, maxima)]
    if not all(math.isfinite(ratio) for ratio in ratios):
        raise BenchError("a stress maximum is not a finite number")
    worst = max(range(len(pairs)), key=lambda index: ratios[index])
    a, b, _ = pairs[worst]
    for path, kind, terminals in devices:
        flat = {terminal: ("0" if node.lower() in stress.GROUND else node) for terminal, node in terminals.items()}
        for first, second in stress.RATED[kind][2]:
            if {flat[first], flat[second]} == {a, b}:
                return 100 * ratios[worst], path, (first, second)
    raise BenchError(f"no device watches the pair {a} {b}")


def _node(word):
    word = word.lower()
    return word[2:-1] if word.startswith("v(") and word.endswith(")") else word


def timed_slice(bench, slice_time):
    """CPU time of a slice of the lock deck from the settled start, and the whole lock run that it
    extrapolates to (CPU time per simulated second times LOCK_TIME)."""
    if not slice_time > 0:
        raise BenchError(f"a slice must be longer than 0 s ({slice_time})")
    band, vctrl, _, anchor = bench.search()
    initial = bench.settled_start(band, vctrl, anchor)
    say(f"slice run: {slice_time * 1e9:.0f} ns of the lock deck at band {band}, vctrl {vctrl:.4f} V")
    data, log, _ = bench.transient("slice", band, vctrl, True, RESET_RELEASE + REFERENCE_PERIOD / 2,
                                   slice_time, ["fb", "xdut.vctrl"], release=RESET_RELEASE, initial=initial)
    cpu = analysis_seconds(log)
    print(f"slice_ns = {slice_time * 1e9:.1f}")
    print(f"slice_points = {data['time'].size}")
    print(f"slice_cpu_s = {cpu:.2f}")
    print(f"whole_run_minutes = {cpu * LOCK_TIME / slice_time / 60:.1f}")
    return 0


def main():
    bench = Bench(os.environ)
    say(f"corner {bench.corner}, VDDA {bench.vdda} V, VDDD {bench.vddd} V, {os.environ['SIGNOFF_TEMP']} C")
    slice_ns = os.environ.get("DULGYRO_SLICE_NS")
    if slice_ns is not None:
        # Timing run outside CI: a slice of the lock deck at any corner, to size the whole run
        return timed_slice(bench, _finite(slice_ns, "DULGYRO_SLICE_NS") * 1e-9)
    if bench.corner not in WHOLE_RUN_CORNERS and not bench.behavioural:
        say("this corner is judged by the two-run method, whose behavioural settling run is not built yet, "
            "so no transistor run is made here and no lock figure is given")
        return 0
    if bench.behavioural:
        say(f"behavioural run: the top level is {bench.top}, not the transistor loop, so its figures only "
            "check the bench")
    else:
        say(f"transistor run: the top level is {bench.top}")

    # Find rated devices
    netlist_text = bench.netlist.read_text(errors="replace") + "\n" + bench.top.read_text(errors="replace")
    devices = stress.devices(netlist_text, [TOP_INSTANCE])
    pairs = stress.pairs(devices) if devices else []
    if devices:
        say(f"{len(devices)} rated devices, {len(pairs)} node pairs watched for stress")
    elif bench.behavioural:
        say("no rated devices found in the top level, so no stress figure is given")
    else:
        raise BenchError("no rated devices found in the transistor top level")

    # Lock point
    band, vctrl, gain, anchor = bench.search()
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    say(f"lock point: band {band}, vctrl {vctrl:.4f} V, {gain / 1e6:.1f} MHz/V")

    # Settled whole deck, then the feedback edges after the divider's release with the pump off
    initial = bench.settled_start(band, vctrl, anchor)
    threshold = 0.5 * bench.vddd
    data, _, _ = bench.transient("edges", band, vctrl, False, None, EDGE_RUN_TIME, ["fb", "xdut.vctrl"],
                                 release=RESET_RELEASE, initial=initial)
    fb_edges = measure.crossings(data["time"], data["fb"], threshold, "rise")
    first = reference_edge(fb_edges, vctrl, bench.vdda)
    frequency = DIVIDE / float(np.median(np.diff(fb_edges)))
    say(f"edge run: {fb_edges.size} fb edges, first at {fb_edges[0] * 1e9:.4f} ns, {frequency / 1e9:.4f} GHz")
    # Only the first fb edge is used. The lock run enables the pump, but the PFD sees no edge before
    # it, so the first edge comes at the same time there.
    lead = "leads" if first > fb_edges[0] else "lags"
    say(f"first reference edge at {first * 1e9:.4f} ns, so feedback {lead} by {PHASE_STEP * 1e9:.1f} ns")

    # Lock run from the same settled state
    say(f"lock run: {LOCK_TIME * 1e6:.1f} us, step at most {MAX_STEP * 1e12:.2f} ps")
    vectors = ["ref_in", "fb", "xdut.vctrl", "xdut.xlpf.mid", "i(vvdda)", "i(vvddd)"]
    data, log, maxima = bench.transient("lock", band, vctrl, True, first, LOCK_TIME, vectors, pairs,
                                        release=RESET_RELEASE, initial=initial)
    time = data["time"]

    # Edge errors
    ref_edges = measure.crossings(time, data["ref_in"], threshold, "rise")
    fb_edges = measure.crossings(time, data["fb"], threshold, "rise")
    indices, errors = measure.edge_pairs(ref_edges, fb_edges)
    if indices[0] != 0:
        raise BenchError("the first reference edge has no fb edge within half a period")
    if np.sign(errors[0]) != -step_sign(vctrl, bench.vdda):
        raise BenchError(f"the first phase error ({errors[0] * 1e12:.1f} ps) has the wrong sign")
    lock_error = measure.lock_error(ref_edges, fb_edges, LOCK_CYCLES)
    initial_error = measure.initial_error(ref_edges, fb_edges)
    say(f"{errors.size} paired edges, first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps")

    # Power in lock
    window = time >= time[-1] - POWER_WINDOW
    power = (measure.average_power(time[window], bench.vdda, data["i(vvdda)"][window])
             + measure.average_power(time[window], bench.vddd, data["i(vvddd)"][window]))

    vctrl_final = float(np.mean(data["xdut.vctrl"][time >= time[-1] - REFERENCE_PERIOD]))
    cpu = analysis_seconds(log)

    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"initial_error_ps = {initial_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"vctrl_final_v = {vctrl_final:.4f}")
    print(f"cpu_s = {cpu:.2f}")
    print(f"points = {time.size}")

    # Device stress
    if devices:
        pct, device, terminals = worst_stress(pairs, maxima, devices)
        say(f"worst stress on {device} {'-'.join(terminals)}")
        print(f"stress_pct = {pct:.2f}")
    usage = os.times()
    print(f"bench_cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        say(f"FAILED: {error}")
        print(f"loop: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
