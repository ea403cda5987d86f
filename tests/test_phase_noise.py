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
            "psd_rate_by_device": {"q.xcore.xqap.qnpn13g2": rate}, "device_group": {"q.xcore.xqap.qnpn13g2": "gyrator"},
            "psd_a2_per_hz_by_device_outp": {"q.xcore.xqap.qnpn13g2": pair_density}}


def devices_measurement(densities, gamma, frequency, q_max=30e-15):
    """Devices of group 'gyrator' on one pair, each given by its density [bias point, frequency]."""
    weight = gamma / q_max
    return {"frequency_hz": frequency, "bias_phase_rad": PHASES, "groups": ["gyrator"], "q_max_c_outp": q_max,
            "isf_phase_rad_outp": PHASES, "isf_outp": gamma,
            "psd_rate_by_device": {d: weight[:, None] ** 2 * density for d, density in densities.items()},
            "device_group": {d: "gyrator" for d in densities}, "psd_a2_per_hz_by_device_outp": densities}


FREQUENCY = np.logspace(3, 10, 29)
# flicker corner at 100 kHz on a white floor of 1e-22 A^2/Hz
FLICKER = 1e-22 * (1 + 1e5 / FREQUENCY)
# the flicker excess at 10 kHz, less the floor's median over the white band
EXCESS_10K = 1e-22 * (10 - np.median(1e5 / FREQUENCY[(FREQUENCY >= 1e9) & (FREQUENCY <= 1e10)]))
AT_10K = int(np.argmin(np.abs(FREQUENCY - 1e4)))


def test_device_with_constant_noise_gives_the_isf_mean_squared_times_its_density():
    gamma = 0.3 + np.cos(PHASES)
    measured = devices_measurement({"m.xcore.xmpc.nsg13_lv_nmos": np.tile(FLICKER, (PHASES.size, 1))}, gamma,
                                   FREQUENCY)
    group, flicker, bound = flicker_by_one(measured)
    assert group == "gyrator"
    assert flicker[AT_10K] == pytest.approx(0.3 ** 2 * EXCESS_10K / 30e-15 ** 2, rel=1e-6)
    assert bound[AT_10K] == pytest.approx(np.mean(np.abs(gamma)) ** 2 * EXCESS_10K / 30e-15 ** 2, rel=1e-6)


def flicker_by_one(measured):
    (entry,) = phase_noise.flicker_by_device(measured).values()
    return entry


def test_mirror_image_devices_give_twice_one_device_not_zero():
    # odd in half a cycle like a differential ISF, and a modulation that is not
    gamma = np.cos(PHASES) + 0.4 * np.sin(3 * PHASES)
    modulation = (1 + np.cos(PHASES - 0.7)) ** 2 / 4
    left = modulation[:, None] * FLICKER
    right = np.roll(modulation, PHASES.size // 2)[:, None] * FLICKER
    one = np.mean(gamma * np.sqrt(modulation)) ** 2 * EXCESS_10K / 30e-15 ** 2
    assert one > 0.01 * EXCESS_10K / 30e-15 ** 2

    pair = devices_measurement({"q.xcore.xqcp.qnpn13g2": left, "q.xcore.xqcn.qnpn13g2": right}, gamma, FREQUENCY)
    terms = phase_noise.flicker_by_device(pair)
    assert sum(flicker[AT_10K] for _, flicker, _ in terms.values()) == pytest.approx(2 * one, rel=1e-6)
    alone = devices_measurement({"q.xcore.xqcp.qnpn13g2": left}, gamma, FREQUENCY)
    assert flicker_by_one(alone)[1][AT_10K] == pytest.approx(one, rel=1e-6)

    # the halves added first average to nothing against the odd ISF
    _, excess = phase_noise.white_and_flicker(FREQUENCY, left + right)
    summed = phase_noise.cyclostationary_flicker_a2_per_hz(gamma, excess)[AT_10K] / 30e-15 ** 2
    assert summed < 1e-6 * one

    # the whole estimate carries it at 10 kHz
    offset = np.array([1e4])
    s_phi = phase_noise.free_running_by_group(offset, pair)["gyrator"][0]
    white = np.mean(gamma ** 2 * (modulation + np.roll(modulation, 32))) * 1e-22 / 30e-15 ** 2
    assert s_phi == pytest.approx((white + 2 * one) / (2 * math.pi * 1e4) ** 2, rel=1e-3)
    bound = phase_noise.free_running_by_group(offset, pair, bound=True)["gyrator"][0]
    assert bound > (white + 2 * one) / (2 * math.pi * 1e4) ** 2


def test_device_that_steers_between_the_sides_changes_sign_at_its_dips():
    # a tail's current reaches the pair as sin(phi - 0.3), of either sign
    gamma = -np.sin(PHASES) + 0.2 * np.cos(3 * PHASES)
    transfer = np.sin(PHASES - 0.3)
    measured = devices_measurement({"q.xcore.xqtap.qnpn13g2": transfer[:, None] ** 2 * FLICKER}, gamma, FREQUENCY)
    expected = np.mean(gamma * transfer) ** 2 * EXCESS_10K / 30e-15 ** 2
    assert expected > 0.2 * EXCESS_10K / 30e-15 ** 2
    assert flicker_by_one(measured)[1][AT_10K] == pytest.approx(expected, rel=1e-6)


def test_transfer_sign_keeps_one_side_and_flat_densities_of_one_sign():
    one_side = np.clip(np.cos(PHASES), 0, None) ** 2
    for density in (one_side, np.full(PHASES.size, 3.0), (1 + np.cos(PHASES - 0.7)) ** 2):
        assert np.all(phase_noise.transfer_sign(density) == 1)
    steering = phase_noise.transfer_sign(np.sin(PHASES - 0.3) ** 2)
    assert np.all(steering * np.sin(PHASES - 0.3) >= 0) and np.all(steering != 0)
    for bad in (np.ones(7), np.ones(4), [1.0, float("nan")] * 6, None):
        with pytest.raises(ModelError):
            phase_noise.transfer_sign(bad)


def test_device_on_two_pairs_takes_the_sign_of_the_cross_term():
    gamma_tank, gamma_inner = 0.3 + np.cos(PHASES), 0.2 + np.cos(PHASES + 0.5)
    q_tank, q_inner = 30e-15, 20e-15
    stationary = np.tile(FLICKER, (PHASES.size, 1))

    def measurement(share):
        # the device's current reaches the inner pair as share times its tank current
        weight = gamma_tank / q_tank + share * gamma_inner / q_inner
        device = "q.xcore.xqap.qnpn13g2"
        return {"frequency_hz": FREQUENCY, "bias_phase_rad": PHASES, "groups": ["gyrator"],
                "q_max_c_outp": q_tank, "q_max_c_xcore_yp": q_inner,
                "isf_phase_rad_outp": PHASES, "isf_outp": gamma_tank,
                "isf_phase_rad_xcore_yp": PHASES, "isf_xcore_yp": gamma_inner,
                "psd_rate_by_device": {device: weight[:, None] ** 2 * stationary}, "device_group": {device: "gyrator"},
                "psd_a2_per_hz_by_device_outp": {device: stationary},
                "psd_a2_per_hz_by_device_xcore_yp": {device: share ** 2 * stationary}}

    for share in (-0.5, 0.5):
        expected = (0.3 / q_tank + share * 0.2 / q_inner) ** 2 * EXCESS_10K
        assert flicker_by_one(measurement(share))[1][AT_10K] == pytest.approx(expected, rel=1e-6)


def test_garbled_device_densities_raise():
    gamma = np.cos(PHASES)
    density = np.tile(FLICKER, (PHASES.size, 1))
    measured = devices_measurement({"q.xcore.xqap.qnpn13g2": density}, gamma, FREQUENCY)
    without = {k: v for k, v in measured.items() if k != "psd_a2_per_hz_by_device_outp"}
    with pytest.raises(ModelError):
        phase_noise.flicker_by_device(without)
    for bad in (density[:-1], np.where(density > 1e-21, np.nan, density), None):
        garbled = dict(measured, psd_a2_per_hz_by_device_outp={"q.xcore.xqap.qnpn13g2": bad})
        with pytest.raises(ModelError):
            phase_noise.free_running_by_group(np.array([1e4]), garbled)
    other = dict(measured, psd_a2_per_hz_by_device_outp={"q.xcore.xqbp.qnpn13g2": density})
    with pytest.raises(ModelError):
        phase_noise.flicker_by_device(other)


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
    bound = phase_noise.free_running_by_group(offset, measured, bound=True)["gyrator"][0]
    white = 0.5 * 1e-22 / (30e-15 * 2 * math.pi * 1e4) ** 2
    assert signed == pytest.approx(white, rel=1e-3)
    # <|cos|>^2 (near (2 / pi)^2) of the flicker excess 1e-22 * 1e5 / 1e4
    expected = np.mean(np.abs(gamma)) ** 2 * 1e-22 * 10 / (30e-15 * 2 * math.pi * 1e4) ** 2
    assert bound - white == pytest.approx(expected, rel=1e-3)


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


def test_edge_input_density_of_white_jitter_and_slow_time_noise():
    # 1 ps an edge at 100 MHz spreads over 50 MHz, 8 pi^2 f_ref sigma^2 in phase
    white = phase_noise.edge_input_rad2_per_hz(1e-12, np.zeros(3), REFERENCE_HZ)
    assert white == pytest.approx(np.full(3, (2 * math.pi * REFERENCE_HZ * 1e-12) ** 2 * 2 / REFERENCE_HZ), rel=1e-12)
    slow = phase_noise.edge_input_rad2_per_hz(0.0, np.array([1e-30, 4e-30]), REFERENCE_HZ)
    assert slow == pytest.approx((2 * math.pi * REFERENCE_HZ) ** 2 * np.array([1e-30, 4e-30]), rel=1e-12)
    for bad in ((None, np.zeros(2)), (-1e-12, np.zeros(2)), (1e-12, np.array([1e-30, -1e-30])),
                (1e-12, [float("nan")])):
        with pytest.raises(ModelError):
            phase_noise.edge_input_rad2_per_hz(*bad, REFERENCE_HZ)


def test_charge_edge_noise_of_a_known_node():
    # 1e-22 A^2/Hz white with a 1/f corner at 1 MHz, 20 fF slewing at 10 V/ns over a 40 ps window
    frequency = np.logspace(3, 10, 29)
    current = 1e-22 * (1 + 1e6 / frequency)
    sigma, slow = phase_noise.charge_edge_noise(frequency, current, 20e-15, -1e10, 40e-12)
    floor = 1e-22 * (1 + np.median(1e6 / frequency[frequency >= 1e9]))
    assert sigma == pytest.approx(math.sqrt(floor * 40e-12 / 2) / (20e-15 * 1e10), rel=1e-12)
    assert slow[0] == pytest.approx((current[0] - floor) * (40e-12 / (20e-15 * 1e10)) ** 2, rel=1e-12)
    with pytest.raises(ModelError):
        phase_noise.charge_edge_noise(frequency, current, 0.0, 1e10, 40e-12)
    with pytest.raises(ModelError):
        phase_noise.charge_edge_noise(frequency, current[:-1], 20e-15, 1e10, 40e-12)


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
