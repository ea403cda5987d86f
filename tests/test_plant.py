"""Cycle-level plant: known answers"""

import importlib.util
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import linalg

from model import plant as plant_module
from model import plant_parameters
from model.loop import ModelError
from model.plant import Plant, PlantParameters, run_with_logic

VDDA = 2.5
KVCO_HZ_PER_V = 300e6
BAND_STEP = 1.038
DAC_STEP_HZ = 14.7e6
DIVIDER_DELAY_S = 0.7e-9
CLOCK_TO_OUT_S = 0.38e-9
THRESHOLD_S = 0.3e-9
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def made_up(**changes):
    """Linear tuning through 3.2 GHz at 0.5 VDDA in band 9, flat pump currents of 150 + 7.5 code uA."""
    vctrl = np.linspace(0.35, 0.65, 7) * VDDA
    codes = [0, 14, 31]
    currents = [[(150 + 7.5 * code) * 1e-6] * 3 for code in codes]
    fields = dict(
        corner="made_up", vdda_v=VDDA, temperature_c=25.0, reference_hz=100e6, lock_band=9,
        curve_vctrl_v=list(vctrl), curve_hz=list(3.2e9 + KVCO_HZ_PER_V * (vctrl - 0.5 * VDDA)),
        band_codes=[8, 9, 10], band_hz=[3.2e9 * BAND_STEP, 3.2e9, 3.2e9 / BAND_STEP],
        drift_temperatures_c=[-40.0, 25.0, 125.0], drift_middle_hz=[3.24e9, 3.2e9, 3.05e9],
        drift_chord_hz=[140e6, 150e6, 120e6], drift_dac_step_hz=[15e6, DAC_STEP_HZ, 14e6],
        dac_filter_r_ohm=295e3, dac_filter_c_f=1.46e-12, pump_codes=codes, pump_vctrl_v=[0.875, 1.25, 1.625],
        pump_up_a=currents, pump_dn_a=currents, filter_r_ohm=12.2e3, filter_c1_f=15e-12, filter_c2_f=0.33e-12,
        vctrl_load_f=0.14e-12, preset_r_ohm=25e3, pfd_clock_to_out_s=CLOCK_TO_OUT_S, pfd_reset_s=0.39e-9,
        perr_threshold_s=THRESHOLD_S, perr_threshold_measured=False, divider_delay_s=DIVIDER_DELAY_S)
    fields.update(changes)
    return PlantParameters(**fields)


def held(vctrl_v, reference_phase_s=0.0, **changes):
    """A running plant with the pump and preset off, so vctrl holds."""
    plant = Plant(made_up(**changes), reference_phase_s=reference_phase_s, vctrl_v=vctrl_v)
    plant.set_controls(band=9, bias_en=True, div_rst_n=True)
    return plant


def transitions(plant, until_s):
    found = []
    while plant.time_s < until_s:
        found.append(plant.next_transition())
    return found


# Oscillator and divider

def test_fb_period_is_n_over_f():
    vctrl = 1.5
    frequency = 3.2e9 + KVCO_HZ_PER_V * (vctrl - 1.25)
    print(f"fb period at {frequency / 1e9:.3f} GHz, vctrl held")
    plant = held(vctrl)
    assert plant.frequency_hz() == pytest.approx(frequency, rel=1e-12)
    rises = [t for t, changes in transitions(plant, 200e-9) if changes.get("fb") == 1]
    assert len(rises) >= 15
    assert np.allclose(np.diff(rises), 32 / frequency, rtol=0, atol=1e-15)
    assert rises[0] == pytest.approx(16 / frequency + DIVIDER_DELAY_S, abs=1e-15)


def test_count_steps_four_a_feedback_period():
    print("f/8 count against fb rising edges")
    plant = held(1.25)
    counts = []
    while plant.time_s < 100e-9:
        _, changes = plant.next_transition()
        if changes.get("fb") == 1:
            counts.append((plant.count_f8(), plant.fb_rises))
    assert counts[0] == (4, 1)
    assert all(count == 4 * rises for count, rises in counts)


def test_johnson_state_order_and_timing():
    print("Johnson states 01, 11, 10, 00 every 8 oscillator cycles; 11 on the rising fb edge, 00 on the falling")
    frequency = 3.2e9
    plant = held(1.25)
    states = []
    while plant.time_s < 30e-9:
        t, changes = plant.next_transition()
        if "state0" in changes or "state1" in changes:
            states.append((t, (plant.levels["state1"], plant.levels["state0"]), changes.get("fb")))
    order = [state for _, state, _ in states]
    assert order[:8] == [(0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
    times = np.array([t for t, _, _ in states])
    assert times[0] == pytest.approx(8 / frequency + DIVIDER_DELAY_S, abs=1e-15)
    assert np.allclose(np.diff(times), 8 / frequency, rtol=0, atol=1e-15)
    for _, state, fb in states:
        if state == (1, 1):
            assert fb == 1
        if state == (0, 0):
            assert fb == 0


def test_divider_reset_holds_00_and_restarts_the_count():
    print("divider reset mid-run")
    plant = held(1.25)
    transitions(plant, 50e-9)
    assert plant.count_f8() > 2
    plant.set_controls(div_rst_n=False)
    transitions(plant, plant.time_s + 20e-9)
    assert (plant.levels["state1"], plant.levels["state0"]) == (0, 0)
    assert plant.count_f8() == 2 and plant.fb_rises == 0


def test_band_dac_and_temperature_factors():
    print("settled f at band 8, DAC code 33 and -40 C against the tables")
    plant = Plant(made_up())
    f_mid = 3.2e9
    assert plant.static_frequency_hz(1.25, band=8, dac=32) == pytest.approx(f_mid * BAND_STEP, rel=1e-9)
    assert plant.static_frequency_hz(1.25, band=10, dac=32) == pytest.approx(f_mid / BAND_STEP, rel=1e-9)
    assert plant.static_frequency_hz(1.25, band=9, dac=33) == pytest.approx(f_mid + DAC_STEP_HZ, rel=1e-9)
    assert plant.static_frequency_hz(1.25, band=9, dac=32, temperature_c=-40) == pytest.approx(3.24e9, rel=1e-9)

    # The chord over the middle half follows the drift table
    span = [0.35 * VDDA, 0.65 * VDDA]
    low, high = plant.static_frequency_hz(span, band=9, dac=32, temperature_c=125)
    assert high - low == pytest.approx(KVCO_HZ_PER_V * 0.3 * VDDA * 120e6 / 150e6, rel=1e-9)
    assert plant.temperature_c == 25.0


def test_dac_filter_time_constant():
    print("DAC step through its RC filter")
    plant = held(1.25)
    tau = 295e3 * 1.46e-12
    plant.set_controls(dac=33)
    transitions(plant, tau)
    expected = 3.2e9 + DAC_STEP_HZ * (1 - math.exp(-plant.time_s / tau))
    assert plant.frequency_hz() == pytest.approx(expected, rel=1e-7)
    plant.set_controls(dac_fast=True)
    assert plant.frequency_hz() == pytest.approx(3.2e9 + DAC_STEP_HZ, rel=1e-12)


# PFD

@pytest.mark.parametrize("leading", ["ref", "fb"])
@pytest.mark.parametrize("offset_s, expected", [(1e-12, 1), (-1e-12, 0)])
def test_perr_just_above_and_below_the_threshold(leading, offset_s, expected):
    lead = THRESHOLD_S + offset_s
    print(f"{leading} leads by {lead * 1e12:.0f} ps against a {THRESHOLD_S * 1e12:.0f} ps threshold")
    first_fb = 16 / 3.2e9 + DIVIDER_DELAY_S
    phase = first_fb - lead if leading == "ref" else first_fb + lead
    plant = held(1.25, reference_phase_s=phase)
    transitions(plant, first_fb + 3e-9)
    assert plant.comparisons == 1
    sign = 1 if leading == "ref" else -1
    assert plant.last_comparison_s == pytest.approx(sign * lead, abs=1e-15)
    assert plant.levels["perr"] == expected


def test_pfd_pulse_widths_follow_the_phase():
    print("UP pulse of a 1 ns lead, with the reset overlap on both")
    first_fb = 16 / 3.2e9 + DIVIDER_DELAY_S
    plant = held(1.25, reference_phase_s=first_fb - 1e-9)
    edges = {}
    for t, changes in transitions(plant, first_fb + 3e-9):
        for side in ("up", "dn"):
            if side in changes:
                edges.setdefault(side, []).append(t)
    up_rise, up_fall = edges["up"][:2]
    dn_rise, dn_fall = edges["dn"][:2]
    assert up_rise == pytest.approx(first_fb - 1e-9 + CLOCK_TO_OUT_S, abs=1e-15)
    assert up_fall - up_rise == pytest.approx(1e-9 + 0.39e-9, abs=1e-15)
    assert dn_fall - dn_rise == pytest.approx(0.39e-9, abs=1e-15)


# Preset and window

def preset_expected(time_s, start_v, target_v, parameters):
    """vctrl and c1 from the matrix exponential of the two-node filter driven through the preset."""
    r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f + parameters.vctrl_load_f
    rs = parameters.preset_r_ohm
    matrix = np.array([[-(1 / rs + 1 / r) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    state = linalg.expm(matrix * time_s) @ np.array([start_v - target_v, start_v - target_v])
    return target_v + state[0]


@pytest.mark.parametrize("code, share", [(1, 0.4), (2, 0.5), (3, 0.6)])
def test_preset_pulls_vctrl_to_its_share(code, share):
    print(f"preset {code:02b} from a discharged filter")
    parameters = made_up()
    plant = Plant(parameters, vctrl_v=0.0)
    plant.set_controls(pre=code)
    transitions(plant, 0.5e-6)
    assert plant.vctrl_v == pytest.approx(preset_expected(plant.time_s, 0.0, share * VDDA, parameters), abs=1e-9)
    assert abs(plant.vctrl_v - share * VDDA) > 0.01
    transitions(plant, 12e-6)
    assert plant.vctrl_v == pytest.approx(share * VDDA, abs=1e-6)


def test_preset_step_matches_the_matrix_exponential():
    print("preset_step against expm")
    parameters = made_up()
    for time_s in (1e-9, 50e-9, 400e-9, 2e-6):
        got = plant_module.preset_step(time_s, 1.0, 1.5, parameters.filter_r_ohm, parameters.filter_c1_f,
                                       parameters.filter_c2_f + parameters.vctrl_load_f, parameters.preset_r_ohm)
        assert got == pytest.approx(preset_expected(time_s, 1.0, 1.5, parameters), abs=1e-12)


def test_preset_fit_recovers_its_resistance():
    print("fit of a synthetic preset step made with 27 kOhm")
    times = np.linspace(0, 4e-6, 400)
    vctrl = plant_module.preset_step(times, 1.0, 1.5, 12.2e3, 15e-12, 0.47e-12, 27e3)
    ohms, rms = plant_parameters.fit_preset_resistance(times, vctrl, 1.0, 1.5, 12.2e3, 15e-12, 0.47e-12)
    assert ohms == pytest.approx(27e3, rel=1e-3)
    assert rms < 1e-6
    settle = plant_parameters.settle_time_s(times, vctrl, 1.0, 1.5)
    assert 0.5e-6 < settle < 4e-6
    with pytest.raises(ModelError):
        plant_parameters.fit_preset_resistance(times[:5], vctrl[:5], 1.0, 1.5, 12.2e3, 15e-12, 0.47e-12)


def test_window_flags_follow_vctrl_and_enable():
    print("window comparator at 0.41, 0.59 and 0.61 VDDA")
    for share, flags in ((0.39, (0, 1)), (0.41, (0, 0)), (0.59, (0, 0)), (0.61, (1, 0))):
        plant = held(share * VDDA)
        transitions(plant, 5e-9)
        assert (plant.levels["win_hi"], plant.levels["win_lo"]) == (0, 0)
        plant.set_controls(win_en=True)
        transitions(plant, plant.time_s + 5e-9)
        assert (plant.levels["win_hi"], plant.levels["win_lo"]) == flags


def test_reference_stop_and_restart_on_its_grid():
    print("reference stopped for 50 ns")
    plant = held(1.25, reference_phase_s=2e-9)
    transitions(plant, 30e-9)
    plant.stop_reference()
    stopped = plant.time_s
    rises = [t for t, changes in transitions(plant, stopped + 50e-9) if changes.get("ref_in") == 1]
    assert rises == []
    plant.start_reference()
    restarted = plant.time_s
    rises = [t for t, changes in transitions(plant, restarted + 25e-9) if changes.get("ref_in") == 1]
    assert rises[0] == pytest.approx(2e-9 + math.ceil((restarted - 2e-9) / 10e-9) * 10e-9, abs=1e-15)
    assert np.allclose(np.diff(rises), 10e-9, atol=1e-15)


# Driver

class StandIn:
    """Holds the plant running with the pump off and records what each edge saw."""

    def __init__(self):
        self.seen = []

    def step(self, inputs):
        self.seen.append(inputs)
        return SimpleNamespace(band=9, dac=32, icp=14, pre=0, cp_en=False, bias_en=True, dac_fast=False, win_en=True,
                               div_rst_n=True, locked=False, alarm=False, lol_sticky=False)


def test_driver_gives_the_logic_the_count_and_the_feedback_counter():
    print("run_with_logic with a stand-in controller at 3.2 GHz")
    plant = Plant(made_up(), reference_phase_s=1e-9, vctrl_v=1.25)
    logic = StandIn()
    run, _ = run_with_logic(plant, logic, 40)
    assert run == 40
    counts = np.array([inputs.count for inputs in logic.seen])
    counters = np.array([inputs.fb_counter for inputs in logic.seen])
    assert np.all(np.diff(counts[5:]) == 4)
    assert np.all(np.diff(counters[5:]) == 1)
    assert not any(inputs.win_hi or inputs.win_lo or inputs.ref_lost for inputs in logic.seen)


# Parameter files

def test_parameters_round_trip_and_the_file_drops_its_provenance(tmp_path):
    print("to_json, from_json and a file with provenance")
    parameters = made_up()
    assert PlantParameters.from_json(parameters.to_json()) == parameters
    path = tmp_path / "plant.json"
    parameters.write(path, dict(generator="test"))
    assert "provenance" in json.loads(path.read_text())
    assert PlantParameters.from_file(path) == parameters


def test_missing_or_garbled_parameter_files_fail(tmp_path):
    print("missing file, broken JSON, a field left out, a field not a number")
    with pytest.raises(ModelError):
        PlantParameters.from_file(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text(made_up().to_json()[:-40])
    with pytest.raises(ModelError):
        PlantParameters.from_file(broken)
    content = json.loads(made_up().to_json())
    del content["preset_r_ohm"]
    with pytest.raises(ModelError):
        PlantParameters.from_json(json.dumps(content))
    content = json.loads(made_up().to_json())
    content["filter_r_ohm"] = "12k"
    with pytest.raises(ModelError):
        PlantParameters.from_json(json.dumps(content))
    content = json.loads(made_up().to_json())
    content["curve_hz"] = content["curve_hz"][::-1]
    with pytest.raises(ModelError):
        PlantParameters.from_json(json.dumps(content))
    content = json.loads(made_up().to_json())
    content["spare"] = 1
    with pytest.raises(ModelError):
        PlantParameters.from_json(json.dumps(content))


def test_oscillator_start_holds_f_at_its_share_from_the_bias_en_edge():
    print("start profile: stopped to 1 us after bias_en, then 90% of f")
    plant = Plant(made_up(start_times_s=[1e-6, 2e-6], start_share=[0.0, 0.9]), vctrl_v=0.5 * VDDA)
    plant.set_controls(band=9)
    transitions(plant, 0.5e-6)
    plant.set_controls(bias_en=True, div_rst_n=True)
    enabled_s = plant.time_s
    assert plant.frequency_hz() == 0.0
    transitions(plant, enabled_s + 0.9e-6)
    assert plant.state_steps == 0
    transitions(plant, enabled_s + 3e-6)
    assert plant.frequency_hz() == pytest.approx(0.9 * 3.2e9, rel=1e-9)
    rises = [time_s for time_s, changes in transitions(plant, enabled_s + 4e-6) if changes.get("fb") == 1]
    assert np.diff(rises) == pytest.approx(plant_module.DIVIDE / (0.9 * 3.2e9), rel=1e-6)


def test_oscillator_start_restarts_with_bias_en():
    print("bias_en low, then high again: the profile starts afresh")
    plant = held(0.5 * VDDA, start_times_s=[1e-6, 2e-6], start_share=[0.5, 1.0])
    transitions(plant, 3e-6)
    assert plant.frequency_hz() == pytest.approx(3.2e9, rel=1e-9)
    plant.set_controls(bias_en=False)
    assert plant.frequency_hz() == 0.0
    plant.set_controls(bias_en=True)
    assert plant.frequency_hz() == pytest.approx(1.6e9, rel=1e-9)


@pytest.mark.parametrize("times, shares", [
    ([1e-6, 2e-6], None), (None, [0.5, 1.0]), ([2e-6, 1e-6], [0.5, 1.0]), ([1e-6, 2e-6], [0.5]),
    ([1e-6, 2e-6], [-0.1, 1.0]), ([1e-6, 2e-6], [1.0, 0.0]), ([0.0, 1e-6], [0.5, 1.0])])
def test_start_profiles_that_cannot_hold_fail(times, shares):
    print(f"start profile {times} {shares}")
    with pytest.raises(ModelError):
        made_up(start_times_s=times, start_share=shares)


def test_parameter_files_without_a_start_profile_start_settled():
    print("a parameter file of the fields before the start profile")
    content = json.loads(made_up().to_json())
    del content["start_times_s"], content["start_share"]
    parameters = PlantParameters.from_json(json.dumps(content))
    assert parameters.start_times_s is None and parameters.start_share is None
    plant = held(0.5 * VDDA)
    assert plant.frequency_hz() == pytest.approx(3.2e9, rel=1e-9)


# Measurements behind the parameters

def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_for_plant", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_perr_threshold_from_its_flags():
    print("perr flags over growing lags")
    blocks = bench_module("loop_blocks")
    lags = blocks.PERR_LAGS
    flags = [lag > 0.31e-9 for lag in lags]
    assert blocks.threshold_from_flags(lags, flags, "ref") == pytest.approx(0.3125e-9, abs=1e-15)
    for bad in ([False] * len(lags), [True] * len(lags), flags[:10] + [False] + flags[11:]):
        with pytest.raises(blocks.BlockError):
            blocks.threshold_from_flags(lags, bad, "ref")


def test_perr_flags_read_before_each_period():
    print("synthetic perr: set after comparisons 4 to 9 and 20 onward")
    blocks = bench_module("loop_blocks")
    count = len(blocks.PERR_LAGS)
    t = np.linspace(0, 1e-9 + 2 * count * blocks.PERR_PERIOD, 200001)
    expected = [4 <= k <= 9 or k >= 20 for k in range(2 * count)]
    perr = np.zeros_like(t)
    for k, high in enumerate(expected):
        start = 1e-9 + k * blocks.PERR_PERIOD + 1.5e-9
        perr[(t >= start) & (t < start + blocks.PERR_PERIOD)] = 1.2 if high else 0.0
    first, second = blocks.perr_flags(t, perr, 1.2)
    assert first + second == expected
    with pytest.raises(blocks.BlockError):
        blocks.perr_flags(t[: t.size // 2], perr[: t.size // 2], 1.2)


def test_header_copy_at_another_temperature(tmp_path):
    print("header with its .temp line replaced")
    tuning = bench_module("tuning")
    header = tmp_path / "corner.spice"
    header.write_text("* typical\n.lib models.lib mos_tt\n.temp 25\n.param vdd=2.5\n")
    copy = tuning.temperature_header(header, -40.0, tmp_path / "cold")
    assert copy.read_text().splitlines()[2] == ".temp -40"
    assert ".param vdd=2.5" in copy.read_text()
    header.write_text("* no temperature\n.param vdd=2.5\n")
    with pytest.raises(tuning.TuningError):
        tuning.temperature_header(header, -40.0, tmp_path / "none")


def test_dac_filter_elements_from_the_netlist():
    print("gyro_dac's RF and CF found by their nodes")
    filters = bench_module("filter_values")
    netlist = "\n".join([
        ".subckt gyro_dac vdda vss code0 fast gyr gref",
        "XRD gyr_raw gref vss rppd w=1e-6 l=108.9e-6 m=1 b=0",
        "XRF gyr_raw gyr vss rppd w=0.5e-6 l=567e-6 m=1 b=0",
        "XCF gyr vss cap_cmim w=31.6e-6 l=31.6e-6 m=1",
        "XCR gref vss cap_cmim w=26e-6 l=26e-6 m=1",
        ".ends gyro_dac", ""])
    resistor, capacitor = filters.dac_filter_elements(netlist)
    assert resistor[0] == "XRF" and capacitor[0] == "XCF"
    with pytest.raises(filters.FilterError):
        filters.dac_filter_elements(netlist.replace("XCF gyr vss", "XCF gyr_raw vss"))
