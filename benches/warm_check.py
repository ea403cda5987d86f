#!/usr/bin/env python3
"""Warm-start check of the oscillator bench"""
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc  # noqa: E402

LONG_STOP = 100e-9
LIMIT_PCT = 0.3


def long_run(env, name, band, code=32, share=0.5, supply_scale=1.0, core=('aivco_core', '')):
    """Frequency at 1.2 to 3 ns (cold) and over the last 3 ns of a 100 ns run started from its own
    supply sweep. As in the bench's settled runs, the sweep's end point only guides the operating point,
    because its node shunts would leave gyr a few mV off behind the DAC filter (432 ns)."""
    setting = dict(band=band, code=code, share=share, supply=supply_scale * env['vdd'], core=core,
                   scale=supply_scale)
    initial = [line.replace('.ic ', '.nodeset ', 1) for line in osc.sweep_start(env, name, setting)]
    vectors = ['v(outp)', 'v(outn)']
    control = ['run', f"wrdata {name}_0.dat {' '.join(vectors)}"]
    lines = osc.transient_deck(env, name, setting, LONG_STOP, initial, True, vectors, control)
    wave = osc.run_transient(env, name, lines, LONG_STOP, vectors, 1)[0]
    early = wave['time'] <= osc.FIXED_STOP
    cold = osc.tank_figures({key: values[early] for key, values in wave.items()}, osc.START)['frequency']
    return cold, osc.tank_figures(wave, LONG_STOP - osc.SETTLE_WINDOW)['frequency']


def main():
    started = time.process_time()
    env = osc.read_environment()
    band = int(os.environ.get('WARM_CHECK_BAND', '-1'))
    print(f"warm-start check at {env['temp']:g} C, vdda {env['vdd']:g} V", flush=True)

    # target band as the lock point search finds it
    if band < 0:
        band, _, _ = osc.lock_point(env, 0.038, -1)
    if not osc.settled(env, band):
        osc.settle(env, f'anchor{band}', band)
    print(f'target band {band}', flush=True)

    # each setting read warm as the bench reads it, and after 100 ns from its own start
    cases = [('code 32', dict(), lambda: osc.fixed_run(env, 'w32', band, 32, 0.5)['frequency'])]
    for code in (0, 63):
        osc.settle_derived(env, f'anchor_code{code}', band, code=code)
        warm = osc.fixed_run_at(env, f'wcode{code}', band, code=code)
        cases.append((f'code {code}', dict(code=code), lambda warm=warm: warm))
    for scale in (0.8, 1.2):
        name, text = osc.tail_variant(env['netlist_text'], scale)
        osc.settle_derived(env, f'anchor_tail{round(scale * 100)}', band, core=(name, text))
        warm = osc.fixed_run_at(env, f'wtail{round(scale * 100)}', band, core=(name, text))
        cases.append((f'tail {round(scale * 100)}%', dict(core=(name, text)), lambda warm=warm: warm))
    for scale in (0.95, 1.05):
        osc.settle(env, f'anchor_supply{round(scale * 100)}', band, supply_scale=scale,
                   near=(osc.nearest_anchor(env, band), []))
        warm = osc.fixed_run_at(env, f'wsupply{round(scale * 100)}', band, supply_scale=scale)
        cases.append((f'VDDA {round(scale * 100)}%', dict(supply_scale=scale), lambda warm=warm: warm))

    worst = 0.0
    for label, options, warm in cases:
        warm_hz = warm()
        cold = {key: value for key, value in options.items()}
        cold_hz, long_hz = long_run(env, 'long_' + label.replace(' ', '_').replace('%', '').lower(), band, **cold)
        error = 100.0 * (warm_hz - long_hz) / long_hz
        worst = max(worst, abs(error))
        print(f'{label}: cold {cold_hz / 1e9:.5f} GHz ({100.0 * (cold_hz - long_hz) / long_hz:+.3f}%), '
              f'warm {warm_hz / 1e9:.5f} GHz ({error:+.3f}%), 100 ns {long_hz / 1e9:.5f} GHz', flush=True)
    print(f'warm_error_pct = {worst:.4f}')
    print(f'cpu_seconds = {time.process_time() - started + osc.cpu_children():.1f}')
    if worst > LIMIT_PCT:
        print(f'warm start misses the {LIMIT_PCT}% limit', flush=True)


if __name__ == '__main__':
    try:
        main()
    except (osc.BenchError, OSError, ValueError) as error:
        print(f'warm-start check failed: {error}', file=sys.stderr)
        sys.exit(1)
