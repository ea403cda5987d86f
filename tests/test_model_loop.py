"""Loop model: known answers"""

import math

import numpy as np
import pytest

from model import figures, loop, noise

REFERENCE_HZ = 100e6
PERIOD_S = 1.0 / REFERENCE_HZ


# Continuous second-order loop: Lc(s) = K (1 + s tau) / s^2 (no C2)

def closed_form_second_order(gain, tau):
    """Unity-gain angular frequency from K^2 (1 + w^2 tau^2) = w^4, and the phase margin atan(w tau)."""
    w_squared = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2
    w = math.sqrt(w_squared)
    return w / (2 * math.pi), math.degrees(math.atan(w * tau))


def test_continuous_second_order_bandwidth_and_margin():
    icp, kvco, divide, r, c1 = 255e-6, 320e6, 32, 2.0e3, 200e-12
    numerator, denominator = loop.open_loop_polynomials(icp, kvco, divide, r, c1, 0.0)
    frequency = np.logspace(4, 8, 20001)
    found_hz, found_deg = loop.unity_gain(frequency, loop.continuous_gain(numerator, denominator,
                                                                          2j * math.pi * frequency))
    gain = icp * kvco / (divide * c1)
    expected_hz, expected_deg = closed_form_second_order(gain, r * c1)
    assert found_hz == pytest.approx(expected_hz, rel=1e-4)
    assert found_deg == pytest.approx(expected_deg, abs=0.01)


# Sampled loop: Lc(s) = K / s^2, whose alias sum is -K T^2 / (4 sin^2(w T / 2)) at s = j w

@pytest.mark.parametrize("fraction", [0.01, 0.05, 0.2, 0.4])
def test_sampled_double_integrator_against_its_alias_sum(fraction):
    gain = 1e15
    w = 2 * math.pi * fraction * REFERENCE_HZ
    sampled = loop.sampled_gain([gain], [1.0, 0.0, 0.0], 1j * w, PERIOD_S)
    expected = -gain * PERIOD_S ** 2 / (4 * math.sin(w * PERIOD_S / 2) ** 2)
    assert sampled.real == pytest.approx(expected, rel=1e-9)
    assert abs(sampled.imag) < 1e-9 * abs(expected)
    # against the continuous answer it is larger by (w T / 2)^2 / sin^2(w T / 2)
    continuous = loop.continuous_gain([gain], [1.0, 0.0, 0.0], 1j * w)
    ratio = (w * PERIOD_S / 2) ** 2 / math.sin(w * PERIOD_S / 2) ** 2
    assert abs(sampled) / abs(continuous) == pytest.approx(ratio, rel=1e-9)


def test_sampled_loop_filter_against_a_truncated_alias_sum():
    numerator, denominator = loop.open_loop_polynomials(255e-6, 320e6, 32, 2.0e3, 200e-12, 10e-12)
    w = 2 * math.pi * 5e6
    sampled = loop.sampled_gain(numerator, denominator, 1j * w, PERIOD_S)
    k = np.arange(-200000, 200001)
    brute = np.sum(loop.continuous_gain(numerator, denominator, 1j * (w + k * 2 * math.pi * REFERENCE_HZ)))
    assert abs(sampled - brute) < 1e-5 * abs(sampled)


def test_sampled_margin_falls_below_the_continuous_one():
    args = (255e-6, 320e6, 32, 2.0e3, 200e-12, 10e-12)
    sampled_hz, sampled_deg = loop.loop_figures(*args, REFERENCE_HZ)
    numerator, denominator = loop.open_loop_polynomials(*args)
    frequency = np.logspace(3, math.log10(REFERENCE_HZ / 2), 4000)
    continuous_hz, continuous_deg = loop.unity_gain(
        frequency, loop.continuous_gain(numerator, denominator, 2j * math.pi * frequency))
    assert sampled_hz > continuous_hz
    assert sampled_deg < continuous_deg


@pytest.mark.parametrize("values", [(0, 1, 1, 1), (1, -1e-12, 1, 1), (1, 1, float("nan"), 1)])
def test_bad_filter_inputs_raise(values):
    icp, r, c1, c2 = values
    with pytest.raises(loop.ModelError):
        loop.open_loop_polynomials(icp, 320e6, 32, r, c1, c2)


# Jitter integrals

def test_flat_spectrum_jitter():
    level, low, high, carrier = -110.0, 1e5, 5e7, 3.2e9
    found = noise.jitter_s([1e4, 1e8], [level, level], carrier, low, high)
    expected = math.sqrt(2 * 10 ** (level / 10) * (high - low)) / (2 * math.pi * carrier)
    assert found == pytest.approx(expected, rel=1e-12)


def test_one_over_f_squared_spectrum_jitter():
    level_at_1mhz, low, high, carrier = -100.0, 1e5, 5e7, 3.2e9
    frequency = np.array([1e4, 1e6, 1e8])
    levels = level_at_1mhz - 20 * np.log10(frequency / 1e6)
    found = noise.jitter_s(frequency, levels, carrier, low, high)
    power = 10 ** (level_at_1mhz / 10) * 1e6 ** 2 * (1 / low - 1 / high)
    assert found == pytest.approx(math.sqrt(2 * power) / (2 * math.pi * carrier), rel=1e-12)


def test_band_outside_the_spectrum_raises():
    with pytest.raises(loop.ModelError):
        noise.jitter_s([1e6, 1e7], [-100, -110], 3.2e9, 1e5, 5e6)


# Bench figures

def test_figures_are_read():
    text = "kvco_mhz_per_v = 320.5\nother line\nicp_ua = 257.05\n"
    assert figures.read_figures(text, ["kvco_mhz_per_v", "icp_ua"]) == {"kvco_mhz_per_v": 320.5, "icp_ua": 257.05}


@pytest.mark.parametrize("text", ["icp_ua = 257\n", "kvco_mhz_per_v = abc\nicp_ua = 257\n",
                                  "kvco_mhz_per_v = nan\nicp_ua = 257\n",
                                  "kvco_mhz_per_v = 1\nkvco_mhz_per_v = 2\nicp_ua = 257\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(loop.ModelError):
        figures.read_figures(text, ["kvco_mhz_per_v", "icp_ua"])


# Sampled loop with a loop delay, against the alias sum taken term by term

def brute_alias_sum(numerator, denominator, s, period, delay, terms):
    w_ref = 2 * math.pi / period
    k = np.arange(-terms, terms + 1)
    shifted = s + 1j * k * w_ref
    return np.sum(loop.continuous_gain(numerator, denominator, shifted) * np.exp(-shifted * delay))


@pytest.mark.parametrize("fraction", [0.02, 0.1, 0.3])
def test_delayed_sampled_gain_against_its_alias_sum(fraction):
    numerator, denominator = loop.open_loop_polynomials(255e-6, 320e6, 32, 12.2e3, 15e-12, 0.48e-12)
    s = 2j * math.pi * fraction * REFERENCE_HZ
    exact = loop.sampled_gain_delayed(numerator, denominator, s, PERIOD_S, 0.4e-9)
    assert exact == pytest.approx(brute_alias_sum(numerator, denominator, s, PERIOD_S, 0.4e-9, 200000), rel=1e-4)


def test_short_delay_approaches_the_undelayed_gain():
    numerator, denominator = loop.open_loop_polynomials(255e-6, 320e6, 32, 12.2e3, 15e-12, 0.48e-12)
    s = 2j * math.pi * 5e6
    delayed = loop.sampled_gain_delayed(numerator, denominator, s, PERIOD_S, 1e-15)
    assert delayed == pytest.approx(loop.sampled_gain(numerator, denominator, s, PERIOD_S), rel=1e-6)


def test_delayed_double_integrator_in_closed_form():
    # lc(t) = K t gives L = K T (T z / (z - 1)^2 - tau / (z - 1))
    gain, delay = 1e15, 2e-9
    s = 2j * math.pi * 3e6
    z = np.exp(s * PERIOD_S)
    expected = gain * PERIOD_S * (PERIOD_S * z / (z - 1) ** 2 - delay / (z - 1))
    found = loop.sampled_gain_delayed([gain], [1.0, 0.0, 0.0], s, PERIOD_S, delay)
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("delay", [0.0, 10e-9, -1e-9])
def test_delay_outside_the_period_fails(delay):
    numerator, denominator = loop.open_loop_polynomials(255e-6, 320e6, 32, 12.2e3, 15e-12, 0.48e-12)
    with pytest.raises(loop.ModelError):
        loop.sampled_gain_delayed(numerator, denominator, 2j * math.pi * 1e6, PERIOD_S, delay)


# Gain calibration: counts at the presets

def logic_code(f_low_hz, f_high_hz):
    from model import calibration
    return calibration.pump_code(calibration.count_difference(f_low_hz, f_high_hz))


def test_calibration_picks_the_nominal_code_at_nominal_gain():
    print("330 MHz/V at 2.5 V counts D = 79 or 80 over 0.2 VDDA, and (20 + 13) D is nearest 2640")
    vdda, kvco = 2.5, 330e6
    f_low = 3.2e9 - 0.1 * vdda * kvco
    assert logic_code(f_low, f_low + 0.2 * vdda * kvco) == 13


def test_calibration_raises_the_current_for_a_low_gain():
    print("240 MHz/V counts D = 57 or 58, and code 26 (345 uA) sets 250 uA x 330/240")
    assert logic_code(3.2e9, 3.2e9 + 0.5 * 240e6) == round((250e-6 * 330 / 240 - 150e-6) / 7.5e-6)


def test_calibration_without_gain_fails():
    print("no count difference is no measure of the gain")
    with pytest.raises(loop.ModelError):
        logic_code(3.2e9, 3.2e9)
