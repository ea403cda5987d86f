#!/usr/bin/env python3
"""Loop model from the block benches at the corner"""

import math
import os
import re
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))
sys.path.insert(0, str(REPOSITORY / "benches"))

from model import calibration, loop, phase_noise, plant_parameters, ramp  # noqa: E402
import cores  # noqa: E402
import filter_values  # noqa: E402
import loop_blocks  # noqa: E402
import osc  # noqa: E402
import oscnoise  # noqa: E402
import startup  # noqa: E402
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

# Nodes where each CML stage's edge is timed: the slave latch of each divide-by-2, ahead of its
# followers, and the cml2cmos input pair. The cml2cmos inverters, the last divider's flop and the fb
# buffer are kit gates, so they are counted as kit inverters at their switching point.
DIVIDER_NODES = {"div1": ("xdiv1.sp", "xdiv1.sn"), "div2": ("xdiv2.sp", "xdiv2.sn"),
                 "div3": ("xdiv3.sp", "xdiv3.sn"), "c2c": ("xc2c.ap", "xc2c.an")}
CML2CMOS_GATES = 4
# nodes that the divider deck's own sources drive
SOURCE_NODES = {"0", "gnd", "vdda", "vddd", "sub!", "low", "vfcd", "srcp", "srcn"}
DIVIDER_NOISE_SWEEP = "dec 5 1e3 2e10"
EDGE_WHITE_BAND_HZ = (1e8, 1e10)
HOLD_HENRY = 1e9
COMMON_MODE_TOLERANCE_V = 5e-3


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


def preset_pump_code(tuning_figures, vdda):
    """The gain calibration as the logic does it: the count difference at the presets, the pump code that
    its rule picks from it, and the KVCO that the counts give."""
    shares = np.asarray(tuning_figures["curve_v"]) / vdda
    f_low = float(np.interp(calibration.PRESET_LOW, shares, tuning_figures["curve_hz"]))
    f_high = float(np.interp(calibration.PRESET_HIGH, shares, tuning_figures["curve_hz"]))
    difference = calibration.count_difference(f_low, f_high)
    return difference, calibration.pump_code(difference), calibration.counted_gain(f_low, f_high, vdda)


def report_loop_gain(rows, tell=say):
    """Each slope point's loop figures, then the bandwidth's range and the least phase margin."""
    for vctrl_v, kvco, icp_a, crossing_hz, margin_deg in rows:
        tell(f"  {vctrl_v:.3f} V: Kvco {kvco / 1e6:.1f} MHz/V, Icp {icp_a * 1e6:.1f} uA, "
             f"unity gain {crossing_hz / 1e6:.3f} MHz, margin {margin_deg:.2f} deg")
    print(f"bandwidth_min_mhz = {min(row[3] for row in rows) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(row[3] for row in rows) / 1e6:.4f}")
    print(f"phase_margin_deg = {min(row[4] for row in rows):.3f}")


def report_filter(filter_figures):
    print(f"filter_r_kohm = {filter_figures['r_ohm'] / 1e3:.4f}")
    print(f"filter_c1_pf = {filter_figures['c1_f'] * 1e12:.4f}")
    print(f"filter_c2_pf = {filter_figures['c2_f'] * 1e12:.4f}")
    print(f"vctrl_load_pf = {filter_figures['load_f'] * 1e12:.4f}")


def report_bench_cpu():
    usage = os.times()
    print(f"bench_cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.1f}")


# Divider stages' own noise

def tank_common_mode(cycle, noise_job):
    """Tank common mode (V) over the settled cycle of the oscillator noise runs, once they have it."""
    wait([cycle, noise_job], return_when=FIRST_COMPLETED)
    if not cycle.done():
        noise_job.result()
        raise BenchError("the oscillator noise runs ended without a tank common mode")
    return cycle.result()


def divider_timing_at(corner, swing_v, cycle, noise_job):
    return loop_blocks.divider_timing(corner, swing_v=swing_v, tank_common_v=tank_common_mode(cycle, noise_job))


def crossing_figures(time_s, plus, minus, stop_s):
    """Last crossing of plus - minus before the run's end: its time, slew (V/s) and full-swing window (s)."""
    difference = plus - minus
    crossings = np.concatenate([osc.crossing_times(time_s, difference), osc.crossing_times(time_s, -difference)])
    crossings = crossings[crossings < stop_s - 0.1e-9]
    if crossings.size < 4:
        raise BenchError(f"{crossings.size} crossings in the divider run, too few")
    instant = float(np.max(crossings))
    slew = float(np.interp(instant, time_s, np.gradient(difference, time_s)))
    late = time_s > stop_s - 10e-9
    peak = float(np.max(np.abs(difference[late])))
    return instant, slew, 2 * peak / abs(slew)


def held_divider_deck(circuit, waves, instant, label, plus, minus):
    """The divider circuit at one instant of its run: the timing pair's difference held by a floating
    source, every other node held through an inductor that opens at every noise frequency."""
    def at(node):
        return float(np.interp(instant, waves["time"], waves[f"v({node})"]))

    lines = []
    for line in circuit.splitlines():
        found = re.match(r"^(vtk[pn])\s+(\S+)\s+0\s", line, re.I)
        lines.append(f"{found.group(1)} {found.group(2)} 0 dc {at(found.group(2)):.6f}" if found else line)
    nodes = [name[2:-1] for name in waves if name.startswith("v(") and name.endswith(")")]
    held = [node for node in nodes if re.fullmatch(r"[\w.!]+", node) and node not in SOURCE_NODES | {minus}]
    if plus not in held or minus not in nodes:
        raise BenchError(f"the divider run has no node {plus} or {minus}")
    lines += ["", "* every node held at its value at the instant"]
    for node in held:
        tag = re.sub(r"[^a-z0-9]", "_", node)
        lines += [f"vl_{tag} l_{tag} 0 dc {at(node):.6f}", f"ll_{tag} l_{tag} {node} {HOLD_HENRY:g}"]
    lines += ["", "* timing pair held, its current read as a voltage",
              f"vd_{label} {plus} {minus} dc {at(plus) - at(minus):.6f} ac 0", f"hs_{label} s_{label} 0 vd_{label} 1",
              "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k", ".options method=trap"]
    frequency = 5 * CARRIER_HZ
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "set sqrnoise", "op",
              *loop_blocks.printed("common_v", f"(v({plus}) + v({minus})) / 2"),
              f"noise v(s_{label}) vnin {DIVIDER_NOISE_SWEEP} 1", "setplot noise1", "set filetype=binary",
              f"write {label}.raw", f"alter @vd_{label}[acmag] = 1", f"ac lin 1 {frequency:g} {frequency:g}",
              *loop_blocks.printed("capacitance_f", f"imag(i(vd_{label})) / (2 * pi * {frequency:g})"),
              ".endc", ".end", ""]
    return "\n".join(lines), 0.5 * (at(plus) + at(minus))


def divider_stage_noise(corner, swing_v, cycle, noise_job):
    """Edge time noise of each CML stage of the divider from its own devices' .noise at the instant its
    timing pair crosses, in a run at the loop's tank swing and common mode (an estimate)."""
    common_v = tank_common_mode(cycle, noise_job)
    setup = loop_blocks.Setup(dict(corner, directory=Path(corner["directory"]) / "divider_noise"))
    name, text, stop = loop_blocks.divider_deck(setup, CARRIER_HZ, swing_v, common_v)

    # Run the chain once with every node written
    output = re.compile(r"^wrdata divider\.txt .*$", re.M)
    if len(output.findall(text)) != 1 or text.count("\n.options method=trap\n") != 1:
        raise BenchError("the divider deck's layout has changed")
    folder, _ = setup.simulate([(name, output.sub(f"set filetype=binary\nwrite {name}.raw", text))])[name]
    waves = oscnoise.read_raw(str(folder / f"{name}.raw"))
    if waves["time"][-1] < 0.999 * stop:
        raise BenchError(f"the divider run stopped at {waves['time'][-1]:.4g} s")
    circuit = text.split("\n.options method=trap\n")[0]

    # Hold the chain at each stage's crossing
    jobs, figures = [], {}
    for label, (plus, minus) in DIVIDER_NODES.items():
        instant, slew, window = crossing_figures(waves["time"], waves[f"v({plus})"], waves[f"v({minus})"], stop)
        deck, common = held_divider_deck(circuit, waves, instant, label, plus, minus)
        figures[label] = dict(instant_s=instant, slew_v_per_s=slew, window_s=window, common_v=common)
        jobs.append((f"divnoise_{label}", deck))
    runs = setup.simulate(jobs)

    # Take each stage's own devices at its timing pair
    for label, (plus, _) in DIVIDER_NODES.items():
        folder, log = runs[f"divnoise_{label}"]
        values = loop_blocks.logged_values(log, ["common_v", "capacitance_f"])
        row = figures[label]
        if abs(values["common_v"] - row["common_v"]) > COMMON_MODE_TOLERANCE_V:
            raise BenchError(f"divnoise_{label}: DC common mode {values['common_v']:.4f} V, the run's "
                             f"{row['common_v']:.4f} V")
        vectors = oscnoise.read_raw(str(folder / f"{label}.raw"))
        totals = oscnoise.device_totals(vectors)
        if not np.allclose(sum(totals.values()), vectors["onoise_spectrum"], rtol=1e-6, atol=1e-40):
            raise BenchError(f"divnoise_{label}: device densities do not add up to the total")
        stage = plus.split(".")[0] + "."
        own = [d for d in totals if d.split(".", 1)[-1].startswith(stage)]
        if len(own) < 10:
            raise BenchError(f"divnoise_{label}: {len(own)} devices of {stage[:-1]} in the noise")
        density = sum(totals[d] for d in own)
        jitter, slow = phase_noise.charge_edge_noise(vectors["frequency"], density, abs(values["capacitance_f"]),
                                                     row["slew_v_per_s"], row["window_s"], EDGE_WHITE_BAND_HZ)
        row.update(capacitance_f=abs(values["capacitance_f"]), frequency_hz=vectors["frequency"],
                   current_a2_per_hz=density, jitter_s=jitter, time_s2_per_hz=slow)
        loop_blocks.say(f"{setup.name}: {label} edge at {plus}, slew {abs(row['slew_v_per_s']) * 1e-9:.2f} V/ns, "
                        f"{row['capacitance_f'] * 1e15:.1f} fF, {math.sqrt(density[-1]) * 1e12:.2f} pA/rtHz "
                        f"at {vectors['frequency'][-1]:.3g} Hz, jitter {jitter * 1e15:.1f} fs")
    return figures


def log_frequency_interpolate(offsets, frequency_hz, density):
    return np.interp(np.log(offsets), np.log(frequency_hz), density)


def edge_time_noise(edges, pfd, divider, stages, vddd):
    """White jitter (s) of the PFD and fb edges together and their slow time-noise density (s^2/Hz) at
    NOISE_OFFSETS_HZ: the kit gates from the kit inverter's noise, the CML stages from their own."""
    frequency = edges["frequency_hz"]
    white, excess = phase_noise.white_and_flicker(frequency, edges["inverter_v2_per_hz"], EDGE_WHITE_BAND_HZ)
    white, excess = float(white[0]), excess[0]
    pfd_edge_s = 0.5 * (pfd["up_rise_s"] + pfd["dn_rise_s"])
    gates = {"pfd": (pfd_edge_s, loop_blocks.PFD_STAGES),
             "divider_gates": (divider["fb_rise_s"], loop_blocks.DIVIDER_STAGES + CML2CMOS_GATES)}
    jitter, slow = {}, np.zeros(NOISE_OFFSETS_HZ.size)
    for label, (edge_s, count) in gates.items():
        jitter[label] = loop_blocks.edge_jitter_s(white, edge_s, vddd, count)
        density = loop_blocks.edge_time_density(excess, edge_s, vddd, count)
        slow += log_frequency_interpolate(NOISE_OFFSETS_HZ, frequency, density)
    for label, stage in stages.items():
        jitter[label] = stage["jitter_s"]
        slow += log_frequency_interpolate(NOISE_OFFSETS_HZ, stage["frequency_hz"], stage["time_s2_per_hz"])
    return jitter, white, slow


def noise_by_source(corner, tuned, oscillator, pump_noise, edge_jitter, edge_slow, pfd, filters, icp_a, delay_s,
                    bound=False):
    """Output phase noise (rad^2/Hz) of each source with the loop closed, at NOISE_OFFSETS_HZ; the
    oscillator's flicker is the sum of its devices' terms, or of their coherent bounds if bound."""
    offsets = NOISE_OFFSETS_HZ
    kvco = tuned["kvco_hz_per_v"]
    c2_f = filters["c2_f"] + filters["load_f"]
    numerator, denominator = loop.open_loop_polynomials(icp_a, kvco, DIVIDE, filters["r_ohm"], filters["c1_f"], c2_f)
    gain = loop.sampled_gain_delayed(numerator, denominator, 2j * math.pi * offsets, 1 / REFERENCE_HZ, delay_s)

    devices = sum(phase_noise.free_running_by_group(offsets, oscillator, bound=bound).values())
    modulation = phase_noise.free_running_fm(offsets, oscillator)
    pump_density = np.exp(np.interp(np.log(offsets), np.log(pump_noise["frequency_hz"]),
                                    np.log(pump_noise["both_on_a2_per_hz"])))
    edge_white_s = math.sqrt(sum(value ** 2 for value in edge_jitter.values()))
    edge_rad2_per_hz = phase_noise.edge_input_rad2_per_hz(edge_white_s, edge_slow, REFERENCE_HZ)
    return {
        "oscillator": phase_noise.oscillator_output(devices, gain),
        "gyrator_bias": phase_noise.oscillator_output(modulation["gyrator_bias"], gain),
        "varactor_gates": phase_noise.oscillator_output(modulation["varactor_gates"], gain),
        "pump": phase_noise.pump_output(pump_density, pfd["reset_overlap_s"], REFERENCE_HZ, icp_a, DIVIDE, gain),
        "filter_resistor": phase_noise.resistor_output(offsets, filters["r_ohm"], filters["c1_f"], c2_f, kvco,
                                                       corner["temp"] + 273.15, gain),
        "reference": phase_noise.reference_output(np.full(offsets.size, REFERENCE_FLOOR_DBC_PER_HZ), DIVIDE, gain),
        "pfd_dividers": phase_noise.edge_floor_output(edge_rad2_per_hz, DIVIDE, gain),
    }


def report_flicker(oscillator, offsets=(1e5, 1e6), shown=6):
    """Free-running flicker of the oscillator: the sum of its devices' terms against the sum of their
    coherent bounds, and the devices that give most of it (an estimate)."""
    frequency = oscillator["frequency_hz"]
    devices = phase_noise.flicker_by_device(oscillator)
    flicker = sum(entry[1] for entry in devices.values())
    bound = sum(entry[2] for entry in devices.values())
    white = phase_noise.white_phase_rate(oscillator)

    def level(rate, offset):
        value = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(np.clip(rate, 1e-300, None))))
        return float(phase_noise.l_dbc_per_hz(value / (2 * math.pi * offset) ** 2))

    for offset in offsets:
        name = f"{offset / 1e3:g}khz"
        print(f"oscillator_flicker_{name}_dbc_per_hz = {level(flicker, offset):.2f}")
        print(f"oscillator_flicker_bound_{name}_dbc_per_hz = {level(bound, offset):.2f}")
        print(f"oscillator_white_{name}_dbc_per_hz = {level(np.full(frequency.size, white), offset):.2f}")

    # Give where the devices' flicker term falls under the white phase rate
    # The term holds filtered bias noise that is not 1/f, so this is no 1/f^3 corner.
    below = np.nonzero(flicker <= white)[0]
    if flicker[0] <= white:
        say("oscillator: the devices' flicker stays under the white phase rate from the lowest noise frequency")
    elif below.size:
        k = below[0]
        crossing = np.exp(np.interp(0.0, np.log([flicker[k] / white, flicker[k - 1] / white]),
                                    np.log(frequency[[k, k - 1]])))
        print(f"oscillator_flicker_meets_white_khz = {crossing / 1e3:.2f}")

    at = int(np.argmin(np.abs(np.log(frequency / offsets[0]))))
    largest = sorted(devices.items(), key=lambda item: -item[1][1][at])[:shown]
    say(f"oscillator flicker at {frequency[at] / 1e3:.3g} kHz, devices' sum {flicker[at]:.3e} and coherent bound "
        f"{bound[at]:.3e} 1/s^2/Hz; largest devices (share of the sum, own bound):")
    for device, (group, device_flicker, device_bound) in largest:
        say(f"  {device} ({group}): {100 * device_flicker[at] / flicker[at]:.1f}%, bound {device_bound[at]:.3e}")


def write_free_running_csv(path, oscillator):
    """Table of the free-running oscillator's L (dBc/Hz) at NOISE_OFFSETS_HZ: the devices' white and
    flicker parts, the flicker as the devices' coherent bounds, the bias nodes' frequency modulation
    and the sum of the first, second and fourth."""
    offsets = NOISE_OFFSETS_HZ
    white = phase_noise.white_phase_rate(oscillator) / (2 * math.pi * offsets) ** 2
    devices = sum(phase_noise.free_running_by_group(offsets, oscillator).values())
    bounded = sum(phase_noise.free_running_by_group(offsets, oscillator, bound=True).values())
    modulation = sum(phase_noise.free_running_fm(offsets, oscillator).values())
    columns = {"white": white, "flicker": np.clip(devices - white, 1e-300, None),
               "flicker_bound": np.clip(bounded - white, 1e-300, None), "bias_fm": modulation,
               "total": devices + modulation}
    with open(path, "w") as handle:
        handle.write(",".join(["frequency_hz"] + [f"l_{name}_dbc_per_hz" for name in columns]) + "\n")
        levels = {name: phase_noise.l_dbc_per_hz(value) for name, value in columns.items()}
        for k, offset in enumerate(offsets):
            handle.write(",".join([f"{offset:.6e}"] + [f"{levels[name][k]:.3f}" for name in columns]) + "\n")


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


def oscillator_start(corner, environment, band, share):
    """The start transient at the lock point, against a settled run at the same codes and vctrl."""
    try:
        reference = osc.fixed_runs(environment, "startref", band, tuning.DAC_CODE, [share])[0]["frequency"]
    except osc.BenchError as error:
        raise BenchError(f"start reference: {error}") from None
    folder = corner["directory"] / "start"
    env = tuning.oscillator_environment(corner["header"], corner["netlist"], folder, corner["vdda"], corner["temp"])
    try:
        return startup.measure(env, band, share, reference, osc.nearest_anchor(environment, band)["path"])
    except (startup.StartError, osc.BenchError) as error:
        raise BenchError(str(error)) from None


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
    pool = ThreadPoolExecutor(max_workers=cores.workers(STREAMS))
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
        f"{cores.workers(STREAMS)} block runs beside the oscillator's")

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

    # From the lock point: the start after bias_en, the warm curve, the oscillator's noise, the other
    # temperatures and the filter, each in a folder of its own
    say("block run: oscillator start from bias_en at the lock point, Start step's drive (schematic)")
    start_job = pool.submit(oscillator_start, corner, environment, band, share)
    curve_job = pool.submit(tuning.curve_at, environment, band, share, kvco_fixed)
    noise_environment = dict(environment, SIGNOFF_DIR=str(corner["directory"] / "noise"))
    Path(noise_environment["SIGNOFF_DIR"]).mkdir(parents=True, exist_ok=True)
    cycle = Future()
    noise_job = pool.submit(oscnoise.measure, noise_environment, band, share,
                            on_cycle=lambda common_v, swing_v: cycle.set_result(common_v))
    drift_jobs = drift_at_fixed_codes(corner, band, share, pool)
    filter_job = pool.submit(filter_values.filter_values, corner, band, share * vdda)
    try:
        tuned = curve_job.result()
    except tuning.TuningError as error:
        raise BenchError(str(error)) from None
    tuning.report(tuned)
    divider_job = pool.submit(divider_timing_at, corner, tuned["swing_v"], cycle, noise_job)
    divider_noise_job = pool.submit(divider_stage_noise, corner, tuned["swing_v"], cycle, noise_job)

    # Pick the pump code by the logic's own rule, from the counts at the presets
    difference, icp_code, kvco_counted = preset_pump_code(tuned, vdda)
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
    report_filter(filters)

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
    report_loop_gain(rows)

    # Noise by source at the lock point
    say("noise runs: oscillator impulse sensitivity and .noise at its bias points, pump, PFD and dividers "
        "(schematic); every phase-noise and jitter figure below is an estimate")
    oscillator = noise_job.result()
    pump_noise = pump_noise_job.result()
    edges = edges_job.result()
    up, dn = pump_at_code(pump, icp_code)
    icp_lock = 0.5 * (np.interp(tuned["vctrl_v"], pump["vctrl_v"], up) + np.interp(tuned["vctrl_v"], pump["vctrl_v"], dn))
    stages = divider_noise_job.result()
    print(f"tank_common_v = {oscillator['tank_common_v']:.4f}")
    edge_jitter, edge_white, edge_slow = edge_time_noise(edges, pfd, divider, stages, corner["vddd"])
    say(f"kit inverter's white floor {math.sqrt(edge_white) * 1e9:.2f} nV/rtHz (median from "
        f"{EDGE_WHITE_BAND_HZ[0]:.3g} to {EDGE_WHITE_BAND_HZ[1]:.3g} Hz)")
    for label, value in edge_jitter.items():
        print(f"edge_{label}_jitter_fs = {value * 1e15:.2f}")
    sources = noise_by_source(corner, tuned, oscillator, pump_noise, edge_jitter, edge_slow, pfd, filters, icp_lock,
                              delay_s)
    jitter = phase_noise.jitter_by_source(NOISE_OFFSETS_HZ, sources, CARRIER_HZ)
    for source, value in jitter.items():
        if source != "total":
            print(f"jitter_{source}_ps = {value * 1e12:.4f}")
    bounded = noise_by_source(corner, tuned, oscillator, pump_noise, edge_jitter, edge_slow, pfd, filters, icp_lock,
                              delay_s, bound=True)
    bound_jitter = phase_noise.jitter_by_source(NOISE_OFFSETS_HZ, bounded, CARRIER_HZ)
    print(f"jitter_oscillator_bound_ps = {bound_jitter['oscillator'] * 1e12:.4f}")
    print(f"jitter_bound_ps = {bound_jitter['total'] * 1e12:.4f}")
    report_flicker(oscillator)
    total = phase_noise.total_rad2_per_hz(sources)
    for offset in (1e5, 1e6, 1e7):
        level = phase_noise.l_dbc_per_hz(np.interp(offset, NOISE_OFFSETS_HZ, total))
        print(f"phase_noise_{offset / 1e6:g}mhz_dbc_per_hz = {float(level):.2f}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    phase_noise.write_phase_noise_csv(corner["directory"] / "phase_noise.csv", NOISE_OFFSETS_HZ, sources)
    write_free_running_csv(corner["directory"] / "oscillator_free.csv", oscillator)

    # The oscillator's start, then the plant parameters, the cold start and the temperature ramp. A start
    # transient that stops at every step tried leaves start_frequency without a figure, and the cold start
    # then takes the oscillator at its settled frequency from the bias_en edge, as the log says.
    try:
        start = start_job.result()
    except BenchError as error:
        start = None
        say(f"start transient FAILED: {error}; start_frequency has no figure at this corner, and the cold start "
            "below takes the oscillator at its settled frequency from the bias_en edge")
    if start is not None:
        startup.report(start, tell=say)
    parameters = plant_parameters.from_measurements(corner, tuned, environment.get("band_middle_hz") or {}, drift,
                                                    pump, pfd, divider, filters, dac_filter, preset_ohms, perr,
                                                    start=None if start is None else startup.plant_start(start))
    parameters.write(corner["directory"] / "plant.json",
                     dict(generator="benches/model_bench.py", corner=corner["name"], folder=str(corner["directory"]),
                          figures="schematic"))
    if start is not None:
        say("cycle-level plant with the logic reference: cold start at the corner's temperature, the oscillator "
            f"at {100 * start['share']:.2f}% of its settled frequency from the bias_en edge, as the start transient "
            "reads over the first count (model)")
    report_cold_start(ramp.cold_start(parameters))
    say(f"temperature ramp {ramp.RAMP_LOW_C:g} to {ramp.RAMP_HIGH_C:g} C and back at "
        f"{ramp.RAMP_RATE_C_PER_S:g} C/s, quasi-static between calibration events (model)")
    report_ramp(ramp.temperature_ramp(parameters))

    report_bench_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loop.ModelError, ValueError, OSError, RuntimeError) as error:
        say(f"FAILED: {error}")
        print(f"model: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
