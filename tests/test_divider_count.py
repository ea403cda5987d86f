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
