"""Phase noise by source: known answers"""

import csv
import math

import numpy as np
import pytest

from model import phase_noise
from model.loop import ModelError

REFERENCE_HZ = 100e6
LOOP = dict(icp_a=255e-6, kvco_hz_per_v=330e6, divide=32, r_ohm=12.2e3, c1_f=15.0e-12, c2_f=0.48e-12,
            reference_hz=REFERENCE_HZ)
PHASES = 2 * math.pi * np.arange(64) / 64


def test_sinusoidal_isf_with_a_white_source_gives_the_closed_form():
    s_i, q_max, offset = 1e-22, 30e-15, np.array([1e6])
    gamma = np.cos(PHASES)
    weighted = phase_noise.cyclostationary_white_a2_per_hz(gamma, np.full(PHASES.size, s_i))
    s_phi = phase_noise.phase_from_weighted_current(offset, weighted, q_max)
    # Gamma_rms^2 = 1/2, so L = S_i / (4 q_max^2 w^2)
    expected = 10 * math.log10(s_i / (4 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise.l_dbc_per_hz(s_phi)[0] == pytest.approx(expected, abs=1e-9)
    stationary = phase_noise.white_phase_noise_rad2_per_hz(offset, math.sqrt(0.5), s_i, q_max)
    assert stationary[0] == pytest.approx(s_phi[0], rel=1e-12)


def test_flat_gamma_with_no_dc_gives_no_flicker_upconversion():
    gamma = np.where(PHASES < math.pi, 1.0, -1.0)
    flicker = np.tile(1e-20 / np.logspace(3, 8, 11), (PHASES.size, 1))
    assert np.all(phase_noise.cyclostationary_flicker_a2_per_hz(gamma, flicker) < 1e-20 * flicker[0])
    shifted = np.full(PHASES.size, 0.5)
    weighted = phase_noise.cyclostationary_flicker_a2_per_hz(shifted, flicker)
    assert weighted == pytest.approx(0.25 * flicker[0], rel=1e-12)


def differential_measurement(rate, pair_density, gamma, frequency):
    """One device of group 'gyrator' and one pair, in the keys that the oscillator noise bench returns."""
    return {"frequency_hz": frequency, "bias_phase_rad": PHASES, "groups": ["gyrator", "dac"],
            "q_max_c_outp": 30e-15, "isf_phase_rad_outp": PHASES, "isf_outp": gamma,
            "psd_a2_per_hz_outp_dm_gyrator": pair_density, "psd_a2_per_hz_outp_dm_dac": 0 * pair_density,
            "psd_rate_by_device": {"q.xcore.xqap.qnpn13g2": rate}, "device_group": {"q.xcore.xqap.qnpn13g2": "gyrator"}}


def test_white_phase_rate_of_a_sinusoidal_differential_isf_gives_the_closed_form():
    frequency = np.logspace(3, 10, 29)
    s_i, q_max = 1e-22, 30e-15
    gamma = np.cos(PHASES)
    # phase rate of one white differential current: (Gamma_dm / q_max)^2 S_i at each bias point
    rate = (gamma[:, None] / q_max) ** 2 * np.full((PHASES.size, frequency.size), s_i)
    measured = differential_measurement(rate, np.full((PHASES.size, frequency.size), s_i), gamma, frequency)
    s_phi = phase_noise.free_running_by_group(np.array([1e6]), measured)["gyrator"]
    expected = 10 * math.log10(s_i / (4 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise.l_dbc_per_hz(s_phi)[0] == pytest.approx(expected, abs=1e-6)


def test_odd_differential_isf_upconverts_no_flicker_but_the_bound_does():
    frequency = np.logspace(3, 10, 29)
    gamma = np.cos(PHASES)
    flicker = np.tile(1e-22 * (1 + 1e5 / frequency), (PHASES.size, 1))
    rate = (gamma[:, None] / 30e-15) ** 2 * flicker
    measured = differential_measurement(rate, flicker, gamma, frequency)
    offset = np.array([1e4])
    signed = phase_noise.free_running_by_group(offset, measured)["gyrator"][0]
    bound = phase_noise.flicker_bound_by_group(offset, measured)["gyrator"][0]
    white = 0.5 * 1e-22 / (30e-15 * 2 * math.pi * 1e4) ** 2
    assert signed == pytest.approx(white, rel=1e-3)
    # <|cos|>^2 (near (2 / pi)^2) of the flicker excess 1e-22 * 1e5 / 1e4
    expected = np.mean(np.abs(gamma)) ** 2 * 1e-22 * 10 / (30e-15 * 2 * math.pi * 1e4) ** 2
    assert bound == pytest.approx(expected, rel=1e-3)


def test_bias_node_gains_give_k_squared_s_over_f_squared():
    frequency = np.logspace(3, 10, 29)
    measured = {"frequency_hz": frequency, "groups": ["dac", "bias_cell"], "k_gyr_hz_per_v": 2e9,
                "psd_v2_per_hz_gyr_dac": np.full(29, 1e-18), "psd_v2_per_hz_gyr_bias_cell": np.full(29, 3e-18),
                "fm_nodes": ("xcore_vg0p", "xcore_vg1p"),
                "k_hz_per_v_xcore_vg0p": -1e8, "k_hz_per_v_xcore_vg1p": -3e8}
    for node in ("xcore_vg0p", "xcore_vg1p"):
        measured[f"psd_v2_per_hz_{node}_dac"] = np.zeros(29)
        measured[f"psd_v2_per_hz_{node}_bias_cell"] = np.full(29, 1e-16)
    fm = phase_noise.free_running_fm(np.array([1e6]), measured)
    assert fm["gyrator_bias"][0] == pytest.approx(4e18 * 4e-18 / 1e12, rel=1e-9)
    assert fm["varactor_gates"][0] == pytest.approx((4e8) ** 2 * 1e-16 / 1e12, rel=1e-9)


def test_leeson_level_of_a_known_tank():
    # C 100 fF, G 1 mS at 3.2 GHz: Q = 2.01, P = 45 uW at 0.3 V
    level = phase_noise.leeson_l_dbc_per_hz(np.array([1e6]), 3.2e9, 100e-15, 1e-3, 0.3)
    quality = 2 * math.pi * 3.2e9 * 100e-15 / 1e-3
    expected = 10 * math.log10(2 * phase_noise.BOLTZMANN * 300 / 45e-6 * (3.2e9 / (2 * quality * 1e6)) ** 2)
    assert level[0] == pytest.approx(expected, abs=1e-9)


def test_high_gain_loop_removes_the_oscillator_in_band():
    frequency = np.logspace(4, 6, 5)
    free = np.full(frequency.size, 1e-8)
    normal = phase_noise.oscillator_output(free, phase_noise.loop_gain(frequency, **LOOP))
    strong = phase_noise.oscillator_output(free, phase_noise.loop_gain(frequency, **{**LOOP, "icp_a": 1000 * LOOP["icp_a"]}))
    assert np.all(strong < 1e-4 * free)
    assert np.all(strong < normal)


def test_reference_term_is_n_squared_times_its_input_in_band():
    frequency = np.array([1e4, 3e4])
    gain = phase_noise.loop_gain(frequency, **LOOP)
    s_out = phase_noise.reference_output(-150.0, LOOP["divide"], gain)
    expected = 2 * 10 ** (-15) * LOOP["divide"] ** 2
    assert s_out == pytest.approx(np.full(2, expected), rel=1e-3)


def test_pump_constant_and_duty_factor():
    frequency = np.array([1e4])
    gain = phase_noise.loop_gain(frequency, **LOOP)
    s_out = phase_noise.pump_output(1e-22, 0.4e-9, REFERENCE_HZ, LOOP["icp_a"], LOOP["divide"], gain)
    expected = (2 * math.pi * 32 / 255e-6) ** 2 * 1e-22 * 0.04
    assert s_out[0] == pytest.approx(expected, rel=1e-3)


def test_resistor_noise_on_vctrl_is_4ktr_at_low_frequency():
    s_v = phase_noise.resistor_vctrl_v2_per_hz(np.array([1.0]), 12.2e3, 15e-12, 0.0, 300.0)
    assert s_v[0] == pytest.approx(4 * phase_noise.BOLTZMANN * 300.0 * 12.2e3, rel=1e-9)


def test_jitter_by_source_adds_in_quadrature_and_table_is_written(tmp_path):
    frequency = np.concatenate([np.logspace(4, 7.5, 49), [5e7]])
    sources = {"one": np.full(frequency.size, 1e-12), "two": np.full(frequency.size, 3e-12)}
    jitter = phase_noise.jitter_by_source(frequency, sources, 3.2e9)
    flat = math.sqrt(1e-12 * (5e7 - 1e5)) / (2 * math.pi * 3.2e9)
    assert jitter["one"] == pytest.approx(flat, rel=1e-9)
    assert jitter["total"] == pytest.approx(2 * flat, rel=1e-9)
    path = tmp_path / "phase_noise.csv"
    phase_noise.write_phase_noise_csv(path, frequency, sources)
    rows = list(csv.reader(open(path)))
    assert rows[0] == ["frequency_hz", "l_one_dbc_per_hz", "l_two_dbc_per_hz", "l_total_dbc_per_hz"]
    assert float(rows[1][3]) == pytest.approx(10 * math.log10(2e-12), abs=1e-3)


@pytest.mark.parametrize("bad", [None, float("nan"), [1.0, float("inf")]])
def test_missing_or_non_finite_input_raises(bad):
    with pytest.raises(ModelError):
        phase_noise.white_phase_noise_rad2_per_hz(bad, 0.5, 1e-22, 30e-15)
    with pytest.raises(ModelError):
        phase_noise.fm_output(np.array([1e6, 2e6]), bad, 1e8, np.array([0.1, 0.1]))


def test_missing_measurement_raises():
    with pytest.raises(ModelError):
        phase_noise.free_running_by_group(np.array([1e6]), {"frequency_hz": [1e3, 1e8]})
    with pytest.raises(ModelError):
        phase_noise.free_running_fm(np.array([1e6]), {"frequency_hz": [1e3, 1e8], "groups": ["dac"]})
