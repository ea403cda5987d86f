"""Event simulator: known answers"""

import math
import time

import numpy as np
import pytest

from model import events
from model.loop import ModelError

DIVIDE = 32
REFERENCE_HZ = 100e6
PERIOD_S = 1.0 / REFERENCE_HZ
R_OHM, C1_F, C2_F = 12.2e3, 15e-12, 0.5e-12
ICP_A = 255e-6
KVCO_HZ_PER_V = 300e6
VCTRL_LOCK_V = 1.125


def linear_loop(icp_a=ICP_A, kvco_hz_per_v=KVCO_HZ_PER_V, table_v=(0.0, 2.5), **delays):
    """Linear tuning through 3.2 GHz at VCTRL_LOCK_V, equal constant pump currents."""
    vctrl_table = np.array(table_v)
    frequency_table = DIVIDE * REFERENCE_HZ + kvco_hz_per_v * (vctrl_table - VCTRL_LOCK_V)
    timing = {"reset_s": 0.4e-9, "clock_to_out_s": 0.1e-9, "divider_delay_s": 0.0}
    timing.update(delays)
    return events.Loop(vctrl_table, frequency_table, [0.0, 2.5], [icp_a, icp_a], [icp_a, icp_a],
                       R_OHM, C1_F, C2_F, DIVIDE, REFERENCE_HZ, **timing)


def measured_loop():
    """Curved tuning table and a pump with a slope and 1% of mismatch."""
    vctrl_table = np.linspace(0.0, 2.5, 26)
    frequency_table = 3.2e9 + 300e6 * (vctrl_table - VCTRL_LOCK_V) + 20e6 * np.sin(3 * vctrl_table)
    return events.Loop(vctrl_table, frequency_table, [0.5, 1.25, 2.0],
                       [250e-6, 255e-6, 260e-6], [262e-6, 257e-6, 251e-6],
                       R_OHM, C1_F, C2_F, DIVIDE, REFERENCE_HZ,
                       reset_s=0.43e-9, clock_to_out_s=0.15e-9, divider_delay_s=0.3e-9)


def lock_point_v(loop):
    """vctrl where f = N f_ref on the table."""
    return float(np.interp(DIVIDE * REFERENCE_HZ, loop.frequency_table_hz, loop.vctrl_table_v))


# Linear sampled model

def filter_phase_response(tau_s):
    """Integral over tau of the vctrl response to a unit charge at tau = 0 (V s / C):
    tau / (C1 + C2) + R C1^2 / (C1 + C2)^2 (1 - exp(-tau / tau_p))."""
    c_total = C1_F + C2_F
    tau_pole = R_OHM * C1_F * C2_F / c_total
    return tau_s / c_total + R_OHM * C1_F ** 2 / c_total ** 2 * (1 - math.exp(-tau_s / tau_pole))


def charge_per_cycle_errors(step_s, cycles, offset_s):
    """e_k = e_0 - (Kvco Icp / f) sum over j < k of e_j h((k - j) T - offset): the charge
    Icp e_j is an impulse at reference edge j plus the PFD offset."""
    gain = KVCO_HZ_PER_V * ICP_A / (DIVIDE * REFERENCE_HZ)
    errors = [step_s]
    for k in range(1, cycles):
        errors.append(step_s - gain * sum(errors[j] * filter_phase_response((k - j) * PERIOD_S - offset_s)
                                          for j in range(k)))
    return np.array(errors)


@pytest.mark.parametrize("step_s", [20e-12, -20e-12])
def test_small_step_follows_the_charge_per_cycle_model(step_s):
    print(f"small step of {step_s * 1e12:+.0f} ps against the charge-per-cycle recursion")
    loop = linear_loop()
    simulated = events.step_response(loop, VCTRL_LOCK_V, VCTRL_LOCK_V, step_s, 30)
    expected = charge_per_cycle_errors(step_s, 30, loop.clock_to_out_s)
    assert np.max(np.abs(simulated - expected)) < 0.005 * abs(step_s)
    assert np.max(np.abs(simulated)) == pytest.approx(abs(step_s), rel=0.01)
    assert np.sign(simulated[1]) == np.sign(step_s)


def test_refined_steps_move_edges_by_well_under_a_picosecond(monkeypatch):
    print("edge errors with sub-steps and phase pieces cut eightfold")
    loop = measured_loop()
    vctrl = lock_point_v(loop)
    coarse = events.step_response(loop, vctrl, vctrl, 0.7e-9, 40)
    monkeypatch.setattr(events, "PUMP_SUBSTEP_S", events.PUMP_SUBSTEP_S / 8)
    monkeypatch.setattr(events, "PHASE_PIECE_S", events.PHASE_PIECE_S / 8)
    fine = events.step_response(loop, vctrl, vctrl, 0.7e-9, 40)
    assert np.max(np.abs(coarse - fine)) < 0.05e-12


# Pump off

def test_pump_off_holds_vctrl_and_spaces_edges_by_n_over_f():
    print("pump off: vctrl held and feedback edges N / f apart")
    loop = linear_loop(icp_a=0.0)
    vctrl = 1.3
    f_hz = float(events.frequency_hz(loop, vctrl))
    theta = events.feedback_phase(loop, vctrl, vctrl, 2e-9)
    run = events.simulate(loop, events.State(vctrl, vctrl, theta), 5e-9, 20)
    assert np.max(np.abs(run["vctrl_v"] - vctrl)) < 1e-12
    assert np.all(run["charge_c"] == 0.0)
    assert run["t_fb_s"][0] == pytest.approx(2e-9, abs=1e-17)
    assert np.max(np.abs(np.diff(run["t_fb_s"]) - DIVIDE / f_hz)) < 1e-17


def test_pump_off_conserves_filter_charge():
    print("pump off: C1 and C2 share their charge")
    loop = linear_loop(icp_a=0.0)
    vctrl, c1 = 1.4, 1.0
    run = events.simulate(loop, events.State(vctrl, c1, 0.0), 0.0, 20)
    mean_v = (C1_F * c1 + C2_F * vctrl) / (C1_F + C2_F)
    assert run["vctrl_v"][0] == vctrl
    assert run["vctrl_v"][-1] == pytest.approx(mean_v, abs=1e-12)
    assert np.all(np.diff(run["vctrl_v"]) < 0)


@pytest.mark.parametrize("offset_hz", [5e6, -12e6])
def test_frequency_error_gives_an_exact_phase_ramp(offset_hz):
    print(f"pump off, {offset_hz / 1e6:+.0f} MHz: edge error ramps by N / f - 1 / f_ref a cycle")
    loop = linear_loop(icp_a=0.0, divider_delay_s=0.25e-9)
    f_hz = DIVIDE * REFERENCE_HZ + offset_hz
    vctrl = VCTRL_LOCK_V + offset_hz / KVCO_HZ_PER_V
    errors = events.step_response(loop, vctrl, vctrl, 0.0, 10)
    assert abs(errors[0]) < 1e-17
    assert np.max(np.abs(np.diff(errors) - (DIVIDE / f_hz - PERIOD_S))) < 1e-17


# PFD

def test_reset_overlap_sends_no_net_charge_at_zero_error():
    print("zero error: both outputs for the reset overlap, equal currents cancel")
    loop = linear_loop()
    run = events.simulate(loop, events.State(VCTRL_LOCK_V, VCTRL_LOCK_V,
                                             events.feedback_phase(loop, VCTRL_LOCK_V, VCTRL_LOCK_V, 5e-9)),
                          5e-9, 10)
    assert np.max(np.abs(run["error_s"])) < 1e-17
    assert np.max(np.abs(run["charge_c"])) < 1e-25


@pytest.mark.parametrize("step_s", [0.2e-9, -0.3e-9])
def test_pulse_charge_is_icp_times_the_edge_error(step_s):
    print(f"{step_s * 1e9:+.1f} ns: equal currents deliver Icp times the edge error")
    loop = linear_loop()
    theta = events.feedback_phase(loop, VCTRL_LOCK_V, VCTRL_LOCK_V, 5e-9 + step_s)
    run = events.simulate(loop, events.State(VCTRL_LOCK_V, VCTRL_LOCK_V, theta), 5e-9, 1)
    assert run["charge_c"][0] == pytest.approx(ICP_A * run["error_s"][0], rel=1e-9)


def test_mismatch_charges_for_the_reset_overlap():
    print("zero error with UP 2% above DN: charge (I_up - I_dn) t_reset a cycle")
    loop = events.Loop([0.0, 2.5], [2.8e9, 3.6e9], [0.0, 2.5], [255e-6, 255e-6], [250e-6, 250e-6],
                       R_OHM, C1_F, C2_F, reset_s=0.5e-9, clock_to_out_s=0.1e-9)
    theta = events.feedback_phase(loop, 1.25, 1.25, 5e-9)
    run = events.simulate(loop, events.State(1.25, 1.25, theta), 5e-9, 1)
    assert run["charge_c"][0] == pytest.approx(5e-6 * 0.5e-9, rel=1e-9)


@pytest.mark.parametrize("offset_hz, sign", [(-320e6, 1), (320e6, -1)])
def test_frequency_error_keeps_its_sign_across_cycle_slips(offset_hz, sign):
    print(f"{offset_hz / 1e6:+.0f} MHz with a weak pump: every cycle's charge has one sign")
    loop = linear_loop(icp_a=1e-6, table_v=(-5.0, 8.0))
    vctrl = VCTRL_LOCK_V + offset_hz / KVCO_HZ_PER_V
    run = events.simulate(loop, events.State(vctrl, vctrl, 0.5), 5e-9, 40)
    assert np.ptp(run["error_s"]) > 2 * PERIOD_S
    assert np.all(sign * run["charge_c"] >= 0)
    assert sign * (run["vctrl_v"][-1] - vctrl) > 0


def test_step_beyond_half_a_period_locks():
    print("feedback 7 ns behind: the PFD pulls the loop in")
    loop = linear_loop(kvco_hz_per_v=100e6, table_v=(-8.0, 12.0))
    cycles = events.settle_time(loop, VCTRL_LOCK_V, VCTRL_LOCK_V, 0.7 * PERIOD_S, 10e-12,
                                max_cycles=300)
    print(f"settled after {cycles} cycles")
    assert 0 < cycles < 280


# Settling

def test_large_step_settles_and_reports_its_runtime():
    loop = measured_loop()
    vctrl = lock_point_v(loop)
    start = time.perf_counter()
    cycles = events.settle_time(loop, vctrl, vctrl, -0.7e-9, 10e-12, last=20, max_cycles=150)
    settle_s = time.perf_counter() - start
    start = time.perf_counter()
    errors = events.step_response(loop, vctrl, vctrl, -0.7e-9)
    step_s = time.perf_counter() - start
    print(f"0.7 ns step settles within 10 ps after {cycles} cycles "
          f"(1.5 us run {settle_s:.3f} s, 10-cycle response {step_s:.3f} s)")
    assert 0 < cycles <= 130
    assert errors.size == 10
    assert errors[0] == pytest.approx(-0.7e-9, abs=1e-15)
    assert errors[1] > errors[0]


def test_disabled_pump_never_settles():
    print("pump disabled: no settling")
    loop = linear_loop(icp_a=0.0)
    with pytest.raises(ModelError, match="does not settle"):
        events.settle_time(loop, VCTRL_LOCK_V, VCTRL_LOCK_V, 0.7e-9, 10e-12, max_cycles=60)


def test_vctrl_just_past_the_table_follows_the_end_segment():
    print("vctrl 1 mV past the table's end takes the end segment's slope")
    loop = linear_loop(table_v=(1.0, 1.2))
    end = events.frequency_hz(loop, 1.2)
    slope = (events.frequency_hz(loop, 1.2) - events.frequency_hz(loop, 1.1)) / 0.1
    assert float(events.frequency_hz(loop, 1.201)) == pytest.approx(float(end + 0.001 * slope))
    with pytest.raises(ModelError, match="outside the tuning table"):
        events.frequency_hz(loop, 1.2 + 0.011)


def test_vctrl_beyond_the_tuning_table_raises():
    print("vctrl past the tuning table stops the run")
    loop = linear_loop(table_v=(1.0, 1.2))
    with pytest.raises(ModelError, match="outside the tuning table"):
        events.step_response(loop, VCTRL_LOCK_V, VCTRL_LOCK_V, 0.7e-9)


# Agreement measure

def test_step_error_known_answers():
    print("step error: largest cycle-by-cycle difference over the first ten edges")
    model = np.linspace(700e-12, 0.0, 10)
    transistor = model.copy()
    assert events.step_error_pct(model, transistor, 0.7e-9) == 0.0
    transistor[3] += 70e-12
    assert events.step_error_pct(model, transistor, 0.7e-9) == pytest.approx(10.0)
    assert events.step_error_pct(model, transistor, -0.7e-9) == pytest.approx(10.0)
    transistor[6] -= 140e-12
    assert events.step_error_pct(model, transistor, 0.7e-9) == pytest.approx(20.0)
    longer_model = np.append(model, 1e-9)
    longer_transistor = np.append(transistor, -1e-9)
    assert events.step_error_pct(longer_model, longer_transistor, 0.7e-9) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor, step", [
    (np.zeros(10), np.zeros(11), 0.7e-9),
    (np.zeros(9), np.zeros(9), 0.7e-9),
    (np.append(np.zeros(9), np.nan), np.zeros(10), 0.7e-9),
    (np.zeros(10), np.append(np.zeros(9), np.inf), 0.7e-9),
    (np.zeros(10), np.zeros(10), 0.0),
    (np.zeros(10), np.zeros(10), float("nan")),
])
def test_step_error_refuses_bad_inputs(model, transistor, step):
    print(f"step error refuses {model.size} against {transistor.size} edges, step {step}")
    with pytest.raises(ModelError):
        events.step_error_pct(model, transistor, step)


@pytest.mark.parametrize("change", [
    {"frequency_table_hz": [3.2e9]},
    {"vctrl_table_v": [1.0, 0.5]},
    {"frequency_table_hz": [-1.0, 3.2e9]},
    {"up_a": [-1e-6, 255e-6]},
    {"c2_f": 0.0},
    {"reset_s": 0.0},
    {"divide": 32.5},
])
def test_bad_loop_inputs_raise(change):
    print(f"loop refuses {change}")
    values = {"vctrl_table_v": [0.0, 2.5], "frequency_table_hz": [2.8e9, 3.6e9],
              "pump_vctrl_v": [0.0, 2.5], "up_a": [255e-6, 255e-6], "dn_a": [255e-6, 255e-6],
              "r_ohm": R_OHM, "c1_f": C1_F, "c2_f": C2_F, "divide": DIVIDE,
              "reset_s": 0.4e-9, "clock_to_out_s": 0.1e-9}
    values.update(change)
    with pytest.raises(ModelError):
        events.Loop(**values)
