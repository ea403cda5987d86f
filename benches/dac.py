#!/usr/bin/env python3
"""Gyrator-bias DAC bench"""
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc  # noqa: E402

CODES = 64
POINTS_PER_CODE = 50
BenchError = osc.BenchError


def step_errors(levels):
    """Largest deviation of a code step from the mean step, and the smallest and largest step, in LSB."""
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        raise BenchError('DAC levels are not numbers')
    if levels.shape != (CODES,):
        raise BenchError(f'expected {CODES} DAC levels, got {levels.size}')
    if not np.all(np.isfinite(levels)):
        raise BenchError('DAC levels hold non-finite values')
    mean = (levels[-1] - levels[0]) / (CODES - 1)
    if mean <= 0:
        raise BenchError('gyr does not rise from code 0 to code 63')
    steps = np.diff(levels) / mean
    return float(np.max(np.abs(steps - 1.0))), float(np.min(steps)), float(np.max(steps))


def read_sweep(path, columns):
    """Node voltages at the whole codes of the sweep, one array a node, from a wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        raise BenchError('code sweep output missing or unreadable')
    if table.ndim != 2 or table.shape[1] != 2 * columns or table.shape[0] < CODES:
        raise BenchError(f'code sweep output has shape {table.shape}, expected at least ({CODES}, {2 * columns})')
    sweep = table[:, 0]
    if np.any(np.diff(sweep) <= 0) or abs(sweep[0]) > 1e-9 or not CODES - 1 - 1e-6 <= sweep[-1] < CODES - 0.5:
        raise BenchError('code sweep output does not run from code 0 to code 63 in order')
    whole = []
    for code in range(CODES):
        index = np.nonzero(np.abs(sweep - code) < 1e-6)[0]
        if index.size != 1:
            raise BenchError(f'code sweep output lacks code {code}')
        whole.append(index[0])
    return [table[whole, 2 * k + 1] for k in range(columns)]


def code_bit(k, supply):
    """Bit k of the swept code, moving in a line from one whole code to the next."""
    code = 'v(sweep)'
    whole = f'floor({code})'
    frac = f'({code}-{whole})'
    now = f'(floor({whole}/{2 ** k})-2*floor({whole}/{2 ** (k + 1)}))'
    nxt = f'(floor(({whole}+1)/{2 ** k})-2*floor(({whole}+1)/{2 ** (k + 1)}))'
    return f'{supply:.6f}*({now}+({nxt}-{now})*{frac})'


def main():
    started = time.process_time()
    env = osc.read_environment()
    vdd = env['vdd']
    print(f"dac bench at {env['temp']:g} C, vdda {vdd:g} V", flush=True)

    # start from a supply sweep at code 0, the chip's own power-up
    setting = dict(band=0, code=0, share=0.5, supply=vdd)
    start = osc.sweep_start(env, 'dac', setting)
    nodesets = [line.replace('.ic ', '.nodeset ', 1) for line in start]

    # sweep the code with every bit moving in a line between whole codes
    lines = osc.header(env, 'dac code sweep')
    for source, node, volts in osc.levels(env, 0, 0, 0.5, vdd):
        if not node.startswith('code'):
            lines.append(f'{source} {node} 0 {volts:.6f}')
    lines.append('Vsweep sweep 0 0')
    lines += [f'Bcode{k} code{k} 0 V={code_bit(k, vdd)}' for k in range(6)]
    lines += osc.circuit(env)
    lines += nodesets
    data = os.path.join(env['SIGNOFF_DIR'], 'dac_sweep.dat')
    if os.path.exists(data):
        os.remove(data)
    probes = ['v(gyr)', 'v(gref)']
    lines += ['.options rshunt=1e10', '.control', 'set num_threads=1',
              # The stop value lies half a point past the last code, because ngspice can drop an end
              # point that the steps overshoot by a rounding error.
              f'dc Vsweep 0 {CODES - 1 + 0.5 / POINTS_PER_CODE:.6f} {1 / POINTS_PER_CODE:.6f}',
              f"wrdata {data} {' '.join(probes)}", '.endc', '.end']
    path = os.path.join(env['SIGNOFF_DIR'], 'dac.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    result = osc.run_ngspice(path, env['SIGNOFF_DIR'], 'dac')
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r'simulation\(s\) aborted|no convergence|trouble with', text, re.I):
        raise BenchError('the code sweep failed')
    gyr, gref = read_sweep(data, len(probes))
    print(f'  gyr {gyr[0]:.4f} V at code 0, {gyr[32]:.4f} V at code 32, {gyr[-1]:.4f} V at code 63', flush=True)
    print(f'  gref moves {1e3 * (gref.max() - gref.min()):.2f} mV over the codes', flush=True)
    levels = gyr - gref
    error, smallest, largest = step_errors(levels)
    print(f'step_error_lsb = {error:.6g}')
    print(f'step_min_lsb = {smallest:.6g}')
    print(f'step_max_lsb = {largest:.6g}')
    print(f'span_mv = {1e3 * (levels[-1] - levels[0]):.6g}')
    print(f'cpu_seconds = {time.process_time() - started + osc.cpu_children():.1f}')


if __name__ == '__main__':
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f'dac bench failed: {error}', file=sys.stderr)
        sys.exit(1)
