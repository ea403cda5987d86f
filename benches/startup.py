#!/usr/bin/env python3
"""Oscillator start after bias_en"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import tuning  # noqa: E402

# VDDA ramps from 0 over SUPPLY_RAMP and bias_en rises at ENABLE_AT, as the Start step raises it with
# dac_fast, which falls 100 reference cycles later. The band search's first count starts 32 cycles after
# that.
SUPPLY_RAMP = 100e-9
ENABLE_AT = 200e-9
EDGE = 1e-9
FAST_LENGTH = 1.0e-6
FIRST_COUNT = 1.32e-6

# A running tank holds ngspice to picosecond steps, so the microseconds before the first count run with
# the tank damped and a coarse step, and the tank starts from that run's last state RESTART before the
# first count, undamped, with the fine step. Its frequency is read over the count, whose 64 cycles the
# search compares with 256, and over its first READ_START. The damped
# core runs cooler than a running one, so the restart takes the HBTs' thermal nodes from a settled run of
# the same band and code, as a tank that had run since the bias came up would have them.
DAMPING = 100.0
# Largest step and options of the damped run, tried in turn should one stop with "timestep too small"
COARSE_TRIES = ((100e-12, "method=gear"), (100e-12, "method=trap"), (25e-12, "method=gear"),
                (10e-12, "method=trap"))
RESTART = 70e-9
COUNT_LENGTH = 640e-9
READ_START = 30e-9
# Largest steps of the undamped run: the oscillator bench's, so that the settled reference and the start
# share the integration's own frequency error, then its finer retry where that stops in the kit's HBT code
FINE_STEPS = (osc.TIME_STEP, osc.RETRY_STEP)
KICK = "pwl(0 0 1n 0 1.005n 10u 1.01n 0)"
DAC_CODE = 32

# Frequency windows of the fine run, and the least differential swing that counts as running
WINDOW = 10e-9
LEAST_SWING = 0.02

COARSE_NODES = ["v(gyr)", "v(gref)", "v(xdac.pb)", "v(ibdac)", "v(ibneg)"]
FINE_NODES = ["v(outp)", "v(outn)", "v(gyr)", "v(gref)"]


class StartError(RuntimeError):
    pass


def ramp(volts):
    """PWL of a level that follows VDDA up from 0."""
    return f"pwl(0 0 {SUPPLY_RAMP:g} {volts:.6f})"


def pulse(volts, start, length=None):
    """PWL of a level that rises at start, and falls length later where a length is given."""
    points = [(0.0, 0.0), (start, 0.0), (start + EDGE, volts)]
    if length is not None:
        points += [(start + length, volts), (start + length + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:g} {v:.6f}" for t, v in points) + ")"


def sources(env, band, share, code, settled):
    """Sources of the bench: from VDDA at 0 with the Start step's drive, or held at their levels after it."""
    supply = env["vdd"]
    levels = dict(Vdda=("vdda", supply), Vfcd=("vfcd", supply), Vctrl=("vctrl", share * supply))
    levels.update({f"Vband{k}": (f"band{k}", supply * ((band >> k) & 1)) for k in range(4)})
    levels.update({f"Vcode{k}": (f"code{k}", supply * ((code >> k) & 1)) for k in range(6)})
    if settled:
        levels.update(Ven=("en", supply), Vfast=("fast", 0.0))
        return [f"{name} {node} 0 {volts:.6f}" for name, (node, volts) in levels.items()]
    lines = [f"{name} {node} 0 {ramp(volts)}" for name, (node, volts) in levels.items()]
    return lines + [f"Ven en 0 {pulse(supply, ENABLE_AT)}", f"Vfast fast 0 {pulse(supply, ENABLE_AT, FAST_LENGTH)}"]


def damped_circuit(env):
    """The oscillator bench's circuit with the tank damped, and each divider replaced by the load that it puts
    on its bias output. With the tank stopped, the dividers' inputs sit balanced and each divider runs free as
    a ring of two latches, and ngspice's solution turns to NaN as a latch resolves (runs at fast, band 15)."""
    loads = dict(osc.BIAS_LOADS)
    swaps = {"Xdiv1 ": loads["ibdiv1"], "Xdiv2 ": loads["ibdiv2"]}
    lines = []
    for line in osc.circuit(env):
        if line.startswith(("XCdiv1", "XCdiv2")):
            continue
        lines.append(next((load for prefix, load in swaps.items() if line.startswith(prefix)), line))
    if not all(load in lines for load in swaps.values()):
        raise StartError("the oscillator bench's circuit has no Xdiv1 or Xdiv2 to replace")
    return lines + [f"Rdamp outp outn {DAMPING:g}"]


def coarse_deck(env, name, band, share, code, step, options):
    """From VDDA at 0 with no initial condition to the restart, tank damped and dividers replaced by their
    bias loads."""
    stop = ENABLE_AT + FIRST_COUNT - RESTART
    lines = osc.header(env, "oscillator start after bias_en, tank damped") + sources(env, band, share, code, False)
    lines += damped_circuit(env)
    lines += [f".tran {step:g} {stop:g} 0 {step:g}", f".options {options}",
              ".save " + " ".join(COARSE_NODES), ".control", "set num_threads=1", "run",
              f"wrdata {name}.dat " + " ".join(COARSE_NODES), f"wrnodev {name}.ic", ".endc", ".end"]
    return lines


def fine_deck(env, band, share, code, snapshot, step):
    """From the coarse run's last state, undamped and kicked, to the end of the read."""
    stop = RESTART + COUNT_LENGTH
    lines = osc.header(env, "oscillator start after bias_en, restart") + sources(env, band, share, code, True)
    lines += osc.circuit(env) + [f"Ikick outp 0 {KICK}"] + snapshot
    lines += [f".tran {step:g} {stop:g} 0 {step:g}", ".options method=trap",
              ".save " + " ".join(FINE_NODES), ".control", "set num_threads=1", "run",
              "wrdata fine.dat " + " ".join(FINE_NODES), ".endc", ".end"]
    return lines


def run(env, name, lines, vectors, stop):
    """Run a deck in env's folder; its columns by vector, and its CPU seconds."""
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, f"{name}.sp")
    data = os.path.join(folder, f"{name}.dat")
    for stale in (data, os.path.join(folder, f"{name}.ic")):
        if os.path.exists(stale):
            os.remove(stale)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = osc.run_ngspice(path, folder, name)
    if osc.aborted(result) or result.returncode != 0 or not os.path.exists(data):
        error = StartError(f"the {name} run failed (see {os.path.join(folder, name + '.log')})")
        error.cpu_s = result.cpu_s
        raise error
    table = np.loadtxt(data, ndmin=2)
    if not np.all(np.isfinite(table)):
        error = StartError(f"the {name} run holds values that are not finite")
        error.cpu_s = result.cpu_s
        raise error
    if table.shape[1] != 2 * len(vectors) or table[-1, 0] < 0.999 * stop:
        raise StartError(f"the {name} run ended at {table[-1, 0]:g} s with {table.shape[1]} columns")
    waves = {vector: table[:, 2 * k + 1] for k, vector in enumerate(vectors)}
    waves["time"] = table[:, 0]
    return waves, result.cpu_s


def profile(time_s, differential, window=WINDOW):
    """Frequency in windows: window ends (s) and f (Hz, 0 where the tank is not running), from whole
    cycles between rising crossings of the differential voltage."""
    ends = np.arange(window, time_s[-1] + 1e-15, window)
    frequency = np.zeros(ends.size)
    for k, end in enumerate(ends):
        inside = (time_s >= end - window) & (time_s <= end)
        if np.count_nonzero(inside) < 10 or np.ptp(differential[inside]) < 2 * LEAST_SWING:
            continue
        try:
            crossings = osc.crossing_times(time_s[inside], differential[inside])
        except osc.BenchError:
            continue
        frequency[k] = (crossings.size - 1) / (crossings[-1] - crossings[0])
    return ends, frequency


def restart_lines(coarse_text, warm_text):
    """.ic lines of the coarse run's last state, with the thermal nodes of the settled run."""
    thermal = re.compile(r"^.*\.t$")
    electrical = osc.snapshot_lines(coarse_text, [thermal, re.compile(r"^(.*\.)?xldiv")])
    warm = [line for line in osc.snapshot_lines(warm_text, ()) if thermal.match(line[len(".ic v("):line.index(")")])]
    if not warm:
        raise StartError("the settled run holds no thermal nodes")
    return electrical + warm


def first_that_runs(env, tries, vectors, stop):
    """Run the decks of tries, (name, lines, label) each, until one passes; its waves, name and the CPU
    seconds of every deck run."""
    cpu_s = 0.0
    for name, lines, label in tries:
        try:
            waves, used = run(env, name, lines, vectors, stop)
            return waves, name, cpu_s + used
        except StartError as error:
            cpu_s += getattr(error, "cpu_s", 0.0)
            print(f"  {error} with {label}", flush=True)
    raise StartError(f"the {name.rstrip('0123456789')} run failed at every step tried")


def measure(env, band, share, reference_hz, warm_path, code=DAC_CODE):
    """Start transient at the lock point: the tank's f at the first count against reference_hz. warm_path
    is the snapshot of a settled run of the band and code."""
    tries = [(f"coarse{k}", coarse_deck(env, f"coarse{k}", band, share, code, step, options),
              f"a {step * 1e12:g} ps step and {options}") for k, (step, options) in enumerate(COARSE_TRIES)]
    coarse, name, coarse_cpu = first_that_runs(env, tries, COARSE_NODES, ENABLE_AT + FIRST_COUNT - RESTART)
    snapshot = restart_lines(open(os.path.join(env["SIGNOFF_DIR"], f"{name}.ic")).read(), open(warm_path).read())
    tries = [("fine", fine_deck(env, band, share, code, snapshot, step), f"a {step * 1e12:g} ps step")
             for step in FINE_STEPS]
    fine, _, fine_cpu = first_that_runs(env, tries, FINE_NODES, RESTART + COUNT_LENGTH)

    # times from the bias_en edge
    coarse_time = coarse["time"] - ENABLE_AT
    fine_time = fine["time"] + FIRST_COUNT - RESTART
    differential = fine["v(outp)"] - fine["v(outn)"]
    try:
        count = osc.mean_frequency(fine_time, differential, FIRST_COUNT)
        opening = osc.mean_frequency(*(array[fine_time <= FIRST_COUNT + READ_START]
                                       for array in (fine_time, differential)), FIRST_COUNT)
    except osc.BenchError as error:
        raise StartError(f"the tank did not run through the first count: {error}") from None
    ends, frequency = profile(fine_time - fine_time[0], differential)
    slow = {vector.strip("v()").split(".")[-1]: float(np.interp(FAST_LENGTH, coarse_time, coarse[vector]))
            for vector in COARSE_NODES}
    return dict(band=band, vctrl_share=share, reference_hz=reference_hz, count_hz=count, opening_hz=opening,
                error_pct=100 * (count / reference_hz - 1), share=count / reference_hz,
                windows_s=[float(t) for t in ends + fine_time[0]], windows_hz=[float(f) for f in frequency],
                at_fast_fall=slow, restart_gyr_v=float(coarse["v(gyr)"][-1]),
                restart_gref_v=float(coarse["v(gref)"][-1]), end_gyr_v=float(fine["v(gyr)"][-1]),
                end_gref_v=float(fine["v(gref)"][-1]), cpu_s=coarse_cpu + fine_cpu)


def plant_start(start):
    """The plant's start profile: the share read over the first count, held from the bias_en edge."""
    return dict(times_s=[FIRST_COUNT, FIRST_COUNT + COUNT_LENGTH], share=[start["share"], start["share"]])


def report(start, tell=print):
    fall = start["at_fast_fall"]
    tell(f"start: band {start['band']} at {start['vctrl_share']:.4f} VDDA; when dac_fast falls gyr is "
         f"{fall['gyr']:.4f} V, gref {fall['gref']:.4f} V and pb {fall['pb']:.4f} V; at the restart gyr - gref is "
         f"{(start['restart_gyr_v'] - start['restart_gref_v']) * 1e3:.2f} mV and at the end of the read "
         f"{(start['end_gyr_v'] - start['end_gref_v']) * 1e3:.2f} mV ({start['cpu_s']:.0f} CPU-s)")
    for end, frequency in zip(start["windows_s"], start["windows_hz"]):
        if end >= FIRST_COUNT - RESTART + 2 * WINDOW and round(end / WINDOW) % 5 == 0:
            tell(f"  {end * 1e6:.3f} us: {frequency / 1e9:.4f} GHz")
    tell(f"start: {start['count_hz'] / 1e9:.4f} GHz over the first count and {start['opening_hz'] / 1e9:.4f} GHz "
         f"over its first {READ_START * 1e9:g} ns, against {start['reference_hz'] / 1e9:.4f} GHz settled at the "
         "same codes and vctrl")
    print(f"start_freq_error_pct = {start['error_pct']:.3f}")
    print(f"start_opening_error_pct = {100 * (start['opening_hz'] / start['reference_hz'] - 1):.3f}")


def main():
    env = osc.read_environment()
    band = os.environ.get("DULGYRO_START_BAND")
    share = os.environ.get("DULGYRO_START_SHARE")
    if band is None or share is None:
        print("start: lock point from the oscillator's settled runs", flush=True)
        band, share, _ = tuning.lock(env)
    band, share = int(band), float(share)
    if not osc.settled(env, band):
        osc.settle(env, f"anchor{band}", band)
    reference = osc.fixed_runs(env, "reference", band, DAC_CODE, [share])[0]["frequency"]
    report(measure(env, band, share, reference, osc.nearest_anchor(env, band)["path"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StartError, osc.BenchError, tuning.TuningError, OSError, ValueError) as error:
        print(f"start: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
