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
BenchError = osc.BenchError

# top-level nets for the ports of the core and the DAC
NETS = {
    'vdda': 'vdda', 'vss': '0', 'outp': 'outp', 'outn': 'outn', 'vctrl': 'vctrl',
    'band0': 'band0', 'band1': 'band1', 'band2': 'band2', 'band3': 'band3',
    'gyr': 'gyr', 'gref': 'gref', 'ib_neg': 'ibneg', 'ib_ref': 'ibref', 'fast': 'fast',
    'code0': 'code0', 'code1': 'code1', 'code2': 'code2', 'code3': 'code3', 'code4': 'code4', 'code5': 'code5',
}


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
    """Node voltages over the code sweep, one array a node, from a wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        raise BenchError('code sweep output missing or unreadable')
    if table.shape != (CODES, 2 * columns):
        raise BenchError(f'code sweep output has shape {table.shape}, expected ({CODES}, {2 * columns})')
    if not np.allclose(table[:, 0], np.arange(CODES)):
        raise BenchError('code sweep output is not codes 0 to 63 in order')
    return [table[:, 2 * k + 1] for k in range(columns)]


def instance(netlist, cell, prefix):
    """Instance line for a cell, its ports joined to the bench nets by name."""
    ports = osc.subckt_text(netlist, cell).split('\n', 1)[0].split()[2:]
    unknown = [p for p in ports if p.lower() not in NETS]
    if unknown:
        raise BenchError(f'{cell} has ports the bench does not know: ' + ', '.join(unknown))
    return f"{prefix} {' '.join(NETS[p.lower()] for p in ports)} {cell}", [p.lower() for p in ports]


def deck(env):
    vdd, temp = env['vdd'], env['temp']
    ptat = 20e-6 * (temp + 273.15) / 298.15
    core, core_ports = instance(env['netlist_text'], 'aivco_core', 'Xcore')
    dac, dac_ports = instance(env['netlist_text'], 'gyro_dac', 'Xdac')
    lines = ['* dac bench',
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             'Vdda vdda 0 {vdd}',
             f'Ineg vdda ibneg {ptat:.6e}',
             'Iref vdda ibref 20u',
             'Vfast fast 0 0',
             f'Vctrl vctrl 0 {0.5 * vdd:.4f}']
    lines += [f'Vband{k} band{k} 0 0' for k in range(4)]
    lines.append('Vsweep sweep 0 0')

    # each code bit follows the sweep, so one DC sweep steps through every code
    for k in range(6):
        lines.append(f'Bcode{k} code{k} 0 V = {vdd:.4f} * (floor(v(sweep) / {2 ** k} + 0.01) - 2 * floor(v(sweep) / {2 ** (k + 1)} + 0.01))')
    probes = ['v(gyr)', 'v(gref)'] if 'gref' in dac_ports and 'gref' in core_ports else ['v(gyr)']
    data = os.path.join(env['SIGNOFF_DIR'], 'dac_sweep.dat')
    lines += [dac, core,
              f'.dc Vsweep 0 {CODES - 1} 1',
              '.control', 'set num_threads=1', 'run', f"wrdata {data} {' '.join(probes)}", '.endc', '.end']
    return lines, probes, data


def main():
    started = time.process_time()
    env = osc.read_environment()
    print(f"dac bench at {env['temp']:g} C, vdda {env['vdd']:g} V", flush=True)
    lines, probes, data = deck(env)
    if os.path.exists(data):
        os.remove(data)
    path = os.path.join(env['SIGNOFF_DIR'], 'dac.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    result = osc.run_ngspice(path, env['SIGNOFF_DIR'], 'dac')
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r'simulation\(s\) aborted|no convergence', text, re.I):
        raise BenchError('the code sweep failed')
    nodes = read_sweep(data, len(probes))
    levels = nodes[0]
    print(f'  gyr {levels[0]:.4f} V at code 0, {levels[32]:.4f} V at code 32, {levels[-1]:.4f} V at code 63', flush=True)
    if len(nodes) == 2:
        print(f'  gref moves {1e3 * (nodes[1].max() - nodes[1].min()):.2f} mV over the codes', flush=True)
        levels = levels - nodes[1]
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
