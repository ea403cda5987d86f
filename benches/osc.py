#!/usr/bin/env python3
"""Oscillator core bench"""
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

TARGET_HZ = 3.2e9
RATING = {'npn': 1.6, 'lv': 1.32, 'hv': 3.63}
WINDOW = (0.2, 0.8)
MIDDLE = (0.35, 0.5, 0.65)
REFINE = 0.02
START = 1.2e-9
FIXED_STOP = 3.0e-9
STRESS_STOP = 3.0e-9
TIME_STEP = 6e-12
RETRY_STEP = 5e-12
ROOT = pathlib.Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


# measurement helpers

def crossing_times(t, v, level=0.0):
    """Rising crossings of v through level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise BenchError('waveform missing or malformed')
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError('waveform holds non-finite samples')
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if index.size < 3:
        raise BenchError('fewer than three crossings, waveform flat or missing')
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency_from_crossings(crossings):
    """Cycle midpoints and the frequency of each cycle."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2:
        raise BenchError('need at least two crossings')
    periods = np.diff(crossings)
    if np.any(periods <= 0):
        raise BenchError('crossings not increasing')
    return 0.5 * (crossings[1:] + crossings[:-1]), 1.0 / periods


def crossing_value(x, y, target):
    """First x at which y crosses target, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - target
    if x.size < 2 or x.shape != y.shape:
        raise BenchError('curve missing or malformed')
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if index.size == 0:
        raise BenchError(f'curve never reaches {target:g}')
    i = index[0]
    if y[i + 1] == y[i]:
        return x[i]
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def mean_frequency(t, v, after):
    """Mean frequency after a time, from whole cycles between rising and between falling crossings."""
    cycles, span = 0, 0.0
    for sign in (1, -1):
        crossings = crossing_times(t, sign * np.asarray(v, dtype=float))
        crossings = crossings[crossings > after]
        if crossings.size < 3:
            raise BenchError('fewer than three cycles after start-up')
        cycles += crossings.size - 1
        span += crossings[-1] - crossings[0]
    return cycles / span


def least_overlap_pct(curves):
    """Least overlap of adjacent bands as a share of their mid-window step.

    curves holds (f_low_vctrl, f_mid, f_high_vctrl) for every band in any order."""
    if len(curves) < 2:
        raise BenchError('need two bands or more')
    ordered = sorted(curves, key=lambda c: c[1])
    worst = None
    for lower, upper in zip(ordered[:-1], ordered[1:]):
        step = upper[1] - lower[1]
        if step <= 0:
            raise BenchError('two bands at the same frequency')
        share = 100.0 * (lower[2] - upper[0]) / step
        worst = share if worst is None else min(worst, share)
    return worst


def pushing_mhz_per_v(low, high):
    """Size of the frequency change per volt of supply between two (volts, hertz) runs, low supply first."""
    try:
        (supply_low, frequency_low), (supply_high, frequency_high) = low, high
        values = np.array([supply_low, frequency_low, supply_high, frequency_high], dtype=float)
    except (TypeError, ValueError):
        raise BenchError('supply runs missing or malformed')
    if not np.all(np.isfinite(values)) or min(frequency_low, frequency_high) <= 0:
        raise BenchError('supply runs hold no frequency')
    if supply_high <= supply_low:
        raise BenchError('supply runs out of order')
    return abs(frequency_high - frequency_low) / (supply_high - supply_low) / 1e6


def largest_change_pct(reference, values):
    """Largest frequency change from reference, in percent of reference."""
    if reference <= 0 or len(values) == 0:
        raise BenchError('no reference frequency')
    return max(100.0 * abs(v - reference) / reference for v in values)


# deck writing

def read_environment():
    names = ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR']
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError('environment lacks ' + ', '.join(missing))
    env = {n: os.environ[n] for n in names}
    header = open(env['SIGNOFF_HEADER']).read()
    vdd = os.environ.get('SIGNOFF_VDD')
    if not vdd:
        found = re.search(r'\.param\s+vdd\s*=\s*([0-9.eE+-]+)', header)
        if not found:
            raise BenchError('supply voltage not given')
        vdd = found.group(1)
    temp = os.environ.get('SIGNOFF_TEMP')
    if not temp:
        found = re.search(r'\.temp\s+([0-9.eE+-]+)', header)
        temp = found.group(1) if found else '25'
    env['vdd'] = float(vdd)
    env['temp'] = float(temp)
    env['netlist_text'] = open(env['SIGNOFF_NETLIST']).read()
    return env


def subckt_text(netlist, name):
    found = re.search(rf'^\.subckt\s+{name}\b.*?^\.ends', netlist, re.S | re.M | re.I)
    if not found:
        raise BenchError(f'netlist lacks {name}')
    return found.group(0)


def tail_variant(netlist, scale):
    """Core copy with the cross-pair tail current scaled (emitter resistors shortened)."""
    text = subckt_text(netlist, 'aivco_core')
    name = f'aivco_core_tail{round(scale * 100)}'
    text = re.sub(r'^\.subckt\s+aivco_core\b', f'.subckt {name}', text, flags=re.M)
    count = 0

    def shorten(match):
        nonlocal count
        count += 1
        return f"{match.group(1)}l={float(match.group(2)) / scale:.4e}"

    text = re.sub(r'^(XRTC[PN]\b.*?\s)l=([0-9.eE+-]+)', shorten, text, flags=re.M)
    if count != 2:
        raise BenchError('cross-pair tail resistors not found in aivco_core')
    return name, text


def loads(netlist):
    """Tank loads: the first divider, with the second as its load, and the buffer into the driver fixture."""
    missing = [c for c in ('cml_div2', 'cml_buf') if not re.search(rf'^\.subckt\s+{c}\b', netlist, re.M | re.I)]
    if missing:
        raise BenchError('netlist lacks the tank loads ' + ', '.join(missing))
    return '\n'.join([
        f".include {ROOT / 'benches' / 'fcd_load.spice'}",
        'Vfcd vfcd 0 {vdd}',
        'Idiv1 vdda ibdiv1 40u',
        'Idiv2 vdda ibdiv2 30u',
        'Ibuf vdda ibbuf 20u',
        'Xdiv1 vdda 0 outp outn div1p div1n ibdiv1 cml_div2',
        'Xdiv2 vdda 0 div1p div1n div2p div2n ibdiv2 cml_div2',
        # wire and input of the third divider
        'XCdiv2p div2p 0 cparasitic C=20f',
        'XCdiv2n div2n 0 cparasitic C=20f',
        'Xbuf vdda 0 outp outn bufp bufn ibbuf cml_buf',
        'Xfcd bufp bufn vfcd 0 fcd_load',
    ])


def deck(env, name, band, code, vctrl, stop, core='aivco_core', extra=''):
    vdd, temp = env['vdd'], env['temp']
    ptat = 20e-6 * (temp + 273.15) / 298.15
    load_lines = loads(env['netlist_text'])
    bits = [(band >> k) & 1 for k in range(4)]
    codes = [(code >> k) & 1 for k in range(6)]
    lines = [f'* osc bench {name}',
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             extra,
             'Vdda vdda 0 {vdd}',
             f'Ineg vdda ibneg {ptat:.6e}',
             'Iref vdda ibref 20u',
             'Vfast fast 0 0']
    lines += [f'Vband{k} band{k} 0 {vdd * b:.4f}' for k, b in enumerate(bits)]
    lines += [f'Vcode{k} code{k} 0 {vdd * c:.4f}' for k, c in enumerate(codes)]
    lines += [vctrl,
              'Xdac vdda 0 code0 code1 code2 code3 code4 code5 ibref fast gyr gyro_dac',
              f'Xcore vdda 0 outp outn vctrl band0 band1 band2 band3 gyr ibneg {core}',
              load_lines,
              'Ikick outp 0 pwl(0 0 0.1n 100u 0.2n 0)',
              f'.tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}',
              '.options method=trap',
              '.control',
              'set num_threads=1']
    return lines


def run_ngspice(path, folder, name):
    result = subprocess.run(['ngspice', '-b', path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f'{name}.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    return result


def aborted(result):
    return re.search(r'timestep too small|simulation\(s\) aborted', result.stdout + result.stderr, re.I) is not None


def simulate(env, name, lines, vectors, stop, changes=((),)):
    """Run the deck once for each set of source changes, (source, volts) pairs, and read every run."""
    folder = env['SIGNOFF_DIR']
    files = [os.path.join(folder, f'{name}_{k}.dat') for k in range(len(changes))]
    for data in files:
        if os.path.exists(data):
            os.remove(data)
    lines = list(lines)
    for change, data in zip(changes, files):
        lines += [f'alter {source} dc = {volts:.4f}' for source, volts in change]
        lines += ['run', f"wrdata {data} {' '.join(vectors)}"]
    lines += ['.endc', '.end']
    path = os.path.join(folder, f'{name}.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    result = run_ngspice(path, folder, name)

    # retry once with a finer step; some starts stop in the kit's HBT temperature limiter
    if aborted(result):
        print(f'  {name} stopped early, repeating with a {RETRY_STEP * 1e12:g} ps step', flush=True)
        text = re.sub(r'^\.tran .*$', f'.tran {RETRY_STEP:g} {stop:g} 0 {RETRY_STEP:g}', '\n'.join(lines), flags=re.M)
        with open(path, 'w') as handle:
            handle.write(text + '\n')
        result = run_ngspice(path, folder, name)
    if aborted(result):
        raise BenchError(f'{name}: transient aborted')
    if result.returncode != 0 or not all(os.path.exists(data) for data in files):
        raise BenchError(f'{name}: ngspice failed')
    waves = []
    for data in files:
        table = np.loadtxt(data, ndmin=2)
        if table.shape[1] != 2 * len(vectors) or table.shape[0] < 100:
            raise BenchError(f'{name}: unexpected output shape {table.shape}')
        if table[-1, 0] < 0.999 * stop:
            raise BenchError(f'{name}: transient stopped at {table[-1, 0]:g} s')
        columns = {v: table[:, 2 * i + 1] for i, v in enumerate(vectors)}
        columns['time'] = table[:, 0]
        waves.append(columns)
    print(f'  {name} done', flush=True)
    return waves


# measurements

def fixed_runs(env, name, band, code, fractions, core='aivco_core', extra='', codes=None, supplies=None):
    """Frequency, peak differential swing and common mode at each fixed vctrl (or DAC code, or VDDA), one ngspice call."""
    vdd = env['vdd']
    changes = [[('Vctrl', fraction * vdd)] for fraction in fractions]
    if codes is not None:
        changes = [[(f'Vcode{k}', vdd * ((c >> k) & 1)) for k in range(6)] for c in codes]
    if supplies is not None:
        changes = [[('Vdda', supply), ('Vctrl', fractions[0] * vdd)] for supply in supplies]
    source = f'Vctrl vctrl 0 {fractions[0] * vdd:.4f}'
    waves = simulate(env, name, deck(env, name, band, code, source, FIXED_STOP, core, extra),
                     ['v(outp)', 'v(outn)'], FIXED_STOP, changes)
    results = []
    for wave in waves:
        t = wave['time']
        differential = wave['v(outp)'] - wave['v(outn)']
        settled = t > START
        results.append(dict(frequency=mean_frequency(t, differential, START),
                            swing=np.max(np.abs(differential[settled])),
                            common=np.mean(0.5 * (wave['v(outp)'] + wave['v(outn)'])[settled])))
    return results


def fixed_run(env, name, band, code, fraction, core='aivco_core', extra=''):
    return fixed_runs(env, name, band, code, [fraction], core, extra)[0]


def target_crossing(env, band, known):
    """vctrl (share of VDDA) that gives the target frequency, and the slope there.

    known maps vctrl shares to runs already made in this band."""
    def frequency(x):
        if x not in known:
            known[x] = fixed_run(env, f'target{round(x * 1000)}', band, 32, x)
        return known[x]['frequency']

    # window edges only when the middle half misses the target
    if TARGET_HZ < min(frequency(x) for x in list(known)):
        frequency(WINDOW[0])
    if TARGET_HZ > max(frequency(x) for x in list(known)):
        frequency(WINDOW[1])
    shares = sorted(known)
    values = [frequency(x) for x in shares]
    if not min(values) <= TARGET_HZ <= max(values):
        raise BenchError(f'band {band} does not reach {TARGET_HZ / 1e9:g} GHz inside the window')

    # narrow the bracket around the crossing, then interpolate inside it
    for _ in range(4):
        shares = sorted(known)
        values = [known[x]['frequency'] for x in shares]
        share = crossing_value(shares, values, TARGET_HZ)
        right = min(max(int(np.searchsorted(shares, share)), 1), len(shares) - 1)
        left = right - 1
        if shares[right] - shares[left] <= 2 * REFINE + 1e-6:
            break
        points = [round(x, 4) for x in (share - REFINE, share + REFINE) if shares[left] < x < shares[right]]
        known.update(zip(points, fixed_runs(env, 'target', band, 32, points)))
    slope = (values[right] - values[left]) / (shares[right] - shares[left])
    if slope <= 0:
        raise BenchError(f'band {band}: frequency does not rise with vctrl near {share:.3f}')
    return share, slope, max(known[shares[left]]['swing'], known[shares[right]]['swing'])


def device_terminals(netlist):
    """(instance, kind, nodes) for every device of the core and the DAC."""
    devices = []
    for cell, prefix in (('aivco_core', 'xcore'), ('gyro_dac', 'xdac')):
        text = subckt_text(netlist, cell)
        ports = text.split('\n', 1)[0].split()[2:]
        rename = {p: top for p, top in zip(ports, {
            'aivco_core': ['vdda', '0', 'outp', 'outn', 'vctrl', 'band0', 'band1', 'band2', 'band3', 'gyr', 'ibneg'],
            'gyro_dac': ['vdda', '0', 'code0', 'code1', 'code2', 'code3', 'code4', 'code5', 'ibref', 'fast', 'gyr'],
        }[cell])}
        for line in text.splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith('X'):
                continue
            model = next((f for f in fields[1:] if f.lower().startswith(('npn13g2', 'sg13_'))), None)
            if model is None:
                continue
            count = 4
            nodes = [rename.get(n, f'{prefix}.{n}') for n in fields[1:1 + count]]
            kind = 'npn' if model.lower().startswith('npn') else ('hv' if '_hv_' in model.lower() else 'lv')
            devices.append((f'{prefix}.{fields[0]}', kind, nodes))
    if not devices:
        raise BenchError('no devices found for the stress check')
    return devices


def stress_pct(env, devices):
    nodes = sorted({n for _, _, ns in devices for n in ns if n != '0'})
    worst, worst_device = 0.0, None
    vdd = env['vdd']
    cases = (('vctrl 0', 0.0, 0b0101), ('vctrl VDDA', 1.0, 0b1010))
    changes = [[('Vctrl', fraction * vdd)] + [(f'Vband{k}', vdd * ((band >> k) & 1)) for k in range(4)]
               for _, fraction, band in cases]
    waves = simulate(env, 'stress', deck(env, 'stress', 0, 32, 'Vctrl vctrl 0 0', STRESS_STOP),
                     [f'v({n})' for n in nodes], STRESS_STOP, changes)
    for (case, _, _), wave in zip(cases, waves):
        settled = wave['time'] > START
        volts = {n: wave[f'v({n})'][settled] for n in nodes}
        volts['0'] = np.zeros(np.count_nonzero(settled))
        for device, kind, (a, b, c, d) in devices:
            if kind == 'npn':
                peak = np.max(np.abs(volts[a] - volts[c]))
            else:
                pins = (a, b, c, d)
                peak = max(np.max(np.abs(volts[x] - volts[y])) for i, x in enumerate(pins) for y in pins[i + 1:])
            if 100.0 * peak / RATING[kind] > worst:
                worst, worst_device = 100.0 * peak / RATING[kind], f'{device} at {case}'
    print(f'  largest stress {worst:.1f}% on {worst_device}', flush=True)
    return worst


def main():
    started = time.process_time()
    env = read_environment()
    print(f"osc bench at {env['temp']:g} C, vdda {env['vdd']:g} V", flush=True)

    # every band at the middle-half ends and centre
    runs = {}
    points = {}
    for band in range(16):
        runs[band] = dict(zip(MIDDLE, fixed_runs(env, f'band{band}', band, 32, MIDDLE)))
        points[band] = tuple(runs[band][x]['frequency'] for x in MIDDLE)
        swing = max(r['swing'] for r in runs[band].values())
        print(f'band {band:2d}: ' + ' '.join(f'{f / 1e9:.4f}' for f in points[band]) +
              f' GHz at 0.35/0.5/0.65 VDDA, swing {swing * 1e3:.0f} mV', flush=True)
    every_run = [r for band in runs.values() for r in band.values()]

    # target band across the window
    target = min(points, key=lambda b: abs(points[b][1] - TARGET_HZ))
    control_at_target, slope, swing_at_target = target_crossing(env, target, dict(runs[target]))

    # bias DAC and cross-pair tail at fixed codes
    frequency = {32: points[target][1]}
    codes = (0, 33, 63)
    for code, run in zip(codes, fixed_runs(env, 'codes', target, codes[0], [0.5] * len(codes), codes=codes)):
        frequency[code] = run['frequency']
    tails = []
    for scale in (0.8, 1.2):
        name, text = tail_variant(env['netlist_text'], scale)
        tails.append(fixed_run(env, f'tail{round(scale * 100)}', target, 32, 0.5, name, text)['frequency'])


    # supply pushing at fixed codes and fixed vctrl in volts
    supplies = (0.95 * env['vdd'], 1.05 * env['vdd'])
    pushed = fixed_runs(env, 'supply', target, 32, [0.5], supplies=supplies)
    pushing = pushing_mhz_per_v(*[(v, run['frequency']) for v, run in zip(supplies, pushed)])

    stress = stress_pct(env, device_terminals(env['netlist_text']))

    figures = {
        'vctrl_at_target_pct': 100.0 * (control_at_target - WINDOW[0]) / (WINDOW[1] - WINDOW[0]),
        'band_overlap_pct': least_overlap_pct(list(points.values())),
        'stress_pct': stress,
        'top_band_ghz': max(p[2] for p in points.values()) / 1e9,
        'kvco_mhz_per_v': slope / env['vdd'] / 1e6,
        'dac_range_pct': 100.0 * (frequency[63] - frequency[0]) / frequency[32],
        'dac_step_pct': 100.0 * (frequency[33] - frequency[32]) / frequency[32],
        'tail_sensitivity_pct': largest_change_pct(frequency[32], tails),
        'supply_pushing_mhz_per_v': pushing,
        'swing_mv': swing_at_target * 1e3,
        'swing_min_mv': min(r['swing'] for r in every_run) * 1e3,
        'swing_max_mv': max(r['swing'] for r in every_run) * 1e3,
        'tank_common_mode_v': float(np.mean([r['common'] for r in every_run])),
        'target_band': float(target),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f'{name} is not finite')
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')
    print(f'cpu_seconds = {time.process_time() - started + cpu_children():.1f}')


def cpu_children():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == '__main__':
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f'osc bench failed: {error}', file=sys.stderr)
        sys.exit(1)
