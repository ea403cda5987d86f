#!/usr/bin/env python3
"""Oscillator core bench"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

TARGET_HZ = 3.2e9
EXTRACTION_LOSS = 0.05
RATING = {'npn': 1.6, 'lv': 1.32, 'hv': 3.63}
WINDOW = (0.2, 0.8)
MIDDLE = (0.35, 0.5, 0.65)
EDGES = (0.35, 0.65)
REFINE = 0.02
START = 1.2e-9
FIXED_STOP = 3.0e-9
STRESS_STOP = 3.0e-9
STRESS_RAMP = 2.0e-9
SUPPLY_RAMP = 2.0e-9
SETTLE_STOP = 60e-9
# VDDA +5%, the highest supply, for the stress of the core with its bias off
BIAS_OFF_SUPPLY = 2.625
SETTLE_WINDOW = 3e-9
# Codes 0 and 63 and the two cross-pair tails settle for DERIVED_STOP from the target band's settled run,
# with gyr and the DAC's inner nodes solved afresh. At typical 25 C (band 9, schematic) their figures came
# within 0.045% of those of 60 ns runs from their own supply sweeps at 30 ns, and the tails 0.27% away at
# 20 ns. The supplies still settle from their own sweeps: started warm, with every node held and the
# supply ramped, they came 0.9% off after 30 ns (2% after 20 ns), and with only the temperature nodes
# held they took as long as a run from a sweep.
DERIVED_STOP = 30e-9
BAND_START = 4e-9
BAND_STOP = 6e-9
TIME_STEP = 6e-12
RETRY_STEP = 5e-12
SWEEP_STEP = 0.01
ANCHOR_BANDS = (3, 12)
ROOT = pathlib.Path(__file__).resolve().parents[1]

# The supply sweep that gives each settled run its start tries these solver settings in turn.
# The first is enough at most points; the others mend a sweep that stops in the bias cell's start-up
# or in a divider latch.
SWEEP_OPTIONS = ('rshunt=1e8', 'rshunt=1e9', 'rshunt=1e9 gmin=1e-10')

# Nodes the snapshot of a settled run leaves out, so that each short deck solves them for its own
# setting: the bench's own sources, the shifted control voltage with the inner node of its capacitor,
# and the DAC, whose filter would otherwise hold the previous code.
SOURCE_NODES = re.compile(r'^(vdda|vfcd|en|fast|vctrl|band\d|code\d|0)$')
FOLLOWS_VCTRL = re.compile(r'^xcore\.(vcs|xcvs\..*)$')
FOLLOWS_CODE = re.compile(r'^(gyr|xdac\..*)$')

# A step of vctrl to a rail also needs the varactor gates solved afresh; held at their snapshot
# values, the first time step stops in the gyrator.
VARACTORS = re.compile(r'^xcore\.(vg\d[pn]|x(cv|mv|rv)\d[pn]\..*)$')

# A band change flips bank switches, whose nodes the snapshot holds in the other state.
BANK = re.compile(r'^xcore\.(b[xy]\d[pn]|x(cb|rb)[xy]\d[pn]\..*|xmb[xy]\d\..*)$')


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


def top_margin_pct(top_hz, target=TARGET_HZ, loss=EXTRACTION_LOSS):
    """How far the highest band's top lies above the target once extraction has cost `loss` of f,
    in percent of the target."""
    try:
        top_hz = float(top_hz)
    except (TypeError, ValueError):
        raise BenchError('top band frequency missing or malformed')
    if not np.isfinite(top_hz) or top_hz <= 0:
        raise BenchError('top band frequency missing or malformed')
    return 100.0 * (top_hz * (1.0 - loss) / target - 1.0)


def bottom_margin_mhz(curves, target=TARGET_HZ):
    """How far the lowest band's bottom lies under the target less half its step to the next band.

    curves holds (f_low_vctrl, f_mid, f_high_vctrl) for every band in any order."""
    try:
        values = np.array([[float(f) for f in curve] for curve in curves], dtype=float)
    except (TypeError, ValueError):
        raise BenchError('band curves missing or malformed')
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != 3:
        raise BenchError('need two bands or more, each at three control voltages')
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError('band curves hold no frequency')
    ordered = values[np.argsort(values[:, 1])]
    step = ordered[1, 1] - ordered[0, 1]
    if step <= 0:
        raise BenchError('two bands at the same frequency')
    return (target - 0.5 * step - ordered[0, 0]) / 1e6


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


def sweep_step(supply, step=SWEEP_STEP):
    """Whole-step sweep increment that ends exactly on the supply.

    ngspice drops the last point of a DC sweep when the steps add up to a hair over the stop value,
    so the step is rounded down in its ninth decimal."""
    if not supply > 0:
        raise BenchError(f'supply {supply!r} V is not positive')
    steps = max(1, int(round(supply / step)))
    return np.floor(supply / steps * 1e9) / 1e9


def snapshot_lines(text, drop):
    """The .ic lines of a wrnodev file, less the nodes that drop matches."""
    kept = []
    for line in text.splitlines():
        found = re.match(r'^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$', line, re.I)
        if not found:
            continue
        node, value = found.group(1).lower(), found.group(2)
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f'snapshot value {value!r} of {node} is not a number')
        if not np.isfinite(number):
            raise BenchError(f'snapshot value of {node} is not finite')
        if SOURCE_NODES.match(node) or any(pattern.match(node) for pattern in drop):
            continue
        kept.append(f'.ic v({node})={value}')
    if len(kept) < 10:
        raise BenchError('snapshot holds too few nodes')
    return kept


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
    env['anchors'] = {}
    return env


def subckt_text(netlist, name):
    found = re.search(rf'^\.subckt\s+{name}\b.*?^\.ends', netlist, re.S | re.M | re.I)
    if not found:
        raise BenchError(f'netlist lacks {name}')
    return found.group(0)


def subckt_ports(netlist, name):
    return subckt_text(netlist, name).split('\n', 1)[0].split()[2:]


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


# top-level nets of each cell's ports in the bench
NETS = {
    'bias_dvbe': {'vdda': 'vdda', 'vss': '0', 'en': 'en', 'ib_cp': 'ibcp', 'ib_dac': 'ibdac', 'ib_neg': 'ibneg',
                  'ib_div1': 'ibdiv1', 'ib_div2': 'ibdiv2', 'ib_div3': 'ibdiv3', 'ib_c2c': 'ibc2c',
                  'ib_buf': 'ibbuf', 'ib_win': 'ibwin'},
    'gyro_dac': {'vdda': 'vdda', 'vss': '0', 'ib_ref': 'ibdac', 'fast': 'fast', 'gyr': 'gyr', 'gref': 'gref',
                 **{f'code{k}': f'code{k}' for k in range(6)}},
    'aivco_core': {'vdda': 'vdda', 'vss': '0', 'outp': 'outp', 'outn': 'outn', 'vctrl': 'vctrl', 'gyr': 'gyr',
                   'gref': 'gref', 'ib_neg': 'ibneg', **{f'band{k}': f'band{k}' for k in range(4)}},
}


def instance(netlist, cell, prefix, model=None):
    """Instance line of a cell, its ports joined to the bench nets by name."""
    ports = subckt_ports(netlist, cell)
    unknown = [p for p in ports if p.lower() not in NETS[cell]]
    if unknown:
        raise BenchError(f'{cell} has ports the bench does not know: ' + ', '.join(unknown))
    return f"{prefix} {' '.join(NETS[cell][p.lower()] for p in ports)} {model or cell}"


def circuit(env, core='aivco_core'):
    """Bias cell, DAC, core and its loads: the first divider with the second as its load, the
    output buffer into the driver fixture, and the top level's wire estimates."""
    netlist = env['netlist_text']
    missing = [c for c in ('bias_dvbe', 'gyro_dac', 'aivco_core', 'cml_div2', 'cml_buf')
               if not re.search(rf'^\.subckt\s+{c}\b', netlist, re.M | re.I)]
    if missing:
        raise BenchError('netlist lacks ' + ', '.join(missing))
    return [
        instance(netlist, 'bias_dvbe', 'Xbias'),
        instance(netlist, 'gyro_dac', 'Xdac'),
        instance(netlist, 'aivco_core', 'Xcore', core),
        'Xdiv1 vdda 0 outp outn div1p div1n ibdiv1 cml_div2',
        'Xdiv2 vdda 0 div1p div1n div2p div2n ibdiv2 cml_div2',
        'Xbuf vdda 0 outp outn bufp bufn ibbuf cml_buf',
        'Xfcd bufp bufn vfcd 0 fcd_load',
        # wire: tank, first divider output, input of the third divider
        'XCtankp outp 0 cparasitic C=15f', 'XCtankn outn 0 cparasitic C=15f',
        'XCdiv1p div1p 0 cparasitic C=8f', 'XCdiv1n div1n 0 cparasitic C=8f',
        'XCdiv2p div2p 0 cparasitic C=20f', 'XCdiv2n div2n 0 cparasitic C=20f',
        # bias outputs this bench does not use, each into a resistor
        'Rcp ibcp 0 20k', 'Rdiv3 ibdiv3 0 20k', 'Rc2c ibc2c 0 20k', 'Rwin ibwin 0 40k',
    ]


def levels(env, band, code, share, supply):
    """(name, node, volts) of every static level of the bench."""
    bits = [(band >> k) & 1 for k in range(4)]
    codes = [(code >> k) & 1 for k in range(6)]
    out = [('Vdda', 'vdda', supply), ('Vfcd', 'vfcd', supply), ('Ven', 'en', supply), ('Vfast', 'fast', 0.0),
           ('Vctrl', 'vctrl', share * env['vdd'])]
    out += [(f'Vband{k}', f'band{k}', supply * b) for k, b in enumerate(bits)]
    out += [(f'Vcode{k}', f'code{k}', supply * c) for k, c in enumerate(codes)]
    return out


def header(env, name, core_text=''):
    return [f'* osc bench {name}',
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'benches' / 'fcd_load.spice'}",
            core_text]


def run_ngspice(path, folder, name):
    """Run one deck; its output (stdout and stderr) goes to NAME.log and is returned as the result's
    stdout, with the run's own CPU seconds as cpu_s, which stay right when other threads run decks too."""
    log = os.path.join(folder, f'{name}.log')
    with open(log, 'w') as handle:
        process = subprocess.Popen(['ngspice', '-b', path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result = subprocess.CompletedProcess(process.args, process.returncode, open(log, errors='replace').read(), '')
    result.cpu_s = usage.ru_utime + usage.ru_stime
    return result


def aborted(result):
    return re.search(r'timestep too small|simulation\(s\) aborted|trouble with', result.stdout + result.stderr,
                     re.I) is not None


# bias outputs that the oscillator's circuit draws, and a load like each one's own
BIAS_LOADS = (('ibneg', 'Xlneg ibneg ibneg 0 0 sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=1'),
              ('ibdac', 'Xldac ibdac ibdac 0 0 sg13_hv_nmos w=2e-6 l=8e-6 ng=1 m=10'),
              ('ibdiv1', 'Xldiv1 ibdiv1 ibdiv1 0 0 npn13G2 Nx=1'),
              ('ibdiv2', 'Xldiv2 ibdiv2 ibdiv2 0 0 npn13G2 Nx=1'),
              ('ibbuf', 'Xlbuf ibbuf ibbuf 0 0 npn13G2 Nx=1'))


def dc_sweep(env, name, lines, supply, probes=()):
    """DC sweep of VDDA from 0 V to the supply, trying each solver setting in turn; the end point's .ic
    lines and the probes' values there."""
    folder = env['SIGNOFF_DIR']
    step = sweep_step(supply)
    icfile = f'{name}.ic'
    deck_path = os.path.join(folder, f'{name}.sp')
    target = os.path.join(folder, icfile)
    for attempt, options in enumerate(SWEEP_OPTIONS):
        control = ['.control', 'set num_threads=1', f'dc Vdda 0 {supply:.6f} {step:.9f}', f'wrnodev {icfile}']
        for k, p in enumerate(probes):
            control += [f'let probe{k} = {p}[length({p}) - 1]', f'echo "probe {p} = $&probe{k}"']
        text = '\n'.join(lines + [f'.options {options}'] + control + ['.endc', '.end']) + '\n'
        with open(deck_path, 'w') as handle:
            handle.write(text)
        if os.path.exists(target):
            os.remove(target)
        result = run_ngspice(deck_path, folder, f'{name}{attempt}')
        if aborted(result) or result.returncode != 0 or not os.path.exists(target):
            print(f'  {name}: supply sweep stopped with {options}, trying the next setting', flush=True)
            continue
        snapshot = open(target).read()
        found = re.search(r'Recorded at simulation time:\s*(\S+)', snapshot)
        if not found or abs(float(found.group(1)) - supply) > 1e-6:
            print(f'  {name}: supply sweep ended short of {supply:g} V with {options}', flush=True)
            continue
        values = dict(re.findall(r'^probe (\S+) = (\S+)$', result.stdout, re.M))
        if len(values) != len(probes):
            raise BenchError(f'{name}: the sweep gave {len(values)} of {len(probes)} probes')
        return snapshot_lines(snapshot, ()), {p: float(v) for p, v in values.items()}
    raise BenchError(f'{name}: no supply sweep reached {supply:g} V')


def sweep_start(env, name, setting):
    """End point of a supply sweep from 0 V with every level in proportion, as .ic lines.

    This is how the chip powers up, and it reaches the operating point where the operating-point
    search of the core's nested loops fails. The bias cell is swept first on its own, into loads
    like its own, because the whole circuit's sweep stops where the cell starts up; its output
    currents then feed the whole circuit's sweep in proportion to VDDA, and both end points
    together guide the operating point of the settled run."""
    supply = setting['supply']
    core, core_text = setting.get('core', ('aivco_core', ''))
    scale = f'v(vdda)/{supply:.6f}'

    # bias cell on its own
    key = round(supply, 6)
    if key not in env.setdefault('bias_starts', {}):
        netlist = env['netlist_text']
        lines = header(env, f'{name} bias sweep') + ['Vdda vdda 0 0', f'Ben en 0 V={scale}*{supply:.6f}',
                                                     instance(netlist, 'bias_dvbe', 'Xbias')]
        lines += [f'Vm{node} {node} m{node} 0' for node, _ in BIAS_LOADS]
        lines += [load.replace(f' {node} {node} ', f' m{node} m{node} ', 1) for node, load in BIAS_LOADS]
        lines += ['Rcp ibcp 0 20k', 'Rdiv3 ibdiv3 0 20k', 'Rc2c ibc2c 0 20k', 'Rwin ibwin 0 40k']
        bias_start, currents = dc_sweep(env, f'bias_sweep{len(env["bias_starts"])}', lines, supply,
                                        [f'i(vm{node})' for node, _ in BIAS_LOADS])
        env['bias_starts'][key] = (bias_start, currents)
    bias_start, currents = env['bias_starts'][key]

    # whole circuit with the bias cell's outputs as currents in proportion to VDDA
    lines = header(env, f'{name} supply sweep', core_text) + ['Vdda vdda 0 0']
    for source, node, volts in levels(env, setting['band'], setting['code'], setting['share'], supply)[1:]:
        lines.append(f'B{source[1:]} {node} 0 V={scale}*{volts:.6f}')
    lines += [line for line in circuit(env, core) if not line.startswith('Xbias ')]
    lines += [f'B{node} vdda {node} I={scale}*{currents[f"i(vm{node})"]:.6e}' for node, _ in BIAS_LOADS]
    start, _ = dc_sweep(env, f'{name}_sweep', lines, supply)
    inside = [line for line in bias_start if line.startswith('.ic v(xbias.')]
    return start + inside


def transient_deck(env, name, setting, stop, initial, kick, saves, control):
    core, core_text = setting.get('core', ('aivco_core', ''))
    lines = header(env, name, core_text)
    lines += [f'{source} {node} 0 {volts:.6f}'
              for source, node, volts in levels(env, setting['band'], setting['code'], setting['share'],
                                                setting['supply'])]
    lines += circuit(env, core)
    if kick:
        lines.append('Ikick outp 0 pwl(0 0 0.1n 100u 0.2n 0)')
    lines += initial
    lines += [f'.tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}', '.options method=trap', '.save ' + ' '.join(saves),
              '.control', 'set num_threads=1'] + control + ['.endc', '.end']
    return lines


def run_transient(env, name, lines, stop, vectors, runs, cpu=None):
    """Write and run a deck whose control block makes one or more runs, with one retry at a finer step;
    the CPU seconds of each ngspice run go on the list cpu where one is given."""
    folder = env['SIGNOFF_DIR']
    path = os.path.join(folder, f'{name}.sp')
    files = [os.path.join(folder, f'{name}_{k}.dat') for k in range(runs)]
    for data in files:
        if os.path.exists(data):
            os.remove(data)
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    result = run_ngspice(path, folder, name)
    if cpu is not None:
        cpu.append(result.cpu_s)

    # retry once with a finer step; some starts stop in the kit's HBT temperature limiter
    text = '\n'.join(lines)
    if aborted(result):
        print(f'  {name} stopped early, repeating with a {RETRY_STEP * 1e12:g} ps step', flush=True)
        text = re.sub(r'^\.tran .*$', f'.tran {RETRY_STEP:g} {stop:g} 0 {RETRY_STEP:g}', '\n'.join(lines), flags=re.M)
        with open(path, 'w') as handle:
            handle.write(text + '\n')
        result = run_ngspice(path, folder, name)
        if cpu is not None:
            cpu.append(result.cpu_s)

    # retry once more with the held electrical levels as a guess for the operating point, keeping the
    # thermal nodes held: a start whose held levels no longer fit an altered vctrl can stop at its first
    # time point (fast 125 C, 0.35 VDDA), and the thermal nodes keep the run warm
    if aborted(result) and re.search(r'^\.ic v\(', text, flags=re.M):
        print(f'  {name} stopped again, repeating with its electrical nodes as a guess', flush=True)
        text = re.sub(r'^\.ic v\((?![^)]*\.t\))', '.nodeset v(', text, flags=re.M)
        with open(path, 'w') as handle:
            handle.write(text + '\n')
        result = run_ngspice(path, folder, name)
        if cpu is not None:
            cpu.append(result.cpu_s)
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


def tank_figures(wave, after):
    t = wave['time']
    differential = wave['v(outp)'] - wave['v(outn)']
    settled = t > after
    return dict(frequency=mean_frequency(t, differential, after),
                swing=float(np.max(np.abs(differential[settled]))),
                common=float(np.mean(0.5 * (wave['v(outp)'] + wave['v(outn)'])[settled])))


def settle(env, name, band, code=32, share=0.5, supply_scale=1.0, core=('aivco_core', ''), near=None):
    """Settled run from a supply sweep; its last point becomes the anchor that short decks start from.

    near is a settled anchor of a neighbouring setting and the nodes that differ from it; where no
    supply sweep reaches the supply, the run starts from that anchor's snapshot instead."""
    setting = dict(band=band, code=code, share=share, supply=supply_scale * env['vdd'], core=core,
                   scale=supply_scale)
    snapshot = f'{name}_settled.ic'
    vectors = ['v(outp)', 'v(outn)']
    control = ['run', f"wrdata {name}_0.dat {' '.join(vectors)}", f'wrnodev {snapshot}']
    try:
        start = sweep_start(env, name, setting)
    except BenchError as error:
        if near is None:
            raise
        anchor, drop = near
        print(f'  {name}: {error}, so the run starts from the snapshot of {os.path.basename(anchor["path"])}',
              flush=True)
        return from_anchor(env, name, setting, anchor, drop, SETTLE_STOP)

    # The sweep's node shunts pull a little current from every node, and the DAC filter would carry
    # that error on gyr far beyond the settled run, so the sweep's end point only guides the operating
    # point of the run. Where that search fails, the run starts from the sweep's end point itself.
    guided = [line.replace('.ic ', '.nodeset ', 1) for line in start]
    try:
        lines = transient_deck(env, name, setting, SETTLE_STOP, guided, True, vectors, control)
        wave = run_transient(env, name, lines, SETTLE_STOP, vectors, 1)[0]
    except BenchError as error:
        print(f'  {name}: operating point from the sweep as a guide failed ({error}), starting from it instead',
              flush=True)
        lines = transient_deck(env, name, setting, SETTLE_STOP, start, True, vectors, control)
        wave = run_transient(env, name, lines, SETTLE_STOP, vectors, 1)[0]
    return record_anchor(env, name, setting, wave, snapshot)


def from_anchor(env, name, setting, anchor, drop, stop):
    """Settled run of a setting started from a settled anchor's snapshot: every node but those in drop
    held for the operating point, and the supply ramped from the anchor's."""
    snapshot = f'{name}_settled.ic'
    vectors = ['v(outp)', 'v(outn)']
    control = ['run', f"wrdata {name}_0.dat {' '.join(vectors)}", f'wrnodev {snapshot}']
    initial = snapshot_lines(open(anchor['path']).read(), drop)
    lines = transient_deck(env, name, setting, stop, initial, True, vectors, control)
    lines = ramp_supply(lines, anchor['setting']['supply'], setting['supply'])
    try:
        wave = run_transient(env, name, lines, stop, vectors, 1)[0]
    except BenchError as error:
        # A supply step held on every node can stop the first step (fast 25 C at 105%); the
        # snapshot then only guides the operating point at the new setting.
        print(f'  {name}: {error}, so the snapshot only guides the operating point', flush=True)
        guided = [line.replace('.ic ', '.nodeset ', 1) for line in initial]
        lines = transient_deck(env, name, setting, stop, guided, True, vectors, control)
        wave = run_transient(env, name, lines, stop, vectors, 1)[0]
    return record_anchor(env, name, setting, wave, snapshot, stop)


def settle_derived(env, name, band, code=32, core=('aivco_core', '')):
    """Settled run of another DAC code or cross-pair tail in a band, started warm from the band's own
    settled run; from its own supply sweep where that start fails."""
    anchor = nearest_anchor(env, band)
    if anchor['setting']['band'] != band:
        raise BenchError(f'{name}: band {band} has no settled run of its own')
    try:
        setting = dict(band=band, code=code, share=0.5, supply=env['vdd'], core=core, scale=1.0)
        return from_anchor(env, name, setting, anchor, [FOLLOWS_CODE], DERIVED_STOP)
    except BenchError as error:
        print(f'  {name}: {error}, so the setting settles from its own supply sweep', flush=True)
        return settle(env, name, band, code=code, core=core, near=(anchor, [FOLLOWS_CODE]))


def ramp_supply(lines, start, supply):
    """The deck's supply-scaled levels ramped over SUPPLY_RAMP from the anchor's supply, so that a
    start from its snapshot sees no step of VDDA (fast 25 C stopped at the first step at 105%)."""
    if abs(start - supply) <= 1e-9 * supply:
        return lines
    ratio = start / supply
    ramped = []
    for line in lines:
        found = re.match(r'^(V(?:dda|fcd|en|band\d|code\d)) (\S+) 0 (\S+)$', line)
        if found:
            volts = float(found.group(3))
            line = (f'{found.group(1)} {found.group(2)} 0 '
                    f'pwl(0 {volts * ratio:.6f} {SUPPLY_RAMP:g} {volts:.6f})')
        ramped.append(line)
    return ramped


def record_anchor(env, name, setting, wave, snapshot, stop=SETTLE_STOP):
    folder = env['SIGNOFF_DIR']
    band, code, core = setting['band'], setting['code'], setting['core']
    supply_scale = setting['scale']
    path = os.path.join(folder, snapshot)
    if not os.path.exists(path):
        raise BenchError(f'{name}: settled run wrote no snapshot')
    figures = tank_figures(wave, stop - SETTLE_WINDOW)
    key = (supply_scale, core[0], code)
    env['anchors'].setdefault(key, {})[band] = dict(path=path, setting=setting, figures=figures)
    print(f'  anchor {name}: band {band}, {figures["frequency"] / 1e9:.4f} GHz, swing '
          f'{figures["swing"] * 1e3:.0f} mV after {stop * 1e9:.0f} ns', flush=True)
    return figures


def nearest_anchor(env, band, supply_scale=1.0, core='aivco_core', code=32):
    anchors = env['anchors'].get((supply_scale, core, code))
    if not anchors:
        raise BenchError(f'no settled run at supply x{supply_scale:g} and code {code} for {core}')
    return anchors[min(anchors, key=lambda b: (abs(b - band), b))]


def settled(env, band, supply_scale=1.0, core='aivco_core', code=32):
    return band in env['anchors'].get((supply_scale, core, code), {})


def fixed_runs(env, name, band, code, fractions, core=('aivco_core', ''), codes=None, supply_scale=1.0,
               stop=FIXED_STOP, after=START):
    """Frequency, peak differential swing and common mode at each fixed vctrl (or DAC code), one ngspice
    call, every run started from the snapshot of the nearest settled band at the same code, tail and
    supply (code 32 when the runs step the code)."""
    anchor = nearest_anchor(env, band, supply_scale, core[0], code if codes is None else 32)
    # The varactor gates and their inner nodes are solved afresh: held at the anchor's vctrl they
    # stopped the first step at fast 125 C, and solved afresh they move a band's figures by under
    # 0.02% at typical 25 C (band 9 at 0.35, 0.5 and 0.65 VDDA).
    drop = [FOLLOWS_VCTRL, VARACTORS]
    if anchor['setting']['band'] != band:
        drop.append(BANK)
    changes = [[('Vctrl', fraction * env['vdd'])] for fraction in fractions]
    if codes is not None:
        drop.append(FOLLOWS_CODE)
        supply = supply_scale * env['vdd']
        changes = [[(f'Vcode{k}', supply * ((c >> k) & 1)) for k in range(6)] for c in codes]
    setting = dict(band=band, code=code if codes is None else codes[0], share=fractions[0],
                   supply=supply_scale * env['vdd'], core=core)
    vectors = ['v(outp)', 'v(outn)']
    control = []
    for k, change in enumerate(changes):
        control += [f'alter {source} dc = {volts:.6f}' for source, volts in change]
        control += ['run', f"wrdata {name}_{k}.dat {' '.join(vectors)}"]
    try:
        initial = snapshot_lines(open(anchor['path']).read(), drop)
        lines = transient_deck(env, name, setting, stop, initial, False, vectors, control)
        waves = run_transient(env, name, lines, stop, vectors, len(changes))
    except BenchError as error:
        # where the operating point at the new vctrl fails, the varactor nodes start held instead
        print(f'  {name}: {error}, so the varactor nodes start from the anchor', flush=True)
        initial = snapshot_lines(open(anchor['path']).read(), [pattern for pattern in drop if pattern is not VARACTORS])
        lines = transient_deck(env, name, setting, stop, initial, False, vectors, control)
        waves = run_transient(env, name, lines, stop, vectors, len(changes))
    return [tank_figures(wave, after) for wave in waves]


def fixed_run(env, name, band, code, fraction, core=('aivco_core', '')):
    return fixed_runs(env, name, band, code, [fraction], core)[0]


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


def lock_point(env, band_step, direction, span=REFINE, code=32):
    """Band nearest the target at mid window, the vctrl share of the target in it and the gain there.

    band_step is the nominal band step as a fraction of f, and direction is +1 when f rises with the
    band code and -1 when it falls. Every run starts warm from a settled band."""
    middle = {}
    band = 8
    if not settled(env, band):
        settle(env, f'anchor{band}', band)
    while band not in middle:
        middle[band] = fixed_run(env, f'band{band}', band, code, 0.5)['frequency']
        print(f'  band {band}: {middle[band] / 1e9:.4f} GHz at 0.5 VDDA', flush=True)
        steps = round(np.log(TARGET_HZ / middle[band]) / np.log(1 + band_step))
        band = int(min(max(band + direction * steps, 0), 15))
    nearest = min(middle, key=lambda b: abs(np.log(middle[b] / TARGET_HZ)))
    neighbour = nearest + direction * (1 if middle[nearest] < TARGET_HZ else -1)
    if 0 <= neighbour <= 15 and neighbour not in middle:
        middle[neighbour] = fixed_run(env, f'band{neighbour}', neighbour, code, 0.5)['frequency']
        print(f'  band {neighbour}: {middle[neighbour] / 1e9:.4f} GHz at 0.5 VDDA', flush=True)
        nearest = min(middle, key=lambda b: abs(np.log(middle[b] / TARGET_HZ)))
    band = nearest
    env['band_middle_hz'] = dict(middle)

    # settle the chosen band, then place the target inside its middle half
    if not settled(env, band):
        settle(env, f'anchor{band}', band)
    shares = (MIDDLE[0], 0.5, MIDDLE[2])
    values = [run['frequency'] for run in fixed_runs(env, 'middle', band, code, list(shares))]
    print(f'  band {band}: ' + ', '.join(f'{f / 1e9:.4f}' for f in values) + ' GHz at 0.35, 0.5 and 0.65 VDDA',
          flush=True)
    env['lock_middle_hz'] = dict(zip(shares, values))
    if not min(values) <= TARGET_HZ <= max(values):
        raise BenchError(f'band {band} does not reach {TARGET_HZ / 1e9:g} GHz inside the middle half')
    share = crossing_value(shares, values, TARGET_HZ)

    # gain either side of the lock point
    below, above = [run['frequency'] for run in fixed_runs(env, 'kvco', band, code, [share - span, share + span])]
    gain = (above - below) / (2 * span * env['vdd'])
    if not gain > 0:
        raise BenchError(f'gain {gain / 1e6:.1f} MHz/V at the lock point is not positive')
    share += (TARGET_HZ - 0.5 * (above + below)) / gain / env['vdd']
    return band, share, gain


def device_terminals(netlist):
    """(instance, kind, nodes) for every device of the core and the DAC."""
    devices = []
    for cell, prefix in (('aivco_core', 'xcore'), ('gyro_dac', 'xdac')):
        text = subckt_text(netlist, cell)
        rename = {p: NETS[cell][p.lower()] for p in subckt_ports(netlist, cell)}
        for line in text.splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith('X'):
                continue
            model = next((f for f in fields[1:] if f.lower().startswith(('npn13g2', 'sg13_'))), None)
            if model is None:
                continue
            nodes = [rename.get(n, f'{prefix}.{n}') for n in fields[1:5]]
            kind = 'npn' if model.lower().startswith('npn') else ('hv' if '_hv_' in model.lower() else 'lv')
            devices.append((f'{prefix}.{fields[0]}', kind, nodes))
    if not devices:
        raise BenchError('no devices found for the stress check')
    return devices


def device_stress(volts, devices):
    """Largest device voltage over its rating, in percent, and that device.

    volts maps every node of the devices, ground ('0') included, to a number or to an array of
    samples on one time base."""
    worst, worst_device = 0.0, None
    for device, kind, (a, b, c, d) in devices:
        pins = (a, c) if kind == 'npn' else (a, b, c, d)
        missing = [n for n in pins if n not in volts]
        if missing:
            raise BenchError(f'no voltage of {", ".join(missing)} for {device}')
        values = [np.atleast_1d(np.asarray(volts[n], dtype=float)) for n in pins]
        if any(v.size == 0 or not np.all(np.isfinite(v)) for v in values):
            raise BenchError(f'a voltage of {device} is empty or not finite')
        peak = max(float(np.max(np.abs(x - y))) for i, x in enumerate(values) for y in values[i + 1:])
        if worst_device is None or 100.0 * peak / RATING[kind] > worst:
            worst, worst_device = 100.0 * peak / RATING[kind], device
    if worst_device is None:
        raise BenchError('no devices for the stress check')
    return worst, worst_device


def bias_off_volts(env, nodes, band=0b0101, share=0.5):
    """Node voltages of the bench's circuit with the bias cell disabled, at the end of a supply sweep
    from 0 V to BIAS_OFF_SUPPLY with every other level in proportion."""
    supply = BIAS_OFF_SUPPLY
    scale = f'v(vdda)/{supply:.6f}'
    lines = header(env, 'bias off supply sweep') + ['Vdda vdda 0 0']
    for source, node, volts in levels(env, band, 32, share, supply)[1:]:
        level = 0.0 if node == 'en' else volts
        lines.append(f'B{source[1:]} {node} 0 V={scale}*{level:.6f}')
    lines += circuit(env)
    _, values = dc_sweep(env, 'bias_off', lines, supply, [f'v({n})' for n in nodes])
    return {n: values[f'v({n})'] for n in nodes}


def stress_pct(env, devices):
    """Largest device voltage over its rating on every node of the core and DAC: vctrl at 0 and at VDDA
    with the bias on, and the bias cell disabled at VDDA +5%."""
    nodes = sorted({n for _, _, ns in devices for n in ns if n != '0'})
    vdd = env['vdd']
    cases = (('vctrl 0', 0.0, 0b0101), ('vctrl VDDA', 1.0, 0b1010))
    results = []
    for case, fraction, band in cases:
        anchor = nearest_anchor(env, band)
        setting = dict(band=band, code=32, share=fraction, supply=vdd)
        initial = snapshot_lines(open(anchor['path']).read(), [FOLLOWS_VCTRL, VARACTORS])
        vectors = [f'v({n})' for n in nodes]
        name = f'stress{band}'
        control = ['run', f"wrdata {name}_0.dat {' '.join(vectors)}"]
        lines = transient_deck(env, name, setting, STRESS_STOP, initial, False, vectors, control)
        after = START
        try:
            wave = run_transient(env, name, lines, STRESS_STOP, vectors, 1)[0]
        except BenchError as error:
            # A step of vctrl to a rail can stop the first time step in a Gm1 tail (fast 125 C, vctrl 0);
            # vctrl then ramps there from the anchor's level, and the stress is read after the ramp.
            print(f'  {name}: {error}, so vctrl ramps to its rail over {STRESS_RAMP * 1e9:g} ns', flush=True)
            start_volts = anchor['setting']['share'] * vdd
            ramp = f'Vctrl vctrl 0 pwl(0 {start_volts:.6f} {STRESS_RAMP:g} {fraction * vdd:.6f})'
            lines = [ramp if line.startswith('Vctrl vctrl 0 ') else line for line in lines]
            if ramp not in lines:
                raise BenchError(f'{name}: no Vctrl source to ramp')
            stop = STRESS_STOP + STRESS_RAMP
            lines = [re.sub(r'^\.tran (\S+) \S+ ', rf'.tran \1 {stop:g} ', line) for line in lines]
            wave = run_transient(env, name, lines, stop, vectors, 1)[0]
            after = START + STRESS_RAMP
        settled = wave['time'] > after
        volts = {n: wave[f'v({n})'][settled] for n in nodes}
        volts['0'] = np.zeros(np.count_nonzero(settled))
        results.append((case, *device_stress(volts, devices)))

    # bias cell disabled, so the core's clamps must hold it
    volts = bias_off_volts(env, nodes)
    volts['0'] = 0.0
    results.append((f'bias off, VDDA {BIAS_OFF_SUPPLY:g} V', *device_stress(volts, devices)))
    for case, pct, device in results:
        print(f'  {case}: largest stress {pct:.1f}% on {device}', flush=True)
    case, worst, device = max(results, key=lambda result: result[1])
    print(f'  largest stress {worst:.1f}% on {device} at {case}', flush=True)
    return worst


def main():
    started = time.process_time()
    env = read_environment()
    if shutil.which('ngspice') is None:
        raise BenchError('ngspice not found')
    print(f"osc bench at {env['temp']:g} C, vdda {env['vdd']:g} V", flush=True)

    # settle the middle and end bands
    for band in ANCHOR_BANDS:
        settle(env, f'anchor{band}', band)

    # every band at the middle-half ends, started from the nearest settled band and read once the
    # swing has followed the band change
    runs = {}
    for band in range(16):
        try:
            found = fixed_runs(env, f'band{band}', band, 32, EDGES, stop=BAND_STOP, after=BAND_START)
        except BenchError as error:
            # a start several bands from its anchor can stop in the HBT model; settle the band itself
            if settled(env, band):
                raise
            print(f'  band{band}: {error}, so the band is settled on its own', flush=True)
            settle(env, f'anchor{band}', band)
            found = fixed_runs(env, f'band{band}', band, 32, EDGES, stop=BAND_STOP, after=BAND_START)
        runs[band] = dict(zip(EDGES, found))
        swing = max(r['swing'] for r in runs[band].values())
        print(f'band {band:2d}: ' + ' '.join(f"{runs[band][x]['frequency'] / 1e9:.4f}" for x in EDGES) +
              f' GHz at 0.35/0.65 VDDA, swing {swing * 1e3:.0f} mV', flush=True)
    every_run = [r for band in runs.values() for r in band.values()]
    points = {b: (r[EDGES[0]]['frequency'], 0.5 * (r[EDGES[0]]['frequency'] + r[EDGES[1]]['frequency']),
                  r[EDGES[1]]['frequency']) for b, r in runs.items()}
    lowest = min(points, key=lambda b: points[b][1])
    highest = max(points, key=lambda b: points[b][1])
    print(f'lowest band {lowest}: {points[lowest][0] / 1e9:.4f} GHz at 0.35 VDDA; highest band {highest}: '
          f'{points[highest][2] / 1e9:.4f} GHz at 0.65 VDDA', flush=True)

    # target band, settled at its centre, then across the window
    target = min(points, key=lambda b: abs(points[b][1] - TARGET_HZ))
    if not settled(env, target):
        settle(env, f'anchor{target}', target)
    known = dict(runs[target])
    known[0.5] = fixed_run(env, f'centre{target}', target, 32, 0.5)
    control_at_target, slope, swing_at_target = target_crossing(env, target, known)

    # bias DAC at fixed codes, the end codes each settled on their own from the target band's run
    frequency = {32: known[0.5]['frequency']}
    frequency[33] = fixed_runs(env, 'code33', target, 32, [0.5], codes=(33,))[0]['frequency']
    for code in (0, 63):
        settle_derived(env, f'anchor_code{code}', target, code=code)
        frequency[code] = fixed_run_at(env, f'code{code}', target, code=code)
    print('codes 0, 32, 33, 63: ' + ', '.join(f'{frequency[c] / 1e9:.4f}' for c in (0, 32, 33, 63)) + ' GHz',
          flush=True)

    # cross-pair tail, each settled on its own
    tails = []
    for scale in (0.8, 1.2):
        core = tail_variant(env['netlist_text'], scale)
        settle_derived(env, f'anchor_tail{round(scale * 100)}', target, core=core)
        tails.append(fixed_run_at(env, f'tail{round(scale * 100)}', target, core=core))
    print('tails 80, 120%: ' + ', '.join(f'{f / 1e9:.4f}' for f in tails) + ' GHz', flush=True)

    # supply pushing at fixed codes and fixed vctrl in volts, each supply settled on its own
    pushed = []
    for scale in (0.95, 1.05):
        settle(env, f'anchor_supply{round(scale * 100)}', target, supply_scale=scale,
               near=(nearest_anchor(env, target), []))
        pushed.append((scale * env['vdd'], fixed_run_at(env, f'supply{round(scale * 100)}', target,
                                                        supply_scale=scale)))
    print('VDDA 95, 105%: ' + ', '.join(f'{f / 1e9:.4f}' for _, f in pushed) + ' GHz', flush=True)
    pushing = pushing_mhz_per_v(*pushed)

    stress = stress_pct(env, device_terminals(env['netlist_text']))

    figures = {
        'vctrl_at_target_pct': 100.0 * (control_at_target - WINDOW[0]) / (WINDOW[1] - WINDOW[0]),
        'band_overlap_pct': least_overlap_pct(list(points.values())),
        'stress_pct': stress,
        'top_band_ghz': points[highest][2] / 1e9,
        'bottom_band_ghz': points[lowest][0] / 1e9,
        'top_margin_pct': top_margin_pct(points[highest][2]),
        'bottom_margin_mhz': bottom_margin_mhz(list(points.values())),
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


def fixed_run_at(env, name, band, code=32, core=('aivco_core', ''), supply_scale=1.0):
    """Frequency at mid window from the snapshot of the same setting's own settled run."""
    anchor = nearest_anchor(env, band, supply_scale, core[0], code)
    if anchor['setting']['band'] != band:
        raise BenchError(f'{name}: band {band} has no settled run of its own')
    return fixed_runs(env, name, band, code, [0.5], core, supply_scale=supply_scale)[0]['frequency']


def cpu_children():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == '__main__':
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f'osc bench failed: {error}', file=sys.stderr)
        sys.exit(1)
