# Oscillator core device list

import schematic
from schematic import compact

P = dict(
    rlx=680, rly=2500, py_w=48, re1=900, re2=900, tail_nx=8, tail_re=375, cross_nx=5, cross_re=400, rec=60,
    mos_w=1.5, mos_l=0.45,
    bank_x=[5.9, 10.2, 18.7, 36], bank_y=[5.9, 10.2, 18.7, 36], bank_sw=[2, 4, 8, 16],
    var_w=[5, 5, 5], var_l=1.0, var_cc=45, var_taps=[0.78, 0.86, 0.94],
    wire=5, cy=2, ck=80, cross_tap=0.62, rk=20000,
)

def rw(ohm, w):
    """rppd length for a value at width w (um)"""
    return round(ohm / 262.0 * w, 2)

def res(name, a, b, ohm, w, reason, body='vss'):
    return ('res', name, [a, b], dict(w=f'{w}e-6', l=f'{rw(ohm, w)}e-6', body=body), reason)

def cap(name, a, b, fF, reason):
    side = round((fF / 1.5) ** 0.5, 2)
    return ('cap', name, [a, b], dict(w=f'{side}e-6', l=f'{side}e-6'), reason)

PORTS = [(name, "iopin") for name in
         ("vdda", "vss", "outp", "outn", "vctrl", "band0", "band1", "band2", "band3", "gyr", "ib_neg")]


def entries(p):
    d = []
    # tail reference chain
    d.append(('nhv', 'MN0', ['ib_neg', 'ib_neg', 'vss', 'vss'], dict(w='4e-6', l='1e-6'), 'input diode, 20 uA at 0.3 V overdrive'))
    d.append(('nhv', 'MN1', ['pref', 'ib_neg', 'vss', 'vss'], dict(w='4e-6', l='1e-6'), 'copies ib_neg 1:1'))
    d.append(('phv', 'MP0', ['pref', 'pref', 'vdda', 'vdda'], dict(w='4e-6', l='0.5e-6'), 'pmos diode for the 1:5 copy'))
    d.append(('phv', 'MP1', ['qref', 'pref', 'vdda', 'vdda'], dict(w='20e-6', l='0.5e-6', ng=5), 'sources 100 uA into the npn reference'))
    d.append(('npn', 'QR', ['qrc', 'vbt', 'eref', 'vss'], dict(nx=1), 'reference at 100 uA per emitter'))
    d.append(res('RQ', 'qref', 'qrc', 5000, 0.5, 'drops 0.5 V so QR stays below 1.6 V Vce when cold'))
    d.append(res('RR', 'eref', 'vss', p['tail_re'] * p['tail_nx'], 1, '0.3 V degeneration, like the tails'))
    d.append(('npn', 'QH', ['vdda', 'qref', 'vbt', 'vss'], dict(nx=1), 'beta helper for the tail bases'))
    d.append(res('RH', 'vbt', 'vss', 20000, 0.5, 'helper pull-down, 55 uA'))
    # gyrator Gm1: tank to internal node, crossed
    for s, b, c in (('P', 'outp', 'yn'), ('N', 'outn', 'yp')):
        d.append(('npn', f'QA{s}', [c, b, f'ea{s.lower()}', 'vss'], dict(nx=1), 'Gm1 device, 0.8 mA'))
        d.append(('npn', f'QTA{s}', [f'ea{s.lower()}', 'vbt', f'ta{s.lower()}', 'vss'], dict(nx=p['tail_nx']), 'Gm1 tail, 8x reference density'))
        d.append(res(f'RTA{s}', f'ta{s.lower()}', 'vss', p['tail_re'], 4, 'tail degeneration 0.3 V'))
    d.append(res('REA', 'eap', 'ean', p['re1'], 2, 'degeneration keeps Gm1 within 5% at 0.5 V peak'))
    d.append(('nhv', 'MGA', ['eap', 'gyr', 'ean', 'vss'], dict(w=f"{p['mos_w']}e-6", l=f"{p['mos_l']}e-6"), 'gyr trims the degeneration'))
    # gyrator Gm2: internal node back to tank
    for s, b, c in (('P', 'yp', 'outp'), ('N', 'yn', 'outn')):
        d.append(('npn', f'QB{s}', [c, b, f'eb{s.lower()}', 'vss'], dict(nx=1), 'Gm2 device, 0.8 mA'))
        d.append(('npn', f'QTB{s}', [f'eb{s.lower()}', 'vbt', f'tb{s.lower()}', 'vss'], dict(nx=p['tail_nx']), 'Gm2 tail'))
        d.append(res(f'RTB{s}', f'tb{s.lower()}', 'vss', p['tail_re'], 4, 'tail degeneration 0.3 V'))
    d.append(res('REB', 'ebp', 'ebn', p['re2'], 2, 'degeneration keeps Gm2 within 5%'))
    d.append(('nhv', 'MGB', ['ebp', 'gyr', 'ebn', 'vss'], dict(w=f"{p['mos_w']}e-6", l=f"{p['mos_l']}e-6"), 'gyr trims the degeneration'))
    # cross-coupled pair
    d.append(('npn', 'QCP', ['outp', 'cbp', 'ecp', 'vss'], dict(nx=1), 'loss cancelling pair'))
    d.append(('npn', 'QCN', ['outn', 'cbn', 'ecn', 'vss'], dict(nx=1), 'loss cancelling pair'))
    d.append(res('REC', 'ecp', 'ecn', p['rec'], 2, 'limits the negative conductance below the dc inductor conductance'))
    d.append(cap('CKP', 'outn', 'cbp', p['ck'], 'ac coupling, no dc latch'))
    d.append(cap('CKN', 'outp', 'cbn', p['ck'], 'ac coupling, no dc latch'))
    d.append(res('RKP', 'vbc', 'cbp', p['rk'], 0.5, 'base bias feed'))
    d.append(res('RKN', 'vbc', 'cbn', p['rk'], 0.5, 'base bias feed'))
    for s in 'PN':
        d.append(('npn', f'QTC{s}', [f'ec{s.lower()}', 'vbt', f'tc{s.lower()}', 'vss'], dict(nx=p['cross_nx']), 'current limit sets the swing'))
        d.append(res(f'RTC{s}', f'tc{s.lower()}', 'vss', p['cross_re'], 4, 'tail degeneration 0.3 V'))
    # loads
    for s in 'pn':
        d.append(res(f'RLX{s.upper()}', 'vdda', f'out{s}', p['rlx'], 4, 'sets tank common mode near 1.65 V'))
        d.append(res(f'RLY{s.upper()}', 'vdda', f'y{s}', p['rly'], 2, 'sets internal common mode, high for gyrator Q'))
        d.append(('phv', f'MPY{s.upper()}', [f'y{s}', 'pref', 'vdda', 'vdda'], dict(w=f"{p['py_w']}e-6", l='0.5e-6', ng=p['py_w'] // 8), 'carries 60% of the Gm1 current'))
        d.append(cap(f'CW{s.upper()}', f'out{s}', 'vss', p['wire'], 'wire load estimate'))
        d.append(cap(f'CY{s.upper()}', f'y{s}', 'vss', p['cy'], 'gyrator capacitor Cg'))
    # band banks on tank and internal node
    for node, sizes in (('out', p['bank_x']), ('y', p['bank_y'])):
        for k, fF in enumerate(sizes):
            tag = f'{node.upper()}{k}'
            a, b = f'b{node}{k}p', f'b{node}{k}n'
            why = f'band bit {k}' if k == len(sizes) - 1 else f'band bit {k}, above binary for the fixed switch-node parasitic'
            d.append(cap(f'CB{tag}P', f'{node}p', a, fF, why))
            d.append(cap(f'CB{tag}N', f'{node}n', b, fF, why))
            d.append(('nhv', f'MB{tag}', [a, f'band{k}', b, 'vss'], dict(w=f"{p['bank_sw'][k]}e-6", l='0.45e-6'), 'Ron well below the cap reactance'))
            d.append(res(f'RB{tag}P', a, 'vss', 50000, 0.5, 'dc path when off'))
            d.append(res(f'RB{tag}N', b, 'vss', 50000, 0.5, 'dc path when off'))
    # varactor bias ladder
    taps = p['var_taps']
    total = 150000
    points = [1.0] + taps[::-1] + [p['cross_tap'], 0.0]
    names = ['vdda'] + [f'vb{i}' for i in range(len(taps))][::-1] + ['vbc', 'vss']
    for i in range(len(points) - 1):
        d.append(res(f'RV{i}', names[i], names[i + 1], total * (points[i] - points[i + 1]), 0.5, 'ratiometric varactor bias'))
    # varactors: gate ac-coupled to the tank, source and drain on vctrl
    for g, w in enumerate(p['var_w']):
        for s in 'pn':
            gate = f'vg{g}{s}'
            d.append(cap(f'CV{g}{s.upper()}', f'out{s}', gate, p['var_cc'], 'coupling, about 4x the varactor'))
            d.append(res(f'RV{g}{s.upper()}', f'vb{g}', gate, 30000, 0.5, 'bias feed, far above the tank impedance'))
            d.append(('nhv', f'MV{g}{s.upper()}', ['vctrl', gate, 'vctrl', 'vss'], dict(w=f'{w}e-6', l=f"{p['var_l']}e-6", rf=1), f'varactor group {g}'))
    return d


def devices():
    return [compact(*entry) for entry in entries(P)]


if __name__ == "__main__":
    schematic.main(__file__, PORTS, devices())
