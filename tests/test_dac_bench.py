"""DAC bench measurement helpers"""
import importlib.util
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / 'benches'
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location('dac_bench', BENCHES / 'dac.py')
dac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac)


def ramp(step=8e-3, start=1.6):
    return start + step * np.arange(64)


def test_even_steps_have_no_error():
    error, smallest, largest = dac.step_errors(ramp())
    assert error == pytest.approx(0.0, abs=1e-9)
    assert smallest == pytest.approx(1.0)
    assert largest == pytest.approx(1.0)


def test_one_double_step():
    # 62 steps of one unit and one of two: the mean step is 64/63 units
    levels = np.concatenate(([0.0], np.cumsum([1.0] * 31 + [2.0] + [1.0] * 31)))
    error, smallest, largest = dac.step_errors(levels)
    mean = 64.0 / 63.0
    assert largest == pytest.approx(2.0 / mean)
    assert smallest == pytest.approx(1.0 / mean)
    assert error == pytest.approx(2.0 / mean - 1.0)


def test_scale_does_not_change_lsb_figures():
    levels = ramp()
    levels[40:] += 3e-3
    assert dac.step_errors(2.0 * levels) == pytest.approx(dac.step_errors(levels))


def test_falling_step_is_negative():
    levels = ramp()
    levels[32:] -= 10e-3
    error, smallest, _ = dac.step_errors(levels)
    assert smallest < 0
    assert error > 1.0


def test_reversed_order_fails():
    with pytest.raises(dac.BenchError):
        dac.step_errors(ramp()[::-1])


@pytest.mark.parametrize('count', [63, 65])
def test_wrong_count_fails(count):
    with pytest.raises(dac.BenchError):
        dac.step_errors(np.linspace(1.6, 2.1, count))


def test_garbled_levels_fail():
    levels = ramp()
    levels[10] = np.nan
    with pytest.raises(dac.BenchError):
        dac.step_errors(levels)
    with pytest.raises(dac.BenchError):
        dac.step_errors(['a'] * 64)


def write_sweep(path, columns, codes=None):
    codes = np.arange(64) if codes is None else codes
    table = np.column_stack([np.column_stack((codes, 1.6 + 0.01 * codes + k)) for k in range(columns)])
    np.savetxt(path, table)
    return path


def test_read_sweep_splits_nodes(tmp_path):
    gyr, gref = dac.read_sweep(write_sweep(tmp_path / 'sweep.dat', 2), 2)
    assert gyr[0] == pytest.approx(1.6)
    assert gyr[63] == pytest.approx(2.23)
    assert gref[63] == pytest.approx(3.23)


def test_read_sweep_missing_code_fails(tmp_path):
    with pytest.raises(dac.BenchError):
        dac.read_sweep(write_sweep(tmp_path / 'sweep.dat', 1, np.arange(63)), 1)


def test_read_sweep_out_of_order_fails(tmp_path):
    with pytest.raises(dac.BenchError):
        dac.read_sweep(write_sweep(tmp_path / 'sweep.dat', 1, np.arange(64)[::-1]), 1)


def test_read_sweep_without_file_fails(tmp_path):
    with pytest.raises(dac.BenchError):
        dac.read_sweep(tmp_path / 'absent.dat', 1)
