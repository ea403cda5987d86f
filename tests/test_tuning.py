"""Warm tuning curve from a vctrl ramp"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "tuning.py"
SPEC = importlib.util.spec_from_file_location("tuning_bench", SCRIPT)
tuning = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tuning)

VDDA = 2.5
HALF_WIDTH_V = tuning.FIT_HALF_WIDTH * VDDA


def curve_hz(vctrl_v):
    """A curved tuning law through 3.2 GHz at 1.25 V."""
    return 3.2e9 + 300e6 * (vctrl_v - 1.25) - 80e6 * (vctrl_v - 1.25) ** 2


def test_chirp_gives_cycle_frequencies():
    print("linear chirp: each cycle's frequency is the instantaneous one at its middle time")
    start_hz, rate_hz_per_s = 3.0e9, 2e6 / 1e-9
    time_s = np.arange(0, 20e-9, 1e-12)
    wave = 0.3 * np.sin(2 * np.pi * (start_hz * time_s + 0.5 * rate_hz_per_s * time_s ** 2) + 0.4)
    middle_s, frequency_hz = tuning.cycle_frequencies(time_s, wave)
    assert frequency_hz.size >= 59
    assert np.allclose(frequency_hz, start_hz + rate_hz_per_s * middle_s, rtol=2e-5)


def test_flat_wave_has_no_cycles():
    print("a flat tank wave raises")
    time_s = np.linspace(0, 5e-9, 1000)
    with pytest.raises(tuning.TuningError, match="cycle frequencies"):
        tuning.cycle_frequencies(time_s, np.full(time_s.size, 1e-3))


def test_ramp_corners_follow_the_shares():
    print("ramp corners: the run-in from 0.5 VDDA, then the shares at the set rate")
    corner_s, corner_v = tuning.ramp_corners(0.5, VDDA, seconds_per_share=100e-9)
    assert np.allclose(corner_v, np.array((0.5,) + tuning.RAMP_SHARES) * VDDA)
    assert np.allclose(np.diff(corner_s), 100e-9 * np.abs(np.diff(corner_v)) / VDDA)


def test_passes_leave_out_the_lead_in():
    print("passes: run-in cycles left out, the rest sorted into up and down")
    corner_s, corner_v = tuning.ramp_corners(0.5, VDDA, seconds_per_share=100e-9)
    middle_s = np.linspace(0.5e-9, corner_s[-1] - 0.5e-9, 400)
    passes = tuning.ramp_passes(corner_s, corner_v, middle_s, curve_hz(np.interp(middle_s, corner_s, corner_v)))
    lead_in = np.count_nonzero(middle_s < corner_s[1])
    assert passes["up"][0].size + passes["down"][0].size == middle_s.size - lead_in
    assert np.all(np.diff(passes["up"][0]) >= 0) and np.all(np.diff(passes["down"][0]) >= 0)


def test_fit_slope_of_a_quadratic():
    print("local quadratic fit: value and slope of a quadratic are exact")
    vctrl_v = np.linspace(0.7, 1.8, 500)
    centres_v = np.array([0.9, 1.25, 1.6])
    value, slope = tuning.local_fit(vctrl_v, curve_hz(vctrl_v), centres_v, HALF_WIDTH_V)
    assert np.allclose(value, curve_hz(centres_v), rtol=1e-12)
    assert np.allclose(slope, 300e6 - 160e6 * (centres_v - 1.25), rtol=1e-9)


def test_pass_average_with_a_known_lag():
    print("up and down passes shifted by 20 mV each way: the mean is the curve and the lag 40 mV")
    shift_v = 0.02
    vctrl_v = np.linspace(0.7, 1.8, 600)
    passes = {"up": (vctrl_v, curve_hz(vctrl_v - shift_v)), "down": (vctrl_v, curve_hz(vctrl_v + shift_v))}
    centres_v = np.array(tuning.SLOPE_SHARES) * VDDA
    frequency_hz, slope, lag_v = tuning.pass_average(passes, centres_v, HALF_WIDTH_V)
    # the mean of the shifted quadratics is off by its curvature times the shift squared
    assert np.allclose(frequency_hz, curve_hz(centres_v) - 80e6 * shift_v ** 2, rtol=1e-12)
    assert np.allclose(slope, 300e6 - 160e6 * (centres_v - 1.25), rtol=1e-9)
    assert np.allclose(lag_v, 2 * shift_v, atol=2e-4)
    assert tuning.fit_residual(passes, HALF_WIDTH_V) < 1.0


def test_too_few_cycles_raise():
    print("a fit window with too few cycles, or cycles on one side only, raises")
    vctrl_v = np.linspace(1.0, 1.5, tuning.FIT_LEAST_CYCLES)
    with pytest.raises(tuning.TuningError, match="too few"):
        tuning.local_fit(vctrl_v, curve_hz(vctrl_v), [1.25], HALF_WIDTH_V)
    vctrl_v = np.linspace(1.0, 1.25, 200)
    with pytest.raises(tuning.TuningError, match="one side"):
        tuning.local_fit(vctrl_v, curve_hz(vctrl_v), [1.25], HALF_WIDTH_V)


def test_falling_curve_raises():
    print("f falling with vctrl somewhere in the passes raises")
    vctrl_v = np.linspace(0.7, 1.8, 600)
    folded = curve_hz(vctrl_v) - 600e6 * np.clip(vctrl_v - 1.4, 0, None)
    passes = {"up": (vctrl_v, folded), "down": (vctrl_v, folded)}
    with pytest.raises(tuning.TuningError, match="does not rise"):
        tuning.pass_average(passes, np.array(tuning.SLOPE_SHARES) * VDDA, HALF_WIDTH_V)


def test_too_short_a_pass_raises():
    print("a pass that holds too few cycles raises")
    corner_s, corner_v = tuning.ramp_corners(0.5, VDDA, seconds_per_share=100e-9)
    middle_s = np.linspace(0.1e-9, corner_s[1] + 1e-9, 50)
    with pytest.raises(tuning.TuningError, match="pass holds"):
        tuning.ramp_passes(corner_s, corner_v, middle_s, np.full(middle_s.size, 3.2e9))
