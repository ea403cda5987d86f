"""Tuning curve of the oscillator near its lock point"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
import osc  # noqa: E402

TARGET_HZ = 3.2e9
BAND_STEP = 0.038
# Band 15 is the lowest frequency, so f falls as the code rises.
BAND_DIRECTION = -1
DAC_CODE = 32
KVCO_SPAN = 0.02

# vctrl shares of VDDA: the middle half, finer across the calibration window
CURVE_SHARES = (0.35, 0.38, 0.40, 0.42, 0.45, 0.48, 0.50, 0.52, 0.55, 0.58, 0.60, 0.62, 0.65)
CALIBRATION_WINDOW = (0.4, 0.6)


# Slow vctrl ramp of the warm curve: a run-in from the anchor's vctrl to the first corner, whose
# cycles are left out, then one pass up and one down, whose mean cancels most of the HBTs' thermal lag.
# The two passes run as two transients side by side (PASSES), each with its own run-in from the anchor.
# Checked at fast (run ramp_dev/check_fast, schematic, band 15) against fixed-vctrl runs of 40 ns read
# from 30 to 40 ns: at 350 ns a share the ramp's curve is -5.5, +1.4 and +3.5 MHz off them at 0.35, 0.5
# and 0.65 VDDA, and its chord slopes are 287.8 and 285.3 MHz/V against their 270.2 and 280.2. At
# 175 ns a share it was -4.8, +0.7 and +8.5 MHz off, with chords of 284.3 and 300.0 MHz/V and up to
# 25 MHz between the passes, too fast to be warm. The whole ramp (350 ns) takes about 370 CPU-s at typical
# and slow (runs ramp_dev/run_typical and ramp_dev/run_slow).
RAMP_SHARES = (0.30, 0.70, 0.30)
RAMP_S_PER_SHARE = 350e-9
PASSES = {"up": (0.30, 0.70), "down": (0.70, 0.30)}

# local KVCO points, and the local quadratic fit's half width and fewest cycles (shares of VDDA)
SLOPE_SHARES = tuple(round(0.35 + 0.01 * k, 2) for k in range(31))
FIT_HALF_WIDTH = 0.03
FIT_LEAST_CYCLES = 12
SWING_SHARES = (0.35, 0.65)


class TuningError(RuntimeError):
    pass


def oscillator_environment(header, netlist, folder, vdda, temp):
    """The oscillator bench's environment for warm runs of the core, its DAC, bias cell and loads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                vdd=float(vdda), temp=float(temp), netlist_text=Path(netlist).read_text(errors="replace"),
                anchors={})


def temperature_header(header, temperature_c, folder):
    """A copy of the corner's header in folder with its .temp line set to temperature_c."""
    text = Path(header).read_text(errors="replace")
    changed, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature_c:g}", text, flags=re.M | re.I)
    if count != 1:
        raise TuningError(f"the header {header} holds {count} .temp lines, not one")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "header.spice"
    copy.write_text(changed)
    return copy


def drift_point(header, netlist, folder, vdda, temperature_c, band, share, code=DAC_CODE):
    """f at fixed codes in the lock band at another temperature, from its own settled run: at the
    middle-half ends and 0.5 VDDA, and the DAC step at the lock point's share."""
    copy = temperature_header(header, temperature_c, folder)
    env = oscillator_environment(copy, netlist, folder, vdda, temperature_c)
    try:
        osc.settle(env, f"anchor{band}", band, code=code)
        runs = osc.fixed_runs(env, "drift", band, code, list(osc.MIDDLE))
        steps = osc.fixed_runs(env, "dacstep", band, code, [share], codes=[code - 1, code + 1])
    except osc.BenchError as error:
        raise TuningError(f"drift at {temperature_c:g} C: {error}") from None
    frequency = dict(zip(osc.MIDDLE, (run["frequency"] for run in runs)))
    dac_step = 0.5 * (steps[1]["frequency"] - steps[0]["frequency"])
    chord = frequency[osc.MIDDLE[-1]] - frequency[osc.MIDDLE[0]]
    if not (dac_step > 0 and chord > 0):
        raise TuningError(f"drift at {temperature_c:g} C: the DAC step ({dac_step / 1e6:.3f} MHz) or the chord "
                          f"({chord / 1e6:.1f} MHz) is not positive")
    return dict(temperature_c=float(temperature_c), middle_hz=float(frequency[0.5]), chord_hz=float(chord),
                dac_step_hz=float(dac_step), swing_v=float(max(run["swing"] for run in runs)))


def local_slope(vctrl_v, frequency_hz):
    """df/dvctrl (Hz/V) at each point of the curve, by central differences inside and one-sided ends."""
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if vctrl_v.shape != frequency_hz.shape or vctrl_v.size < 3:
        raise TuningError("a slope needs three or more matching points")
    if not (np.all(np.isfinite(vctrl_v)) and np.all(np.isfinite(frequency_hz))):
        raise TuningError("a tuning point is not finite")
    if np.any(np.diff(vctrl_v) <= 0):
        raise TuningError("vctrl must rise along the curve")
    return np.gradient(frequency_hz, vctrl_v)


def window_slopes(vctrl_v, frequency_hz, low_v, high_v):
    """Local KVCO (Hz/V) at the curve's points from low_v to high_v, both ends included."""
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    slopes = local_slope(vctrl_v, frequency_hz)
    inside = (vctrl_v >= low_v - 1e-9) & (vctrl_v <= high_v + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise TuningError(f"the curve has fewer than two points from {low_v:.3f} to {high_v:.3f} V")
    return slopes[inside]


def ramp_corners(start_share, vdda, seconds_per_share=RAMP_S_PER_SHARE, shares=RAMP_SHARES):
    """Times (s) and levels (V) of the vctrl ramp's corners, from the anchor's share through shares."""
    shares = np.array((start_share,) + tuple(shares), dtype=float)
    if not seconds_per_share > 0:
        raise TuningError(f"ramp time of {seconds_per_share!r} s a share is not positive")
    if np.any(np.diff(shares) == 0):
        raise TuningError("two ramp corners at the same vctrl")
    times_s = np.concatenate(([0.0], np.cumsum(np.abs(np.diff(shares))) * seconds_per_share))
    return times_s, shares * vdda


def cycle_frequencies(time_s, differential_v):
    """Middle time (s) and frequency (Hz) of every cycle between rising zero crossings."""
    try:
        crossings = osc.crossing_times(time_s, differential_v)
        return osc.frequency_from_crossings(crossings)
    except osc.BenchError as error:
        raise TuningError(f"cycle frequencies: {error}") from None


def ramp_passes(corner_s, corner_v, middle_s, frequency_hz, directions=("up", "down")):
    """(vctrl, f) of the cycles on rising and on falling vctrl (those of directions), each sorted by
    vctrl; the cycles of the first segment (the run-in) are left out."""
    corner_s = np.asarray(corner_s, dtype=float)
    corner_v = np.asarray(corner_v, dtype=float)
    middle_s = np.asarray(middle_s, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if corner_s.size < 3 or corner_s.shape != corner_v.shape or np.any(np.diff(corner_s) <= 0):
        raise TuningError("the ramp needs three or more corners at rising times")
    if middle_s.shape != frequency_hz.shape:
        raise TuningError("cycle times and frequencies do not match")

    # sort each cycle into its segment by its middle time
    segment = np.searchsorted(corner_s, middle_s, side="right") - 1
    vctrl_v = np.interp(middle_s, corner_s, corner_v)
    passes = {}
    for name, sign in (("up", 1), ("down", -1)):
        if name not in directions:
            continue
        heading = np.sign(np.diff(corner_v)) == sign
        chosen = np.isin(segment, [k for k in range(1, corner_s.size - 1) if heading[k]])
        if np.count_nonzero(chosen) < FIT_LEAST_CYCLES:
            raise TuningError(f"the {name} pass holds {np.count_nonzero(chosen)} cycles")
        order = np.argsort(vctrl_v[chosen])
        passes[name] = (vctrl_v[chosen][order], frequency_hz[chosen][order])
    return passes


def local_fit(vctrl_v, frequency_hz, centres_v, half_width_v):
    """f (Hz) and df/dvctrl (Hz/V) at each centre, from a quadratic through the cycles within the half width."""
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if vctrl_v.shape != frequency_hz.shape or vctrl_v.ndim != 1:
        raise TuningError("cycle vctrl and frequencies do not match")
    if not (np.all(np.isfinite(vctrl_v)) and np.all(np.isfinite(frequency_hz))):
        raise TuningError("a cycle is not finite")
    values, slopes = [], []
    for centre in np.atleast_1d(np.asarray(centres_v, dtype=float)):
        offset = (vctrl_v - centre) / half_width_v
        inside = np.abs(offset) <= 1
        count = np.count_nonzero(inside)
        # the cycles must reach out on both sides, or the fit extrapolates
        if count < FIT_LEAST_CYCLES or offset[inside].min() > -0.5 or offset[inside].max() < 0.5:
            raise TuningError(f"{count} cycles within {half_width_v * 1e3:.0f} mV of {centre:.4f} V, too few "
                              f"or on one side only")
        x = offset[inside]
        terms = np.column_stack((np.ones_like(x), x, x * x))
        (value, linear, _), *_ = np.linalg.lstsq(terms, frequency_hz[inside], rcond=None)
        values.append(value)
        slopes.append(linear / half_width_v)
    return np.array(values), np.array(slopes)


def pass_average(passes, centres_v, half_width_v):
    """Mean of the up and down passes' fits at each centre: f (Hz), df/dvctrl (Hz/V), and the lag (V),
    the vctrl of the up pass less that of the down pass at equal f."""
    up_hz, up_slope = local_fit(*passes["up"], centres_v, half_width_v)
    down_hz, down_slope = local_fit(*passes["down"], centres_v, half_width_v)
    for slope in (up_slope, down_slope):
        if np.any(slope <= 0):
            centre = np.atleast_1d(centres_v)[np.argmin(slope)]
            raise TuningError(f"f does not rise with vctrl near {centre:.4f} V")
    frequency_hz = 0.5 * (up_hz + down_hz)
    lag_v = (frequency_hz - up_hz) / up_slope - (frequency_hz - down_hz) / down_slope
    return frequency_hz, 0.5 * (up_slope + down_slope), lag_v


def fit_residual(passes, half_width_v):
    """rms (Hz) of the cycle frequencies about their own pass's fit, over the cycles a full window away
    from the pass's ends."""
    residuals = []
    for vctrl_v, frequency_hz in passes.values():
        inside = (vctrl_v >= vctrl_v[0] + half_width_v) & (vctrl_v <= vctrl_v[-1] - half_width_v)
        if not np.any(inside):
            raise TuningError("a pass is shorter than two fit windows")
        fitted, _ = local_fit(vctrl_v, frequency_hz, vctrl_v[inside], half_width_v)
        residuals.append(frequency_hz[inside] - fitted)
    return float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def warm_curve(env, band, code=DAC_CODE, seconds_per_share=RAMP_S_PER_SHARE):
    """Tuning curve of a band from two transients with vctrl as a slow ramp, one pass up and one down,
    each started from the band's settled snapshot: f at CURVE_SHARES, local KVCO at SLOPE_SHARES, the
    up/down lag and the cycle scatter."""
    cpu = []
    vdda = env["vdd"]
    try:
        anchor = osc.nearest_anchor(env, band, code=code)
    except osc.BenchError as error:
        raise TuningError(f"warm curve: {error}") from None
    vectors = ["v(outp)", "v(outn)"]
    setting = dict(band=band, code=code, share=anchor["setting"]["share"], supply=vdda, core=("aivco_core", ""))

    # the vctrl and varactor nodes solved afresh, as the fixed runs do
    drop = [osc.FOLLOWS_VCTRL, osc.VARACTORS]
    if anchor["setting"]["band"] != band:
        drop.append(osc.BANK)

    def pass_run(direction):
        """One pass after its run-in: its cycles (vctrl, f) and its peak swing across the middle half."""
        corner_s, corner_v = ramp_corners(anchor["setting"]["share"], vdda, seconds_per_share, PASSES[direction])
        name = f"ramp{band}_{direction}"
        ramp = "Vctrl vctrl 0 pwl(" + " ".join(f"{t:.6g} {v:.6f}" for t, v in zip(corner_s, corner_v)) + ")"
        control = ["run", f"wrdata {name}_0.dat {' '.join(vectors)}"]

        def run(dropped):
            initial = osc.snapshot_lines(Path(anchor["path"]).read_text(), dropped)
            lines = osc.transient_deck(env, name, setting, corner_s[-1], initial, False, vectors, control)
            lines = [ramp if line.startswith("Vctrl vctrl 0 ") else line for line in lines]
            if ramp not in lines:
                raise TuningError(f"{name}: no Vctrl source to ramp")
            return osc.run_transient(env, name, lines, corner_s[-1], vectors, 1, cpu=cpu)[0]

        try:
            try:
                wave = run(drop)
            except osc.BenchError as error:
                print(f"  {name}: {error}, so the varactor nodes start from the anchor", flush=True)
                wave = run([pattern for pattern in drop if pattern is not osc.VARACTORS])
        except osc.BenchError as error:
            raise TuningError(f"warm curve: {error}") from None
        differential = wave["v(outp)"] - wave["v(outn)"]
        middle_s, frequency_hz = cycle_frequencies(wave["time"], differential)
        cycles = ramp_passes(corner_s, corner_v, middle_s, frequency_hz, (direction,))[direction]
        vctrl = np.interp(wave["time"], corner_s, corner_v)
        middle = ((wave["time"] >= corner_s[1]) & (vctrl >= SWING_SHARES[0] * vdda)
                  & (vctrl <= SWING_SHARES[1] * vdda))
        return cycles, float(np.max(np.abs(differential[middle])))

    with ThreadPoolExecutor(max_workers=cores.workers(len(PASSES))) as pool:
        runs = dict(zip(PASSES, pool.map(pass_run, PASSES)))
    passes = {direction: run[0] for direction, run in runs.items()}

    # fit each pass and average them
    half_width = FIT_HALF_WIDTH * vdda
    curve_v = np.array(CURVE_SHARES) * vdda
    slope_v = np.array(SLOPE_SHARES) * vdda
    curve_hz, _, _ = pass_average(passes, curve_v, half_width)
    _, slope_hz_per_v, lag_v = pass_average(passes, slope_v, half_width)
    return dict(curve_v=curve_v, curve_hz=curve_hz, slope_v=slope_v, slope_hz_per_v=slope_hz_per_v, lag_v=lag_v,
                residual_hz=fit_residual(passes, half_width), swing_v=max(run[1] for run in runs.values()),
                cycles=sum(v.size for v, _ in passes.values()), cpu_s=sum(cpu))


def lock(env, code=DAC_CODE):
    """Lock band, the vctrl share of 3.2 GHz in it and KVCO there from 3 ns fixed runs, every run started
    warm from a settled band."""
    try:
        return osc.lock_point(env, BAND_STEP, BAND_DIRECTION, KVCO_SPAN, code)
    except osc.BenchError as error:
        raise TuningError(f"tuning: {error}") from None


def curve_at(env, band, share, kvco_fixed, code=DAC_CODE, warm=True):
    """The tuning curve across the middle half of the lock band and the frequency step of one DAC LSB at
    the lock point, every run started warm from the band's settled run.

    warm selects the slow ramp's thermally settled curve. Without it the curve comes from 3 ns runs at
    the CURVE_SHARES, which are within about 0.4% of settled at the ends of the middle half and take a
    fifth of the ramp's CPU time."""
    try:
        if warm:
            curve = warm_curve(env, band, code)
        else:
            runs = osc.fixed_runs(env, "curve", band, code, list(CURVE_SHARES))
            curve_v = np.array(CURVE_SHARES) * env["vdd"]
            curve_hz = np.array([run["frequency"] for run in runs])
            curve = dict(curve_v=curve_v, curve_hz=curve_hz, slope_v=curve_v,
                         slope_hz_per_v=local_slope(curve_v, curve_hz), lag_v=np.zeros(1),
                         residual_hz=float("nan"), cpu_s=0.0, swing_v=max(run["swing"] for run in runs))
        steps = osc.fixed_runs(env, "dacstep", band, code, [share], codes=[code - 1, code + 1])
        anchor = osc.nearest_anchor(env, band)
    except osc.BenchError as error:
        raise TuningError(f"tuning: {error}") from None
    vdda = env["vdd"]
    if warm and not SLOPE_SHARES[0] <= share <= SLOPE_SHARES[-1]:
        raise TuningError(f"band {band}: the lock point at {share:.3f} VDDA lies outside the warm curve's slopes")
    kvco = float(np.interp(share * vdda, curve["slope_v"], curve["slope_hz_per_v"])) if warm else kvco_fixed
    dac_step = 0.5 * (steps[1]["frequency"] - steps[0]["frequency"])
    if not math.isfinite(dac_step) or dac_step == 0:
        raise TuningError(f"band {band}: the DAC step at code {code} is {dac_step} Hz")
    return dict(band=band, share=share, vctrl_v=share * vdda, kvco_hz_per_v=kvco, kvco_fixed_hz_per_v=kvco_fixed,
                curve_v=curve["curve_v"], curve_hz=curve["curve_hz"], slope_v=curve["slope_v"],
                slope_hz_per_v=curve["slope_hz_per_v"], lag_v=curve["lag_v"], residual_hz=curve["residual_hz"],
                ramp_cpu_s=curve["cpu_s"], swing_v=curve["swing_v"], dac_step_hz=dac_step, warm=warm,
                anchor=Path(anchor["path"]))


def measure(env, code=DAC_CODE, warm=True):
    """Lock point, then the tuning curve and the DAC step there (lock and curve_at)."""
    band, share, kvco_fixed = lock(env, code)
    return curve_at(env, band, share, kvco_fixed, code, warm)


def report(tuning, prefix=""):
    """Print the tuning figures as bench lines."""
    print(f"{prefix}lock_band = {tuning['band']}")
    print(f"{prefix}lock_vctrl_v = {tuning['vctrl_v']:.4f}")
    print(f"{prefix}kvco_mhz_per_v = {tuning['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"{prefix}dac_step_mhz = {tuning['dac_step_hz'] / 1e6:.3f}")
    if tuning["warm"]:
        print(f"  tuning: KVCO at the lock point {tuning['kvco_hz_per_v'] / 1e6:.1f} MHz/V from the ramp, "
              f"{tuning['kvco_fixed_hz_per_v'] / 1e6:.1f} MHz/V from 3 ns fixed runs", flush=True)
        print(f"  tuning: ramp lag {1e3 * np.min(tuning['lag_v']):.1f} to {1e3 * np.max(tuning['lag_v']):.1f} mV, "
              f"cycle scatter {tuning['residual_hz'] / 1e6:.2f} MHz rms", flush=True)
    else:
        print("  tuning: curve and KVCO from 3 ns fixed runs at each vctrl", flush=True)
    for volts, hertz in zip(tuning["curve_v"], tuning["curve_hz"]):
        print(f"  tuning: {volts:.4f} V  {hertz / 1e9:.5f} GHz", flush=True)
    for volts, slope in zip(tuning["slope_v"], tuning["slope_hz_per_v"]):
        print(f"  tuning: {volts:.4f} V  {slope / 1e6:.1f} MHz/V", flush=True)
