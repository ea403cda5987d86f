"""Oscillator noise sources and impulse sensitivity"""

import os
import pickle
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cores
import osc

# ngspice has no periodic noise analysis and its devices are silent in transient, so the free-running
# phase noise is an estimate from two measurements: the differential impulse sensitivity of the tank
# pair and of the gyrator's internal pair from charge kicks in one transient, and .noise at instants of
# one settled cycle. At each instant the difference of each pair is held by a floating source, and its
# current is the differential short-circuit noise of that pair. Every other node, the common mode of
# each pair included, is held at its instantaneous voltage through a 1e9 H inductor, so the DC point is
# the cycle's own while every node, and the common-mode control's loops, are free at every noise
# frequency.

CYCLE_STEP = 1.5e-12
CYCLE_STOP = 3.0e-9
# At least three rising crossings of outp - outn down to 2.5 GHz
CYCLE_WINDOW = 1.3e-9
BIAS_POINTS = 12
KICK_STEP = 1.5e-12
KICK_WIDTH = 12e-12
# Kicks of 3% of q_max at reltol 1e-4. A linearity check at typical (four kicks at 1.5 and 3%, lock
# point band 9 at 1.3884 V, run noise2_dev/hand, schematic) gave normalised shifts that agree within 7%
# where the shift is large (-63.0 and -58.5, -45.1 and -47.5, -19.2 and -20.3 ps per unit charge share)
# and differ by 0.2 ps in absolute where it is small (1.9 and 8.0 ps per unit share at outp, 0.7 rad).
KICK_SHARE = 0.03
KICK_RELTOL = 1e-4
KICKS_PER_PAIR = 12
# Decks run side by side: the frequency-modulation runs beside the kicks, then the bias points
POINT_RUNS = 3
KICK_CYCLES = 30.618
FIRST_KICK = 6e-9
RECOVERY_CYCLES = 15
NOISE_FREQUENCIES = (1e3, 2e10, 5)
HOLD_HENRY = 1e9
CAPACITANCE_HARMONIC = 5
# The inductor holds the common mode at the cycle's own value: at typical the DC common mode of every
# deck was within 0.005 mV of it at all 12 bias points (run noise2_dev/hand, schematic).
COMMON_MODE_TOLERANCE_V = 3e-3

# Bias nodes whose noise moves the frequency, each with the DC current that shifts it by about 20 mV
# through the gate resistors for its gain: both gates of each varactor group. The base line of the
# gyrator's tails is left out, because its own loop holds it (30 uA moved it by 0.18 mV at typical).
BIAS_NODES = {f'xcore_vg{k}p': ((f'xcore.vg{k}p', f'xcore.vg{k}n'), 4e-7) for k in range(5)}

# Noise that reaches the phase through gyr is taken once, as frequency modulation (K_gyr times the
# noise on gyr), so the bias-point decks hold gyr by a source. Left free there, it gave the DAC a flicker
# term through the impulse sensitivity of 0.65 times its modulation term at every frequency, and the
# common-mode, tail-reference and bias-cell groups' terms within 20% of theirs (run pn_model_typ,
# schematic), the same noise counted twice.
FM_HELD = ('gyr',)

# A common-mode kick does not settle within the kick spacing (the common-mode loops recover over
# hundreds of cycles), and its sensitivity would pair with the common-mode noise of the same loops, so
# the common-mode upconversion is not estimated.
NOT_INCLUDED = ('common_mode_upconversion',)

# Differential pairs as the bench reaches them: the tank, and the gyrator's internal node
PAIRS = (('outp', 'outn'), ('xcore.yp', 'xcore.yn'))

# Coupling capacitors from a tank node to a cross-pair base. Their charge stays over a cycle, so each
# bias-point deck replaces them by a source of the cycle's mean voltage across them, and the base
# follows the tank at every instant as it does in the transient.
COUPLING = re.compile(r'^(XCK[PN])\s+(\S+)\s+(\S+)\s+cap_cmim\b.*$', re.M | re.I)

# Noise groups, matched in order against the instance path of every device
GROUPS = (
    ('gyrator', r'xcore\.x(qa[pn]|qb[pn]|rea|reb|mga|mgb)\b'),
    ('gyrator_tails', r'xcore\.x(qta[pn]|qtb[pn]|rta[pn]|rtb[pn])\b'),
    ('cross_pair', r'xcore\.x(qc[pn]|rec|rtc[pn]|rk[pn]|mpc|rcb|qvc)\b'),
    ('loads', r'xcore\.x(mlx[pn]|mly[pn]|rsx[pn]|rsy[pn])\b'),
    ('common_mode', r'xcore\.x(mpass|mra\d|rz|qe|ree|mne|mgr|mcy\d|qv|rva|rvb)\b'),
    ('tail_reference', r'xcore\.x(mnw|mnq|mcyt|mrat|mnp|mpw|mpt|qd|qr|rr|qf|rq)\b'),
    ('varactor_bias', r'xcore\.x(rv\d[pn]|mr\d|mpr\d|mf\d?|mnf\d?|rl\d|rlb|mpl|qb\d|rb\d|mpb\d|mst)\b'),
    ('varactors_bank', r'xcore\.x(mv\d[pn]|mb[xy]\d|rb[xy]\d[pn])\b'),
    ('bias_cell', r'xbias\.'),
    ('dac', r'xdac\.'),
    ('dividers_buffer', r'x(div\d|buf|fcd)\.'),
)


class NoiseError(osc.BenchError):
    pass


def say(text):
    print(f'  oscnoise: {text}', flush=True)


# ngspice runs

def run_deck(env, name, lines, cpu):
    """Run one deck, add its own CPU seconds to cpu, and return its output."""
    folder = env['SIGNOFF_DIR']
    path = os.path.join(folder, f'{name}.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    result = osc.run_ngspice(path, folder, name)
    output = result.stdout + result.stderr
    found = re.findall(r'Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)', output)
    if result.returncode != 0 or osc.aborted(result) or re.search(r'^\s*error', output, re.M | re.I):
        raise NoiseError(f'{name}: ngspice failed, see {name}.log')
    if not found:
        raise NoiseError(f'{name}: the log has no analysis time (rusage missing)')
    cpu.append(result.cpu_s)
    return output


def read_raw(path):
    """Vectors of a binary ngspice raw file with one real plot."""
    with open(path, 'rb') as handle:
        data = handle.read()
    marker = data.find(b'Binary:\n')
    if marker < 0:
        raise NoiseError(f'{path} is not a binary raw file')
    text = data[:marker].decode(errors='replace')
    variables = int(re.search(r'No\. Variables:\s*(\d+)', text).group(1))
    points = int(re.search(r'No\. Points:\s*(\d+)', text).group(1))
    flags = re.search(r'^Flags:\s*(.*)$', text, re.M).group(1)
    names = [line.split('\t')[2] for line in text.split('Variables:\n', 1)[1].splitlines() if line.count('\t') >= 2]
    if len(names) != variables or 'complex' in flags:
        raise NoiseError(f'{path}: unexpected raw header')
    values = np.frombuffer(data[marker + 8:marker + 8 + 8 * variables * points], dtype='<f8')
    if values.size != variables * points or not np.all(np.isfinite(values)):
        raise NoiseError(f'{path}: raw data short or not finite')
    table = values.reshape(points, variables)
    vectors = {}
    for k, name in enumerate(names):
        name = name.lower()
        vectors[name] = table[:, k]
        # node voltages may be named with or without v()
        if not name.startswith(('v(', 'i(', 'onoise', 'inoise')) and name not in ('time', 'frequency'):
            vectors[f'v({name})'] = table[:, k]
    return vectors


# deck pieces

def setting_at(env, band, share):
    return dict(band=band, code=32, share=share, supply=env['vdd'])


def warm_start(env, band, anchor):
    """Snapshot lines of the anchor, less the nodes that follow vctrl (and the bank, for another band)."""
    drop = [osc.FOLLOWS_VCTRL, osc.VARACTORS]
    if anchor['setting']['band'] != band:
        drop.append(osc.BANK)
    return osc.snapshot_lines(open(anchor['path']).read(), drop)


def snapshot_nodes(anchor):
    """Every node that the anchor's snapshot holds, sources left out."""
    nodes = []
    for line in osc.snapshot_lines(open(anchor['path']).read(), ()):
        nodes.append(re.match(r'^\.ic v\(([^)]+)\)', line).group(1))
    return nodes


def with_step(lines, step, stop, start=0.0):
    text = [re.sub(r'^\.tran .*$', f'.tran {step:g} {stop:g} {start:g} {step:g}', line) for line in lines]
    if text == lines:
        raise NoiseError('deck has no .tran line')
    return text


# settled cycle

def settled_cycle(env, band, share, anchor, cpu):
    """Every node over the last cycles of a warm run at the lock vctrl, at a fine step."""
    nodes = snapshot_nodes(anchor)
    vectors = [f'v({n})' for n in nodes]
    saves = ['all']
    name = 'noise_cycle'
    start = CYCLE_STOP - CYCLE_WINDOW
    control = ['run', 'write noise_cycle.raw', 'rusage']
    lines = osc.transient_deck(env, name, setting_at(env, band, share), CYCLE_STOP, warm_start(env, band, anchor),
                               False, saves, control)
    lines = with_step(lines, CYCLE_STEP, CYCLE_STOP, start)
    raw = os.path.join(env['SIGNOFF_DIR'], 'noise_cycle.raw')
    if os.path.exists(raw):
        os.remove(raw)
    run_deck(env, name, lines, cpu)
    waves = read_raw(raw)
    missing = [v for v in vectors if v not in waves]
    if missing or waves['time'][-1] < 0.999 * CYCLE_STOP:
        raise NoiseError(f'{name}: run short or lacking {len(missing)} nodes')
    time = waves['time']
    differential = waves['v(outp)'] - waves['v(outn)']
    rising = osc.crossing_times(time, differential)
    period = float(np.mean(np.diff(rising)))
    return dict(time=time, rising=rising, period=period, nodes=nodes,
                volts={n: waves[f'v({n})'] for n in nodes})


def cycle_instants(cycle, count):
    """Instants spread evenly over the last whole cycle, and their phases from the rising crossing."""
    first, last = cycle['rising'][-2], cycle['rising'][-1]
    phase = np.arange(count) / count
    return first + phase * (last - first), 2 * np.pi * phase


def value_at(cycle, node, instant):
    return float(np.interp(instant, cycle['time'], cycle['volts'][node]))


def cycle_mean(cycle, node):
    first, last = cycle['rising'][-2], cycle['rising'][-1]
    inside = (cycle['time'] >= first) & (cycle['time'] <= last)
    return float(np.trapezoid(cycle['volts'][node][inside], cycle['time'][inside]) / (last - first))


# bias-point noise

def held_core(env, cycle):
    """Core copy with the cross-pair coupling capacitors replaced by sources of their mean voltage."""
    text = osc.subckt_text(env['netlist_text'], 'aivco_core')
    name = 'aivco_core_held'
    text = re.sub(r'^\.subckt\s+aivco_core\b', f'.subckt {name}', text, flags=re.M)
    count = 0

    def battery(match):
        nonlocal count
        count += 1
        plus, minus = match.group(2), match.group(3)
        volts = cycle_mean(cycle, outer(plus)) - cycle_mean(cycle, outer(minus))
        return f'V{match.group(1)[1:]} {plus} {minus} dc {volts:.6f}'

    text = COUPLING.sub(battery, text)
    if count != 2:
        raise NoiseError('cross-pair coupling capacitors not found in aivco_core')
    return name, text


def outer(node):
    """Bench name of a node of the core."""
    ports = {'outp': 'outp', 'outn': 'outn', 'vctrl': 'vctrl', 'gyr': 'gyr', 'gref': 'gref', 'ib_neg': 'ibneg',
             'vdda': 'vdda', 'vss': '0'}
    return ports.get(node.lower(), f'xcore.{node.lower()}')


def hold_name(node):
    return re.sub(r'[^a-z0-9]', '_', node.lower())


def pair_label(pair):
    return hold_name(pair[0])


def held_deck(env, name, cycle, instant, core, band, share, fixed=()):
    """DC deck at one instant of the settled cycle: the difference of each pair held by a floating
    source with no AC, every other node held through an inductor that opens at every noise frequency,
    and the nodes in fixed held by a source at every frequency.

    Thermal nodes are held there too, at the warm run's temperatures, because a DC solution would heat
    each HBT by its instantaneous power."""
    core_name, core_text = core
    lines = osc.header(env, name, core_text)
    for source, node, volts in osc.levels(env, band, 32, share, env['vdd']):
        lines.append(f'{source} {node} 0 {volts:.6f}')
    lines += osc.circuit(env, core_name)
    floating = set()
    for pair in PAIRS:
        plus, minus = pair
        volts = value_at(cycle, plus, instant) - value_at(cycle, minus, instant)
        lines.append(f'Vd_{pair_label(pair)} {plus} {minus} dc {volts:.6f} ac 0')
        floating.add(minus)
    skip = re.compile(r'^xcore\.cb[pn]$')
    for node in cycle['nodes']:
        if node in floating or skip.match(node):
            continue
        label = hold_name(node)
        if node in fixed:
            lines.append(f'Vf_{label} {node} 0 dc {value_at(cycle, node, instant):.6f}')
            continue
        lines += [f'Vl_{label} l_{label} 0 dc {value_at(cycle, node, instant):.6f}',
                  f'Ll_{label} l_{label} {node} {HOLD_HENRY:g}']
    if not set(fixed) <= set(cycle['nodes']):
        raise NoiseError(f'{name}: the cycle has no node {" or ".join(sorted(set(fixed) - set(cycle["nodes"])))}')
    lines += ['Vnin nin 0 dc 0 ac 1', 'Rnin nin 0 1k']
    # KLU breaks .noise, so the deck sets no solver option
    return lines + ['.options method=trap']


def common_mode_check(pairs):
    """Control lines that print the DC common mode of each pair."""
    lines = ['op']
    for pair in pairs:
        label = pair_label(pair)
        lines += [f'let cm_{label} = (v({pair[0]}) + v({pair[1]})) / 2', f'echo "common {label} = $&cm_{label}"']
    return lines


def checked_common_mode(name, output, cycle, instant):
    """Largest distance (V) of the deck's DC common modes from the cycle's at the instant."""
    found = dict(re.findall(r'^common (\S+) = (\S+)$', output, re.M))
    if len(found) != len(PAIRS):
        raise NoiseError(f'{name}: the common mode of {len(found)} of {len(PAIRS)} pairs was printed')
    worst = 0.0
    for pair in PAIRS:
        expected = 0.5 * (value_at(cycle, pair[0], instant) + value_at(cycle, pair[1], instant))
        worst = max(worst, abs(float(found[pair_label(pair)]) - expected))
    if worst > COMMON_MODE_TOLERANCE_V:
        raise NoiseError(f'{name}: DC common mode {worst * 1e3:.2f} mV from the cycle\'s')
    return worst


def pair_capacitance(env, cycle, core, instant, band, share, cpu):
    """Differential capacitance (F) of each pair at the instant, from the current of its floating
    source at a harmonic of the cycle, where the capacitance swamps the conductances."""
    name = 'noise_capacitance'
    frequency = CAPACITANCE_HARMONIC / cycle['period']
    control = ['.control', 'set num_threads=1']
    for pair in PAIRS:
        source = f'vd_{pair_label(pair)}'
        control += [f'alter @{source}[acmag] = 1', f'ac lin 1 {frequency:g} {frequency:g}',
                    f'let cap = imag(i({source})) / (2 * pi * {frequency:g})',
                    f'echo "capacitance {pair_label(pair)} = $&cap"', f'alter @{source}[acmag] = 0']
    control += ['rusage', '.endc', '.end']
    output = run_deck(env, name, held_deck(env, name, cycle, instant, core, band, share) + control, cpu)
    found = {label: abs(float(value)) for label, value in re.findall(r'^capacitance (\S+) = (\S+)$', output, re.M)}
    if len(found) != len(PAIRS):
        raise NoiseError(f'{name}: capacitance of {len(found)} of {len(PAIRS)} pairs')
    return found


def device_totals(vectors):
    """Per-device noise densities of one noise1 plot: the vectors that no other vector extends by an
    underscore and a suffix."""
    names = {n for n in vectors if n.startswith('onoise_') and n != 'onoise_spectrum'}
    totals = {}
    for name in names:
        cuts = [k for k, letter in enumerate(name) if letter == '_' and k > len('onoise_')]
        if not any(name[:k] in names for k in cuts):
            totals[name[len('onoise_'):]] = vectors[name]
    return totals


def group_of(device):
    """Group of a device vector name such as q.xcore.xqap.qnpn13g2."""
    path = device.split('.', 1)[1] if '.' in device else device
    for group, pattern in GROUPS:
        if re.match(pattern, path):
            return group
    return 'other'


def grouped(totals, count):
    groups = {g: np.zeros(count) for g, _ in GROUPS}
    groups['other'] = np.zeros(count)
    for device, density in totals.items():
        groups[group_of(device)] += density
    return groups


def noise_outputs(name, outputs):
    """Control lines of one .noise run for each (label, node) output, each written to its raw file."""
    low, high, per_decade = NOISE_FREQUENCIES
    control = []
    for k, (label, node) in enumerate(outputs):
        control += [f'noise v({node}) Vnin dec {per_decade} {low:g} {high:g} 1', f'setplot noise{2 * k + 1}',
                    f'write {name}_{label}.raw']
    return control


def read_outputs(env, name, outputs):
    """Frequencies and the per-device densities of each output, checked against its total."""
    frequency, result = None, {}
    for label, _ in outputs:
        path = os.path.join(env['SIGNOFF_DIR'], f'{name}_{label}.raw')
        vectors = read_raw(path)
        frequency = vectors['frequency']
        totals = device_totals(vectors)
        if len(totals) < 50:
            raise NoiseError(f'{name}: only {len(totals)} devices in the noise of {label}')
        if not np.allclose(sum(totals.values()), vectors['onoise_spectrum'], rtol=1e-6, atol=1e-40):
            raise NoiseError(f'{name}: device densities of {label} do not add up to the total')
        result[label] = totals
        os.remove(path)
    return frequency, result


def bias_point_noise(env, cycle, core, instant, weights, index, band, share, cpu):
    """Per-device densities at one instant: the differential short-circuit current of each pair
    (A^2/Hz), and the phase rate sum of Gamma_dm i_dm / q_max over the pairs (1/s^2/Hz), whose
    density keeps the correlation of a device that drives both pairs.

    weights maps each pair's label to Gamma_dm / q_max (1/C) at the instant."""
    name = f'noise_point{index}'
    lines = held_deck(env, name, cycle, instant, core, band, share, fixed=FM_HELD)
    outputs = []
    for pair in PAIRS:
        label = pair_label(pair)
        lines.append(f'Hs_{label} s_{label} 0 Vd_{label} 1')
        outputs.append((f'{label}_dm', f's_{label}'))
    controls = ' '.join(f'Vd_{pair_label(pair)}' for pair in PAIRS)
    gains = ' '.join(f'{weights[pair_label(pair)]:.6e}' for pair in PAIRS)
    lines.append(f'Hs_rate s_rate 0 poly({len(PAIRS)}) {controls} 0 {gains}')
    outputs.append(('rate', 's_rate'))
    control = ['.control', 'set num_threads=1', 'set sqrnoise'] + common_mode_check(PAIRS)
    control += noise_outputs(name, outputs) + ['rusage', '.endc', '.end']
    output = run_deck(env, name, lines + control, cpu)
    common_error = checked_common_mode(name, output, cycle, instant)
    frequency, densities = read_outputs(env, name, outputs)
    return frequency, densities, common_error


def bias_voltage_noise(env, cycle, core, instant, band, share, cpu):
    """Noise voltage densities (V^2/Hz) by group on gyr and on the bias nodes, pairs held."""
    name = 'noise_bias'
    outputs = [(hold_name(node), node) for node in ['gyr'] + [held[0] for held, _ in BIAS_NODES.values()]]
    control = ['.control', 'set num_threads=1', 'set sqrnoise'] + noise_outputs(name, outputs)
    control += ['rusage', '.endc', '.end']
    run_deck(env, name, held_deck(env, name, cycle, instant, core, band, share) + control, cpu)
    frequency, densities = read_outputs(env, name, outputs)
    return {label: grouped(totals, frequency.size) for label, totals in densities.items()}


# frequency-modulation gains

def gyrator_gain(env, band, share, anchor, cpu):
    """Frequency change per volt of gyr (Hz/V) between DAC codes 32 and 33, each solved afresh."""
    drop = [osc.FOLLOWS_VCTRL, osc.VARACTORS, osc.FOLLOWS_CODE]
    initial = osc.snapshot_lines(open(anchor['path']).read(), drop)
    vectors = ['v(outp)', 'v(outn)', 'v(gyr)']
    name = 'noise_gyr'
    control = []
    for k, code in enumerate((32, 33)):
        control += [f'alter Vcode{bit} dc = {env["vdd"] * ((code >> bit) & 1):.6f}' for bit in range(6)]
        control += ['run', f"wrdata {name}_{k}.dat {' '.join(vectors)}"]
    lines = osc.transient_deck(env, name, setting_at(env, band, share), osc.FIXED_STOP, initial, False, vectors,
                               control)
    waves = osc.run_transient(env, name, lines, osc.FIXED_STOP, vectors, 2, cpu=cpu)
    frequency, volts = [], []
    for wave in waves:
        late = wave['time'] > osc.START
        frequency.append(osc.mean_frequency(wave['time'], wave['v(outp)'] - wave['v(outn)'], osc.START))
        volts.append(float(np.mean(wave['v(gyr)'][late])))
    if abs(volts[1] - volts[0]) < 1e-4:
        raise NoiseError(f'{name}: gyr moved {volts[1] - volts[0]:.2e} V for one DAC step')
    return (frequency[1] - frequency[0]) / (volts[1] - volts[0]), volts[1] - volts[0]


def bias_gains(env, band, share, anchor, cpu):
    """Frequency change per volt (Hz/V) of each bias node that modulates the tank, both gates of each
    varactor group moved together by a DC current in a run of its own, the gates solved afresh from
    the operating point."""
    drop = [osc.FOLLOWS_VCTRL, osc.VARACTORS]
    initial = osc.snapshot_lines(open(anchor['path']).read(), drop)
    vectors = ['v(outp)', 'v(outn)'] + [f'v({nodes[0]})' for nodes, _ in BIAS_NODES.values()]
    name = 'noise_bias_gains'
    sources = [f'Ib_{hold_name(node)} 0 {node} dc 0' for nodes, _ in BIAS_NODES.values() for node in nodes]
    control = ['run', f"wrdata {name}_0.dat {' '.join(vectors)}"]
    previous = []
    for k, (nodes, current) in enumerate(BIAS_NODES.values()):
        control += [f'alter Ib_{hold_name(node)} dc = 0' for node in previous]
        control += [f'alter Ib_{hold_name(node)} dc = {current:g}' for node in nodes]
        control += ['run', f"wrdata {name}_{k + 1}.dat {' '.join(vectors)}"]
        previous = nodes
    lines = osc.transient_deck(env, name, setting_at(env, band, share), osc.FIXED_STOP, initial, False, vectors,
                               control)
    at = next(i for i, line in enumerate(lines) if line.startswith('.ic '))
    lines = lines[:at] + sources + lines[at:]
    waves = osc.run_transient(env, name, lines, osc.FIXED_STOP, vectors, len(BIAS_NODES) + 1, cpu=cpu)

    def figures(wave, node):
        late = wave['time'] > osc.START
        return (osc.mean_frequency(wave['time'], wave['v(outp)'] - wave['v(outn)'], osc.START),
                float(np.mean(wave[f'v({node})'][late])))

    gains, shifts = {}, {}
    for k, (label, (nodes, current)) in enumerate(BIAS_NODES.items()):
        base_hz, base_v = figures(waves[0], nodes[0])
        moved_hz, moved_v = figures(waves[k + 1], nodes[0])
        if abs(moved_v - base_v) < 1e-3:
            raise NoiseError(f'{name}: {nodes[0]} moved {moved_v - base_v:.2e} V for {current:g} A')
        gains[label] = (moved_hz - base_hz) / (moved_v - base_v)
        shifts[label] = moved_v - base_v
    return gains, shifts


# impulse sensitivity

def kick_source(pair, times, charge_c):
    """pwl current from one node of a pair into the other: a triangle of the given charge at each time,
    sampled at KICK_STEP so that the step stays at KICK_STEP over each kick."""
    peak = 2 * charge_c / KICK_WIDTH
    steps = int(round(KICK_WIDTH / KICK_STEP))
    points = [(0.0, 0.0)]
    for start in times:
        for k in range(steps + 1):
            share = k / steps
            points.append((start + k * KICK_STEP, peak * (1 - abs(2 * share - 1))))
    body = ' '.join(f'{t:.6e} {i:.6e}' for t, i in points)
    plus, minus = pair
    return f'Ikick_{pair_label(pair)} {minus} {plus} pwl({body})'


def kick_schedule(period_s, count):
    """Kick start times, alternating between the pairs, spaced a non-whole number of cycles apart so
    that the kicks fall at phases spread over the whole cycle."""
    spacing = KICK_CYCLES * period_s
    return FIRST_KICK + spacing * np.arange(count)


def impulse_run(env, band, share, anchor, period_s, charges, cpu, count=None, reltol=KICK_RELTOL):
    """One warm transient at the lock vctrl with differential charge kicks into each pair in turn."""
    count = count or KICKS_PER_PAIR * len(PAIRS)
    times = kick_schedule(period_s, count)
    stop = times[-1] + KICK_CYCLES * period_s
    vectors = ['v(outp)', 'v(outn)']
    name = 'noise_kicks'
    control = ['run', f"wrdata {name}_0.dat {' '.join(vectors)}", 'rusage']
    lines = osc.transient_deck(env, name, setting_at(env, band, share), stop, warm_start(env, band, anchor), False,
                               vectors, control)
    sources = [kick_source(pair, times[k::len(PAIRS)], charges[pair_label(pair)]) for k, pair in enumerate(PAIRS)]
    at = next(i for i, line in enumerate(lines) if line.startswith('.ic '))
    lines = lines[:at] + sources + lines[at:]
    # tighten the step control so that the crossings' numerical floor stays small against the shifts
    at = lines.index('.options method=trap')
    lines.insert(at + 1, f'.options reltol={reltol:g}')
    wave = osc.run_transient(env, name, lines, stop, vectors, 1, cpu=cpu)[0]
    return wave, times


def edge_fit(edges, low, high, period_s):
    """Straight line through the crossings between two times: (time of the first, period, intercept)."""
    inside = edges[(edges > low) & (edges < high)]
    if inside.size < 5:
        raise NoiseError(f'{inside.size} crossings between {low:.4g} and {high:.4g} s, too few to fit')
    index = np.round((inside - inside[0]) / period_s)
    slope, intercept = np.polyfit(index, inside, 1)
    return inside[0], slope, intercept


def crossing_near(fit, near):
    """Crossing time of a fitted line nearest a time."""
    first, slope, intercept = fit
    return intercept + slope * np.round((near - intercept) / slope)


def kick_shifts(wave, times, period_s):
    """Phase of each kick in the cycle (rad, from the rising crossing of outp - outn) and the time by
    which it advanced the crossings (s), from straight-line fits of the crossings between kicks.

    Rising and falling crossings are fitted apart, so that a duty offset adds nothing, and the two
    advances are averaged."""
    time = wave['time']
    differential = wave['v(outp)'] - wave['v(outn)']
    rising = osc.crossing_times(time, differential)
    advances = np.zeros(times.size)
    for edges in (rising, osc.crossing_times(time, -differential)):
        ends = np.concatenate([times, [time[-1]]])
        fits = [edge_fit(edges, times[0] - 12 * period_s, times[0], period_s)]
        for k in range(times.size):
            # crossings once the amplitude has recovered, up to the next kick
            fits.append(edge_fit(edges, ends[k] + KICK_WIDTH + RECOVERY_CYCLES * period_s, ends[k + 1], period_s))
        for k, kick in enumerate(times):
            later = crossing_near(fits[k + 1], kick + KICK_WIDTH)
            earlier = crossing_near(fits[k], later)
            advances[k] += 0.5 * (earlier - later)
    phases = []
    for k, kick in enumerate(times):
        rising_before = rising[rising <= kick]
        if rising_before.size == 0:
            raise NoiseError(f'kick {k} falls before the first rising crossing')
        phases.append(2 * np.pi * ((kick + 0.5 * KICK_WIDTH - rising_before[-1]) / period_s % 1.0))
    return np.array(phases), advances


def isf_samples(phases, advances, period_s, charge_c, q_max_c):
    """Gamma(phi) = 2 pi dt / T * q_max / dq, sorted by phase."""
    order = np.argsort(phases)
    gamma = 2 * np.pi * advances[order] / period_s * q_max_c / charge_c
    return phases[order], gamma


def gamma_figures(phases, gamma):
    """rms and mean of Gamma over the cycle, the samples taken as a periodic piecewise-linear curve."""
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    curve = np.interp(grid, phases, gamma, period=2 * np.pi)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


# the whole measurement

def pair_swing(cycle, pair):
    """Differential peak (V) of a pair over the last whole cycle."""
    first, last = cycle['rising'][-2], cycle['rising'][-1]
    inside = (cycle['time'] >= first) & (cycle['time'] <= last)
    return 0.5 * float(np.ptp(cycle['volts'][pair[0]][inside] - cycle['volts'][pair[1]][inside]))


def measure(env, band, share, on_cycle=None):
    """Differential impulse sensitivity and bias-point noise of the oscillator at the lock band and
    vctrl, with the frequency gains of gyr and of the bias nodes (an estimate)."""
    cpu = []
    anchor = osc.nearest_anchor(env, band)
    say(f'band {band}, vctrl {share * env["vdd"]:.4f} V, from {os.path.basename(anchor["path"])}')

    cycle = settled_cycle(env, band, share, anchor, cpu)
    period = cycle['period']
    labels = [pair_label(pair) for pair in PAIRS]
    swing = {pair_label(pair): pair_swing(cycle, pair) for pair in PAIRS}
    say(f'settled cycle {1 / period / 1e9:.4f} GHz, differential swing ' +
        ', '.join(f'{label} {swing[label] * 1e3:.0f} mV' for label in labels))
    common_v = 0.5 * (cycle_mean(cycle, 'outp') + cycle_mean(cycle, 'outn'))
    say(f'tank common mode {common_v:.4f} V over the cycle')
    if on_cycle is not None:
        on_cycle(common_v, swing[pair_label(PAIRS[0])])

    # charge scale of each pair
    core = held_core(env, cycle)
    instants, bias_phases = cycle_instants(cycle, BIAS_POINTS)
    capacitance = pair_capacitance(env, cycle, core, instants[0], band, share, cpu)
    q_max = {label: capacitance[label] * swing[label] for label in labels}
    charges = {label: KICK_SHARE * q_max[label] for label in labels}
    say('q_max ' + ', '.join(f'{label} {q_max[label] * 1e15:.2f} fC ({capacitance[label] * 1e15:.1f} fF)'
                             for label in labels))

    # The frequency-modulation runs need no impulse sensitivity, so they run beside the kicks
    side = ThreadPoolExecutor(max_workers=cores.workers(POINT_RUNS))
    try:
        modulation = side.submit(frequency_modulation, env, cycle, core, instants[0], band, share, anchor, cpu)

        # impulse sensitivity
        wave, times = impulse_run(env, band, share, anchor, period, charges, cpu)
        result, weights = impulse_figures(wave, times, period, charges, q_max, capacitance, swing, bias_phases)

        # bias-point noise over one cycle, POINT_RUNS decks at a time
        def point(k):
            point_weights = {label: float(weights[label][k]) for label in labels}
            found = bias_point_noise(env, cycle, core, instants[k], point_weights, k, band, share, cpu)
            say(f'bias point {k + 1} of {BIAS_POINTS} done')
            return found

        found = list(side.map(point, range(len(instants))))
        voltages, k_gyr, step_v, gains, shifts = modulation.result()
    finally:
        side.shutdown(cancel_futures=True)
    points = [densities for _, densities, _ in found]
    frequency = found[-1][0]
    common_error = max(error for _, _, error in found)
    say(f'DC common mode within {common_error * 1e3:.3f} mV of the cycle\'s at every bias point')
    result['frequency_hz'] = frequency
    result['common_mode_error_v'] = common_error

    # densities as arrays [bias point, frequency]: the pairs by group, the phase rate by device
    groups = [g for g, _ in GROUPS] + ['other']
    for label in labels:
        by_point = [grouped(point[f'{label}_dm'], frequency.size) for point in points]
        for group in groups:
            result[f'psd_a2_per_hz_{label}_dm_{group}'] = np.array([g[group] for g in by_point])
    devices = sorted(points[0]['rate'])
    if any(sorted(point['rate']) != devices for point in points):
        raise NoiseError('the bias points list different devices')
    result['psd_rate_by_device'] = {d: np.array([point['rate'][d] for point in points]) for d in devices}
    result['device_group'] = {d: group_of(d) for d in devices}
    for label in labels:
        result[f'psd_a2_per_hz_by_device_{label}'] = {
            d: np.array([point[f'{label}_dm'][d] for point in points]) for d in devices}

    # frequency modulation through gyr and the varactor gates
    for node, by_group in voltages.items():
        for group in groups:
            result[f'psd_v2_per_hz_{node}_{group}'] = by_group[group]
    say(f'gyr gain {k_gyr / 1e6:.1f} MHz/V over one DAC step of {step_v * 1e3:.2f} mV')
    for label in BIAS_NODES:
        result[f'k_hz_per_v_{label}'] = gains[label]
        say(f'{label} gain {gains[label] / 1e6:.1f} MHz/V over {shifts[label] * 1e3:.1f} mV')
    result['fm_nodes'] = tuple(BIAS_NODES)
    result.update(k_gyr_hz_per_v=k_gyr, gyr_step_v=step_v, groups=groups, cpu_s=float(sum(cpu)),
                  tank_common_v=common_v)

    # Keep the measurement beside its decks so that the model can be rerun from it
    with open(os.path.join(env['SIGNOFF_DIR'], 'oscnoise.pickle'), 'wb') as handle:
        pickle.dump(result, handle)
    say(f'{result["cpu_s"]:.1f} CPU-s in ngspice')
    return result


def frequency_modulation(env, cycle, core, instant, band, share, anchor, cpu):
    """Noise on gyr and the bias nodes, and the frequency gain of gyr and of each bias node."""
    voltages = bias_voltage_noise(env, cycle, core, instant, band, share, cpu)
    say('noise on gyr and the bias nodes done')
    k_gyr, step_v = gyrator_gain(env, band, share, anchor, cpu)
    gains, shifts = bias_gains(env, band, share, anchor, cpu)
    return voltages, k_gyr, step_v, gains, shifts


def impulse_figures(wave, times, period, charges, q_max, capacitance, swing, bias_phases):
    """Impulse sensitivity of each pair from the kicks, and Gamma_dm / q_max (1/C) at the bias points."""
    phases, advances = kick_shifts(wave, times, period)
    result = dict(frequency_hz=None, period_s=period, bias_phase_rad=bias_phases, not_included=NOT_INCLUDED)
    weights = {}
    for k, pair in enumerate(PAIRS):
        label = pair_label(pair)
        phase, gamma = isf_samples(phases[k::len(PAIRS)], advances[k::len(PAIRS)], period, charges[label],
                                   q_max[label])
        rms, mean = gamma_figures(phase, gamma)
        weights[label] = np.interp(bias_phases, phase, gamma, period=2 * np.pi) / q_max[label]
        result.update({f'isf_phase_rad_{label}': phase, f'isf_{label}': gamma, f'gamma_rms_{label}': rms,
                       f'gamma_dc_{label}': mean, f'q_max_c_{label}': q_max[label],
                       f'capacitance_f_{label}': capacitance[label], f'swing_v_{label}': swing[label],
                       f'kick_c_{label}': charges[label]})
        say(f'{label}: differential Gamma rms {rms:.3f}, dc {mean:+.3f} over {gamma.size} kicks')
    return result, weights
