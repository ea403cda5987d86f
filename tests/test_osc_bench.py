"""Oscillator bench measurement helpers"""
import importlib.util
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    'osc_bench', pathlib.Path(__file__).resolve().parents[1] / 'benches' / 'osc.py')
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)


def test_sine_frequency():
    t = np.linspace(0, 10e-9, 5001)
    v = 0.4 * np.sin(2 * np.pi * 3.2e9 * t + 0.3)
    _, frequency = osc.frequency_from_crossings(osc.crossing_times(t, v))
    assert np.allclose(frequency, 3.2e9, rtol=1e-4)


def test_rising_crossings_only():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t - np.pi / 2)
    crossings = osc.crossing_times(t, v)
    assert np.allclose(crossings, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=1e-12)


def test_ramp_crossing_value():
    control = np.linspace(0.3, 0.7, 41)
    frequency = 3.0e9 + 1e9 * (control - 0.3)
    assert osc.crossing_value(control, frequency, 3.2e9) == pytest.approx(0.5)


@pytest.mark.parametrize('order', [1, -1])
def test_least_overlap_either_order(order):
    bands = [(3.00e9, 3.10e9, 3.20e9), (3.05e9, 3.15e9, 3.25e9), (3.20e9, 3.30e9, 3.40e9)][::order]
    # steps 50 and 150 MHz, overlaps 150 and 50 MHz
    assert osc.least_overlap_pct(bands) == pytest.approx(100.0 * 0.05 / 0.15)


@pytest.mark.parametrize('values', [[3.1e9, 3.25e9], [3.25e9, 3.1e9]])
def test_largest_change_either_order(values):
    assert osc.largest_change_pct(3.2e9, values) == pytest.approx(100 * 0.1 / 3.2)


def test_flat_waveform_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(osc.BenchError):
        osc.crossing_times(t, np.zeros_like(t))


def test_garbled_waveform_fails():
    t = np.linspace(0, 1e-9, 100)
    v = np.sin(2 * np.pi * 5e9 * t)
    v[40] = np.nan
    with pytest.raises(osc.BenchError):
        osc.crossing_times(t, v)
    with pytest.raises(osc.BenchError):
        osc.crossing_times(t[:50], v)


def test_unreached_target_fails():
    with pytest.raises(osc.BenchError):
        osc.crossing_value([0.3, 0.5, 0.7], [2.9e9, 3.0e9, 3.1e9], 3.2e9)


def test_missing_environment_fails(monkeypatch):
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(osc.BenchError):
        osc.read_environment()


def test_mean_frequency_uneven_duty():
    t = np.linspace(0, 5e-9, 20001)
    v = np.sin(2 * np.pi * 2.0e9 * t) + 0.3
    assert osc.mean_frequency(t, v, 1e-9) == pytest.approx(2.0e9, rel=1e-4)


def test_target_crossing_stays_inside_bracket(monkeypatch):
    # steep up to the target, nearly flat above it, as at the slow corner
    def curve(x):
        return 3.0e9 + 1.0e9 * min(x - 0.35, 0.2) + 0.05e9 * max(x - 0.55, 0.0)

    def runs(env, name, band, code, fractions, *rest, **options):
        return [dict(frequency=curve(x), swing=0.4) for x in fractions]

    monkeypatch.setattr(osc, 'fixed_runs', runs)
    known = {x: dict(frequency=curve(x), swing=0.4) for x in (0.35, 0.5, 0.65)}
    share, slope, _ = osc.target_crossing({}, 3, known)
    assert share == pytest.approx(0.55, abs=0.02)
    assert slope > 0


@pytest.mark.parametrize('sign', [1, -1])
def test_supply_pushing_either_sign(sign):
    low, high = (2.375, 3.2e9), (2.625, 3.2e9 + sign * 25e6)
    assert osc.pushing_mhz_per_v(low, high) == pytest.approx(100.0)


def test_supply_pushing_swapped_runs_fail():
    with pytest.raises(osc.BenchError):
        osc.pushing_mhz_per_v((2.625, 3.225e9), (2.375, 3.2e9))


@pytest.mark.parametrize('runs', [((2.375, 3.2e9),), ((2.375, float('nan')), (2.625, 3.2e9)), ((2.375, 'x'), (2.625, 3.2e9))])
def test_supply_pushing_missing_run_fails(runs):
    with pytest.raises(osc.BenchError):
        osc.pushing_mhz_per_v(*runs) if len(runs) == 2 else osc.pushing_mhz_per_v(runs[0], None)


def test_unknown_port_fails():
    netlist = '.subckt gyro_dac vdda vss code0 bias_x gyr\n.ends\n'
    with pytest.raises(osc.BenchError):
        osc.instance(netlist, 'gyro_dac', 'Xdac')


@pytest.mark.parametrize('supply', [2.375, 2.5, 2.625, 2.49375])
def test_sweep_step_ends_on_the_supply(supply):
    step = osc.sweep_step(supply)
    steps = round(supply / step)
    assert steps * step <= supply
    assert supply - steps * step < 1e-6
    assert step == pytest.approx(0.01, rel=0.05)


def test_sweep_step_bad_supply_fails():
    with pytest.raises(osc.BenchError):
        osc.sweep_step(0.0)


SNAPSHOT = '\n'.join(['* Intermediate Transient Solution', '.ic v(vdda) = 2.5', '.ic v(vctrl) = 1.25',
                      '.ic v(band3) = 2.5', '.ic v(gyr) = 1.8', '.ic v(xdac.gyr_raw) = 1.8',
                      '.ic v(xcore.vcs) = 0.3'] + [f'.ic v(xcore.n{k}) = {0.1 * k:.3f}' for k in range(12)])


def test_snapshot_keeps_circuit_nodes_and_drops_sources():
    kept = osc.snapshot_lines(SNAPSHOT, [])
    assert '.ic v(xcore.n3)=0.300' in kept
    assert not any('v(vdda)' in line or 'v(vctrl)' in line or 'v(band3)' in line for line in kept)
    assert '.ic v(gyr)=1.8' in kept


def test_snapshot_drops_the_nodes_a_setting_moves():
    kept = osc.snapshot_lines(SNAPSHOT, [osc.FOLLOWS_VCTRL, osc.FOLLOWS_CODE])
    assert not any('vcs' in line or 'gyr' in line for line in kept)
    assert len(kept) == 12


def test_garbled_snapshot_fails():
    with pytest.raises(osc.BenchError):
        osc.snapshot_lines(SNAPSHOT.replace('= 0.300', '= nan'), [])
    with pytest.raises(osc.BenchError):
        osc.snapshot_lines(SNAPSHOT.replace('= 0.300', '= x1'), [])
    with pytest.raises(osc.BenchError):
        osc.snapshot_lines('.ic v(xcore.a) = 1\n', [])


# Supply ramp from a neighbouring anchor's snapshot

def test_supply_ramp_scales_supply_levels_only():
    lines = ['Vdda vdda 0 2.756250', 'Vctrl vctrl 0 1.312500', 'Vcode5 code5 0 2.756250',
             'Vfast fast 0 0.000000']
    ramped = osc.ramp_supply(lines, 2.625, 2.75625)
    assert ramped[0] == f'Vdda vdda 0 pwl(0 2.625000 {osc.SUPPLY_RAMP:g} 2.756250)'
    assert ramped[1] == lines[1] and ramped[3] == lines[3]
    assert ramped[2].startswith('Vcode5 code5 0 pwl(0 2.625000 ')


def test_supply_ramp_leaves_equal_supply_alone():
    lines = ['Vdda vdda 0 2.625000']
    assert osc.ramp_supply(lines, 2.625, 2.625) == lines


def test_top_margin_known_answer():
    # 3.6407 GHz less 5% is 3.4587 GHz, 8.08% over 3.2 GHz
    assert osc.top_margin_pct(3.6407e9) == pytest.approx(100.0 * (3.6407 * 0.95 / 3.2 - 1.0))
    assert osc.top_margin_pct(3.2e9 / 0.95) == pytest.approx(0.0, abs=1e-9)
    assert osc.top_margin_pct(3.3e9) < 0


@pytest.mark.parametrize('value', [None, 'x', float('nan'), 0.0, -3.4e9])
def test_top_margin_garbled_fails(value):
    with pytest.raises(osc.BenchError):
        osc.top_margin_pct(value)


@pytest.mark.parametrize('order', [1, -1])
def test_bottom_margin_either_order(order):
    # lowest band mid 3.150 GHz, next 3.222 GHz: half step 36 MHz, bottom 3.1287 GHz
    bands = [(3.1287e9, 3.150e9, 3.1713e9), (3.190e9, 3.222e9, 3.254e9), (3.260e9, 3.300e9, 3.340e9)][::order]
    assert osc.bottom_margin_mhz(bands) == pytest.approx(3200.0 - 36.0 - 3128.7)


def test_bottom_margin_sign():
    # a bottom band over the target less its half step is a negative margin
    bands = [(3.19e9, 3.21e9, 3.23e9), (3.25e9, 3.27e9, 3.29e9)]
    assert osc.bottom_margin_mhz(bands) == pytest.approx(3200.0 - 30.0 - 3190.0)


@pytest.mark.parametrize('bands', [
    [],
    [(3.1e9, 3.15e9, 3.2e9)],
    [(3.1e9, 3.15e9), (3.2e9, 3.25e9)],
    [(3.1e9, float('nan'), 3.2e9), (3.2e9, 3.25e9, 3.3e9)],
    [(3.1e9, 3.15e9, 3.2e9), (3.1e9, 3.15e9, 3.2e9)],
    None,
])
def test_bottom_margin_garbled_fails(bands):
    with pytest.raises(osc.BenchError):
        osc.bottom_margin_mhz(bands)
