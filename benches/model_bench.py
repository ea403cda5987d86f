#!/usr/bin/env python3
"""Loop model from the block benches at the corner"""

import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))
sys.path.insert(0, str(REPOSITORY / "benches"))

from model import calibration, loop, phase_noise, plant_parameters, ramp  # noqa: E402
import filter_values  # noqa: E402
import loop_blocks  # noqa: E402
import oscnoise  # noqa: E402
import tuning  # noqa: E402

DIVIDE = 32
REFERENCE_HZ = 100e6
PUMP_CODES = (0, 14, 31)
CARRIER_HZ = 3.2e9
# The plan assumes a reference with a -150 dBc/Hz floor at 100 MHz.
REFERENCE_FLOOR_DBC_PER_HZ = -150.0
NOISE_OFFSETS_HZ = np.geomspace(1e4, REFERENCE_HZ / 2, 301)
DRIFT_TEMPERATURES_C = (-40.0, 25.0, 125.0)
# Used where the PFD deck gives no threshold; it is the design value, not a measured one
PERR_THRESHOLD_DESIGN_S = 300e-12
# Runs of the bench side by side, each one ngspice thread, beside the lock-point search: the block runs
# go first, then the warm curve (its two passes side by side), the oscillator noise (its frequency-
# modulation runs beside the kicks), the two other temperatures and the filter share them.
STREAMS = 4


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def corner_from(environment):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"environment lacks {' '.join(missing)}")
    corner = dict(header=Path(environment["SIGNOFF_HEADER"]).resolve(),
                  netlist=Path(environment["SIGNOFF_NETLIST"]).resolve(),
                  directory=Path(environment["SIGNOFF_DIR"]).resolve(), name=environment["SIGNOFF_CORNER"],
                  vdda=float(environment["SIGNOFF_VDD"]), vddd=float(environment["SIGNOFF_VDDD"]),
                  temp=float(environment["SIGNOFF_TEMP"]))
    for label in ("header", "netlist"):
        if not corner[label].is_file():
            raise BenchError(f"{label} file {corner[label]} is missing")
    corner["directory"].mkdir(parents=True, exist_ok=True)
    return corner


# Pump current at a code and vctrl, from the codes measured

def pump_at_code(pump, code):
    """UP and DN currents (A) at each measured vctrl for a code, interpolated between measured codes."""
    codes = np.asarray(pump["codes"], dtype=float)
    if not codes[0] <= code <= codes[-1]:
        raise BenchError(f"icp code {code} lies outside the measured codes {pump['codes']}")
    up = np.array([np.interp(code, codes, column) for column in np.asarray(pump["up_a"]).T])
    dn = np.array([np.interp(code, codes, column) for column in np.asarray(pump["dn_a"]).T])
    return up, dn


def loop_over_window(tuning_figures, pump, filter_figures, icp_code, delay_s, vdda):
    """Unity-gain frequency and phase margin at each warm-curve slope point of the calibration window."""
    low_v, high_v = (share * vdda for share in tuning.CALIBRATION_WINDOW)
    slope_v = np.asarray(tuning_figures["slope_v"])
    slopes = np.asarray(tuning_figures["slope_hz_per_v"])
    up, dn = pump_at_code(pump, icp_code)
    c2_f = filter_figures["c2_f"] + filter_figures["load_f"]
    rows = []
    for vctrl_v, kvco in zip(slope_v, slopes):
        if not low_v - 1e-9 <= vctrl_v <= high_v + 1e-9:
            continue
        icp_a = 0.5 * (np.interp(vctrl_v, pump["vctrl_v"], up) + np.interp(vctrl_v, pump["vctrl_v"], dn))
        crossing_hz, margin_deg = loop.loop_figures_delayed(icp_a, kvco, DIVIDE, filter_figures["r_ohm"],
                                                            filter_figures["c1_f"], c2_f, REFERENCE_HZ, delay_s)
        rows.append((vctrl_v, kvco, icp_a, crossing_hz, margin_deg))
    if len(rows) < 2:
        raise BenchError("fewer than two slope points inside the calibration window")
    return rows


def noise_by_source(corner, tuned, oscillator, pump_noise, edges, pfd, filters, icp_a, delay_s):
    """Output phase noise (rad^2/Hz) of each source with the loop closed, at NOISE_OFFSETS_HZ."""
    offsets = NOISE_OFFSETS_HZ
    kvco = tuned["kvco_hz_per_v"]
    c2_f = filters["c2_f"] + filters["load_f"]
    numerator, denominator = loop.open_loop_polynomials(icp_a, kvco, DIVIDE, filters["r_ohm"], filters["c1_f"], c2_f)
    gain = loop.sampled_gain_delayed(numerator, denominator, 2j * math.pi * offsets, 1 / REFERENCE_HZ, delay_s)

    devices = sum(phase_noise.free_running_by_group(offsets, oscillator).values())
    modulation = phase_noise.free_running_fm(offsets, oscillator)
    pump_density = np.exp(np.interp(np.log(offsets), np.log(pump_noise["frequency_hz"]),
                                    np.log(pump_noise["both_on_a2_per_hz"])))
    edge_rad2_per_hz = 8 * math.pi ** 2 * REFERENCE_HZ * (edges["pfd_edge_jitter_s"] ** 2
                                                          + edges["divider_edge_jitter_s"] ** 2)
    return {
        "oscillator": phase_noise.oscillator_output(devices, gain),
        "gyrator_bias": phase_noise.oscillator_output(modulation["gyrator_bias"], gain),
        "varactor_gates": phase_noise.oscillator_output(modulation["varactor_gates"], gain),
        "pump": phase_noise.pump_output(pump_density, pfd["reset_overlap_s"], REFERENCE_HZ, icp_a, DIVIDE, gain),
        "filter_resistor": phase_noise.resistor_output(offsets, filters["r_ohm"], filters["c1_f"], c2_f, kvco,
                                                       corner["temp"] + 273.15, gain),
        "reference": phase_noise.reference_output(np.full(offsets.size, REFERENCE_FLOOR_DBC_PER_HZ), DIVIDE, gain),
        "pfd_dividers": phase_noise.edge_floor_output(np.full(offsets.size, edge_rad2_per_hz), DIVIDE, gain),
    }


def drift_at_fixed_codes(corner, band, share, pool):
    """Runs of the lock band at DAC code 32 at the two drift temperatures other than the corner's, each
    from a settled run of its own in a folder of its own, as jobs of the pool."""
    others = [t for t in DRIFT_TEMPERATURES_C if abs(t - corner["temp"]) > 1e-6]
    if len(others) != len(DRIFT_TEMPERATURES_C) - 1:
        raise BenchError(f"the corner's {corner['temp']:g} C is not one of the drift temperatures")
    return [pool.submit(tuning.drift_point, corner["header"], corner["netlist"],
                        corner["directory"] / f"drift_{temperature_c:g}c", corner["vdda"], temperature_c, band, share)
            for temperature_c in others]


def drift_rows(corner, tuned, environment, jobs):
    """Middle frequency, middle-half chord and DAC step in the lock band at DAC code 32 at -40, 25 and
    125 C: the corner's own from the lock-point runs, the other two from the drift jobs."""
    middle = environment.get("lock_middle_hz")
    if not middle or set(middle) != set(tuning.osc.MIDDLE):
        raise BenchError("the lock-point search left no runs of the lock band across the middle half")
    own = dict(middle_hz=middle[0.5], chord_hz=middle[tuning.osc.MIDDLE[-1]] - middle[tuning.osc.MIDDLE[0]],
               dac_step_hz=tuned["dac_step_hz"])
    drift = {corner["temp"]: own}
    try:
        drift.update({row["temperature_c"]: row for row in (job.result() for job in jobs)})
    except tuning.TuningError as error:
        raise BenchError(str(error)) from None
    return drift


def preset_resistance(step, filters):
    """Fitted source resistance of the preset and the time vctrl takes to settle to 1% of its step, from
    the preset drive's run."""
    c2_f = filters["c2_f"] + filters["load_f"]
    ohms, rms_v = plant_parameters.fit_preset_resistance(step["time_s"], step["vctrl_v"], step["start_v"],
                                                         step["target_v"], filters["r_ohm"], filters["c1_f"], c2_f)
    settle_s = plant_parameters.settle_time_s(step["time_s"], step["vctrl_v"], step["start_v"], step["target_v"])
    say(f"preset: 0.4 to 0.6 VDDA settles to 1% in {settle_s * 1e9:.0f} ns, fitted by {ohms / 1e3:.2f} kOhm "
        f"through the filter ({rms_v * 1e3:.2f} mV rms)")
    return ohms, settle_s


def perr_figures(corner):
    """The PFD's perr threshold, the mean of its two signs, or the design value when the deck gives none."""
    try:
        found = loop_blocks.perr_threshold(corner)
    except loop_blocks.BlockError as error:
        say(f"perr threshold not measured ({error}); the plant uses the design value "
            f"{PERR_THRESHOLD_DESIGN_S * 1e12:.0f} ps")
        return dict(threshold_s=PERR_THRESHOLD_DESIGN_S, measured=False)
    return dict(threshold_s=0.5 * (found["reference_leading_s"] + found["feedback_leading_s"]), measured=True,
                **found)


def report_cold_start(start):
    if not start.locked:
        say(f"cold start: no lock in {start.cycles} reference cycles; cold_start_us is the length of the run")
        print(f"cold_start_us = {start.cycles / REFERENCE_HZ * 1e6:.3f}")
        return
    say(f"cold start: locked after {start.time_us:.3f} us in band {start.band}, icp code {start.icp}, "
        f"vctrl {start.vctrl_v:.4f} V, Icp {start.icp_a * 1e6:.1f} uA, KVCO {start.kvco_hz_per_v / 1e6:.1f} MHz/V")
    print(f"cold_start_us = {start.time_us:.3f}")
    print(f"cold_start_band = {start.band}")
    print(f"cold_start_icp_code = {start.icp}")
    print(f"cold_start_gain_error_pct = {start.gain_error_pct:.2f}")
    print(f"cold_start_calibration_error_pct = {start.calibration_error_pct:.2f}")


def report_ramp(result):
    say(f"temperature ramp: {result.events} calibration events, {result.event_cycles} reference cycles run "
        f"cycle by cycle, DAC codes {result.dac_min} to {result.dac_max}"
        + ("" if result.finished else f", stopped: {result.note}"))
    print(f"ramp_lock_losses = {result.lock_losses}")
    print(f"ramp_cal_steps = {result.dac_steps}")
    print(f"ramp_dac_min = {result.dac_min}")
    print(f"ramp_dac_max = {result.dac_max}")
    print(f"ramp_alarm = {int(result.alarm)}")
    if math.isfinite(result.peak_error_s):
        print(f"ramp_peak_error_ps = {result.peak_error_s * 1e12:.2f}")
    print(f"ramp_cpu_s = {result.cpu_s:.1f}")


class LineWriter:
    """Standard output shared by the bench's threads: each thread's text goes out a whole line at a time,
    so that no figure line is cut by another thread's progress line."""

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.pending = threading.local()

    def write(self, text):
        lines = (getattr(self.pending, "text", "") + text).split("\n")
        self.pending.text = lines.pop()
        if lines:
            with self.lock:
                self.stream.write("".join(line + "\n" for line in lines))
                self.stream.flush()
        return len(text)

    def flush(self):
        pass


def main():
    corner = corner_from(os.environ)
    sys.stdout = LineWriter(sys.stdout)
    pool = ThreadPoolExecutor(max_workers=STREAMS)
    try:
        result = measure_and_report(corner, pool)
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()
    return result


def measure_and_report(corner, pool):
    vdda = corner["vdda"]
    say(f"corner {corner['name']}, VDDA {vdda} V, VDDD {corner['vddd']} V, {corner['temp']:g} C, "
        f"{STREAMS} block runs beside the oscillator's")

    # Block runs that need nothing from the oscillator go first, beside the lock-point search
    say("block runs: pump, PFD, preset drive, PFD perr threshold and DAC filter (schematic)")
    pump_job = pool.submit(loop_blocks.pump_currents, corner, codes=PUMP_CODES)
    pfd_job = pool.submit(loop_blocks.pfd_timing, corner)
    preset_job = pool.submit(loop_blocks.preset_drive, corner)
    perr_job = pool.submit(perr_figures, corner)
    dac_filter_job = pool.submit(filter_values.dac_filter_values, corner)

    # Measure the oscillator warm near its lock point
    say("block run: oscillator core, DAC, bias cell and loads (schematic), warm")
    environment = tuning.oscillator_environment(corner["header"], corner["netlist"], corner["directory"] / "core",
                                                vdda, corner["temp"])
    try:
        band, share, kvco_fixed = tuning.lock(environment)
    except tuning.TuningError as error:
        raise BenchError(str(error)) from None

    # From the lock point: the warm curve, the oscillator's noise, the other temperatures and the filter,
    # each in a folder of its own
    curve_job = pool.submit(tuning.curve_at, environment, band, share, kvco_fixed)
    noise_environment = dict(environment, SIGNOFF_DIR=str(corner["directory"] / "noise"))
    Path(noise_environment["SIGNOFF_DIR"]).mkdir(parents=True, exist_ok=True)
    noise_job = pool.submit(oscnoise.measure, noise_environment, band, share)
    drift_jobs = drift_at_fixed_codes(corner, band, share, pool)
    filter_job = pool.submit(filter_values.filter_values, corner, band, share * vdda)
    try:
        tuned = curve_job.result()
    except tuning.TuningError as error:
        raise BenchError(str(error)) from None
    tuning.report(tuned)
    divider_job = pool.submit(loop_blocks.divider_timing, corner, swing_v=tuned["swing_v"])

    # Pick the pump code by the logic's own rule, from the counts at the presets
    shares = np.asarray(tuned["curve_v"]) / vdda
    f_low = float(np.interp(calibration.PRESET_LOW, shares, tuned["curve_hz"]))
    f_high = float(np.interp(calibration.PRESET_HIGH, shares, tuned["curve_hz"]))
    difference = calibration.count_difference(f_low, f_high)
    icp_code = calibration.pump_code(difference)
    kvco_counted = calibration.counted_gain(f_low, f_high, vdda)
    pump_noise_job = pool.submit(loop_blocks.pump_noise, corner, code=icp_code)

    # The pump, PFD, dividers and filter
    pump, pfd, divider, filters = pump_job.result(), pfd_job.result(), divider_job.result(), filter_job.result()
    edges_job = pool.submit(loop_blocks.edge_noise, corner, pfd=pfd, divider=divider)
    print(f"pump_icp0_ua = {pump['icp0_a'] * 1e6:.2f}")
    print(f"pump_icp_step_ua = {pump['icp_step_a'] * 1e6:.3f}")
    print(f"pump_mismatch_pct = {pump['mismatch_pct']:.3f}")
    for code, row in zip(pump["codes"], np.asarray(pump["mismatch_points_pct"])):
        print(f"pump_mismatch_icp{code}_pct = {np.max(np.abs(row)):.3f}")
    print(f"pfd_clock_to_up_ps = {pfd['clock_to_up_s'] * 1e12:.1f}")
    print(f"pfd_reset_overlap_ps = {pfd['reset_overlap_s'] * 1e12:.1f}")
    print(f"divider_latency_ps = {divider['latency_s'] * 1e12:.1f}")
    print(f"filter_r_kohm = {filters['r_ohm'] / 1e3:.4f}")
    print(f"filter_c1_pf = {filters['c1_f'] * 1e12:.4f}")
    print(f"filter_c2_pf = {filters['c2_f'] * 1e12:.4f}")
    print(f"vctrl_load_pf = {filters['load_f'] * 1e12:.4f}")

    # The rest of what the plant needs
    say("figures of the runs above: oscillator at the other temperatures, preset drive, PFD perr threshold and "
        "DAC filter (schematic)")
    drift = drift_rows(corner, tuned, environment, drift_jobs)
    for temperature_c in sorted(drift):
        row = drift[temperature_c]
        say(f"  {temperature_c:g} C: {row['middle_hz'] / 1e9:.5f} GHz at 0.5 VDDA, chord over the middle half "
            f"{row['chord_hz'] / 1e6:.1f} MHz, DAC step {row['dac_step_hz'] / 1e6:.3f} MHz")
    middles = [row["middle_hz"] for row in drift.values()]
    print(f"drift_fixed_codes_pct = {100 * (max(middles) - min(middles)) / drift[corner['temp']]['middle_hz']:.3f}")
    preset_ohms, preset_settle_s = preset_resistance(preset_job.result(), filters)
    print(f"preset_resistance_kohm = {preset_ohms / 1e3:.3f}")
    print(f"preset_settle_ns = {preset_settle_s * 1e9:.1f}")
    perr = perr_job.result()
    if perr["measured"]:
        print(f"perr_threshold_ps = {perr['threshold_s'] * 1e12:.1f}")
    dac_filter = dac_filter_job.result()
    print(f"dac_filter_us = {dac_filter['tau_s'] * 1e6:.4f}")

    say(f"gain calibration: count difference {difference} over {calibration.COUNT_CYCLES} cycles")
    print(f"icp_code = {icp_code}")
    print(f"kvco_counted_mhz_per_v = {kvco_counted / 1e6:.2f}")

    # Linear loop across the calibration window
    delay_s = pfd["clock_to_up_s"] + divider["latency_s"]
    say(f"sampled loop gain across the calibration window, loop delay {delay_s * 1e12:.0f} ps")
    rows = loop_over_window(tuned, pump, filters, icp_code, delay_s, vdda)
    for vctrl_v, kvco, icp_a, crossing_hz, margin_deg in rows:
        say(f"  {vctrl_v:.3f} V: Kvco {kvco / 1e6:.1f} MHz/V, Icp {icp_a * 1e6:.1f} uA, "
            f"unity gain {crossing_hz / 1e6:.3f} MHz, margin {margin_deg:.2f} deg")
    print(f"bandwidth_min_mhz = {min(row[3] for row in rows) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(row[3] for row in rows) / 1e6:.4f}")
    print(f"phase_margin_deg = {min(row[4] for row in rows):.3f}")

    # Noise by source at the lock point
    say("noise runs: oscillator impulse sensitivity and .noise at its bias points, pump, PFD and dividers "
        "(schematic); every phase-noise and jitter figure below is an estimate")
    oscillator = noise_job.result()
    pump_noise = pump_noise_job.result()
    edges = edges_job.result()
    up, dn = pump_at_code(pump, icp_code)
    icp_lock = 0.5 * (np.interp(tuned["vctrl_v"], pump["vctrl_v"], up) + np.interp(tuned["vctrl_v"], pump["vctrl_v"], dn))
    sources = noise_by_source(corner, tuned, oscillator, pump_noise, edges, pfd, filters, icp_lock, delay_s)
    jitter = phase_noise.jitter_by_source(NOISE_OFFSETS_HZ, sources, CARRIER_HZ)
    for source, value in jitter.items():
        if source != "total":
            print(f"jitter_{source}_ps = {value * 1e12:.4f}")
    total = phase_noise.total_rad2_per_hz(sources)
    for offset in (1e5, 1e6, 1e7):
        level = phase_noise.l_dbc_per_hz(np.interp(offset, NOISE_OFFSETS_HZ, total))
        print(f"phase_noise_{offset / 1e6:g}mhz_dbc_per_hz = {float(level):.2f}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    phase_noise.write_phase_noise_csv(corner["directory"] / "phase_noise.csv", NOISE_OFFSETS_HZ, sources)

    # Plant parameters, the cold start and the temperature ramp
    parameters = plant_parameters.from_measurements(corner, tuned, environment.get("band_middle_hz") or {}, drift,
                                                    pump, pfd, divider, filters, dac_filter, preset_ohms, perr)
    parameters.write(corner["directory"] / "plant.json",
                     dict(generator="benches/model_bench.py", corner=corner["name"], folder=str(corner["directory"]),
                          figures="schematic"))
    say("cycle-level plant with the logic reference: cold start at the corner's temperature (model)")
    report_cold_start(ramp.cold_start(parameters))
    say(f"temperature ramp {ramp.RAMP_LOW_C:g} to {ramp.RAMP_HIGH_C:g} C and back at "
        f"{ramp.RAMP_RATE_C_PER_S:g} C/s, quasi-static between calibration events (model)")
    report_ramp(ramp.temperature_ramp(parameters))

    usage = os.times()
    print(f"bench_cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loop.ModelError, ValueError, OSError, RuntimeError) as error:
        say(f"FAILED: {error}")
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
