#!/usr/bin/env python3
"""Reference spur and static offset bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from model import measure  # noqa: E402

sys.path.insert(0, str(REPOSITORY / "benches"))
import cores  # noqa: E402
import osc  # noqa: E402

FIXTURE = REPOSITORY / "benches" / "fcd_load.spice"

TARGET_HZ = 3.2e9
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
BANDS = 16
BAND_STEP = 0.038
# Band 15 is the lowest frequency, so f falls as the code rises.
BAND_DIRECTION = -1
DAC_CODE = 32

# lock point in the oscillator's own runs
KVCO_SPAN = 0.02

# pump runs
EDGE = 50e-12
FIRST_EDGE = 2e-9
CYCLES = 6
FIT_CYCLES = 3
WINDOW_LEAD = 1e-9
PUMP_STEP = 2e-12
PUMP_MAX_STEP = 20e-12
OFFSETS = (-40e-12, 40e-12)
OVERSHOOT = 3e-12
PARALLEL = 2
DAMPING_OHMS = 100
PUMP_BIAS = 20e-6
WINDOW_BIAS = 10e-6
WIRE = "5f"


class BenchError(Exception):
    pass


class Aborted(BenchError):
    pass


def say(text):
    print(f"spur: {text}", flush=True)


# Measurements

def _series(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{label} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise BenchError(f"{label} is missing or not a single series")
    if not np.all(np.isfinite(array)):
        raise BenchError(f"{label} holds non-finite values")
    return array


def zero_charge_offset(offsets, charges):
    """Offset at which the charge per cycle crosses zero, interpolated between the two runs that bracket it."""
    offsets = _series(offsets, "offsets")
    charges = _series(charges, "charges")
    if offsets.size != charges.size or offsets.size < 2:
        raise BenchError("need two or more offsets, each with one charge")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise BenchError("two runs at the same offset")
    for index in range(offsets.size - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0:
            return float(offsets[index])
        if low * high < 0:
            return float(offsets[index] - low * (offsets[index + 1] - offsets[index]) / (high - low))
    if charges[-1] == 0:
        return float(offsets[-1])
    raise BenchError("the charge per cycle does not change sign over the offsets run")


def linear_estimate(offsets, charges):
    """Zero of the straight line through two (offset, charge) points."""
    (x1, x2), (q1, q2) = _series(offsets, "offsets"), _series(charges, "charges")
    if x1 == x2 or q1 == q2:
        raise BenchError("the charge does not change with the offset")
    return float(x1 - q1 * (x2 - x1) / (q2 - q1))


def fundamental(t, v, frequency):
    """Peak amplitude of the component at frequency over one whole period of a sampled waveform.

    The straight line from the first to the last sample is taken out first, so that a slow
    drift does not leak into the result."""
    t = _series(t, "time")
    v = _series(v, "waveform")
    if t.size != v.size or t.size < 8:
        raise BenchError("waveform and time differ in length or are too short")
    if np.any(np.diff(t) <= 0):
        raise BenchError("time does not increase")
    span = t[-1] - t[0]
    if frequency <= 0 or abs(span * frequency - 1) > 1e-3:
        raise BenchError(f"record of {span:.4g} s is not one period at {frequency:.4g} Hz")
    v = v - (v[0] + (v[-1] - v[0]) * (t - t[0]) / span)
    phase = 2 * np.pi * frequency * (t - t[0])
    real = np.trapezoid(v * np.cos(phase), t)
    imaginary = np.trapezoid(v * np.sin(phase), t)
    return float(2 / span * math.hypot(real, imaginary))


def spur_dbc(kvco, ripple, reference=REFERENCE_HZ):
    """Narrow-band FM sideband from a ripple of peak amplitude ripple (V) on a gain kvco (Hz/V)."""
    if not (kvco > 0 and ripple > 0 and reference > 0):
        raise BenchError(f"spur needs a positive gain, ripple and reference ({kvco}, {ripple}, {reference})")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def one_cycle(t, v, start, period=PERIOD):
    """Samples of v over exactly one period from start, with both ends interpolated."""
    inside = (t > start) & (t < start + period)
    ends = np.interp([start, start + period], t, v)
    return np.r_[start, t[inside], start + period], np.r_[ends[0], v[inside], ends[1]]


def drift_per_cycle(t, v, starts, period=PERIOD, cycles=FIT_CYCLES):
    """Slope of the cycle means of v over the last whole cycles, in volts a cycle."""
    t = _series(t, "time")
    v = _series(v, "waveform")
    starts = _series(starts, "cycle starts")
    starts = starts[starts + period <= t[-1]]
    if starts.size < cycles:
        raise BenchError(f"only {starts.size} whole cycles, {cycles} needed")
    starts = starts[-cycles:]
    means = []
    for start in starts:
        inside = (t >= start) & (t <= start + period)
        if np.count_nonzero(inside) < 4:
            raise BenchError("too few samples in a cycle")
        means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    slope = np.polyfit(np.arange(cycles), means, 1)[0]
    return float(slope)


def charge_per_cycle(t, i, starts, period=PERIOD, cycles=FIT_CYCLES):
    """Mean charge carried by i over each of the last whole cycles."""
    t = _series(t, "time")
    i = _series(i, "current")
    starts = _series(starts, "cycle starts")
    starts = starts[starts + period <= t[-1]][-cycles:]
    if starts.size < cycles:
        raise BenchError("too few whole cycles for the charge")
    charges = []
    for start in starts:
        inside = (t >= start) & (t <= start + period)
        charges.append(np.trapezoid(i[inside], t[inside]))
    return float(np.mean(charges))


# Netlist ports

def ports(netlist, cell):
    """Port names of a cell, from its .subckt line and continuations."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            names = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                names += following[1:].split()
            return [name for name in names if "=" not in name]
    raise BenchError(f"the netlist has no subcircuit {cell}")


def instance(name, cell, cell_ports, nets):
    """Instance line that connects every port by name, failing on a port the bench does not know."""
    unknown = [port for port in cell_ports if port.lower() not in nets]
    if unknown:
        raise BenchError(f"{cell} port(s) {' '.join(unknown)} unknown to the bench")
    return f"{name} {' '.join(nets[port.lower()] for port in cell_ports)} {cell}"


def icp_width(cp_ports):
    found = sorted(int(match.group(1)) for port in cp_ports if (match := re.fullmatch(r"icp(\d+)", port, re.I)))
    if not found or found != list(range(len(found))):
        raise BenchError(f"the pump's icp ports are not icp0 upward: {found}")
    return len(found)


# Bench

class Bench:
    def __init__(self, environment):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise BenchError(f"environment lacks {' '.join(missing)}")
        self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        self.directory = Path(environment["SIGNOFF_DIR"]).resolve()
        self.corner = environment.get("SIGNOFF_CORNER", "unnamed")
        self.temp = environment.get("SIGNOFF_TEMP", "25")
        self.vdda = float(environment["SIGNOFF_VDD"])
        self.vddd = float(environment["SIGNOFF_VDDD"])
        for label, path in (("header", self.header), ("netlist", self.netlist)):
            if not path.is_file():
                raise BenchError(f"{label} file {path} is missing")
        self.directory.mkdir(parents=True, exist_ok=True)
        text = self.netlist.read_text(errors="replace")
        self.ports = {cell: ports(text, cell) for cell in
                      ("pfd", "cp", "lpf", "lvl_up", "bias_dvbe", "aivco_core", "gyro_dac", "cml_div2", "cml_buf", "vctrl_win")}
        self.icp_bits = icp_width(self.ports["cp"])
        self.fixture_in_header = "fcd_load" in self.header.read_text(errors="replace")

    # Shared deck parts

    def opening(self, title):
        lines = [f"* spur bench {title}", f".include {self.header}", f".include {self.netlist}"]
        if not self.fixture_in_header:
            lines.append(f".include {FIXTURE}")
        return lines + ["", "* supplies", "vvdda vdda 0 {vdd}", "vvddd vddd 0 {vddd}", "vsub sub! 0 0"]

    def core(self, band):
        """Core and gyrator DAC at the preset code, fed by their own bias cell as in the oscillator bench."""
        nets = dict(vdda="vdda", vss="0", en="hi", ib_cp="corecp", ib_dac="ibdac", ib_neg="ibneg", ib_div1="corediv1",
                    ib_div2="corediv2", ib_div3="corediv3", ib_c2c="corec2c", ib_buf="corebuf", ib_win="corewin",
                    outp="outp", outn="outn", vctrl="vctrl", ib_ref="ibdac", fast="fast", gyr="gyr", gref="gref")
        nets.update({f"band{k}": f"band{k}" for k in range(4)})
        nets.update({f"code{k}": f"code{k}" for k in range(6)})
        lines = ["", "* core, DAC and their bias cell", "vfast fast 0 0"]
        lines += [f"vband{k} band{k} 0 {self.vdda * ((band >> k) & 1):.4f}" for k in range(4)]
        lines += [f"vcode{k} code{k} 0 {self.vdda * ((DAC_CODE >> k) & 1):.4f}" for k in range(6)]
        lines.append(instance("xbias", "bias_dvbe", self.ports["bias_dvbe"], nets))
        lines.append(instance("xdac", "gyro_dac", self.ports["gyro_dac"], nets))
        lines.append(instance("xcore", "aivco_core", self.ports["aivco_core"], nets))
        lines += [f"r{net} {net} 0 20k" for net in ("corecp", "corediv1", "corediv2", "corediv3", "corec2c", "corebuf",
                                                  "corewin")]
        return lines

    def run(self, name, text):
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        with open(folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        return folder, process

    @staticmethod
    def check(name, folder, process):
        code = process.wait()
        log = (folder / f"{name}.log").read_text(errors="replace")
        problems = [line.strip() for line in log.splitlines()
                    if re.search(r"^\s*error|simulation interrupted|timestep too small|aborted|no such vector",
                                 line, re.IGNORECASE)]
        if code != 0 or problems:
            detail = problems[0] if problems else f"exit code {code}"
            kind = Aborted if re.search(r"timestep too small", detail, re.IGNORECASE) else BenchError
            raise kind(f"{name} failed ({detail}), see {folder / name}.log")
        return log

    def simulate(self, jobs):
        """Run (name, deck) jobs, at most PARALLEL at a time (fewer on fewer cores), and return each run's folder."""
        folders, active = {}, []
        try:
            for name, text in jobs:
                if len(active) >= cores.workers(PARALLEL):
                    self.check(*active.pop(0))
                folder, process = self.run(name, text)
                folders[name] = folder
                active.append((name, folder, process))
            while active:
                self.check(*active.pop(0))
        finally:
            # stop the runs still going when one has failed
            for _, _, process in active:
                process.kill()
                process.wait()
        return folders

    # Oscillator gain, read warm as in the oscillator bench

    def oscillator(self):
        folder = self.directory / "core"
        folder.mkdir(parents=True, exist_ok=True)
        return dict(SIGNOFF_HEADER=str(self.header), SIGNOFF_NETLIST=str(self.netlist), SIGNOFF_DIR=str(folder),
                    vdd=self.vdda, temp=float(self.temp), netlist_text=self.netlist.read_text(errors="replace"),
                    anchors={})

    def gain(self):
        """Band nearest the target at mid window, the vctrl of 3.2 GHz in it and KVCO there."""
        try:
            return self.warm_gain(self.oscillator())
        except osc.BenchError as error:
            raise BenchError(str(error)) from None

    def warm_gain(self, env):
        band, share, kvco = osc.lock_point(env, BAND_STEP, BAND_DIRECTION, KVCO_SPAN, DAC_CODE)
        say(f"band {band}: 3.2 GHz at {share:.3f} VDDA, {kvco / 1e6:.1f} MHz/V")
        return band, share, kvco

    # Pump at lock

    def pump_deck(self, name, band, code, share, offset):
        lines = self.opening(f"{name}: pfd, pump and filter at icp code {code}, fb {offset * 1e12:+.1f} ps")
        lines += ["", "* bias and static code levels",
                  f"ipump vdda ibcp {PUMP_BIAS:g}", f"iwin vdda ibwin {WINDOW_BIAS:g}",
                  "xone one 0 vddd 0 sg13g2_inv_1",
                  instance("xlevel", "lvl_up", self.ports["lvl_up"],
                           dict(vdda="vdda", vddd="vddd", vss="0", **{"in": "one"}, out="hi", outb="lo"))]

        # Reference and feedback through kit inverters, so the PFD sees gate-driven edges
        width = 0.5 * PERIOD - EDGE
        for label, delay in (("ref", FIRST_EDGE), ("fb", FIRST_EDGE + offset)):
            lines += [f"v{label} {label}src 0 pulse({{vddd}} 0 {delay - 0.5 * EDGE:.6g} {EDGE:g} {EDGE:g} "
                      f"{width:.6g} {PERIOD:.6g})",
                      f"x{label} {label} {label}src vddd 0 sg13g2_inv_1",
                      f"xw{label} {label} 0 cparasitic C={WIRE}"]

        lines += ["", "* phase detector, pump, filter and window comparator"]
        lines.append(instance("xpfd", "pfd", self.ports["pfd"],
                              dict(vddd="vddd", vss="0", ref="ref", fb="fb", up="up", dn="dn", perr="perr")))
        nets = dict(vdda="vdda", vddd="vddd", vss="0", up="up", dn="dn", vctrl="pumpout", pre0="lo", pre1="lo",
                    en="hi", ib="ibcp")
        nets.update({f"icp{k}": ("hi" if (code >> k) & 1 else "lo") for k in range(self.icp_bits)})
        lines.append(instance("xcp", "cp", self.ports["cp"], nets))
        lines.append("vpump pumpout vctrl 0")
        lines.append(instance("xlpf", "lpf", self.ports["lpf"], dict(vctrl="vctrl", vss="0")))
        lines.append(instance("xwin", "vctrl_win", self.ports["vctrl_win"],
                              dict(vdda="vdda", vddd="vddd", vss="0", vctrl="vctrl", en="hi", ib="ibwin",
                                   win_hi="win_hi", win_lo="win_lo")))
        lines += [f"xw{net} {net} 0 cparasitic C={WIRE}" for net in ("up", "dn", "perr", "win_hi", "win_lo")]

        # The tank is held still by a resistor across it, so the run needs no 3.2 GHz time step.
        # vctrl reaches the core only through the varactors, whose gates sit on the core's own bias
        # ladder and are AC-coupled to the tank, so vctrl sees the capacitance and leakage of the
        # running core except for the averaging of the varactor capacitance over the tank swing.
        lines += self.core(band)
        lines.append(f"rdamp outp outn {DAMPING_OHMS}")

        stop = FIRST_EDGE + CYCLES * PERIOD + WINDOW_LEAD
        lines += ["", f".ic v(vctrl)={share * self.vdda:.6f}",
                  ".options method=trap reltol=1e-4",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran {PUMP_STEP:g} {stop:.6g} 0 {PUMP_MAX_STEP:g}",
                  f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(vctrl) i(vpump) v(outp) v(outn)",
                  ".endc", ".end", ""]
        return "\n".join(lines), stop

    def read_pump(self, name, folder, stop):
        data = measure.read_wrdata(str(folder / f"{name}.txt"),
                                   ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vpump)", "v(outp)", "v(outn)"])
        t = data["time"]
        if t[-1] < 0.999 * stop:
            raise BenchError(f"{name} stopped at {t[-1]:.4g} s")
        level = 0.5 * self.vddd
        ref = measure.crossings(t, data["v(ref)"], level, "rise")
        fb = measure.crossings(t, data["v(fb)"], level, "rise")
        if ref.size < CYCLES or fb.size < CYCLES:
            raise BenchError(f"{name}: {ref.size} reference and {fb.size} feedback edges, {CYCLES} expected")
        offset = float(np.median(measure.edge_errors(ref, fb)))
        starts = ref - WINDOW_LEAD
        tank = float(np.max(np.abs(data["v(outp)"] - data["v(outn)"])))
        if tank > 0.01:
            raise BenchError(f"{name}: the held tank moved by {tank * 1e3:.1f} mV")

        # vctrl rises when the pump delivers charge, and ngspice gives i(vpump) positive into vctrl
        drift = drift_per_cycle(t, data["v(vctrl)"], starts)
        charge = charge_per_cycle(t, data["i(vpump)"], starts)
        ripple = fundamental(*one_cycle(t, data["v(vctrl)"], starts[starts + PERIOD <= t[-1]][-1]), REFERENCE_HZ)
        return dict(offset=offset, drift=drift, charge=charge, ripple=ripple)

    def pump_cases(self, band, code, share, offsets, tag):
        jobs, stops = [], {}
        for index, offset in enumerate(offsets):
            name = f"pump_{tag}_{index}"
            text, stops[name] = self.pump_deck(name, band, code, share, offset)
            jobs.append((name, text))
        folders = self.simulate(jobs)
        results = []
        for name, _ in jobs:
            result = self.read_pump(name, folders[name], stops[name])
            say(f"{name}: fb {result['offset'] * 1e12:+.2f} ps, vctrl {result['drift'] * 1e6:+.2f} uV a cycle, "
                f"pump {result['charge'] * 1e15:+.3f} fC a cycle, ripple {result['ripple'] * 1e6:.1f} uV at 100 MHz")
            results.append(result)
        return results

    def static_offset(self, band, code, share, tag):
        """Zero-charge offset at one code and vctrl, and the ripple of a run at that offset."""
        first = self.pump_cases(band, code, share, OFFSETS, tag + "a")
        estimate = linear_estimate([r["offset"] for r in first], [r["drift"] for r in first])

        # Run a little past the estimate, away from the nearer run, so the three runs bracket the zero
        nearer = min(first, key=lambda r: abs(r["offset"] - estimate))
        direction = 1 if estimate >= nearer["offset"] else -1
        last = self.pump_cases(band, code, share, [estimate + direction * OVERSHOOT], tag + "b")[0]
        every = first + [last]
        zero = zero_charge_offset([r["offset"] for r in every], [r["drift"] for r in every])
        return zero, last


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def main():
    bench = Bench(os.environ)
    say(f"corner {bench.corner}, VDDA {bench.vdda} V, VDDD {bench.vddd} V, {bench.temp} C, "
        f"{bench.icp_bits} icp bits")

    # Without a gain the offsets are still measured, at mid window, and the bench fails at the end
    try:
        band, share, kvco = bench.gain()
        print(f"lock_band = {band}")
        print(f"lock_vctrl_v = {share * bench.vdda:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    except BenchError as error:
        say(f"no oscillator gain, so no spur figure: {error}")
        band, share, kvco = BANDS // 2, 0.5, None
        say(f"offsets at band {band} and 0.5 VDDA instead of the lock point")

    # Lowest and highest pump codes at the lock point
    codes = (0, 2 ** bench.icp_bits - 1)
    offsets, spurs = [], []
    for code in codes:
        zero, run = bench.static_offset(band, code, share, f"icp{code}")
        say(f"icp {code}: zero charge at fb {zero * 1e12:+.2f} ps, ripple from the run at {run['offset'] * 1e12:+.2f} ps")
        print(f"offset_icp{code}_ps = {zero * 1e12:.3f}")
        print(f"ripple_icp{code}_uv = {run['ripple'] * 1e6:.2f}")
        offsets.append(zero)
        if kvco is not None:
            spurs.append(spur_dbc(kvco, run["ripple"]))
            print(f"spur_icp{code}_dbc = {spurs[-1]:.2f}")

    print(f"static_offset_ps = {max(abs(x) for x in offsets) * 1e12:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if kvco is None:
        raise BenchError("ref_spur_dbc not measured, because the oscillator gain could not be measured")
    print(f"ref_spur_dbc = {max(spurs):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        say(f"FAILED: {error}")
        print(f"spur: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
