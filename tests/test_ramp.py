"""Cold start and temperature ramp: known answers"""

import math

import numpy as np
import pytest

from model import calibration, ramp
from model.loop import ModelError
from model.plant import Plant, PlantParameters

VDDA = 2.5
KVCO_HZ_PER_V = 335.4e6
DRIFT_PER_C = 4e-4
DAC_SHARE = 14.7e6 / 3.2e9
BAND_STEP = 1.038
TARGET_HZ = 3.2e9


def drift(temperature_c):
    return 1 - DRIFT_PER_C * (temperature_c - 25.0)


def linear_plant(**changes):
    """Linear tuning through 3.2 GHz at 0.5 VDDA in band 9 and a drift linear in temperature that scales
    every frequency alike; flat pump currents of 150 + 7.5 code uA and a fast preset."""
    vctrl = np.linspace(0.35, 0.65, 7) * VDDA
    temperatures = [-40.0, 25.0, 125.0]
    codes = [0, 14, 31]
    currents = [[(150 + 7.5 * code) * 1e-6] * 3 for code in codes]
    fields = dict(
        corner="made_up", vdda_v=VDDA, temperature_c=25.0, reference_hz=100e6, lock_band=9,
        curve_vctrl_v=list(vctrl), curve_hz=list(TARGET_HZ + KVCO_HZ_PER_V * (vctrl - 0.5 * VDDA)),
        band_codes=[8, 9, 10], band_hz=[TARGET_HZ * BAND_STEP, TARGET_HZ, TARGET_HZ / BAND_STEP],
        drift_temperatures_c=temperatures, drift_middle_hz=[TARGET_HZ * drift(t) for t in temperatures],
        drift_chord_hz=[0.3 * VDDA * KVCO_HZ_PER_V * drift(t) for t in temperatures],
        drift_dac_step_hz=[DAC_SHARE * TARGET_HZ * drift(t) for t in temperatures],
        dac_filter_r_ohm=295e3, dac_filter_c_f=1.46e-12, pump_codes=codes, pump_vctrl_v=[0.875, 1.25, 1.625],
        pump_up_a=currents, pump_dn_a=currents, filter_r_ohm=12.2e3, filter_c1_f=15e-12, filter_c2_f=0.33e-12,
        vctrl_load_f=0.14e-12, preset_r_ohm=1e3, pfd_clock_to_out_s=0.38e-9, pfd_reset_s=0.39e-9,
        perr_threshold_s=0.3e-9, perr_threshold_measured=False, divider_delay_s=0.7e-9)
    fields.update(changes)
    return PlantParameters(**fields)


def lock_v(temperature_c, band, dac):
    factor = drift(temperature_c) * BAND_STEP ** (9 - band) * (1 + DAC_SHARE * (dac - 32))
    return 0.5 * VDDA + (TARGET_HZ / factor - TARGET_HZ) / KVCO_HZ_PER_V


def crossing_c(level_v, band, dac):
    factor = BAND_STEP ** (9 - band) * (1 + DAC_SHARE * (dac - 32))
    wanted = TARGET_HZ / (factor * (TARGET_HZ + KVCO_HZ_PER_V * (level_v - 0.5 * VDDA)))
    return 25.0 + (1 - wanted) / DRIFT_PER_C


# Quasi-static lock and its events

@pytest.mark.parametrize("band, dac, temperature_c", [(9, 32, 25.0), (9, 34, 80.0), (10, 30, -20.0)])
def test_quasi_static_vctrl_on_a_linear_curve(band, dac, temperature_c):
    expected = lock_v(temperature_c, band, dac)
    print(f"band {band}, code {dac}, {temperature_c:g} C: lock point {expected:.5f} V")
    plant = Plant(linear_plant())
    assert ramp.lock_vctrl(plant, band, dac, temperature_c) == pytest.approx(expected, abs=1e-8)


def test_quasi_static_vctrl_outside_the_range_is_none():
    print("band 0 runs far too fast for 3.2 GHz")
    assert ramp.lock_vctrl(Plant(linear_plant()), 0, 32, 25.0) is None


def test_event_finder_on_a_linear_drift():
    low, high = 0.4 * VDDA - 0.002, 0.6 * VDDA + 0.002
    rising = crossing_c(high, 9, 32)
    print(f"upper edge at {rising:.4f} C for band 9 and code 32, lower edge at {crossing_c(low, 9, 32):.2f} C")
    plant = Plant(linear_plant())
    found, index = ramp.next_event(plant, 9, 32, -40.0, 125.0, [low, high])
    assert index == 1 and found == pytest.approx(rising, abs=1e-5)

    # Falling from 125 C, the upper edge comes first and the lower one lies below -40 C
    found, index = ramp.next_event(plant, 9, 32, 125.0, -40.0, [low, high])
    assert index == 1 and found == pytest.approx(rising, abs=1e-5)
    assert crossing_c(low, 9, 32) < -40
    assert ramp.next_event(plant, 9, 32, -40.0, rising - 0.5, [low, high]) is None

    # A lower code crosses earlier on the way up
    assert ramp.next_event(plant, 9, 30, -40.0, 125.0, [low, high])[0] == pytest.approx(crossing_c(high, 9, 30),
                                                                                        abs=1e-5)


# Gain calibration rule

@pytest.mark.parametrize("difference, code", [(79, 13), (80, 13), (70, 18), (96, 7), (132, 0), (40, 31)])
def test_pump_code_from_the_count_difference(difference, code):
    print(f"D = {difference}: code {code}")
    assert calibration.pump_code(difference) == code


def test_pump_code_from_counts_at_the_presets():
    print("counts of 3.1225 and 3.2775 GHz over 384 cycles")
    assert calibration.count_difference(3.1225e9, 3.2775e9) == 1573 - 1498
    with pytest.raises(ModelError):
        calibration.pump_code(0)


# Cold start and ramp

def test_cold_start_locks_with_the_known_code_and_gain():
    print("cold start on the linear plant: band 9, D of 80 or 81, code 13")
    start = ramp.cold_start(linear_plant())
    assert start.locked
    assert start.time_us < 20
    assert (start.band, start.icp, start.dac) == (9, 13, 32)
    assert start.vctrl_v == pytest.approx(0.5 * VDDA, abs=1e-6)
    expected = 100 * ((150 + 7.5 * 13) * 1e-6 * KVCO_HZ_PER_V / (250e-6 * 330e6) - 1)
    assert start.gain_error_pct == pytest.approx(expected, abs=1e-6)


def test_cold_start_without_lock_is_a_failure():
    print("every band misses 3.2 GHz: no lock, no time")
    far = linear_plant(band_hz=[5.0e9 * BAND_STEP, 5.0e9, 5.0e9 / BAND_STEP])
    start = ramp.cold_start(far, cycles=300)
    assert not start.locked and start.cycles == 300 and math.isnan(start.time_us)


def expected_steps(band):
    """DAC steps and code range of the quasi-static ramp, from the closed-form crossings."""
    low, high = 0.4 * VDDA - ramp.EVENT_MARGIN_V, 0.6 * VDDA + ramp.EVENT_MARGIN_V
    dac, temperature, steps, codes = 32, -40.0, 0, [32]
    for end_c in (125.0, -40.0):
        while True:
            edge = high if end_c > temperature else low
            crossing = crossing_c(edge, band, dac)
            if (end_c - crossing) * (end_c - temperature) <= 0 or crossing == temperature:
                break
            temperature = crossing
            dac += 1 if edge == high else -1
            steps += 1
            codes.append(dac)
        temperature = end_c
    return steps, min(codes), max(codes)


def test_temperature_ramp_steps_where_the_lock_point_leaves_the_window():
    parameters = linear_plant()
    result = ramp.temperature_ramp(parameters)
    steps, lowest, highest = expected_steps(result.start.band)
    print(f"ramp: {result.dac_steps} steps against {steps}, codes {result.dac_min} to {result.dac_max}, "
          f"peak error {result.peak_error_s * 1e12:.1f} ps")
    assert result.finished and result.lock_losses == 0 and not result.alarm
    assert (result.dac_steps, result.dac_min, result.dac_max) == (steps, lowest, highest)
    assert steps >= 2
    assert 5e-12 < result.peak_error_s < 0.3e-9
