#!/usr/bin/env python3
"""Loop gain alone: bandwidth and phase margin at the corner, without the noise, drift and plant runs

The model bench's sampled loop gain, from the runs that it takes for the gain: the pump currents
at the measured codes, the PFD's clock-to-UP time, the lock-point search, the tuning curve from 3 ns
runs in place of the warm ramp (as the loop bench takes it), one settled cycle of the core at the
lock point for the tank's common mode, the divider chain's latency at that swing and common mode,
and the loop filter read from the netlist with the vctrl load at the lock point. The pump code comes from the logic's own rule at the presets, as in the model bench.

    loop gain  T(s) = Icp Kvco Z(s) e^(-s t_d) / (N s),  sampled at the 100 MHz reference

Every figure comes from the schematic at the corner. The bench prints the model bench's bandwidth and
phase margin, but for the gain of the short runs against the warm ramp's, at a fraction of its runs, so
that a fault in the filter or the pump is judged without the noise, temperature and ramp runs.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

REPOSITORY_BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, REPOSITORY_BENCHES)

import model_bench  # noqa: E402  (puts the repository on the path)
from model import loop  # noqa: E402
import cores  # noqa: E402
import filter_values  # noqa: E402
import loop_blocks  # noqa: E402
import osc  # noqa: E402
import oscnoise  # noqa: E402
import tuning  # noqa: E402


# The pump and PFD runs go beside the lock-point search, one ngspice thread each, on as many cores as given
STREAMS = 2


def say(text):
    print(f"loop_gain: {text}", flush=True)


def tank_common_mode(environment, folder, band, share):
    """Tank common mode (V) over one settled cycle of the core at the lock band and vctrl, as the model
    bench's noise runs take it."""
    noise_environment = dict(environment, SIGNOFF_DIR=str(folder))
    os.makedirs(noise_environment["SIGNOFF_DIR"], exist_ok=True)
    anchor = osc.nearest_anchor(noise_environment, band)
    cycle = oscnoise.settled_cycle(noise_environment, band, share, anchor, [])
    return 0.5 * (oscnoise.cycle_mean(cycle, "outp") + oscnoise.cycle_mean(cycle, "outn"))


def main():
    corner = model_bench.corner_from(os.environ)
    vdda = corner["vdda"]
    say(f"corner {corner['name']}, VDDA {vdda} V, {corner['temp']:g} C")
    with ThreadPoolExecutor(max_workers=cores.workers(STREAMS)) as pool:
        pump_job = pool.submit(loop_blocks.pump_currents, corner, codes=model_bench.PUMP_CODES)
        pfd_job = pool.submit(loop_blocks.pfd_timing, corner)

        environment = tuning.oscillator_environment(corner["header"], corner["netlist"],
                                                    corner["directory"] / "core", vdda, corner["temp"])
        try:
            band, share, kvco_fixed = tuning.lock(environment)
        except tuning.TuningError as error:
            raise model_bench.BenchError(str(error)) from None
        filter_job = pool.submit(filter_values.filter_values, corner, band, share * vdda)
        common_job = pool.submit(tank_common_mode, environment, corner["directory"] / "cycle", band, share)
        try:
            tuned = tuning.curve_at(environment, band, share, kvco_fixed, warm=False)
        except tuning.TuningError as error:
            raise model_bench.BenchError(str(error)) from None
        tuning.report(tuned)
        common_v = common_job.result()
        say(f"tank common mode {common_v:.4f} V over the settled cycle")
        divider = loop_blocks.divider_timing(corner, swing_v=tuned["swing_v"], tank_common_v=common_v)
        pump, pfd, filters = pump_job.result(), pfd_job.result(), filter_job.result()

    # The pump code by the logic's own rule, from the counts at the presets
    _, icp_code, _ = model_bench.preset_pump_code(tuned, vdda)
    print(f"icp_code = {icp_code}")
    model_bench.report_filter(filters)

    delay_s = pfd["clock_to_up_s"] + divider["latency_s"]
    say(f"sampled loop gain across the calibration window, loop delay {delay_s * 1e12:.0f} ps")
    rows = model_bench.loop_over_window(tuned, pump, filters, icp_code, delay_s, vdda)
    model_bench.report_loop_gain(rows, tell=say)
    model_bench.report_bench_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.BenchError, loop.ModelError, loop_blocks.BlockError, tuning.TuningError,
            oscnoise.NoiseError, filter_values.FilterError, ValueError, OSError, RuntimeError) as error:
        say(f"FAILED: {error}")
        print(f"loop_gain: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
