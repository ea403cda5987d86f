"""Measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from model.measure import (average_power, crossings, duty, edge_errors, frequency,
                           initial_error, lock_error, read_wrdata)

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# read_wrdata

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "wrdata_ramp.txt", ["a", "B", "i(vdd)", "x1.n1"])
    assert set(data) == {"time", "a", "B", "i(vdd)", "x1.n1"}
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9, 4e-9])
    assert data["a"] == pytest.approx([0, 0.5, 1.0, 1.5])
    assert data["B"] == pytest.approx([1.0, 0.75, 0.5, 0.25])
    assert data["x1.n1"] == pytest.approx([0, 0.25, 0.5, 0.75])
    assert data["i(vdd)"][2] == pytest.approx(-1.5e-3)


def test_read_wrdata_missing_vector():
    with pytest.raises(ValueError, match="not in"):
        read_wrdata(CASES / "wrdata_ramp.txt", ["a", "c"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("body", [
    " time v(a)\n 0 0\n 1e-9 x\n",
    " time v(a)\n 0 0\n 1e-9 nan\n",
    " time v(a)\n 0 0\n",
    " time v(a)\n 0 0\n 0 1\n",
    " time v(a)\n 1e-9 0\n 0 1\n",
    " time v(a)\n 0 0\n 1e-9 1 2\n",
    " v(a) time\n 0 0\n 1 1e-9\n",
    "",
])
def test_read_wrdata_garbled(tmp_path, body):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, body), ["a"])


def test_read_wrdata_keeps_the_last_of_times_that_print_alike(tmp_path):
    data = read_wrdata(write(tmp_path, " time v(a)\n 0 0\n 1e-9 1\n 1e-9 2\n 2e-9 3\n"), ["a"])
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert list(data["a"]) == [0, 2, 3]


# crossings

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    signal = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25, "rise") == pytest.approx([0.25 * NS, 3.25 * NS])
    assert crossings(time, signal, 0.25, "fall") == pytest.approx([2.75 * NS])


def test_crossings_touch_is_not_a_crossing():
    time = np.arange(5.0)
    signal = np.array([-1.0, 0.0, -1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.0, "rise") == pytest.approx([3.0])
    with pytest.raises(ValueError):
        crossings(time, signal, 0.0, "fall")


@pytest.mark.parametrize("time, signal, direction", [
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "up"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rise"),
    ([], [], "rise"),
])
def test_crossings_bad_input(time, signal, direction):
    with pytest.raises(ValueError):
        crossings(time, signal, 0.5, direction)


# Edge errors

REF = np.arange(8) * 10 * NS


def test_edge_errors_sign():
    assert edge_errors(REF, REF + 0.65 * NS) == pytest.approx(np.full(8, 0.65 * NS))
    assert edge_errors(REF + 0.65 * NS, REF) == pytest.approx(np.full(8, -0.65 * NS))


def test_edge_errors_pairs_within_half_period():
    # A feedback edge 6 ns after the first edge is nearer the second
    assert edge_errors(REF[:4], [6 * NS]) == pytest.approx([-4 * NS])
    assert edge_errors(REF[:4], [4 * NS, 26 * NS]) == pytest.approx([4 * NS, -4 * NS])


@pytest.mark.parametrize("ref, fb", [
    ([0.0], [0.1 * NS]),
    ([0.0, 10 * NS], [5 * NS]),
    ([0.0, 10 * NS], []),
    ([0.0, 10 * NS], [np.nan]),
    ([10 * NS, 0.0], [0.0]),
])
def test_edge_errors_bad_input(ref, fb):
    with pytest.raises(ValueError):
        edge_errors(ref, fb)


def test_lock_error_picks_largest_of_last():
    errors = np.array([5.0, 1.0, -3.0, 2.0, -0.5]) * 0.1 * NS
    ref = REF[:5]
    assert lock_error(ref, ref + errors, 2) == pytest.approx(0.2 * NS)
    assert lock_error(ref, ref + errors, 3) == pytest.approx(0.3 * NS)
    assert lock_error(ref, ref - errors[::-1], 2) == pytest.approx(0.5 * NS)
    assert lock_error(ref, ref - errors[::-1], 5) == pytest.approx(0.5 * NS)
    with pytest.raises(ValueError):
        lock_error(ref, ref + errors, 6)
    with pytest.raises(ValueError):
        lock_error(ref, ref + errors, 0)


def test_initial_error_first_pair():
    fb = REF[2:] - np.linspace(0.7, 0.1, 6) * NS
    assert initial_error(REF, fb) == pytest.approx(0.7 * NS)
    assert initial_error(REF, REF + np.linspace(0.1, 0.7, 8) * NS) == pytest.approx(0.1 * NS)
    with pytest.raises(ValueError):
        initial_error(REF[:1], REF[:1])


# Frequency and duty

def test_frequency_of_sine():
    target = 3.2e9 * (1 + 1.234e-4)
    time = np.linspace(0, 20 / 3.2e9, 2001)
    signal = 0.4 * np.sin(2 * np.pi * target * time + 0.3) + 1.6
    assert frequency(time, signal, 1.6) == pytest.approx(target, rel=1e-6)
    with pytest.raises(ValueError):
        frequency(time, signal)
    with pytest.raises(ValueError):
        frequency(time[:150], signal[:150], 1.6)


def pulse_train(highs, period=10.0, step=0.01):
    time = np.arange(0, period * len(highs) + period / 2, step)
    phase = time % period
    index = np.minimum((time // period).astype(int), len(highs) - 1)
    return time, np.where(phase < np.asarray(highs)[index], 1.0, 0.0)


def test_duty_averages_whole_periods():
    time, signal = pulse_train([2.0, 2.0, 4.0, 4.0, 2.0])
    assert duty(time, signal, 0.5) == pytest.approx(30.0, abs=0.01)
    inverted = np.mean([8 / 10, 8 / 12, 6 / 10, 6 / 8, 8 / 10]) * 100
    assert duty(time, 1.0 - signal, 0.5) == pytest.approx(inverted, abs=0.01)


def test_duty_needs_a_whole_period():
    time, signal = pulse_train([3.0])
    with pytest.raises(ValueError):
        duty(time[:700], signal[:700], 0.5)
    with pytest.raises(ValueError):
        duty(time, signal[:-1], 0.5)


# Power

def test_average_power_sign_and_mean():
    time = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    current = np.array([-1.0, -3.0, -3.0, -1.0]) * 1e-3
    assert average_power(time, 2.5, current) == pytest.approx(2.5 * 2.5e-3)
    assert average_power(time, 2.5, -current) == pytest.approx(-2.5 * 2.5e-3)
    volts = np.array([1.0, 2.0, 2.0, 1.0])
    assert average_power(time, volts, current) == pytest.approx(19e-3 / 4)


@pytest.mark.parametrize("time, volts, amps", [
    ([0.0, 1.0], [2.5, 2.5, 2.5], [-1.0, -1.0]),
    ([0.0, 1.0], 2.5, [-1.0]),
    ([0.0, 1.0], 2.5, [-1.0, np.inf]),
    ([0.0, 1.0], np.nan, [-1.0, -1.0]),
    ([], 2.5, []),
])
def test_average_power_bad_input(time, volts, amps):
    with pytest.raises(ValueError):
        average_power(time, volts, amps)
