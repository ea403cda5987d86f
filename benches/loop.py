#!/usr/bin/env python3
"""Closed-loop lock bench"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))
from model import calibration, events, measure, stress  # noqa: E402

sys.path.insert(0, str(REPOSITORY / "benches"))
import filter_values  # noqa: E402
import loop_blocks  # noqa: E402
import osc  # noqa: E402
import tuning  # noqa: E402

DEFAULT_TOP = "cells/dulgyro.spice"
SETTLE_TOP = "benches/loop_settle.spice"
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
PUMP_CODES = (0, 14, 31)

# transient settings of the whole transistor deck
TIME_STEP = 5e-12
MAX_STEP = 6.25e-12
RESET_RELEASE = 5e-9
SETTLE_TIME = 60e-9
EDGE_RUN_TIME = 28e-9
LOCK_TIME = 0.5e-6
EDGE_TIME = 50e-12
SOURCE_OHMS = 50

# phase step and figures
PHASE_STEP = 0.7e-9
LOCK_CYCLES = 20
POWER_WINDOW = 200e-9

# settling run: behavioural oscillator and divider, the rest on transistors
SETTLE_MIN_TIME = 1.2e-6
SETTLE_EXTENSION = 0.3e-6
SETTLE_EXTENSIONS = 3
SETTLED_CHANGE = 1e-12
SETTLE_STEP = 10e-12
# ngspice samples the fb and reference edges once or twice on their way at this step. Against a
# 10 ps step the edge errors moved by at most 1.5 ps at 20 ps, and by 4 ps at 40 ps (first 200 ns of
# the settling deck at typical, schematic). 30 ps keeps the bench within 30 CPU-minutes at fast.
SETTLE_MAX_STEP = 30e-12
CURVE_POINTS = 13
CLOCK_HZ = TARGET_HZ
FIRST_FB = RESET_RELEASE + 0.25 * REFERENCE_PERIOD
# Each part of the settling run ends three quarters of a period after a reference edge, where the
# reference, fb, UP and DN are all low, so the next part starts from a quiet snapshot.
PART_END = 0.75
# A drive edge much faster than the time step is found only at the step after it, which put the fb
# edges on the step grid (6 ps of error in a 300 ns settling deck at typical, schematic). Half the
# rise comes from the drive's own edge to avoid it.
FB_DRIVE_SHARE = 0.5
FB_FIT_OHMS = (250, 750, 1500, 2500, 4500)
FB_FIT_STOP = 1.6e-9
FB_BENCH_LOAD = 5e-15

# ten-cycle run on the whole transistor deck
TEN_CYCLES = 10
PRE_RUN_TIME = 41e-9
PRE_RUN_RELEASE = 30e-9
# The first fb edge after the release sets the PFD's DN flip-flop, and with no reference it would stay
# set into the ten-cycle run, where the enabled pump would pull vctrl down before the step. One
# reference pulse after that edge resets the PFD, and the pre-run ends before the next fb edge.
PRE_RUN_REFERENCE = 38e-9
PRE_RUN_PULSE = 2e-9
PUMP_IDLE_VOLTS = 5e-3
PREROLL_LIMIT = 50e-9
TEN_MARGIN = 2e-9

# Nodes of a pre-run that the runs started from it solve afresh, because the pump is enabled in
# them: the enable level, its level shifter and the pump itself.
PUMP_NODES = re.compile(r"^(cp_en|code_cp_en|xdut\.cp_en_hb?|xdut\.xlvl_cp_en\..*|xdut\.xcp\..*)$")

# The pre-run holds dac_fast high, as the start-up sequence does, so that the gyrator bias settles
# through the bypassed DAC filter: behind the 0.43 us filter the bias of the loop deck, which
# differs from the oscillator bench's by a fraction of a millivolt, drifted through the whole lock
# run. The runs started from it release it, and solve its path afresh, the DAC's start kick and bypass
# hold with it, so that their filter is in as it is after the first band count.
FAST_NODES = re.compile(r"^(dac_fast|xdut\.dac_fast_hb?|xdut\.xlvl_dac_fast\..*|"
                        r"xdut\.xdac\.(fast_b|hs|hold|hold_b|ks|kt|kn|bf))$")

# The bench's own sources, which every run sets for itself
SOURCE_NODES = re.compile(r"^(vddd|vfcd|sub!|code_.*|reset_source|ref_source)$")

# The settling run's behavioural nodes, which a continued part sets by parameter or solves afresh
BEHAVIOURAL_NODES = re.compile(r"^xdut\.(freq|phase|divided|fb_drive)$")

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


def _series(values, label, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not numeric") from None
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{label} must be a series of at least {least} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds values that are not finite")
    return array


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


# Settling run: oscillator and divider fitted to the corner

def oscillator_parameters(curve_v, curve_hz):
    """.param lines of the settling top level's tuning curve, settle_vK and settle_fK."""
    curve_v = _series(curve_v, "tuning-curve vctrl")
    curve_hz = _series(curve_hz, "tuning-curve frequency")
    if curve_v.size != CURVE_POINTS or curve_hz.size != CURVE_POINTS:
        raise ValueError(f"the settling top level takes {CURVE_POINTS} tuning points, got "
                         f"{curve_v.size} and {curve_hz.size}")
    if np.any(np.diff(curve_v) <= 0):
        raise ValueError("tuning-curve vctrl must increase")
    if np.any(curve_hz <= 0) or np.any(np.diff(curve_hz) <= 0):
        raise ValueError("tuning-curve frequency must be positive and rise with vctrl")
    return [f".param settle_v{k}={volts:.6f} settle_f{k}={hertz:.6f}"
            for k, (volts, hertz) in enumerate(zip(curve_v, curve_hz))]


def fitted_drive(ohms, rises_s, delays_s, rise_s):
    """Source resistance whose fb rise is rise_s, and its delay from the drive's mid-swing to fb's,
    interpolated in the fit runs' rise against resistance."""
    ohms = _series(ohms, "fit resistances", least=2)
    rises_s = _series(rises_s, "fit rises", least=2)
    delays_s = _series(delays_s, "fit delays", least=2)
    rise_s = _finite(rise_s, "fb rise time")
    if not ohms.size == rises_s.size == delays_s.size:
        raise ValueError("the fit needs one rise and one delay for each resistance")
    if np.any(np.diff(ohms) <= 0) or np.any(np.diff(rises_s) <= 0):
        raise ValueError("the fit's rise must grow with its resistance")
    if not rises_s[0] <= rise_s <= rises_s[-1]:
        raise ValueError(f"an fb rise of {rise_s * 1e12:.1f} ps lies outside the fit's "
                         f"{rises_s[0] * 1e12:.1f} to {rises_s[-1] * 1e12:.1f} ps")
    return float(np.interp(rise_s, rises_s, ohms)), float(np.interp(rise_s, rises_s, delays_s))


def drive_latency(latency_s, delay_s):
    """Latency to the drive's mid-swing: the divider's less the fb edge's own delay behind the drive."""
    latency_s = _finite(latency_s, "divider latency")
    delay_s = _finite(delay_s, "fb delay")
    if not 0 <= delay_s < latency_s:
        raise ValueError(f"an fb delay of {delay_s:.3g} s does not fit in a divider latency of {latency_s:.3g} s")
    return latency_s - delay_s


def divider_offset(frequency_hz, latency_s, first_fb_s=FIRST_FB):
    """settle_theta0 that puts the first fb edge at first_fb_s while the oscillator runs at frequency_hz."""
    frequency_hz = _finite(frequency_hz, "oscillator frequency")
    if frequency_hz <= 0:
        raise ValueError("the oscillator frequency must be positive")
    return frequency_hz * (_finite(first_fb_s, "first fb edge") - _finite(latency_s, "latency")) / DIVIDE


def edge_gain(rise_s, reference_hz=1 / REFERENCE_PERIOD):
    """tanh gain on sin(2 pi theta) that gives the fb drive a 20-80% rise of rise_s."""
    rise_s = _finite(rise_s, "drive rise")
    if rise_s <= 0:
        raise ValueError("the drive rise must be positive")
    return 2 * math.atanh(0.6) / (2 * math.pi * reference_hz * rise_s)


def divider_parameters(latency_s, fb_ohms, drive_rise_s, theta0, start_s=0.0, phase0=0.0):
    """.param lines of the settling top level's divider, clock and phase start."""
    return [f".param settle_clock={CLOCK_HZ:.6g} settle_divide={DIVIDE}",
            f".param settle_latency={_finite(latency_s, 'latency'):.6e} settle_fb_ohms={_finite(fb_ohms, 'fb R'):.6g}",
            f".param settle_edge_gain={edge_gain(drive_rise_s):.6g} settle_theta0={_finite(theta0, 'theta0'):.12g}",
            f".param settle_start={_finite(start_s, 'start'):.12e} settle_phase0={_finite(phase0, 'phase0'):.12g}"]


def load_parameters(core_load_f):
    """.param line of the core's measured capacitance on vctrl."""
    core_load_f = _finite(core_load_f, "core load")
    if not core_load_f > 0:
        raise ValueError(f"the core's load on vctrl must be positive, got {core_load_f}")
    return [f".param settle_core_load={core_load_f:.6e}"]


def part_end(first_reference_s, least_s, period=REFERENCE_PERIOD):
    """First time at least least_s that lies PART_END of a period after a reference edge."""
    cycles = math.ceil((least_s - first_reference_s) / period - PART_END - 1e-9)
    return first_reference_s + (max(cycles, 0) + PART_END) * period


def local_reference(first_reference_s, start_s, period=REFERENCE_PERIOD):
    """First reference edge after start_s, on a run's own time axis that begins there."""
    local = (first_reference_s - start_s) % period
    return local if local > EDGE_TIME else local + period


def settled(errors_s, cycles=LOCK_CYCLES, change=SETTLED_CHANGE):
    """True when the edge error moved by less than change from each cycle to the next over the last cycles."""
    errors_s = _series(errors_s, "edge errors")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    if errors_s.size < cycles + 1:
        return False
    return bool(np.max(np.abs(np.diff(errors_s[-(cycles + 1):]))) < change)


# Ten-cycle run: count and first corrections

def periods_per_feedback(time, tank_v, fb_edges):
    """Rising zero crossings of the tank's differential voltage between consecutive fb rising edges."""
    edges = _series(fb_edges, "fb edges", least=2)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("fb edges must increase")
    time = _series(time, "time", least=2)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("the fb edges lie outside the tank record")
    rises = measure.crossings(time, tank_v, 0.0, "rise")
    return np.diff(np.searchsorted(rises, edges))


def count_problems(counts, periods=TEN_CYCLES, divide=DIVIDE):
    """Messages for every feedback period that does not hold exactly divide oscillator periods."""
    counts = np.asarray(counts)
    problems = []
    if counts.size < periods:
        problems.append(f"only {counts.size} whole feedback periods, {periods} needed")
    problems += [f"feedback period {index + 1} holds {int(count)} oscillator periods, not {divide}"
                 for index, count in enumerate(counts[:periods]) if count != divide]
    return problems


def correction_problems(vctrl_before, vctrl_after, vctrl_start, vdda, errors_s):
    """Messages for a first correction of the wrong sign: the first pump pulse must move vctrl toward
    the window centre, and the errors at the second and third reference edges must be smaller in
    magnitude than at the first."""
    errors_s = _series(errors_s, "edge errors")
    toward = -step_sign(vctrl_start, vdda)
    moved = _finite(vctrl_after, "vctrl after") - _finite(vctrl_before, "vctrl before")
    problems = []
    if moved * toward <= 0:
        problems.append(f"the first pump pulse moved vctrl by {moved * 1e3:+.2f} mV, away from the window centre")
    if errors_s.size < 3:
        problems.append(f"only {errors_s.size} paired edges, three needed")
        return problems
    for index in (1, 2):
        if abs(errors_s[index]) >= abs(errors_s[0]):
            problems.append(f"the error at reference edge {index + 1} ({errors_s[index] * 1e12:+.1f} ps) is not "
                            f"smaller than at the first ({errors_s[0] * 1e12:+.1f} ps)")
    return problems


def pump_at_code(codes, currents_a, code):
    """Current at each vctrl of the pump table at code, from a straight-line fit over the measured codes."""
    codes = _series(codes, "pump codes", least=2)
    currents_a = np.asarray(currents_a, dtype=float)
    if currents_a.ndim != 2 or currents_a.shape[0] != codes.size or not np.all(np.isfinite(currents_a)):
        raise ValueError("pump currents must be a finite table of one row for each code")
    slope, offset = np.polyfit(codes, currents_a, 1)
    return offset + slope * _finite(code, "pump code")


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
        self.temp = _finite(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
        top = environment.get("DULGYRO_TOP") or DEFAULT_TOP
        self.top = Path(top) if Path(top).is_absolute() else (REPOSITORY / top)
        self.top = self.top.resolve()
        self.behavioural = self.top != (REPOSITORY / DEFAULT_TOP).resolve()
        self.settle_top = REPOSITORY / SETTLE_TOP
        self.fixture = REPOSITORY / FIXTURE
        for label, path in (("header", self.header), ("netlist", self.netlist), ("top level", self.top),
                            ("settling top level", self.settle_top), ("driver fixture", self.fixture)):
            if not path.is_file():
                raise BenchError(f"{label} file {path} is missing")
        self.directory.mkdir(parents=True, exist_ok=True)
        self.fixture_in_header = "fcd_load" in self.header.read_text(errors="replace")

    def corner_blocks(self):
        return dict(header=self.header, netlist=self.netlist, directory=self.directory, vdda=self.vdda,
                    vddd=self.vddd, temp=self.temp, name=self.corner)

    def deck(self, title, top, band, icp, pump, reference, saves, control, release=None, initial=(), kick=False,
             fast=False, parameters=(), method="trap", pulse=None):
        lines = [f"* dulgyro loop {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 *parameters,
                 f".include {top}",
                 *([] if self.fixture_in_header else [f".include {self.fixture}"]),
                 ""]

        lines += ["* supplies", "vvdda vdda 0 {vdd}", "vvddd vddd 0 {vddd}", "vvfcd vfcd 0 {vdd}", "vsub sub! 0 0"]

        lines += ["", "* static codes at 1.2 V levels"]
        codes = {f"band{i}": b for i, b in enumerate(bits(band, 4))}
        codes.update({f"dac{i}": b for i, b in enumerate(bits(DAC_CODE, 6))})
        codes.update({f"icp{i}": b for i, b in enumerate(bits(icp, 5))})
        codes.update(pre0=0, pre1=0, cp_en=int(pump), bias_en=1, dac_fast=int(fast), win_en=1)
        for name, level in codes.items():
            lines += [f"vcode_{name} code_{name} 0 {'{vddd}' if level else '0'}", f"rcode_{name} code_{name} {name} 1e3"]

        # None holds the divider in reset, "released" runs it from the start, a time releases it then
        lines += ["", "* divider reset release"]
        if release is None:
            lines.append("vreset reset_source 0 0")
        elif release == "released":
            lines.append("vreset reset_source 0 {vddd}")
        else:
            lines.append(f"vreset reset_source 0 pwl(0 0 {release:.6g} 0 {release + EDGE_TIME:.6g} {{vddd}})")
        lines.append(f"rreset reset_source div_rst_n {SOURCE_OHMS}")

        lines += ["", "* reference"]
        if pulse is not None:
            start = pulse_delay(pulse[0])
            end = start + pulse[1]
            lines.append(f"vref ref_source 0 pwl(0 0 {start:.9g} 0 {start + EDGE_TIME:.9g} {{vddd}} {end:.9g} {{vddd}} "
                         f"{end + EDGE_TIME:.9g} 0)")
        elif reference is None:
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
        lines += [f".options method={method} klu rshunt=1e10"]
        if saves:
            lines.append(".save " + " ".join(saves))
        lines += ["", ".control", "set num_threads=1"] + control + [".endc", ".end", ""]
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

    def transient(self, name, stop, vectors, *, band, pump, reference, top=None, icp=ICP_CODE, stress_pairs=(),
                  release=None, initial=(), kick=False, snapshot=None, fast=False, parameters=(), step=TIME_STEP,
                  max_step=MAX_STEP, method="trap", pulse=None):
        saves = [f"v({node})" if not node.startswith("i(") else node for node in vectors]
        nodes = sorted({node for a, b, _ in stress_pairs for node in (a, b)} - {"0"})
        saves += [f"v({node})" for node in nodes]
        control = [f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}",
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
        text = self.deck(name, top or self.top, band, icp, pump, reference, saves, control, release,
                         initial=initial, kick=kick, fast=fast, parameters=parameters, method=method, pulse=pulse)
        folder, log = self.simulate(name, text)
        data = measure.read_wrdata(str(folder / f"{name}.txt"), vectors)
        if data["time"][-1] < 0.999 * stop:
            raise BenchError(f"{name} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
        maxima = {int(index): float(value) for index, value in re.findall(r"^pair_(\d+) = (\S+)$", log, re.MULTILINE)}
        if len(maxima) != len(stress_pairs):
            raise BenchError(f"{name} gave {len(maxima)} of {len(stress_pairs)} stress pairs")
        return data, log, [maxima[index] for index in range(len(stress_pairs))]

    # Lock point, read warm on the core, its DAC, bias cell and tank loads
    def oscillator_environment(self):
        return tuning.oscillator_environment(self.header, self.netlist, self.directory / "core", self.vdda,
                                             self.temp)

    def search(self):
        env = self.oscillator_environment()
        try:
            band, share, gain = osc.lock_point(env, BAND_STEP, BAND_DIRECTION, code=DAC_CODE)
            anchor = osc.nearest_anchor(env, band)
        except osc.BenchError as error:
            raise BenchError(f"lock-point search: {error}") from None
        vctrl = share * self.vdda
        self.check_middle(band, vctrl)
        return band, vctrl, gain, Path(anchor["path"])

    def check_middle(self, band, vctrl):
        if not MIDDLE_LOW * self.vdda <= vctrl <= MIDDLE_HIGH * self.vdda:
            raise BenchError(f"3.2 GHz needs vctrl {vctrl:.3f} V in band {band}, outside the middle half "
                             f"of the window ({MIDDLE_LOW * self.vdda:.3f} to {MIDDLE_HIGH * self.vdda:.3f} V)")

    def anchor_guide(self, anchor, vctrl, c1):
        """The core's settled nodes under their loop-deck names, with vctrl and C1 held."""
        guide = []
        # the DAC and gyr are solved afresh: the loop deck's bias gives them a slightly different level
        for line in osc.snapshot_lines(anchor.read_text(errors="replace"), [osc.FOLLOWS_CODE]):
            found = re.match(r"^\.ic v\(([^)]+)\)=(\S+)$", line)
            node = top_node(found.group(1))
            if node:
                guide.append(f".ic v({node})={found.group(2)}")
        say(f"started from {len(guide)} nodes of the core's settled run")
        return guide + [f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.mid)={c1:.6f}"]

    def restart_lines(self, snapshot, drop=()):
        return osc.snapshot_lines(snapshot.read_text(errors="replace"), [SOURCE_NODES, *drop])

    # Whole deck settled with the pump off and the divider held in reset, started from the core's
    # settled run at the lock band. The loop deck's own operating-point search fails on the core, also
    # with that run's nodes as a guide, so they are held at t = 0 instead.
    def settled_start(self, band, vctrl, anchor):
        data, _, _ = self.transient("settle", SETTLE_TIME, ["xdut.tankp", "xdut.tankn", "xdut.vctrl"], band=band,
                                    pump=False, reference=None, initial=self.anchor_guide(anchor, vctrl, vctrl),
                                    snapshot="settled.ic", fast=True)
        late = data["time"] >= SETTLE_TIME - 3e-9
        frequency = measure.frequency(data["time"][late], (data["xdut.tankp"] - data["xdut.tankn"])[late], 0.0)
        say(f"settled run: {frequency / 1e9:.4f} GHz after {SETTLE_TIME * 1e9:.0f} ns, vctrl "
            f"{data['xdut.vctrl'][-1]:.4f} V")
        return self.restart_lines(self.directory / "settle" / "settled.ic", [PUMP_NODES, FAST_NODES])


# The oscillator bench's nets and the top level's
# The oscillator bench ends ib_cp, ib_div3, ib_c2c and ib_win in resistors, so their levels there are not
# the loop deck's. Held at them, they kept the switched rails of div3 and c2c off through the pre-run.
TOP_NETS = {"outp": "xdut.tankp", "outn": "xdut.tankn", "gyr": "xdut.gyr", "gref": "xdut.gref",
            "ibneg": "xdut.ib_neg", "ibdac": "xdut.ib_dac", "ibdiv1": "xdut.ib_div1",
            "ibdiv2": "xdut.ib_div2", "ibbuf": "xdut.ib_buf",
            "div1p": "xdut.div1p", "div1n": "xdut.div1n", "div2p": "xdut.div2p",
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


def cpu_seconds(children_only=False):
    usage = os.times()
    children = usage.children_user + usage.children_system
    return children if children_only else children + usage.user + usage.system


def rated_devices(bench):
    netlist_text = bench.netlist.read_text(errors="replace") + "\n" + bench.top.read_text(errors="replace")
    devices = stress.devices(netlist_text, [TOP_INSTANCE])
    pairs = stress.pairs(devices) if devices else []
    if devices:
        say(f"{len(devices)} rated devices, {len(pairs)} node pairs watched for stress")
    elif bench.behavioural:
        say("no rated devices found in the top level, so no stress figure is given")
    else:
        raise BenchError("no rated devices found in the transistor top level")
    return devices, pairs


# Block measurements at the corner

def measure_blocks(bench):
    """Tuning curve and lock point, divider and PFD timing, pump currents, filter values and the
    calibrated pump code, every one simulated at this corner."""
    started = cpu_seconds(children_only=True)
    corner = bench.corner_blocks()

    # Run the PFD and pump decks beside the tuning runs, because neither needs the lock point
    say("block runs: PFD and pump on transistors, beside the tuning runs")
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(lambda: (loop_blocks.pfd_timing(corner), loop_blocks.pump_currents(corner, codes=PUMP_CODES)))

        # The 3 ns runs' curve serves the settling run and the step comparison near the lock point; the
        # slow ramp of the warm curve would take the bench past 30 CPU-minutes at fast.
        say("tuning runs: core, DAC and bias cell on transistors, started warm, 3 ns at each vctrl")
        try:
            curve = tuning.measure(bench.oscillator_environment(), warm=False)
        except tuning.TuningError as error:
            raise BenchError(str(error)) from None
        pfd, pump = blocks.result()
    bench.check_middle(curve["band"], curve["vctrl_v"])
    tuning.report(curve)

    # Pick the pump code by the logic's own rule, from the counts at the presets
    shares = list(tuning.CURVE_SHARES)
    f_low, f_high = (float(curve["curve_hz"][shares.index(share)]) for share in tuning.CALIBRATION_WINDOW)
    difference = calibration.count_difference(f_low, f_high)
    icp = calibration.pump_code(difference)
    kvco_counted = calibration.counted_gain(f_low, f_high, bench.vdda)
    print(f"icp_code = {icp}")
    print(f"kvco_counted_mhz_per_v = {kvco_counted / 1e6:.2f}")
    say(f"gain calibration: counts at {tuning.CALIBRATION_WINDOW[0]} and {tuning.CALIBRATION_WINDOW[1]} VDDA "
        f"differ by {difference} over {calibration.COUNT_CYCLES} cycles ({kvco_counted / 1e6:.1f} MHz/V), "
        f"pump code {icp}")

    say("block runs: divider and filter on transistors")
    divider = loop_blocks.divider_timing(corner, frequency_hz=TARGET_HZ, swing_v=curve["swing_v"])
    values = filter_values.filter_values(corner, curve["band"], curve["vctrl_v"])
    values["core_load_f"] = filter_values.vctrl_load(corner, curve["band"], curve["vctrl_v"], parts=("core",))
    print(f"divider_latency_ps = {divider['latency_s'] * 1e12:.2f}")
    print(f"fb_rise_ps = {divider['fb_rise_s'] * 1e12:.2f}")
    print(f"pfd_clock_to_up_ps = {pfd['clock_to_up_s'] * 1e12:.2f}")
    print(f"pfd_clock_to_dn_ps = {pfd['clock_to_dn_s'] * 1e12:.2f}")
    print(f"pfd_reset_overlap_ps = {pfd['reset_overlap_s'] * 1e12:.2f}")
    print(f"filter_r_kohm = {values['r_ohm'] / 1e3:.4f}")
    print(f"filter_c1_pf = {values['c1_f'] * 1e12:.4f}")
    print(f"filter_c2_pf = {values['c2_f'] * 1e12:.4f}")
    print(f"vctrl_load_pf = {values['load_f'] * 1e12:.4f}")
    print(f"core_vctrl_load_pf = {values['core_load_f'] * 1e12:.4f}")
    up = pump_at_code(pump["codes"], pump["up_a"], icp)
    dn = pump_at_code(pump["codes"], pump["dn_a"], icp)
    for volts, source, sink in zip(pump["vctrl_v"], up, dn):
        say(f"pump at code {icp}: vctrl {volts:.3f} V, UP {source * 1e6:.2f} uA, DN {sink * 1e6:.2f} uA")
    print(f"block_cpu_s = {cpu_seconds(children_only=True) - started:.1f}")
    return dict(curve=curve, icp=icp, divider=divider, pfd=pfd, pump=pump, up_a=up, dn_a=dn, filter=values)


def fb_fit(bench, rise_s):
    """The drive's own rise, the resistance into the PFD's input, the top level's fb wire and the bench's
    load that gives fb the divider's rise, and fb's delay behind the drive, from short runs of that edge."""
    drive_s = FB_DRIVE_SHARE * rise_s
    level = 0.5 * bench.vddd
    lines = ["* dulgyro loop fb drive fit", f".include {bench.header}", f".include {bench.netlist}",
             "vvddd vddd 0 {vddd}", "vsub sub! 0 0", "vref ref 0 0",
             f"bdrive drive 0 v = {{vddd}}/2*(1 + tanh({edge_gain(drive_s):.6g}*sin(2*pi*"
             f"{1 / REFERENCE_PERIOD:g}*(time - 1n))))",
             f"rfb drive fb {FB_FIT_OHMS[0]}",
             "xpfd vddd 0 ref fb up dn perr pfd",
             "xw_fb fb 0 cparasitic C=5f", f"cload_fb fb 0 {FB_BENCH_LOAD:g}",
             *[f"cload_{name} {name} 0 5f" for name in ("up", "dn", "perr")],
             ".options method=gear klu",
             ".control", "set num_threads=1",
             "foreach ohms " + " ".join(str(ohms) for ohms in FB_FIT_OHMS),
             "  alter rfb = $ohms",
             f"  tran 0.5p {FB_FIT_STOP:g}",
             f"  meas tran low when v(fb)={0.2 * bench.vddd:g} rise=1",
             f"  meas tran high when v(fb)={0.8 * bench.vddd:g} rise=1",
             f"  meas tran middle when v(fb)={level:g} rise=1",
             f"  meas tran drive_middle when v(drive)={level:g} rise=1",
             "  let rise = high - low",
             "  let delay = middle - drive_middle",
             "  echo \"fit = $ohms $&rise $&delay\"",
             "end", ".endc", ".end", ""]
    _, log = bench.simulate("fb_fit", "\n".join(lines))
    found = re.findall(r"^fit = (\S+) (\S+) (\S+)$", log, re.MULTILINE)
    if len(found) != len(FB_FIT_OHMS):
        raise BenchError(f"the fb drive fit gave {len(found)} of {len(FB_FIT_OHMS)} runs")
    ohms, rises, delays = (np.array([float(row[k]) for row in found]) for k in range(3))
    fitted, delay = fitted_drive(ohms, rises, delays, rise_s)
    return drive_s, fitted, delay


# Settling run

def settling_run(bench, blocks):
    curve, divider = blocks["curve"], blocks["divider"]
    band, icp, vctrl = curve["band"], blocks["icp"], curve["vctrl_v"]
    frequency = float(np.interp(vctrl, curve["curve_v"], curve["curve_hz"]))
    drive_rise, ohms, delay = fb_fit(bench, divider["fb_rise_s"])
    latency = drive_latency(divider["latency_s"], delay)
    theta0 = divider_offset(frequency, divider["latency_s"])
    first = reference_edge([FIRST_FB, FIRST_FB + DIVIDE / frequency], vctrl, bench.vdda)
    say(f"settling run: band {band}, DAC {DAC_CODE}, icp {icp}, vctrl and C1 at {vctrl:.4f} V, fb "
        f"{'leads' if first > FIRST_FB else 'lags'} by {PHASE_STEP * 1e9:.1f} ns; a {drive_rise * 1e12:.1f} ps drive "
        f"through {ohms:.0f} Ohm gives fb's {divider['fb_rise_s'] * 1e12:.1f} ps, {delay * 1e12:.1f} ps behind it")

    vectors = ["ref_in", "fb", "xdut.vctrl", "xdut.xlpf.mid", "xdut.phase"]
    # Gear, because trap rang on the held core's nodes until an HBT's temperature limiter received NaN
    # when the core was in the settling deck
    common = dict(top=bench.settle_top, band=band, icp=icp, pump=True, step=SETTLE_STEP, max_step=SETTLE_MAX_STEP,
                  method="gear")
    curve_lines = oscillator_parameters(curve["curve_v"], curve["curve_hz"])
    ref_edges, fb_edges = [], []
    start, phase0, cpu, points = 0.0, 0.0, 0.0, 0
    initial = [f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.mid)={vctrl:.6f}"]
    stop = part_end(first, SETTLE_MIN_TIME)
    for part in range(SETTLE_EXTENSIONS + 1):
        name = f"settle_{part}"
        parameters = curve_lines + divider_parameters(latency, ohms, drive_rise, theta0, start, phase0)
        parameters += load_parameters(blocks["filter"]["core_load_f"])
        release = RESET_RELEASE if part == 0 else "released"
        data, log, _ = bench.transient(name, stop - start, vectors, reference=local_reference(first, start),
                                       release=release, initial=initial, parameters=parameters,
                                       snapshot=f"{name}.ic", **common)
        cpu += analysis_seconds(log)
        points += data["time"].size
        time = data["time"] + start
        level = 0.5 * bench.vddd
        ref_edges.append(measure.crossings(time, data["ref_in"], level, "rise"))
        fb_edges.append(measure.crossings(time, data["fb"], level, "rise"))
        errors = measure.edge_errors(np.concatenate(ref_edges), np.concatenate(fb_edges))
        done = settled(errors)
        say(f"{name}: to {stop * 1e6:.3f} us, {errors.size} paired edges, last {errors[-1] * 1e12:+.2f} ps, "
            f"largest change over the last {LOCK_CYCLES} cycles "
            f"{np.max(np.abs(np.diff(errors[-(LOCK_CYCLES + 1):]))) * 1e12:.3f} ps, "
            f"{'settled' if done else 'still moving'}")
        if done or part == SETTLE_EXTENSIONS:
            break
        phase0 = float(data["xdut.phase"][-1])
        initial = bench.restart_lines(bench.directory / name / f"{name}.ic", [BEHAVIOURAL_NODES])
        start, stop = stop, stop + SETTLE_EXTENSION

    ref_edges, fb_edges = np.concatenate(ref_edges), np.concatenate(fb_edges)
    indices, errors = measure.edge_pairs(ref_edges, fb_edges)
    if indices[0] != 0:
        raise BenchError("settling run: the first reference edge has no fb edge within half a period")
    if np.sign(errors[0]) != -step_sign(vctrl, bench.vdda):
        raise BenchError(f"settling run: the first phase error ({errors[0] * 1e12:.1f} ps) has the wrong sign")
    lock_error = measure.lock_error(ref_edges, fb_edges, LOCK_CYCLES)
    return dict(lock_error=lock_error, errors=errors, settled=done, length=stop, cpu=cpu, points=points,
                vctrl=float(data["xdut.vctrl"][-1]), c1=float(data["xdut.xlpf.mid"][-1]), drive_rise=drive_rise,
                ohms=ohms, delay=delay, first_error=float(errors[0]), band=band, icp=icp)


def report_settling(settle):
    say("figures of the settling run (behavioural oscillator and dividers fitted at this corner, "
        "bias, level shifters, PFD, pump, filter and window comparator on transistors, the core's measured "
        "capacitance as the vctrl load)")
    print(f"lock_error_ps = {settle['lock_error'] * 1e12:.3f}")
    print(f"settle_first_error_ps = {settle['first_error'] * 1e12:.3f}")
    print(f"settle_vctrl_final_v = {settle['vctrl']:.5f}")
    print(f"settle_c1_final_v = {settle['c1']:.5f}")
    print(f"settle_run_us = {settle['length'] * 1e6:.3f}")
    print(f"settle_settled = {int(settle['settled'])}")
    print(f"settle_fb_drive_rise_ps = {settle['drive_rise'] * 1e12:.2f}")
    print(f"settle_fb_ohms = {settle['ohms']:.1f}")
    print(f"settle_fb_delay_ps = {settle['delay'] * 1e12:.2f}")
    print(f"settle_cpu_s = {settle['cpu']:.2f}")
    print(f"settle_points = {settle['points']}")
    say(f"settling run: {settle['length'] * 1e6:.3f} us, "
        f"{'settled' if settle['settled'] else 'not settled'} (edge error moving by less than "
        f"{SETTLED_CHANGE * 1e12:g} ps a cycle over the last {LOCK_CYCLES} cycles)")


# Ten-cycle run

def pre_run(bench, band, icp, vctrl, c1, anchor):
    """Whole deck with the pump off, warm from the core's settled run, the divider released late in it
    and the PFD reset after its first fb edge. Returns the restart lines of its end, the next fb edge
    on the ten-cycle run's time axis and the feedback period."""
    say(f"pre-run: {PRE_RUN_TIME * 1e9:.0f} ns of the whole deck, pump off, divider released at "
        f"{PRE_RUN_RELEASE * 1e9:.0f} ns, one reference pulse at {PRE_RUN_REFERENCE * 1e9:.0f} ns")
    vectors = ["fb", "up", "dn", "xdut.tankp", "xdut.tankn", "xdut.vctrl"]
    data, log, _ = bench.transient("pre_run", PRE_RUN_TIME, vectors, band=band, icp=icp, pump=False, reference=None,
                                   release=PRE_RUN_RELEASE, initial=bench.anchor_guide(anchor, vctrl, c1),
                                   snapshot="pre_run.ic", fast=True, pulse=(PRE_RUN_REFERENCE, PRE_RUN_PULSE))
    time = data["time"]
    late = time >= PRE_RUN_TIME - 3e-9
    frequency = measure.frequency(time[late], (data["xdut.tankp"] - data["xdut.tankn"])[late], 0.0)
    fb_edges = measure.crossings(time, data["fb"], 0.5 * bench.vddd, "rise")
    say(f"pre-run: {frequency / 1e9:.4f} GHz at its end, fb edges at "
        + ", ".join(f"{edge * 1e9:.4f}" for edge in fb_edges) + f" ns, vctrl {data['xdut.vctrl'][-1]:.4f} V")

    # One fb edge before the reference pulse, none after it, and the PFD idle at the end
    if fb_edges.size != 1 or not PRE_RUN_RELEASE < fb_edges[0] < PRE_RUN_REFERENCE - 0.5e-9:
        raise BenchError(f"pre-run: {fb_edges.size} fb edges, one between the release and the reference "
                         "pulse expected")
    idle = max(data["up"][-1], data["dn"][-1])
    if idle > 0.1 * bench.vddd:
        raise BenchError(f"pre-run: UP or DN is at {idle:.3f} V at the end, so the PFD is not idle")
    initial = bench.restart_lines(bench.directory / "pre_run" / "pre_run.ic", [PUMP_NODES, FAST_NODES])
    period = DIVIDE / frequency
    following = fb_edges[0] + period - PRE_RUN_TIME
    return initial, following, period, analysis_seconds(log), time.size


def ten_cycle_run(bench, settle, blocks, devices, pairs):
    curve = blocks["curve"]
    band, icp, vctrl, c1 = settle["band"], settle["icp"], settle["vctrl"], settle["c1"]
    initial, following, period, pre_cpu, pre_points = pre_run(bench, band, icp, vctrl, c1, curve["anchor"])

    # Place the step on the next fb edge
    first = reference_edge([following, following + period], vctrl, bench.vdda)
    preroll = PRE_RUN_TIME + first
    print(f"preroll_ns = {preroll * 1e9:.3f}")
    say(f"ten-cycle run: first reference edge {preroll * 1e9:.3f} ns after the pre-run's start, fb "
        f"{'leads' if first > following else 'lags'} by {PHASE_STEP * 1e9:.1f} ns, icp {icp}")
    if preroll > PREROLL_LIMIT:
        raise BenchError(f"the pre-roll is {preroll * 1e9:.2f} ns, over {PREROLL_LIMIT * 1e9:.0f} ns")

    stop = first + TEN_CYCLES * REFERENCE_PERIOD + TEN_MARGIN
    vectors = ["ref_in", "fb", "xdut.vctrl", "xdut.xlpf.mid", "i(vvdda)", "i(vvddd)", "xdut.tankp", "xdut.tankn"]
    data, log, maxima = bench.transient("ten", stop, vectors, stress_pairs=pairs, band=band, icp=icp, pump=True,
                                        reference=first, release="released", initial=initial)
    time = data["time"]
    level = 0.5 * bench.vddd
    ref_edges = measure.crossings(time, data["ref_in"], level, "rise")
    fb_edges = measure.crossings(time, data["fb"], level, "rise")
    indices, errors = measure.edge_pairs(ref_edges, fb_edges)
    if indices[0] != 0 or indices.size < TEN_CYCLES:
        raise BenchError(f"ten-cycle run: {indices.size} paired edges from reference edge {indices[0] + 1}, "
                         f"{TEN_CYCLES} from the first needed")
    errors = errors[:TEN_CYCLES]

    # Count oscillator periods in each feedback period
    tank = data["xdut.tankp"] - data["xdut.tankn"]
    counts = periods_per_feedback(time, tank, fb_edges[:TEN_CYCLES + 1])
    say("oscillator periods in each feedback period: " + " ".join(str(int(count)) for count in counts))

    # First corrections, with the pump idle up to the step
    before = float(np.interp(ref_edges[0] - 1e-9, time, data["xdut.vctrl"]))
    drift = before - data["xdut.vctrl"][0]
    after = float(np.interp(ref_edges[0] + PART_END * REFERENCE_PERIOD, time, data["xdut.vctrl"]))
    c1_before = float(np.interp(ref_edges[0] - 1e-9, time, data["xdut.xlpf.mid"]))
    say(f"first pump pulse: vctrl {before:.5f} to {after:.5f} V, window centre {0.5 * bench.vdda:.3f} V; "
        "errors " + ", ".join(f"{error * 1e12:+.1f}" for error in errors[:3]) + " ps")
    problems = count_problems(counts) + correction_problems(before, after, vctrl, bench.vdda, errors)
    if abs(drift) > PUMP_IDLE_VOLTS:
        problems.append(f"vctrl moved by {drift * 1e3:+.1f} mV before the first reference edge")

    # Power over the ten cycles
    window = (time >= ref_edges[0]) & (time <= ref_edges[0] + TEN_CYCLES * REFERENCE_PERIOD)
    power = (measure.average_power(time[window], bench.vdda, data["i(vvdda)"][window])
             + measure.average_power(time[window], bench.vddd, data["i(vvddd)"][window]))
    pct, device, terminals = worst_stress(pairs, maxima, devices)
    say(f"worst stress on {device} {'-'.join(terminals)}")
    return dict(errors=errors, initial_error=measure.initial_error(ref_edges, fb_edges), power=power, stress=pct,
                cpu=analysis_seconds(log), points=time.size, pre_cpu=pre_cpu, pre_points=pre_points,
                preroll=preroll, problems=problems, vctrl=before, c1=c1_before, counts=counts)


def report_ten(ten):
    say("figures of the ten-cycle run (whole transistor deck, every block on transistors)")
    print(f"initial_error_ps = {ten['initial_error'] * 1e12:.3f}")
    print(f"power_mw = {ten['power'] * 1e3:.4f}")
    print(f"stress_pct = {ten['stress']:.2f}")
    say("ten-cycle run edge errors: " + " ".join(f"{error * 1e12:+.2f}" for error in ten["errors"]) + " ps")
    print(f"pre_run_cpu_s = {ten['pre_cpu']:.2f}")
    print(f"pre_run_points = {ten['pre_points']}")
    print(f"ten_cpu_s = {ten['cpu']:.2f}")
    print(f"ten_points = {ten['points']}")


# Model

def model_comparison(blocks, ten):
    """Largest cycle-by-cycle difference of the edge error between the model and the ten-cycle run,
    from the same vctrl, C1 and first error, as a share of the step."""
    curve, pfd, values = blocks["curve"], blocks["pfd"], blocks["filter"]
    loop = events.Loop(curve["curve_v"], curve["curve_hz"], blocks["pump"]["vctrl_v"], blocks["up_a"],
                       blocks["dn_a"], values["r_ohm"], values["c1_f"], values["c2_f"] + values["load_f"],
                       divide=DIVIDE, reference_hz=1 / REFERENCE_PERIOD, reset_s=pfd["reset_overlap_s"],
                       clock_to_out_s=0.5 * (pfd["clock_to_up_s"] + pfd["clock_to_dn_s"]),
                       divider_delay_s=blocks["divider"]["latency_s"])
    step = float(ten["errors"][0])
    model_errors = events.step_response(loop, ten["vctrl"], ten["c1"], step, TEN_CYCLES)
    return events.step_error_pct(model_errors, ten["errors"], step), np.asarray(model_errors)


# Runs

def timed_slice(bench, slice_time):
    """CPU time of a slice of the lock deck from the settled start, and the whole lock run that it
    extrapolates to (CPU time per simulated second times LOCK_TIME)."""
    if not slice_time > 0:
        raise BenchError(f"a slice must be longer than 0 s ({slice_time})")
    band, vctrl, _, anchor = bench.search()
    initial = bench.settled_start(band, vctrl, anchor)
    say(f"slice run: {slice_time * 1e9:.0f} ns of the lock deck at band {band}, vctrl {vctrl:.4f} V")
    data, log, _ = bench.transient("slice", slice_time, ["fb", "xdut.vctrl"], band=band, pump=True,
                                   reference=RESET_RELEASE + REFERENCE_PERIOD / 2, release=RESET_RELEASE,
                                   initial=initial)
    cpu = analysis_seconds(log)
    print(f"slice_ns = {slice_time * 1e9:.1f}")
    print(f"slice_points = {data['time'].size}")
    print(f"slice_cpu_s = {cpu:.2f}")
    print(f"whole_run_minutes = {cpu * LOCK_TIME / slice_time / 60:.1f}")
    return 0


def whole_run(bench):
    """The whole transistor loop from a 0.7 ns phase step for LOCK_TIME, outside CI."""
    if bench.behavioural:
        say(f"whole run on the behavioural top level {bench.top}, so its figures only check the bench")
    else:
        say(f"whole run on the whole transistor deck {bench.top}")
    devices, pairs = rated_devices(bench)

    # Lock point
    band, vctrl, gain, anchor = bench.search()
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    say(f"lock point: band {band}, vctrl {vctrl:.4f} V, {gain / 1e6:.1f} MHz/V")

    # Settled whole deck, then the feedback edges after the divider's release with the pump off
    initial = bench.settled_start(band, vctrl, anchor)
    threshold = 0.5 * bench.vddd
    data, _, _ = bench.transient("edges", EDGE_RUN_TIME, ["fb", "xdut.vctrl"], band=band, pump=False,
                                 reference=None, release=RESET_RELEASE, initial=initial)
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
    data, log, maxima = bench.transient("lock", LOCK_TIME, vectors, stress_pairs=pairs, band=band, pump=True,
                                        reference=first, release=RESET_RELEASE, initial=initial)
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

    say(f"figures of the whole run ({LOCK_TIME * 1e6:.1f} us of the whole loop from the step, icp {ICP_CODE})")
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
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


def two_runs(bench):
    """Settling run with the behavioural oscillator and dividers, then ten reference cycles on the whole
    transistor deck, then the model from the same state."""
    if bench.behavioural:
        raise BenchError("DULGYRO_TOP serves the whole run only; the two-run method needs the transistor top level")
    devices, pairs = rated_devices(bench)
    blocks = measure_blocks(bench)

    settle = settling_run(bench, blocks)
    report_settling(settle)

    ten = ten_cycle_run(bench, settle, blocks, devices, pairs)
    report_ten(ten)

    say("figures of the model (cycle-level event simulator with the blocks measured above), from the ten-cycle "
        "run's vctrl, C1 and first error")
    model_pct, model_errors = model_comparison(blocks, ten)
    say("model edge errors: " + " ".join(f"{error * 1e12:+.2f}" for error in model_errors) + " ps")
    print(f"model_step_error_pct = {model_pct:.3f}")

    say(f"CPU seconds: settling run {settle['cpu']:.1f}, pre-run {ten['pre_cpu']:.1f}, ten-cycle run {ten['cpu']:.1f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    if ten["problems"]:
        raise BenchError("ten-cycle run: " + "; ".join(ten["problems"]))
    return 0


def main():
    bench = Bench(os.environ)
    say(f"corner {bench.corner}, VDDA {bench.vdda} V, VDDD {bench.vddd} V, {bench.temp:g} C")
    slice_ns = os.environ.get("DULGYRO_SLICE_NS")
    if slice_ns is not None:
        # Timing run outside CI: a slice of the lock deck at any corner, to size the whole run
        return timed_slice(bench, _finite(slice_ns, "DULGYRO_SLICE_NS") * 1e-9)
    mode = os.environ.get("DULGYRO_LOOP_RUN", "two")
    if mode == "whole":
        return whole_run(bench)
    if mode != "two":
        raise BenchError(f"DULGYRO_LOOP_RUN is {mode!r}; it takes 'two' (the default) or 'whole'")
    return two_runs(bench)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, RuntimeError) as error:
        say(f"FAILED: {error}")
        print(f"loop: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
