"""Loop bench helpers"""

import importlib.util
import math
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
