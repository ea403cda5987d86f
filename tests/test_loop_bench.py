"""Loop bench helpers"""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import measure, stress

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
SPEC = importlib.util.spec_from_file_location("loop_bench", SCRIPT)
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDDA = 2.5
FB_EDGES = 13.7758e-9 + 10e-9 * np.arange(4)


# Phase-step sign

def test_above_centre_feedback_leads():
    assert loop.step_sign(1.30, VDDA) == 1


def test_below_centre_feedback_lags():
    assert loop.step_sign(1.20, VDDA) == -1


@pytest.mark.parametrize("vctrl, vdda", [
    (float("nan"), VDDA), ("high", VDDA), (None, VDDA), (-0.1, VDDA), (2.6, VDDA), (1.2, 0.0), (1.2, "x")])
def test_garbled_sign_input_raises(vctrl, vdda):
    with pytest.raises(ValueError):
        loop.step_sign(vctrl, vdda)


# Reference placement

def test_reference_after_fb_when_above_centre():
    first = loop.reference_edge(FB_EDGES, 1.30, VDDA)
    assert first == pytest.approx(FB_EDGES[0] + 0.7e-9, abs=1e-15)


def test_reference_before_fb_when_below_centre():
    first = loop.reference_edge(FB_EDGES, 1.20, VDDA)
    assert first == pytest.approx(FB_EDGES[0] - 0.7e-9, abs=1e-15)


@pytest.mark.parametrize("vctrl, sign", [(1.30, -1), (1.20, 1)])
def test_placed_step_measures_0p7_ns_with_the_right_sign(vctrl, sign):
    first = loop.reference_edge(FB_EDGES, vctrl, VDDA)
    reference = first + 10e-9 * np.arange(4)
    errors = measure.edge_errors(reference, FB_EDGES)
    assert errors[0] == pytest.approx(sign * 0.7e-9, abs=1e-15)
    assert measure.initial_error(reference, FB_EDGES) == pytest.approx(0.7e-9, abs=1e-15)


@pytest.mark.parametrize("edges", [
    [13.7e-9], [], [20e-9, 10e-9], [10e-9, 15e-9, 25e-9], [10e-9, float("nan")], [[10e-9, 20e-9]]])
def test_garbled_fb_edges_raise(edges):
    with pytest.raises(ValueError):
        loop.reference_edge(edges, 1.30, VDDA)


@pytest.mark.parametrize("step", [0.0, -0.7e-9, 6e-9, "wide"])
def test_bad_step_raises(step):
    with pytest.raises(ValueError):
        loop.reference_edge(FB_EDGES, 1.30, VDDA, step=step)


def test_step_before_start_raises():
    with pytest.raises(ValueError):
        loop.reference_edge([0.5e-9, 10.5e-9], 1.20, VDDA)


def test_pulse_delay_puts_mid_swing_on_the_edge():
    assert loop.pulse_delay(14.4758e-9, 50e-12) == pytest.approx(14.4508e-9, abs=1e-18)
    with pytest.raises(ValueError):
        loop.pulse_delay(10e-12, 50e-12)


# Codes and lock-point search

def test_bits_are_lsb_first():
    assert loop.bits(7, 4) == [1, 1, 1, 0]
    assert loop.bits(32, 6) == [0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code, width", [(16, 4), (-1, 4), (True, 4), (2.0, 4)])
def test_bad_code_raises(code, width):
    with pytest.raises(ValueError):
        loop.bits(code, width)


def test_analysis_seconds_from_log():
    text = "Transient timepoints = 10\nTotal analysis time (seconds) = 22.24\n"
    assert loop.analysis_seconds(text) == 22.24
    with pytest.raises(ValueError):
        loop.analysis_seconds("No. of Data Rows : 10\n")


def test_missing_environment_fails():
    with pytest.raises(loop.BenchError):
        loop.Bench({"SIGNOFF_HEADER": "h.spice"})


# Stress from pair maxima

def _stress_case():
    time = np.linspace(0, 1e-9, 53)
    collector = 1.0 + 0.5 * np.sin(2 * math.pi * 3e9 * time)
    gate = 0.3 * np.cos(2 * math.pi * 1e9 * time)
    devices = [("xdut.q1", "npn13G2", {"c": "xdut.c", "b": "xdut.b", "e": "0", "bn": "0"}),
               ("xdut.m1", "sg13_lv_nmos", {"d": "xdut.c", "g": "xdut.g", "s": "0", "b": "0"})]
    columns = {"xdut.c": collector, "xdut.b": np.full_like(time, 0.8), "xdut.g": gate}
    return devices, columns


def _maxima(pairs, columns):
    def volts(node):
        return 0.0 if node == "0" else columns[node]
    return [float(np.max(np.abs(volts(a) - volts(b)))) for a, b, _ in pairs]


def test_pair_maxima_match_whole_record():
    devices, columns = _stress_case()
    pairs = stress.pairs(devices)
    found = loop.worst_stress(pairs, _maxima(pairs, columns), devices)
    whole = stress.stress_pct(columns, devices)
    assert found[0] == pytest.approx(whole[0], rel=1e-9)
    assert found[1] == whole[1]


def test_worst_pair_in_both_orders():
    devices = [("xdut.q1", "npn13G2", {"c": "a", "b": "b", "e": "0", "bn": "0"}),
               ("xdut.m1", "sg13_hv_nmos", {"d": "d", "g": "g", "s": "0", "b": "0"})]
    pairs = stress.pairs(devices)
    maxima = {("0", "a"): 1.5, ("0", "d"): 3.0}
    values = [maxima.get((a, b), 0.1) for a, b, _ in pairs]
    assert loop.worst_stress(pairs, values, devices)[1] == "xdut.q1"
    maxima = {("0", "a"): 0.8, ("0", "d"): 3.3}
    values = [maxima.get((a, b), 0.1) for a, b, _ in pairs]
    pct, device, _ = loop.worst_stress(pairs, values, devices)
    assert device == "xdut.m1"
    assert pct == pytest.approx(100 * 3.3 / 3.63)


def test_stress_with_missing_maxima_fails():
    devices, _ = _stress_case()
    pairs = stress.pairs(devices)
    with pytest.raises(loop.BenchError):
        loop.worst_stress(pairs, [1.0], devices)
    with pytest.raises(loop.BenchError):
        loop.worst_stress(pairs, [float("nan")] * len(pairs), devices)


def test_oscillator_nodes_map_to_the_top_level():
    assert loop.top_node("outp") == "xdut.tankp"
    assert loop.top_node("xcore.xqap.t") == "xdut.xcore.xqap.t"
    assert loop.top_node("xfcd.cp") == "xfcd.cp"
    assert loop.top_node("bufn") == "clk_outn"
    assert loop.top_node("band3") is None
    assert loop.top_node("xctankp.1") is None


# Timing slice

@pytest.mark.parametrize("length", [0.0, -20e-9, math.nan])
def test_slice_of_no_length_raises(length):
    with pytest.raises(loop.BenchError):
        loop.timed_slice(None, length)


# Settling top level and its parameters

SETTLE_DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_settle.spice"
CURVE_V = np.linspace(0.35, 0.65, 13) * VDDA
CURVE_HZ = 3.2e9 + 330e6 * (CURVE_V - 0.5 * VDDA) + 2e7 * (CURVE_V - 0.5 * VDDA) ** 2


def _parameters(lines):
    found = {}
    for line in lines:
        assert line.startswith(".param ")
        for word in line.split()[1:]:
            name, value = word.split("=")
            found[name] = float(value)
    return found


def test_curve_lines_hold_every_point_in_order():
    found = _parameters(loop.oscillator_parameters(CURVE_V, CURVE_HZ))
    assert len(found) == 26
    for k in range(13):
        assert found[f"settle_v{k}"] == pytest.approx(CURVE_V[k], abs=1e-6)
        assert found[f"settle_f{k}"] == pytest.approx(CURVE_HZ[k], abs=1e-3)


@pytest.mark.parametrize("volts, hertz", [
    (CURVE_V[:12], CURVE_HZ[:12]), (CURVE_V, CURVE_HZ[:12]), (CURVE_V[::-1], CURVE_HZ), (CURVE_V, CURVE_HZ[::-1]),
    (CURVE_V, np.r_[CURVE_HZ[:12], np.nan]), (CURVE_V, -CURVE_HZ), ("curve", CURVE_HZ)])
def test_garbled_curve_raises(volts, hertz):
    with pytest.raises(ValueError):
        loop.oscillator_parameters(volts, hertz)


def test_settle_deck_uses_exactly_the_bench_parameters():
    text = SETTLE_DECK.read_text()
    used = set(re.findall(r"\bsettle_\w+", text))
    given = set(_parameters(loop.oscillator_parameters(CURVE_V, CURVE_HZ)
                            + loop.divider_parameters(0.9e-9, 2000, 30e-12, 40.0, 1.2e-6, -2.5)
                            + loop.load_parameters(0.12e-12)))
    assert used == given


def test_settle_deck_has_the_top_level_ports():
    top = (Path(__file__).resolve().parent.parent / "cells" / "dulgyro.spice").read_text()

    def ports(text):
        found = re.search(r"^\.subckt\s+dulgyro\s+(.*?)\n(?!\+)", text, re.S | re.M)
        return found.group(1).replace("\n+", " ").split()

    assert ports(SETTLE_DECK.read_text()) == ports(top)


def _frequency(volts):
    """f(vctrl) as the deck's pwl() gives it, linear between the points and along the end segments."""
    volts = np.atleast_1d(volts)
    inside = np.interp(volts, CURVE_V, CURVE_HZ)
    low = CURVE_HZ[0] + (volts - CURVE_V[0]) * (CURVE_HZ[1] - CURVE_HZ[0]) / (CURVE_V[1] - CURVE_V[0])
    high = CURVE_HZ[-1] + (volts - CURVE_V[-1]) * (CURVE_HZ[-1] - CURVE_HZ[-2]) / (CURVE_V[-1] - CURVE_V[-2])
    return np.where(volts < CURVE_V[0], low, np.where(volts > CURVE_V[-1], high, inside))


def test_first_fb_edge_falls_where_placed():
    frequency = float(_frequency(1.30)[0])
    latency = 0.9e-9
    theta0 = loop.divider_offset(frequency, latency, first_fb_s=7.5e-9)
    time = np.linspace(5e-9, 30e-9, 200001)

    # divided phase of the deck at a constant vctrl, phase integrator started at 0
    phase = (frequency - 3.2e9) * time
    divided = (3.2e9 * time + phase - frequency * latency) / 32 - theta0
    fb = np.sin(2 * np.pi * divided)
    rises = measure.crossings(time, fb, 0.0, "rise")
    assert rises[0] == pytest.approx(7.5e-9, abs=1e-13)
    assert np.diff(rises) == pytest.approx(32 / frequency, abs=1e-13)

    # the divider's release at 5 ns sees fb low, so it makes no edge of its own
    assert fb[0] < -0.9


FIT_OHMS = [250, 500, 1000, 2000]
FIT_RISES = [20e-12, 26e-12, 36e-12, 58e-12]
FIT_DELAYS = [3e-12, 6e-12, 12e-12, 24e-12]


def test_fitted_drive_interpolates_the_runs():
    ohms, delay = loop.fitted_drive(FIT_OHMS, FIT_RISES, FIT_DELAYS, 31e-12)
    assert ohms == pytest.approx(750)
    assert delay == pytest.approx(9e-12)
    assert loop.fitted_drive(FIT_OHMS, FIT_RISES, FIT_DELAYS, 58e-12) == pytest.approx((2000, 24e-12))


@pytest.mark.parametrize("ohms, rises, target", [
    (FIT_OHMS, FIT_RISES, 15e-12), (FIT_OHMS, FIT_RISES, 70e-12), (FIT_OHMS[::-1], FIT_RISES, 31e-12),
    (FIT_OHMS, FIT_RISES[::-1], 31e-12), (FIT_OHMS[:3], FIT_RISES, 31e-12), (FIT_OHMS, FIT_RISES, math.nan),
    ([250], [20e-12], 20e-12)])
def test_a_fit_that_cannot_give_the_rise_raises(ohms, rises, target):
    with pytest.raises(ValueError):
        loop.fitted_drive(ohms, rises, FIT_DELAYS[:len(rises)], target)


def test_drive_leads_by_the_fb_delay():
    assert loop.drive_latency(0.9e-9, 12e-12) == pytest.approx(0.888e-9, abs=1e-18)
    for delay in (-1e-12, 0.9e-9, math.nan):
        with pytest.raises(ValueError):
            loop.drive_latency(0.9e-9, delay)


def test_edge_gain_gives_the_drive_rise():
    gain = loop.edge_gain(2e-12)
    time = np.linspace(-20e-12, 20e-12, 40001)
    drive = 0.5 * (1 + np.tanh(gain * np.sin(2 * np.pi * 1e8 * time)))
    rise = measure.crossings(time, drive, 0.8, "rise")[0] - measure.crossings(time, drive, 0.2, "rise")[0]
    assert rise == pytest.approx(2e-12, rel=1e-3)


def test_parts_end_three_quarters_after_a_reference_edge():
    end = loop.part_end(8.2e-9, 1.2e-6)
    assert end >= 1.2e-6
    assert end - 10e-9 < 1.2e-6
    assert ((end - 8.2e-9) / 10e-9) % 1 == pytest.approx(0.75, abs=1e-9)
    assert loop.local_reference(8.2e-9, end) == pytest.approx(2.5e-9, abs=1e-18)
    assert loop.local_reference(8.2e-9, 0.0) == pytest.approx(8.2e-9, abs=1e-18)


# Settled criterion

def test_settled_when_the_error_stops_moving():
    errors = 700e-12 * np.exp(-np.arange(150) / 15.0) - 15e-12
    assert not loop.settled(errors[:60])
    assert loop.settled(errors)


def test_a_drifting_or_short_error_is_not_settled():
    assert not loop.settled(np.linspace(0, 30e-12, 25))
    assert loop.settled(np.linspace(0, 15e-12, 25))
    assert not loop.settled(np.zeros(20))
    ringing = np.r_[np.zeros(30), 1.5e-12 * (-1) ** np.arange(5), np.zeros(16)]
    assert not loop.settled(ringing)


@pytest.mark.parametrize("errors", [[], [[1e-12, 2e-12]], [1e-12, math.nan] * 20, "errors"])
def test_garbled_errors_raise_in_the_settled_check(errors):
    with pytest.raises(ValueError):
        loop.settled(errors)


# Count of oscillator periods in each feedback period

def _tank(divisions, frequency=3.2e9, latency=0.9e-9, step=2e-12):
    """Tank differential voltage and fb rising edges, each feedback period holding the given counts."""
    time = np.arange(0, (sum(divisions) + 40) / frequency, step)
    tank = 0.3 * np.sin(2 * np.pi * frequency * time + 0.1)
    rises = measure.crossings(time, tank, 0.0, "rise")
    marks = np.cumsum([3] + list(divisions))
    return time, tank, rises[marks] + latency


def test_ten_periods_of_32():
    time, tank, edges = _tank([32] * 10)
    counts = loop.periods_per_feedback(time, tank, edges)
    assert list(counts) == [32] * 10
    assert loop.count_problems(counts) == []


@pytest.mark.parametrize("divisions", [[32] * 4 + [31] + [32] * 5, [33] + [32] * 9, [32] * 9 + [16]])
def test_a_wrong_count_is_reported(divisions):
    time, tank, edges = _tank(divisions)
    counts = loop.periods_per_feedback(time, tank, edges)
    assert list(counts) == divisions
    problems = loop.count_problems(counts)
    assert len(problems) == 1
    assert f"holds {[d for d in divisions if d != 32][0]} " in problems[0]


def test_too_few_feedback_periods_are_reported():
    time, tank, edges = _tank([32] * 9)
    assert loop.count_problems(loop.periods_per_feedback(time, tank, edges))


@pytest.mark.parametrize("edges", [[5e-9], [5e-9, 4e-9], [5e-9, math.nan], [-1e-9, 5e-9], [5e-9, 1e-3]])
def test_garbled_fb_edges_raise_in_the_count(edges):
    time, tank, _ = _tank([32] * 10)
    with pytest.raises(ValueError):
        loop.periods_per_feedback(time, tank, edges)


# First corrections

@pytest.mark.parametrize("start, before, after, errors", [
    (1.39, 1.390, 1.370, [-700e-12, -640e-12, -560e-12]),
    (1.10, 1.100, 1.120, [700e-12, 650e-12, 580e-12])])
def test_corrections_toward_the_centre_pass(start, before, after, errors):
    assert loop.correction_problems(before, after, start, VDDA, errors) == []


@pytest.mark.parametrize("start, before, after", [(1.39, 1.390, 1.400), (1.10, 1.100, 1.090)])
def test_a_pulse_away_from_the_centre_fails(start, before, after):
    problems = loop.correction_problems(before, after, start, VDDA, [-700e-12, -600e-12, -500e-12])
    assert len(problems) == 1 and "away from the window centre" in problems[0]


@pytest.mark.parametrize("errors, edge", [
    ([-700e-12, -710e-12, -500e-12], 2), ([-700e-12, -600e-12, -700e-12], 3), ([700e-12, 650e-12, -720e-12], 3)])
def test_an_error_that_does_not_shrink_fails(errors, edge):
    problems = loop.correction_problems(1.390, 1.370, 1.39, VDDA, errors)
    assert len(problems) == 1 and f"reference edge {edge} " in problems[0]


def test_too_few_errors_fail_the_correction_check():
    assert loop.correction_problems(1.390, 1.370, 1.39, VDDA, [-700e-12, -600e-12])
    with pytest.raises(ValueError):
        loop.correction_problems(1.390, 1.370, 1.39, VDDA, [])


# Pump current at the calibrated code

def test_pump_current_from_the_line_through_the_codes():
    codes = [0, 14, 31]
    currents = np.array([[150e-6, 151e-6], [255e-6, 256e-6], [382.5e-6, 383.5e-6]])
    assert loop.pump_at_code(codes, currents, 18) == pytest.approx([285e-6, 286e-6], rel=1e-9)
    with pytest.raises(ValueError):
        loop.pump_at_code(codes, currents[:2], 18)
    with pytest.raises(ValueError):
        loop.pump_at_code([14], currents[:1], 18)


def test_edge_gain_rejects_no_rise():
    with pytest.raises(ValueError):
        loop.edge_gain(0.0)


# Deck text

def _bench(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    return loop.Bench({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                       "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "2.5",
                       "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "25"})


def test_reset_pulse_rises_and_falls_once(tmp_path):
    bench = _bench(tmp_path)
    text = bench.deck("pre", bench.top, 9, 18, False, None, [], [], release=30e-9, pulse=(38e-9, 2e-9))
    source = [line for line in text.splitlines() if line.startswith("vref ")][0]
    points = [float(word) if "{" not in word else 1.2 for word in source.split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    assert np.interp(38e-9, times, levels) == pytest.approx(0.6)
    assert np.interp(40e-9, times, levels) == pytest.approx(0.6)
    assert np.interp(39e-9, times, levels) == pytest.approx(1.2)
    assert levels[-1] == 0


def test_settle_deck_sets_its_parameters_before_the_top_level(tmp_path):
    bench = _bench(tmp_path)
    parameters = loop.oscillator_parameters(CURVE_V, CURVE_HZ)
    text = bench.deck("settle", bench.settle_top, 9, 18, True, 8.2e-9, [], [], release="released",
                      parameters=parameters, method="gear").splitlines()
    assert text.index(parameters[-1]) < text.index(f".include {bench.settle_top}")
    assert "vreset reset_source 0 {vddd}" in text
    assert ".options method=gear klu rshunt=1e10" in text
    levels = {line.split()[0]: line.split()[3] for line in text if line.startswith("vcode_icp")}
    assert [levels[f"vcode_icp{k}"] for k in range(5)] == ["0", "{vddd}", "0", "0", "{vddd}"]
