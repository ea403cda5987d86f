import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / 'benches'))


def load(name):
    spec = importlib.util.spec_from_file_location(f'{name}_under_test', ROOT / 'benches' / f'{name}.py')
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


osc = load('osc')
bias_off = load('bias_off')

NPN = ('xcore.XQ1', 'npn', ('c1', 'b1', '0', '0'))
LOADP = ('xcore.XML1', 'lv', ('d2', 'g2', 'rail', 'rail'))
CLAMP = ('xcore.XMC1', 'hv', ('rail', 'clamp', '0', '0'))


# oscillator bench: stress from node voltages

def test_device_stress_known_answer():
    volts = {'0': 0.0, 'c1': 1.6, 'b1': 0.9, 'd2': 1.0, 'g2': 0.34, 'rail': 1.0, 'clamp': 0.0}
    pct, device = osc.device_stress(volts, [NPN])
    assert pct == pytest.approx(100.0)
    assert device == 'xcore.XQ1'
    pct, device = osc.device_stress(volts, [LOADP])
    assert pct == pytest.approx(100.0 * 0.66 / 1.32)


def test_device_stress_counts_either_sign():
    volts = {'0': 0.0, 'c1': -0.8, 'b1': 0.0}
    assert osc.device_stress(volts, [NPN])[0] == pytest.approx(50.0)


def test_device_stress_picks_the_worst_in_either_order():
    volts = {'0': 0.0, 'c1': 0.8, 'b1': 0.0, 'd2': 0.0, 'g2': 0.0, 'rail': 1.32, 'clamp': 2.0}
    for devices in ([NPN, LOADP, CLAMP], [CLAMP, LOADP, NPN]):
        pct, device = osc.device_stress(volts, devices)
        assert device == 'xcore.XML1'
        assert pct == pytest.approx(100.0)


def test_device_stress_takes_the_peak_of_a_waveform():
    t = np.linspace(0.0, 1e-9, 201)
    volts = {'0': np.zeros_like(t), 'c1': 0.8 + 0.4 * np.sin(2 * np.pi * 3.2e9 * t), 'b1': np.zeros_like(t)}
    assert osc.device_stress(volts, [NPN])[0] == pytest.approx(100.0 * 1.2 / 1.6, rel=1e-3)


def test_device_stress_refuses_missing_or_garbled_voltages():
    with pytest.raises(osc.BenchError):
        osc.device_stress({'0': 0.0, 'c1': 1.0}, [LOADP])
    with pytest.raises(osc.BenchError):
        osc.device_stress({'0': 0.0, 'c1': float('nan')}, [NPN])
    with pytest.raises(osc.BenchError):
        osc.device_stress({'0': 0.0, 'c1': np.array([])}, [NPN])
    with pytest.raises(osc.BenchError):
        osc.device_stress({'0': 0.0, 'c1': 1.0}, [])


# top level: worst device of each block

TOP = """* top
.subckt dulgyro vdda vss a
xcore vdda vss a aivco_core
xlvl_bias_en vdda vss a lvl_up
xw_a a vss cparasitic C=5f
.ends dulgyro
"""

DEVICES = [
    ('xdut.xcore.xq1', 'npn13G2', {'c': 'xdut.xcore.c1', 'b': 'xdut.xcore.b1', 'e': '0', 'bn': '0'}),
    ('xdut.xcore.xml1', 'sg13_lv_pmos', {'d': 'xdut.xcore.d2', 'g': 'xdut.xcore.g2', 's': 'xdut.xcore.rail',
                                         'b': 'xdut.xcore.rail'}),
    ('xdut.xlvl_bias_en.xm1', 'sg13_hv_nmos', {'d': 'xdut.xlvl_bias_en.o', 'g': 'a', 's': '0', 'b': '0'}),
]


def maxima_for(pairs, values):
    return [values.get((a, b), values.get((b, a), 0.0)) for a, b, _ in pairs]


def test_top_cells_reads_the_instances():
    cells = bias_off.top_cells(TOP)
    assert cells == {'xcore': 'aivco_core', 'xlvl_bias_en': 'lvl_up', 'xw_a': 'cparasitic'}
    with pytest.raises(bias_off.BenchError):
        bias_off.top_cells('* nothing here\n')


def test_block_worst_known_answer():
    from model import stress
    pairs = stress.pairs(DEVICES)
    values = {('xdut.xcore.c1', '0'): 0.8, ('xdut.xcore.d2', 'xdut.xcore.g2'): 1.98,
              ('0', 'xdut.xlvl_bias_en.o'): 3.63}
    worst = bias_off.block_worst(pairs, maxima_for(pairs, values), DEVICES, bias_off.top_cells(TOP))
    assert worst['aivco_core'][0] == pytest.approx(150.0)
    assert worst['aivco_core'][1] == 'xdut.xcore.xml1'
    assert worst['aivco_core'][2] == ('d', 'g')
    assert worst['lvl_up'][0] == pytest.approx(100.0)


def test_block_worst_in_either_order():
    from model import stress
    values = {('xdut.xcore.c1', '0'): 1.6, ('xdut.xcore.d2', 'xdut.xcore.g2'): 0.66}
    for devices in (DEVICES, DEVICES[::-1]):
        pairs = stress.pairs(devices)
        worst = bias_off.block_worst(pairs, maxima_for(pairs, values), devices, bias_off.top_cells(TOP))
        assert worst['aivco_core'][1] == 'xdut.xcore.xq1'
        assert worst['aivco_core'][0] == pytest.approx(100.0)


def test_block_worst_refuses_missing_or_garbled_maxima():
    from model import stress
    pairs = stress.pairs(DEVICES)
    cells = bias_off.top_cells(TOP)
    with pytest.raises(bias_off.BenchError):
        bias_off.block_worst(pairs, [1.0] * (len(pairs) - 1), DEVICES, cells)
    with pytest.raises(bias_off.BenchError):
        bias_off.block_worst(pairs, [float('nan')] * len(pairs), DEVICES, cells)
    with pytest.raises(bias_off.BenchError):
        bias_off.block_worst(pairs[1:], [1.0] * (len(pairs) - 1), DEVICES, cells)
    stray = DEVICES + [('xdut.xother.xm9', 'sg13_hv_nmos', {'d': 'a', 'g': 'a', 's': '0', 'b': '0'})]
    with pytest.raises(bias_off.BenchError):
        bias_off.block_worst(stress.pairs(stray), [1.0] * len(stress.pairs(stray)), stray, cells)


def test_bench_refuses_a_missing_environment():
    with pytest.raises(bias_off.BenchError):
        bias_off.Bench({})
