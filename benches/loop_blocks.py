"""Block measurements for the loop model"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
# The repository goes first, so that the model package is found before the model bench script.
sys.path.insert(0, str(REPOSITORY / "benches"))
sys.path.insert(0, str(REPOSITORY))

from model import measure  # noqa: E402
import cores  # noqa: E402
import osc  # noqa: E402
import spur  # noqa: E402

FIXTURE = REPOSITORY / "benches" / "fcd_load.spice"
PARALLEL = 2

# pump currents: vctrl levels, each held until its window ends, and the windows averaged
VCTRL_SHARES = (0.35, 0.5, 0.65)
PUMP_CODES = (0, 14, 31)
PUMP_LEVEL_ENDS = (16e-9, 65e-9, 114e-9)
PUMP_WINDOW = 4e-9
PUMP_STEP = 0.1e-9
PUMP_MAX_STEP = 0.5e-9

# PFD: rising edges at the PFD pins, coincident, reference leading and feedback leading
PFD_REF_RISES = (1e-9, 5e-9, 9e-9)
PFD_FB_RISES = (1e-9, 6e-9, 8e-9)
PFD_HIGH = 1e-9
PFD_STOP = 12e-9
PFD_STEP = 2e-12
PFD_MAX_STEP = 10e-12
SOURCE_EDGE = 50e-12
WIRE = "5f"

# divider chain, its stages in the order of stage_delays_s
DIVIDE = 32
TANK_OHMS = 400
TANK_FARADS = 60e-15
STAGES = ("cml_div2 1", "cml_div2 2", "cml_div2 3", "cml2cmos", "cmos_div4")
DIVIDER_FIRST_EDGE = 6e-9
DIVIDER_EDGES = 2
DIVIDER_POINTS_PER_CYCLE = 50

# The common mode is the divider benches' (the osc bench's lowest), and the swing that of the warm
# tank near the lock point at typical (289 and 297 mV in bands 8 and 9, loop bench run loop_t2,
# schematic). Callers pass the swing of their own corner.
TANK_COMMON_V = 1.25
TANK_SWING_V = 0.29

# noise sweeps
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 100e6
NOISE_POINTS_PER_DECADE = 10
EDGE_NOISE_HIGH_HZ = 10e9
WHITE_FROM_HZ = 100e6

# gate stages that switch on each edge: the PFD's input buf_1 (2), a dfrbp_1 from CLK to Q (two clock
# inverters, the slave's transmission gate and two output inverters) and the buf_2 (2); the last
# divider's dfrbp_1 and its fb buf_2
PFD_STAGES = 9
DIVIDER_STAGES = 7

DAC_CODE = 32
GYR_BAND = 8
MISSING = -1e99

# preset drive: pre from 0.4 to 0.6 VDDA with the pump disabled, as the gain calibration steps it
PRESET_STEP_AT = 100e-9
PRESET_STOP = 4.1e-6
PRESET_MAX_STEP = 5e-9
PRESET_SHARES = (0.4, 0.6)

# perr threshold: one comparison a period, the lag growing in steps, reference leading and then feedback leading
PERR_PERIOD = 4e-9
PERR_LAGS = tuple(150e-12 + 25e-12 * k for k in range(15))
PERR_READ_BEFORE = 0.2e-9
PERR_STEP = 5e-12
PERR_MAX_STEP = 20e-12


class BlockError(RuntimeError):
    pass


def say(text):
    print(f"blocks: {text}", flush=True)


# Measurements

def _finite_array(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BlockError(f"{label} is not numeric") from None
    if array.size == 0:
        raise BlockError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{label} holds non-finite values")
    return array


def line_fit(codes, currents_a):
    """Least-squares Icp(code) = icp0 + step * code, as (icp0_a, step_a)."""
    codes = _finite_array(codes, "codes")
    currents_a = _finite_array(currents_a, "currents")
    if codes.shape != currents_a.shape or codes.ndim != 1:
        raise BlockError("codes and currents must be matching single series")
    if np.unique(codes).size < 2:
        raise BlockError("the fit needs two different codes or more")
    step_a, icp0_a = np.polyfit(codes, currents_a, 1)
    return float(icp0_a), float(step_a)


def mismatch_pct(up_a, dn_a):
    """(I_dn - I_up) over their mean, in percent, for currents given as positive magnitudes."""
    up_a = _finite_array(up_a, "UP currents")
    dn_a = _finite_array(dn_a, "DN currents")
    if up_a.shape != dn_a.shape:
        raise BlockError("UP and DN currents differ in shape")
    mean_a = 0.5 * (up_a + dn_a)
    if np.any(up_a <= 0) or np.any(dn_a <= 0):
        raise BlockError("a pump current is not positive, so the pump does not deliver it")
    return 100.0 * (dn_a - up_a) / mean_a


def window_mean(t, y, start, stop):
    """Time average of y from start to stop, both ends interpolated."""
    t = _finite_array(t, "time")
    y = _finite_array(y, "waveform")
    if t.shape != y.shape or t.ndim != 1:
        raise BlockError("time and waveform differ in length")
    if not t[0] <= start < stop <= t[-1]:
        raise BlockError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (t > start) & (t < stop)
    times = np.r_[start, t[inside], stop]
    values = np.r_[np.interp(start, t, y), y[inside], np.interp(stop, t, y)]
    return float(np.trapezoid(values, times) / (stop - start))


def edge_times(t, v, level):
    """Every crossing of level, rising and falling, in time order."""
    found = []
    for direction in ("rise", "fall"):
        try:
            found.append(measure.crossings(t, v, level, direction))
        except ValueError:
            found.append(np.array([]))
    edges = np.sort(np.concatenate(found))
    if edges.size == 0:
        raise BlockError(f"the waveform never crosses {level:g}")
    return edges


def latest_before(edges, moment):
    """Latest edge strictly before moment."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < moment]
    if earlier.size == 0:
        raise BlockError(f"no input crossing before the output edge at {moment:.6g} s")
    return float(earlier[-1])


def trace_chain(output_edge, stage_inputs):
    """Delays of a chain of stages, first stage first, for one edge at the last stage's output.

    stage_inputs holds each stage's input crossings in chain order. Each stage's delay is shorter
    than its input's half period, so the input crossing that caused an output edge is the latest
    one before it, and the chain is followed back from the output one stage at a time."""
    delays = []
    moment = float(output_edge)
    for crossings in reversed(stage_inputs):
        cause = latest_before(crossings, moment)
        delays.append(moment - cause)
        moment = cause
    return np.array(delays[::-1]), moment


def transition_times(t, v, low, high, direction):
    """Time from low to high (rise) or high to low (fall) for every whole edge."""
    if direction == "rise":
        first, second = measure.crossings(t, v, low, "rise"), measure.crossings(t, v, high, "rise")
    elif direction == "fall":
        first, second = measure.crossings(t, v, high, "fall"), measure.crossings(t, v, low, "fall")
    else:
        raise BlockError(f"direction must be rise or fall, not {direction!r}")
    times = []
    for end in second:
        start = first[first < end]
        if start.size:
            times.append(end - start[-1])
    if not times:
        raise BlockError(f"no whole {direction} edge between {low:g} and {high:g}")
    return np.array(times)


def pulse_overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that UP and DN are both high in one pulse of each."""
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not (up_fall > up_rise and dn_fall > dn_rise) or overlap <= 0:
        raise BlockError("the UP and DN pulses do not overlap")
    return float(overlap)


def edge_jitter_s(white_v2_per_hz, transition_s, swing_v, stages):
    """rms time noise of an edge through stages gates, each seen as a kit inverter at its switching point.

    Each gate's input-referred noise is averaged over the edge's full-swing time T = t(20-80%) / 0.6, a
    noise bandwidth of 1 / (2 T), and divided by the slew swing / T, so each adds S T / (2 swing^2)."""
    if not (white_v2_per_hz > 0 and transition_s > 0 and swing_v > 0 and stages >= 1):
        raise BlockError("edge jitter needs a positive density, edge time, swing and stage count")
    full_s = transition_s / 0.6
    return math.sqrt(stages * white_v2_per_hz * full_s / 2) / swing_v


def edge_time_density(density_v2_per_hz, transition_s, swing_v, stages):
    """Time-noise density (s^2/Hz) of an edge through stages gates, from the gates' input-referred density."""
    slew_v_per_s = 0.6 * swing_v / transition_s
    return stages * np.asarray(density_v2_per_hz, dtype=float) / slew_v_per_s ** 2


# Log and output readers

PROBLEMS = re.compile(r"^\s*error|simulation interrupted|timestep too small|aborted|no such vector|trouble with",
                      re.IGNORECASE)


def log_problems(log_text):
    return [line.strip() for line in log_text.splitlines() if PROBLEMS.search(line)]


def logged_values(log_text, names):
    """Values printed by the deck as 'NAME = NUMBER'; a missing or unmeasured one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)} = (\S+)\s*$", log_text, re.MULTILINE)
        if not found:
            raise BlockError(f"the log gives no value {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise BlockError(f"value {name} is {found[-1]!r}, not a number") from None
        if not math.isfinite(value) or value == MISSING:
            raise BlockError(f"value {name} was not measured")
        values[name] = value
    return values


def printed(name, expression):
    """Control lines that print one value at full precision for logged_values."""
    return [f"let {name} = {expression}", f"print {name}"]


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, its scale under 'scale'."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no output file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError(f"{path} holds fewer than two points")
    header = [word.lower() for word in lines[0]]
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise BlockError(f"{path} holds a line that is not numeric") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise BlockError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds non-finite values")
    result = {"scale": table[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise BlockError(f"{path} has no column {name}")
        result[name] = table[:, header.index(name.lower())]
    if np.any(np.diff(result["scale"]) <= 0):
        raise BlockError(f"the scale of {path} does not rise")
    return result


def noise_spectrum(path, name):
    """Frequency and power density of a .noise output written as onoise_spectrum (V/rtHz)."""
    table = read_table(path, ["onoise_spectrum"])
    frequency_hz = table["scale"]
    if frequency_hz[0] > 1.0001 * NOISE_LOW_HZ or frequency_hz[-1] < 0.9999 * NOISE_HIGH_HZ:
        raise BlockError(f"{name}: the noise sweep runs {frequency_hz[0]:.3g} to {frequency_hz[-1]:.3g} Hz")
    density = table["onoise_spectrum"] ** 2
    if np.any(density <= 0):
        raise BlockError(f"{name}: a noise density is not positive")
    return frequency_hz, density


# The noise sweep's input source, which only names the input-referred figures that are not read
NOISE_INPUT = ["", "* input reference of the noise sweep, connected to nothing else", "vnoise noisein 0 dc 0 ac 1",
               "rnoise noisein 0 1k"]


def noise_sweep(output, file, high_hz=NOISE_HIGH_HZ, source="vnoise"):
    """Control lines of a .noise sweep that write its output density to file.

    Each sweep leaves its integrated noise as the current plot, so the density is one plot back."""
    return [f"noise {output} {source} dec {NOISE_POINTS_PER_DECADE} {NOISE_LOW_HZ:g} {high_hz:g}",
            "setplot previous", f"wrdata {file} onoise_spectrum"]


# Corner and runs

class Setup:
    def __init__(self, corner):
        missing = [key for key in ("header", "netlist", "directory", "vdda", "vddd", "temp", "name")
                   if corner.get(key) in (None, "")]
        if missing:
            raise BlockError(f"the corner lacks {' '.join(missing)}")
        self.header = Path(corner["header"]).resolve()
        self.netlist = Path(corner["netlist"]).resolve()
        for label, path in (("header", self.header), ("netlist", self.netlist)):
            if not path.is_file():
                raise BlockError(f"{label} file {path} is missing")
        self.directory = Path(corner["directory"]).resolve()
        self.directory.mkdir(parents=True, exist_ok=True)
        self.name = str(corner["name"])
        try:
            self.vdda, self.vddd, self.temp = (float(corner[key]) for key in ("vdda", "vddd", "temp"))
        except (TypeError, ValueError):
            raise BlockError("vdda, vddd and temp must be numbers") from None
        if not (self.vdda > 0 and self.vddd > 0 and math.isfinite(self.temp)):
            raise BlockError(f"supplies {self.vdda} and {self.vddd} V must be positive")
        self.text = self.netlist.read_text(errors="replace")
        self.cell_ports = {}
        self.fixture_in_header = "fcd_load" in self.header.read_text(errors="replace")
        self.cpu_s = 0.0

    def ports(self, cell):
        if cell not in self.cell_ports:
            try:
                self.cell_ports[cell] = spur.ports(self.text, cell)
            except spur.BenchError as error:
                raise BlockError(str(error)) from None
        return self.cell_ports[cell]

    def instance(self, name, cell, nets):
        try:
            return spur.instance(name, cell, self.ports(cell), nets)
        except spur.BenchError as error:
            raise BlockError(str(error)) from None

    def opening(self, title, fixture=False):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        if fixture and not self.fixture_in_header:
            lines.append(f".include {FIXTURE}")
        return lines + ["", "* supplies", "vvdda vdda 0 {vdd}", "vvddd vddd 0 {vddd}", "vsub sub! 0 0"]

    def levels(self):
        """hi and lo at VDDA from a kit inverter and a level shifter, and one and low at VDDD."""
        return ["", "* static levels", "vlow low 0 0", "xone one low vddd 0 sg13g2_inv_1",
                self.instance("xlevel", "lvl_up", dict(vdda="vdda", vddd="vddd", vss="0", **{"in": "one"},
                                                       out="hi", outb="lo"))]

    def bias(self, name, outputs):
        """A bias cell enabled from hi; the outputs not named share one 5 kOhm load."""
        spare = f"{name}_spare"
        nets = dict(vdda="vdda", vss="0", en="hi")
        for port in self.ports("bias_dvbe"):
            if port.lower() not in nets:
                nets[port.lower()] = outputs.get(port.lower(), spare)
        return [self.instance(f"x{name}", "bias_dvbe", nets), f"r{spare} {spare} 0 5k"]

    def pump(self, name, up, dn, vctrl, code, bias):
        nets = dict(vdda="vdda", vddd="vddd", vss="0", up=up, dn=dn, vctrl=vctrl, pre0="lo", pre1="lo", en="hi",
                    ib=bias)
        try:
            bits = spur.icp_width(self.ports("cp"))
        except spur.BenchError as error:
            raise BlockError(str(error)) from None
        if not 0 <= code < 2 ** bits:
            raise BlockError(f"icp code {code} does not fit in {bits} bits")
        nets.update({f"icp{k}": ("hi" if (code >> k) & 1 else "lo") for k in range(bits)})
        return self.instance(name, "cp", nets)

    # Runs

    def start(self, name, text):
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        with open(folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
        return folder, process

    def finish(self, name, folder, process):
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s += usage.ru_utime + usage.ru_stime
        log = (folder / f"{name}.log").read_text(errors="replace")
        problems = log_problems(log)
        if process.returncode != 0 or problems:
            detail = problems[0] if problems else f"exit code {process.returncode}"
            raise BlockError(f"{name} failed ({detail}), see {folder / name}.log")
        return log

    def simulate(self, jobs):
        """Run (name, deck) jobs, at most PARALLEL at a time (fewer on fewer cores); each run's folder and log by name."""
        results, active = {}, []
        try:
            for name, text in jobs:
                if len(active) >= cores.workers(PARALLEL):
                    done = active.pop(0)
                    results[done[0]] = (done[1], self.finish(*done))
                folder, process = self.start(name, text)
                active.append((name, folder, process))
            while active:
                done = active.pop(0)
                results[done[0]] = (done[1], self.finish(*done))
        finally:
            # stop the runs still going when one has failed
            for _, _, process in active:
                if process.returncode is None:
                    process.kill()
                    process.wait()
        return results

    def osc_environment(self, name):
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        return dict(SIGNOFF_HEADER=str(self.header), SIGNOFF_NETLIST=str(self.netlist), SIGNOFF_DIR=str(folder),
                    vdd=self.vdda, temp=self.temp, netlist_text=self.text, anchors={})


def control(lines):
    return (["", ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"] + lines
            + [".endc", ".end", ""])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# 1. Pump currents

def pump_deck(setup, code, side):
    """One pump with UP (side "up") or DN (side "dn") steered to vctrl, fed by its own bias cell."""
    name = f"pump_{side}{code}"
    lines = setup.opening(f"pump {side.upper()} current at icp code {code}")
    lines += setup.levels()
    lines += ["", "* static up and dn through kit inverters",
              "xon on low vddd 0 sg13g2_inv_1", "xoff off one vddd 0 sg13g2_inv_1"]

    # Hold vctrl at each level for 48 ns, because the pump settles to 0.1% within 46 ns of a step.
    points = [(0.0, VCTRL_SHARES[0])]
    for end, share, following in zip(PUMP_LEVEL_ENDS, VCTRL_SHARES, VCTRL_SHARES[1:]):
        points += [(end, share), (end + 1e-9, following)]
    lines += ["", "* vctrl held at 0.35, 0.5 and 0.65 VDDA in turn, read through a meter",
              "vset set 0 " + pwl([(t, share * setup.vdda) for t, share in points]), "vmeter set out 0"]

    # A deck of the UP and the DN pump, each with its bias cell, found no operating point at typical
    # (trial deck, schematic), so each pump runs alone.
    lines += ["", "* pump and its bias cell"]
    lines += setup.bias("bias", {"ib_cp": "ibcp"})
    up, dn = ("on", "off") if side == "up" else ("off", "on")
    lines.append(setup.pump("xcp", up, dn, "out", code, "ibcp"))

    # The switches' inner nodes have no DC path while both switches of a pair are off, and KLU stops
    # on them, so every node gets a 10 GOhm shunt (about 0.1 nA each).
    stop = PUMP_LEVEL_ENDS[-1]
    lines += ["", ".options klu rshunt=1e10"]
    lines += control(["optran 0 0 0 1n 3u 0",
                      f"tran {PUMP_STEP:g} {stop:g} 0 {PUMP_MAX_STEP:g}",
                      f"wrdata {name}.txt i(vmeter)"])
    return name, "\n".join(lines)


def read_pump(folder, name):
    """Mean current into the pump at the end of each vctrl level."""
    try:
        data = measure.read_wrdata(str(folder / f"{name}.txt"), ["i(vmeter)"])
    except ValueError as error:
        raise BlockError(f"{name}: {error}") from None
    t = data["time"]
    if t[-1] < 0.999 * PUMP_LEVEL_ENDS[-1]:
        raise BlockError(f"{name} stopped at {t[-1]:.4g} s")
    return np.array([window_mean(t, data["i(vmeter)"], end - PUMP_WINDOW, min(end, t[-1]))
                     for end in PUMP_LEVEL_ENDS])


def pump_currents(corner, codes=PUMP_CODES):
    """UP and DN currents at each icp code and vctrl level, their mismatch and the line fit of UP at 0.5 VDDA.

    up_a and dn_a hold one row for each code and one column for each vctrl level, as magnitudes;
    mismatch_points_pct is (I_dn - I_up) / mean at each point, and mismatch_pct its largest size."""
    setup = Setup(corner)
    codes = [int(code) for code in codes]
    if len(set(codes)) < 2:
        raise BlockError("pump currents need two different codes or more")
    jobs = [pump_deck(setup, code, side) for code in codes for side in ("up", "dn")]
    runs = setup.simulate(jobs)

    # The meter reads current into the pump, so UP's current is the negative of its reading
    up = np.array([-read_pump(runs[f"pump_up{code}"][0], f"pump_up{code}") for code in codes])
    dn = np.array([read_pump(runs[f"pump_dn{code}"][0], f"pump_dn{code}") for code in codes])
    for code, code_up, code_dn in zip(codes, up, dn):
        say(f"{setup.name}: icp {code}: UP " + ", ".join(f"{1e6 * i:.2f}" for i in code_up) + " uA, DN "
            + ", ".join(f"{1e6 * i:.2f}" for i in code_dn) + " uA at 0.35, 0.5, 0.65 VDDA")
    mismatch = mismatch_pct(up, dn)
    middle = VCTRL_SHARES.index(0.5)
    icp0_a, icp_step_a = line_fit(codes, up[:, middle])
    return dict(codes=np.array(codes), vctrl_v=np.array(VCTRL_SHARES) * setup.vdda, up_a=up, dn_a=dn,
                mismatch_points_pct=mismatch, mismatch_pct=float(np.max(np.abs(mismatch))),
                icp0_a=icp0_a, icp_step_a=icp_step_a, cpu_s=setup.cpu_s)


# 2. PFD timing

def clock_source(setup, label, rises):
    """Source for a kit inverter whose output rises at each time in rises and stays high PFD_HIGH."""
    level = setup.vddd
    points = [(0.0, level)]
    for rise in rises:
        for edge, before, after in ((rise, level, 0.0), (rise + PFD_HIGH, 0.0, level)):
            points += [(edge - SOURCE_EDGE, before), (edge, after)]
    return [f"v{label} {label}src 0 {pwl(points)}", f"x{label} {label} {label}src vddd 0 sg13g2_inv_1",
            f"xw{label} {label} 0 cparasitic C={WIRE}"]


def pfd_deck(setup):
    name = "pfd"
    lines = setup.opening("pfd timing: kit inverters drive ref and fb, the pfd drives a pump at icp code 14")
    lines += setup.levels()

    # Each source edge leads by 30 ps, about a kit inverter's delay, and every edge is timed at the
    # PFD's own pins.
    lines += ["", "* reference and feedback: coincident, reference 1 ns ahead, feedback 1 ns ahead"]
    lines += clock_source(setup, "ref", [t - 30e-12 for t in PFD_REF_RISES])
    lines += clock_source(setup, "fb", [t - 30e-12 for t in PFD_FB_RISES])

    lines += ["", "* phase detector into the pump, vctrl held at 0.5 VDDA"]
    lines.append(setup.instance("xpfd", "pfd", dict(vddd="vddd", vss="0", ref="ref", fb="fb", up="up", dn="dn",
                                                    perr="perr")))
    lines += [f"xw{net} {net} 0 cparasitic C={WIRE}" for net in ("up", "dn", "perr")]
    lines += setup.bias("bias", {"ib_cp": "ibcp"})
    lines += [f"vhold out 0 {0.5 * setup.vdda:.6f}", setup.pump("xcp", "up", "dn", "out", 14, "ibcp")]

    lines += ["", ".options klu rshunt=1e10 method=trap"]
    lines += control(["optran 0 0 0 1n 3u 0",
                      f"tran {PFD_STEP:g} {PFD_STOP:g} 0 {PFD_MAX_STEP:g}",
                      f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn)"])
    return name, "\n".join(lines)


def pfd_figures(t, ref, fb, up, dn, vddd):
    """Clock-to-output delays, reset overlap and delay, and edge times of UP and DN for the three cycles."""
    half = 0.5 * vddd
    edges = {}
    for label, wave in (("ref", ref), ("fb", fb), ("up", up), ("dn", dn)):
        for direction in ("rise", "fall"):
            try:
                found = measure.crossings(t, wave, half, direction)
            except ValueError:
                found = np.array([])
            if found.size != len(PFD_REF_RISES):
                raise BlockError(f"{label} has {found.size} {direction} edges, {len(PFD_REF_RISES)} expected")
            edges[f"{label}_{direction}"] = found
    up_rise, up_fall, dn_rise, dn_fall = (edges[key] for key in ("up_rise", "up_fall", "dn_rise", "dn_fall"))
    if not (up_rise[1] < dn_rise[1] and dn_rise[2] < up_rise[2]):
        raise BlockError("the leading input does not raise its own output first")
    reset_s = np.mean([up_fall[1] - dn_rise[1], dn_fall[2] - up_rise[2]])
    figures = dict(clock_to_up_s=float(up_rise[1] - edges["ref_rise"][1]),
                   clock_to_dn_s=float(dn_rise[2] - edges["fb_rise"][2]),
                   clock_to_up_coincident_s=float(up_rise[0] - edges["ref_rise"][0]),
                   clock_to_dn_coincident_s=float(dn_rise[0] - edges["fb_rise"][0]),
                   reset_overlap_s=pulse_overlap(up_rise[0], up_fall[0], dn_rise[0], dn_fall[0]),
                   reset_delay_s=float(reset_s))
    for label, wave in (("up", up), ("dn", dn)):
        for direction in ("rise", "fall"):
            figures[f"{label}_{direction}_s"] = float(np.mean(transition_times(t, wave, 0.2 * vddd, 0.8 * vddd,
                                                                               direction)))
    return figures


def pfd_timing(corner):
    """Clock-to-UP and clock-to-DN delays, reset overlap and UP/DN edge times of the pfd driving the pump."""
    setup = Setup(corner)
    name, text = pfd_deck(setup)
    folder, _ = setup.simulate([(name, text)])[name]
    try:
        data = measure.read_wrdata(str(folder / f"{name}.txt"), ["v(ref)", "v(fb)", "v(up)", "v(dn)"])
    except ValueError as error:
        raise BlockError(f"{name}: {error}") from None
    if data["time"][-1] < 0.999 * PFD_STOP:
        raise BlockError(f"{name} stopped at {data['time'][-1]:.4g} s")
    figures = pfd_figures(data["time"], data["v(ref)"], data["v(fb)"], data["v(up)"], data["v(dn)"], setup.vddd)
    say(f"{setup.name}: clock to UP {figures['clock_to_up_s'] * 1e12:.1f} ps, to DN "
        f"{figures['clock_to_dn_s'] * 1e12:.1f} ps, overlap {figures['reset_overlap_s'] * 1e12:.1f} ps")
    figures["cpu_s"] = setup.cpu_s
    return figures


# 3. Divider timing

def divider_deck(setup, frequency_hz, swing_v, tank_common_v):
    name = "divider"
    period = 1 / frequency_hz
    stop = DIVIDER_FIRST_EDGE + (DIVIDER_EDGES + 0.1) * DIVIDE * period
    lines = setup.opening(f"divider chain from a tank-like source at {frequency_hz / 1e9:.4g} GHz, "
                          f"{swing_v:.3f} V peak differential", fixture=True)
    lines += setup.levels()
    lines += ["vfcd vfcd 0 {vdd}"]

    # 400 Ohm and 60 fF stand in for the tank a side, as in the divider benches; they are not
    # measured from the core. The first stage is AC-coupled, so the common mode only sets the start.
    lines += ["", "* tank: out-of-phase sines behind the stand-in source impedance",
              f"vtkp srcp 0 dc {tank_common_v:g} sin({tank_common_v:g} 0.1 {frequency_hz:.6g} 0 0 0)",
              f"vtkn srcn 0 dc {tank_common_v:g} sin({tank_common_v:g} 0.1 {frequency_hz:.6g} 0 0 180)",
              f"rtkp srcp tkp {TANK_OHMS}", f"rtkn srcn tkn {TANK_OHMS}",
              f"ctkp tkp 0 {TANK_FARADS:g}", f"ctkn tkn 0 {TANK_FARADS:g}"]

    lines += ["", "* bias cell; the pump, DAC, core and window outputs into loads like their own"]
    lines += setup.bias("bias", {"ib_div1": "ibdiv1", "ib_div2": "ibdiv2", "ib_div3": "ibdiv3", "ib_c2c": "ibc2c",
                                 "ib_buf": "ibbuf", "ib_cp": "ibcp", "ib_dac": "ibdac", "ib_neg": "ibneg",
                                 "ib_win": "ibwin"})
    lines += ["rcp ibcp 0 20k", "rwin ibwin 0 40k",
              "xlneg ibneg ibneg 0 0 sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=1",
              "xldac ibdac ibdac 0 0 sg13_hv_nmos w=2e-6 l=8e-6 ng=1 m=10"]

    lines += ["", "* output buffer into the forwarded-clock driver, the tank's other load",
              "xbuf vdda 0 tkp tkn bufp bufn ibbuf cml_buf", "xfcd bufp bufn vfcd 0 fcd_load"]

    lines += ["", "* chain under test with the top level's wire estimates",
              "xdiv1 vdda 0 tkp tkn d1p d1n ibdiv1 cml_div2",
              "xdiv2 vdda 0 d1p d1n d2p d2n ibdiv2 cml_div2",
              "xdiv3 vdda 0 d2p d2n d3p d3n ibdiv3 cml_div2",
              "xc2c vdda vddd 0 d3p d3n c2c ibc2c cml2cmos",
              "xreset rstn low vddd 0 sg13g2_inv_1",
              "xdiv4 vddd 0 c2c rstn fb state0 state1 cmos_div4"]
    lines += [f"xw{net} {net} 0 cparasitic C=8f" for net in ("d1p", "d1n", "d2p", "d2n", "d3p", "d3n")]
    lines += ["xwc2c c2c 0 cparasitic C=5f", "xwfb fb 0 cparasitic C=5f"]

    # The PFD's fb input is a kit buf_1, and the logic reads the state through kit gates.
    lines += ["", "* next-stage loads", "xlfb fbload fb vddd 0 sg13g2_buf_1",
              "xls0 s0load state0 vddd 0 sg13g2_inv_1", "xls1 s1load state1 vddd 0 sg13g2_inv_1"]

    step = period / DIVIDER_POINTS_PER_CYCLE
    trial_stop = 2e-9 + 10 * period
    amplitude = 0.5 * swing_v * math.hypot(1, 2 * math.pi * frequency_hz * TANK_OHMS * TANK_FARADS)
    lines += ["", ".options method=trap"]

    # Trim the source amplitude on short runs until the tank nodes carry 97.5 to 99.5% of the swing,
    # because the first guess sees only the stand-in RC and not the loads.
    lines += control([
        f"let amp = {amplitude:.6g}", "let trial = 0",
        "while trial < 6",
        f"  alter @vtkp[sin] = [ {tank_common_v:g} $&amp {frequency_hz:.6g} 0 0 0 ]",
        f"  alter @vtkn[sin] = [ {tank_common_v:g} $&amp {frequency_hz:.6g} 0 0 180 ]",
        f"  tran {step:.6g} {trial_stop:.6g} 0 {step:.6g}",
        "  let peak = vecmax(abs(v(tkp) - v(tkn)) * (time ge 2n))",
        "  echo divider: trial $&trial gives $&peak V at the tank from $&amp V a side",
        f"  if peak <= {0.995 * swing_v:.6g}",
        f"    if peak >= {0.975 * swing_v:.6g}",
        "      break",
        "    end",
        "  end",
        f"  let amp = amp*{0.985 * swing_v:.6g}/peak",
        "  let trial = trial + 1",
        "end",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata {name}.txt v(tkp) v(tkn) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) v(c2c) v(fb)"])
    return name, "\n".join(lines), stop


def divider_figures(t, waves, vddd, first_edge=DIVIDER_FIRST_EDGE):
    """Stage delays along the chain for every fb rising edge after first_edge, and the fb rise time."""
    tank = waves["tkp"] - waves["tkn"]
    inputs = [edge_times(t, tank, 0.0)]
    for stage in ("d1", "d2", "d3"):
        inputs.append(edge_times(t, waves[f"{stage}p"] - waves[f"{stage}n"], 0.0))
    inputs.append(edge_times(t, waves["c2c"], 0.5 * vddd))
    try:
        fb_rises = measure.crossings(t, waves["fb"], 0.5 * vddd, "rise")
        tank_rises = measure.crossings(t, tank, 0.0, "rise")
    except ValueError as error:
        raise BlockError(f"divider: {error}") from None
    fb_rises = fb_rises[fb_rises > first_edge]
    if fb_rises.size < 2:
        raise BlockError(f"{fb_rises.size} fb rising edges after the start-up, 2 needed")

    # Check the division between every pair of fb rising edges
    for start, end in zip(fb_rises[:-1], fb_rises[1:]):
        count = np.count_nonzero((tank_rises >= start) & (tank_rises < end))
        if count != DIVIDE:
            raise BlockError(f"the chain divides by {count}, not {DIVIDE}")

    # The cml2cmos input bias settles over tens of ns, so the figures are those of the last edge, and
    # the latency's change from the edge before is reported with them.
    chains = np.array([trace_chain(edge, inputs)[0] for edge in fb_rises])
    latencies = chains.sum(axis=1)
    rises = transition_times(t, waves["fb"], 0.2 * vddd, 0.8 * vddd, "rise")
    falls = transition_times(t, waves["fb"], 0.2 * vddd, 0.8 * vddd, "fall")
    return dict(stage_delays_s=chains[-1], latency_s=float(latencies[-1]),
                latency_change_s=float(latencies[-1] - latencies[-2]), fb_rise_s=float(rises[-1]),
                fb_fall_s=float(falls[-1]), edges=float(fb_rises.size))


def divider_timing(corner, frequency_hz=3.2e9, swing_v=TANK_SWING_V, tank_common_v=TANK_COMMON_V):
    """Latency from the tank to fb through the divider chain, stage by stage, and the fb edge times."""
    setup = Setup(corner)
    if not (frequency_hz > 0 and swing_v > 0):
        raise BlockError("the divider needs a positive frequency and swing")
    name, text, stop = divider_deck(setup, frequency_hz, swing_v, tank_common_v)
    folder, _ = setup.simulate([(name, text)])[name]
    vectors = ["tkp", "tkn", "d1p", "d1n", "d2p", "d2n", "d3p", "d3n", "c2c", "fb"]
    try:
        data = measure.read_wrdata(str(folder / f"{name}.txt"), vectors)
    except ValueError as error:
        raise BlockError(f"{name}: {error}") from None
    t = data["time"]
    if t[-1] < 0.999 * stop:
        raise BlockError(f"{name} stopped at {t[-1]:.4g} s")
    late = t > 2e-9
    swing = float(np.max(np.abs(data["tkp"] - data["tkn"])[late]))
    if abs(swing / swing_v - 1) > 0.03:
        raise BlockError(f"the tank swing is {swing:.4f} V, not {swing_v:.4f} V")
    figures = divider_figures(t, data, setup.vddd)
    say(f"{setup.name}: stage delays " + ", ".join(f"{1e12 * d:.1f}" for d in figures["stage_delays_s"])
        + f" ps, latency {figures['latency_s'] * 1e12:.1f} ps")
    figures.update(swing_v=swing, frequency_hz=float(frequency_hz), cpu_s=setup.cpu_s)
    return figures


# 4. Pump noise

def pump_noise_circuit(setup, code, state):
    """One pump at vctrl 0.5 VDDA with UP and DN both on (state "on") or both off ("off")."""
    lines = setup.levels()
    lines += ["", "* static up and dn through a kit inverter",
              "xupdn updn " + ("low" if state == "on" else "one") + " vddd 0 sg13g2_inv_1"]

    # The output is held at 0.5 VDDA by a source and a 0 V meter, and a CCVS of 1 Ohm turns the
    # meter's current into the voltage that .noise reads.
    lines += ["", "* vctrl held at 0.5 VDDA, the output current read through a meter",
              f"vhold hold 0 {0.5 * setup.vdda:.6f}", "vmeter hold out 0", "hsense sense 0 vmeter 1"]
    lines += ["", "* pump and its bias cell"] + setup.bias("bias", {"ib_cp": "ibcp"})
    lines.append(setup.pump("xcp", "updn", "updn", "out", code, "ibcp"))
    return lines


def snapshot_nodesets(path):
    """.nodeset lines from a wrnodev file, for every node but ground."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no operating point snapshot {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line, re.I)
        if found and found.group(1) != "0":
            try:
                value = float(found.group(2))
            except ValueError:
                raise BlockError(f"snapshot value {found.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise BlockError(f"snapshot value of {found.group(1)} is not finite")
            lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if len(lines) < 10:
        raise BlockError(f"{path} holds too few nodes")
    return lines


def pump_noise(corner, code=14):
    """Short-circuit output current noise of the pump at vctrl 0.5 VDDA, UP and DN on, and both off."""
    setup = Setup(corner)
    states = ("on", "off")

    # The operating point comes from KLU and a transient from rest, as in the pump bench; .noise
    # then runs on the default solver, because KLU breaks it, from that point as a nodeset.
    jobs = []
    for state in states:
        lines = setup.opening(f"pump operating point at icp code {code}, UP and DN {state}")
        lines += pump_noise_circuit(setup, code, state) + ["", ".options klu rshunt=1e10"]
        lines += control(["optran 0 0 0 1n 3u 0", "op", f"wrnodev op_{state}.ic"])
        jobs.append((f"pumpop_{state}", "\n".join(lines)))
    starts = setup.simulate(jobs)

    jobs = []
    for state in states:
        lines = setup.opening(f"pump output current noise at icp code {code}, UP and DN {state}")
        lines += pump_noise_circuit(setup, code, state) + NOISE_INPUT
        lines += ["", "* operating point of the KLU run as a guide"]
        lines += snapshot_nodesets(starts[f"pumpop_{state}"][0] / f"op_{state}.ic") + ["", ".options rshunt=1e10"]
        lines += control(["op", *printed("into_pump_a", "i(vmeter)"), *noise_sweep("v(sense)", "noise.txt")])
        jobs.append((f"pumpnoise_{state}", "\n".join(lines)))
    runs = setup.simulate(jobs)

    spectra, currents = {}, {}
    for state in states:
        folder, log = runs[f"pumpnoise_{state}"]
        currents[state] = logged_values(log, ["into_pump_a"])["into_pump_a"]
        spectra[state] = noise_spectrum(folder / "noise.txt", f"pumpnoise_{state}")
    frequency_hz, on = spectra["on"]
    if spectra["off"][0].shape != frequency_hz.shape or not np.allclose(spectra["off"][0], frequency_hz):
        raise BlockError("the two pump noise sweeps differ in frequency")
    say(f"{setup.name}: pump noise {math.sqrt(on[0]) * 1e12:.2f} and {math.sqrt(on[-1]) * 1e12:.2f} pA/rtHz "
        f"at {frequency_hz[0]:.3g} and {frequency_hz[-1]:.3g} Hz with UP and DN on")
    return dict(frequency_hz=frequency_hz, both_on_a2_per_hz=on, off_a2_per_hz=spectra["off"][1],
                into_pump_both_on_a=currents["on"], into_pump_off_a=currents["off"], cpu_s=setup.cpu_s)


# 5. Gyrator bias noise

def gyr_noise(corner, code=DAC_CODE, band=GYR_BAND):
    """Noise of gyr from the DAC fed by bias_dvbe and loaded by the core, filter in, and its DC step.

    The core sits at its DC operating point, where it does not oscillate, so gref and the core's
    share of the noise are those of that point."""
    setup = Setup(corner)
    env = setup.osc_environment("gyr")
    setting = dict(band=band, code=code, share=0.5, supply=setup.vdda)

    # Start from the oscillator bench's supply sweep, the chip's own power-up, as a guide
    before = os.times()
    try:
        start = osc.sweep_start(env, "gyr", setting)
    except osc.BenchError as error:
        raise BlockError(f"gyr operating point: {error}") from None
    after = os.times()
    setup.cpu_s += (after.children_user + after.children_system) - (before.children_user + before.children_system)
    nodesets = [line.replace(".ic ", ".nodeset ", 1) for line in start]

    lines = osc.header(env, f"gyr noise at code {code}, band {band}, vctrl 0.5 VDDA, DAC filter in")
    lines += ["vsub sub! 0 0"]
    for source, node, volts in osc.levels(env, band, code, 0.5, setup.vdda):
        if node.startswith("code"):
            lines += [f"{source} {node}src 0 {volts:.6f}", f"r{node} {node}src {node} 1k"]
        else:
            lines.append(f"{source} {node} 0 {volts:.6f}")
    lines += osc.circuit(env) + NOISE_INPUT + nodesets + [".options rshunt=1e10"]

    # Step the code to its neighbours for the DC slope
    steps = []
    for neighbour in (code - 1, code + 1):
        if not 0 <= neighbour < 64:
            raise BlockError(f"code {code} has no neighbour {neighbour}")
        steps += [f"alter vcode{k} dc = {setup.vdda * ((neighbour >> k) & 1):.6f}" for k in range(6)]
        steps += ["op", *printed(f"gyr_{neighbour}_v", "v(gyr)"), *printed(f"gref_{neighbour}_v", "v(gref)")]
    lines += control(["op", *printed(f"gyr_{code}_v", "v(gyr)"), *printed(f"gref_{code}_v", "v(gref)"),
                      *noise_sweep("v(gyr)", "gyr_noise.txt")] + steps)
    name = "gyrnoise"
    folder, log = setup.simulate([(name, "\n".join(lines))])[name]
    names = [f"{node}_{c}_v" for c in (code - 1, code, code + 1) for node in ("gyr", "gref")]
    values = logged_values(log, names)
    frequency_hz, density = noise_spectrum(folder / "gyr_noise.txt", name)
    per_lsb = 0.5 * (values[f"gyr_{code + 1}_v"] - values[f"gyr_{code - 1}_v"])
    relative = 0.5 * ((values[f"gyr_{code + 1}_v"] - values[f"gref_{code + 1}_v"])
                      - (values[f"gyr_{code - 1}_v"] - values[f"gref_{code - 1}_v"]))
    if not per_lsb > 0:
        raise BlockError(f"gyr does not rise with the code around {code} ({per_lsb:.4g} V a step)")
    say(f"{setup.name}: gyr {values[f'gyr_{code}_v']:.4f} V at code {code}, {per_lsb * 1e3:.3f} mV a step, "
        f"{math.sqrt(density[0]) * 1e9:.1f} nV/rtHz at {frequency_hz[0]:.3g} Hz")
    return dict(frequency_hz=frequency_hz, gyr_v2_per_hz=density, gyr_v=values[f"gyr_{code}_v"],
                gref_v=values[f"gref_{code}_v"], gyr_v_per_lsb=per_lsb, gyr_minus_gref_v_per_lsb=relative,
                cpu_s=setup.cpu_s)


# 6. Edge noise

def edge_noise(corner, pfd=None, divider=None):
    """Estimate of the time noise of one PFD edge and one last-divider edge, from a kit inverter's noise.

    No bias point at mid-switching can be held inside the flip-flops, so every gate stage of a path
    is taken as an sg13g2_inv_1 at its switching point, whose input-referred noise is higher than that
    of the larger cells in the path. pfd and divider are the results of pfd_timing and divider_timing
    at the same corner, run here when they are not given; their edge times set the slew."""
    setup = Setup(corner)
    spent = 0.0
    if pfd is None:
        pfd = pfd_timing(corner)
        spent += pfd["cpu_s"]
    if divider is None:
        divider = divider_timing(corner)
        spent += divider["cpu_s"]

    # Find a kit inverter's switching point by tying its input to its output, then drive a second
    # inverter's input at that voltage from a source, so that .noise gives its input-referred noise
    name = "edgenoise"
    lines = setup.opening("kit inverters at their switching point, each loaded by a third")
    lines += ["", "* inverter held at its switching point", "xtied tied tied vddd 0 sg13g2_inv_1",
              "xtiedload tiedload tied vddd 0 sg13g2_inv_1",
              "", "* inverter driven at that point", "vin in 0 dc 0 ac 1",
              "xdriven out in vddd 0 sg13g2_inv_1",
              "xdrivenload drivenload out vddd 0 sg13g2_inv_1"]
    lines += control(["op", *printed("switching_v", "v(tied)"), "alter vin dc = switching_v", "op",
                      *printed("driven_out_v", "v(out)"),
                      f"noise v(out) vin dec {NOISE_POINTS_PER_DECADE} {NOISE_LOW_HZ:g} {EDGE_NOISE_HIGH_HZ:g}",
                      "setplot previous", "wrdata inverter_noise.txt inoise_spectrum"])
    folder, log = setup.simulate([(name, "\n".join(lines))])[name]
    values = logged_values(log, ["switching_v", "driven_out_v"])
    switching_v = values["switching_v"]
    if not 0.2 * setup.vddd < switching_v < 0.8 * setup.vddd or abs(values["driven_out_v"] - switching_v) > 0.05:
        raise BlockError(f"the driven inverter sits at {values['driven_out_v']:.3f} V, not at its switching "
                         f"point {switching_v:.3f} V")
    table = read_table(folder / "inverter_noise.txt", ["inoise_spectrum"])
    frequency_hz, density = table["scale"], table["inoise_spectrum"] ** 2
    if frequency_hz[0] > 1.0001 * NOISE_LOW_HZ or frequency_hz[-1] < 0.9999 * EDGE_NOISE_HIGH_HZ:
        raise BlockError(f"{name}: the noise sweep does not reach {EDGE_NOISE_HIGH_HZ:g} Hz")
    white = float(np.min(density[frequency_hz >= WHITE_FROM_HZ]))

    pfd_edge_s = 0.5 * (pfd["up_rise_s"] + pfd["dn_rise_s"])
    divider_edge_s = divider["fb_rise_s"]
    figures = dict(frequency_hz=frequency_hz, inverter_v2_per_hz=density, inverter_white_v2_per_hz=white,
                   switching_v=switching_v,
                   pfd_edge_jitter_s=edge_jitter_s(white, pfd_edge_s, setup.vddd, PFD_STAGES),
                   divider_edge_jitter_s=edge_jitter_s(white, divider_edge_s, setup.vddd, DIVIDER_STAGES),
                   pfd_edge_s2_per_hz=edge_time_density(density, pfd_edge_s, setup.vddd, PFD_STAGES),
                   divider_edge_s2_per_hz=edge_time_density(density, divider_edge_s, setup.vddd, DIVIDER_STAGES),
                   pfd_stages=float(PFD_STAGES), divider_stages=float(DIVIDER_STAGES))
    say(f"{setup.name}: edge jitter estimate {figures['pfd_edge_jitter_s'] * 1e15:.1f} fs (PFD), "
        f"{figures['divider_edge_jitter_s'] * 1e15:.1f} fs (divider)")
    figures["cpu_s"] = setup.cpu_s + spent
    return figures


# 7. Preset drive

def preset_deck(setup, code=14):
    """The pump with its preset switched from 0.4 to 0.6 VDDA into the loop filter, the pump disabled."""
    name = "preset"
    lines = setup.opening("preset drive: pre from 0.4 to 0.6 VDDA into the lpf, pump disabled")
    lines += setup.levels()

    # pre0 stays high; pre1 rises at the step through a kit inverter and a level shifter
    level = setup.vddd
    source = [(0.0, level), (PRESET_STEP_AT - SOURCE_EDGE, level), (PRESET_STEP_AT, 0.0)]
    lines += ["", "* pre1 low (0.4 VDDA), then high (0.6 VDDA)", f"vpre presrc 0 {pwl(source)}",
              "xpreinv prein presrc vddd 0 sg13g2_inv_1",
              setup.instance("xprelevel", "lvl_up", dict(vdda="vdda", vddd="vddd", vss="0", **{"in": "prein"},
                                                         out="pre1", outb="pre1b"))]

    lines += ["", "* pump, its bias cell and the loop filter"]
    lines += setup.bias("bias", {"ib_cp": "ibcp"})
    try:
        bits = spur.icp_width(setup.ports("cp"))
    except spur.BenchError as error:
        raise BlockError(str(error)) from None
    nets = dict(vdda="vdda", vddd="vddd", vss="0", up="low", dn="low", vctrl="vctrl", pre0="hi", pre1="pre1",
                en="lo", ib="ibcp")
    nets.update({f"icp{k}": ("hi" if (code >> k) & 1 else "lo") for k in range(bits)})
    lines.append(setup.instance("xcp", "cp", nets))
    lines.append(setup.instance("xlpf", "lpf", dict(vctrl="vctrl", vss="0")))

    lines += ["", ".options klu rshunt=1e10"]
    lines += control(["optran 0 0 0 1n 3u 0",
                      f"tran 1n {PRESET_STOP:g} 0 {PRESET_MAX_STEP:g}",
                      f"wrdata {name}.txt v(vctrl)"])
    return name, "\n".join(lines)


def preset_drive(corner):
    """vctrl from the preset step on (times from the step), and its levels before the step and at the end."""
    setup = Setup(corner)
    name, text = preset_deck(setup)
    folder, _ = setup.simulate([(name, text)])[name]
    try:
        data = measure.read_wrdata(str(folder / f"{name}.txt"), ["v(vctrl)"])
    except ValueError as error:
        raise BlockError(f"{name}: {error}") from None
    t, vctrl = data["time"], data["v(vctrl)"]
    if t[-1] < 0.999 * PRESET_STOP:
        raise BlockError(f"{name} stopped at {t[-1]:.4g} s")
    before = (t > 0.5 * PRESET_STEP_AT) & (t < PRESET_STEP_AT)
    if not np.any(before):
        raise BlockError(f"{name}: no points before the step")
    start_v = float(np.mean(vctrl[before]))
    expected = PRESET_SHARES[0] * setup.vdda
    if abs(start_v - expected) > 0.01 * setup.vdda:
        raise BlockError(f"{name}: vctrl sits at {start_v:.4f} V before the step, not at {expected:.4f} V")
    after = t >= PRESET_STEP_AT
    say(f"{setup.name}: preset vctrl {start_v:.4f} V before the step, {vctrl[-1]:.4f} V "
        f"{(t[-1] - PRESET_STEP_AT) * 1e6:.2f} us after it")
    return dict(time_s=t[after] - PRESET_STEP_AT, vctrl_v=vctrl[after], start_v=start_v,
                target_v=PRESET_SHARES[1] * setup.vdda, end_v=float(vctrl[-1]), cpu_s=setup.cpu_s)


# 8. perr threshold

def perr_deck(setup):
    """The pfd alone, one comparison a period, lag growing by 25 ps with ref leading, then with fb leading."""
    name = "perr"
    lines = setup.opening("perr threshold: the pfd alone, its lag growing each period")
    rises = {"ref": [], "fb": []}
    for sign, (leading, lagging) in enumerate((("ref", "fb"), ("fb", "ref"))):
        for k, lag in enumerate(PERR_LAGS):
            start = 1e-9 + (sign * len(PERR_LAGS) + k) * PERR_PERIOD
            rises[leading].append(start)
            rises[lagging].append(start + lag)
    lines += ["", "* reference and feedback through kit inverters, each edge 30 ps ahead of the pfd pin"]
    lines += clock_source(setup, "ref", [t - 30e-12 for t in rises["ref"]])
    lines += clock_source(setup, "fb", [t - 30e-12 for t in rises["fb"]])

    # The pump's input gates are the load of up and dn
    lines += ["", "* phase detector; up and dn load a kit nand each, as in the pump",
              setup.instance("xpfd", "pfd", dict(vddd="vddd", vss="0", ref="ref", fb="fb", up="up", dn="dn",
                                                   perr="perr")),
              "xlup lup up vddd vddd 0 sg13g2_nand2_2", "xldn ldn dn vddd vddd 0 sg13g2_nand2_2"]
    lines += [f"xw{net} {net} 0 cparasitic C={WIRE}" for net in ("up", "dn", "perr")]
    stop = 1e-9 + 2 * len(PERR_LAGS) * PERR_PERIOD
    lines += ["", ".options method=trap"]
    lines += control([f"tran {PERR_STEP:g} {stop:g} 0 {PERR_MAX_STEP:g}", f"wrdata {name}.txt v(perr)"])
    return name, "\n".join(lines), stop


def perr_flags(t, perr, vddd, lags=PERR_LAGS, period=PERR_PERIOD, first=1e-9):
    """perr after each comparison, for ref leading and then fb leading, read just before the next period."""
    flags = []
    for k in range(2 * len(lags)):
        moment = first + (k + 1) * period - PERR_READ_BEFORE
        if not t[0] <= moment <= t[-1]:
            raise BlockError(f"the perr record ends before comparison {k + 1}")
        flags.append(bool(np.interp(moment, t, perr) > 0.5 * vddd))
    return flags[:len(lags)], flags[len(lags):]


def threshold_from_flags(lags, flags, label):
    """Middle of the step between the largest lag without perr and the smallest with it."""
    flags = list(flags)
    if not any(flags) or all(flags):
        raise BlockError(f"perr with {label} leading is {'always' if all(flags) else 'never'} set from "
                         f"{lags[0] * 1e12:.0f} to {lags[-1] * 1e12:.0f} ps")
    first = flags.index(True)
    if not all(flags[first:]) or any(flags[:first]):
        raise BlockError(f"perr with {label} leading does not switch once as the lag grows: {flags}")
    return 0.5 * (lags[first - 1] + lags[first])


def perr_threshold(corner):
    """Lag at which the pfd's perr sets, with ref leading and with fb leading (s)."""
    setup = Setup(corner)
    name, text, stop = perr_deck(setup)
    folder, _ = setup.simulate([(name, text)])[name]
    try:
        data = measure.read_wrdata(str(folder / f"{name}.txt"), ["v(perr)"])
    except ValueError as error:
        raise BlockError(f"{name}: {error}") from None
    if data["time"][-1] < 0.999 * stop:
        raise BlockError(f"{name} stopped at {data['time'][-1]:.4g} s")
    reference_leading, feedback_leading = perr_flags(data["time"], data["v(perr)"], setup.vddd)
    figures = dict(reference_leading_s=threshold_from_flags(PERR_LAGS, reference_leading, "ref"),
                   feedback_leading_s=threshold_from_flags(PERR_LAGS, feedback_leading, "fb"))
    say(f"{setup.name}: perr sets above {figures['reference_leading_s'] * 1e12:.1f} ps with ref leading, "
        f"{figures['feedback_leading_s'] * 1e12:.1f} ps with fb leading")
    figures["cpu_s"] = setup.cpu_s
    return figures
