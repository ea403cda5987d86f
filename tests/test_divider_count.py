"""Divider count"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("divider_count", Path(__file__).resolve().parent.parent / "benches" / "divider_count.py")
divider_count = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_count)


def _record(fb_hz, stop=400e-9, step=10e-12):
    time = np.arange(0, stop, step)
    source = 1.65 + 0.2 * np.sin(2 * np.pi * 3.2e9 * time)
    feedback = np.zeros_like(time) if fb_hz == 0 else 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * fb_hz * time + 0.3))
    return time, source, feedback


@pytest.mark.parametrize("fb_hz, expected", [(100e6, 32), (200e6, 64), (50e6, 16), (0, 0)])
def test_count_known_ratios(fb_hz, expected):
    time, source, feedback = _record(fb_hz)
    assert divider_count.count_periods(time, source, feedback, 0.6) == expected


def test_short_record_fails():
    time, source, feedback = _record(100e6, stop=200e-9)
    with pytest.raises(ValueError):
        divider_count.count_periods(time, source, feedback, 0.6)


def test_missing_source_fails():
    time, _, feedback = _record(100e6)
    with pytest.raises(ValueError):
        divider_count.count_periods(time, np.full_like(time, 1.65), feedback, 0.6)


def test_count_differential_output_at_zero():
    time = np.arange(0, 30e-9, 5e-12)
    source = 1.65 + 0.2 * np.sin(2 * np.pi * 3.2e9 * time)
    output = 0.3 * np.sin(2 * np.pi * 1.6e9 * time + 0.4)
    assert divider_count.count_periods(time, source, output, 0.0, start=3e-9, periods=64) == 32


def _load(name):
    path = Path(__file__).resolve().parent.parent / "benches" / f"{name}.py"
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


div2_count = _load("div2_count")
divider_fast_count = _load("divider_fast_count")


def _tank(freq, out_hz, stop, step=2e-12, phase=0.4):
    time = np.arange(0, stop, step)
    reference = 0.2 * np.sin(2 * np.pi * freq * time)
    output = 0.3 * np.sin(2 * np.pi * out_hz * time + phase)
    return time, reference, output


@pytest.mark.parametrize("freq", [3.2e9, 5.2e9])
def test_stage_count_at_each_point(freq):
    time, reference, output = _tank(freq, freq / 2, 3e-9 + 70 / freq)
    assert div2_count.count_periods(time, reference, output) == 32


def test_stage_count_sees_a_wrong_ratio():
    time, reference, output = _tank(5.2e9, 5.2e9 / 3, 20e-9)
    assert div2_count.count_periods(time, reference, output) == 21


def test_stage_count_short_record_fails():
    time, reference, output = _tank(3.2e9, 1.6e9, 15e-9)
    with pytest.raises(ValueError):
        div2_count.count_periods(time, reference, output)


@pytest.mark.parametrize("swing, fails", [(0.2, False), (0.195, False), (0.2005, True), (0.19, True)])
def test_swing_window(swing, fails):
    assert (div2_count.swing_error(swing, 0.2) is not None) == fails


def test_point_file(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("freq = 5.2000000000e+09\nswing = 2.2000000000e-01\n")
    assert div2_count.read_point(path) == (5.2e9, 0.22)
    path.write_text("freq = 5.2000000000e+09\n")
    with pytest.raises(ValueError):
        div2_count.read_point(path)


@pytest.mark.parametrize("fb_hz, expected", [(5.2e9 / 32, 32), (5.2e9 / 30, 30)])
def test_input_periods_per_feedback_period(fb_hz, expected):
    time = np.arange(0, 50e-9, 2e-12)
    reference = 0.2 * np.sin(2 * np.pi * 5.2e9 * time)
    feedback = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * fb_hz * time + 0.3))
    counts = divider_fast_count.periods_per_feedback(time, reference, feedback, 0.6)
    assert counts == [expected] * 4


def test_too_few_feedback_periods_fail():
    time = np.arange(0, 30e-9, 2e-12)
    reference = 0.2 * np.sin(2 * np.pi * 5.2e9 * time)
    feedback = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 5.2e9 / 32 * time + 0.3))
    with pytest.raises(ValueError):
        divider_fast_count.periods_per_feedback(time, reference, feedback, 0.6)
