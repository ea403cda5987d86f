"""Model bench edge and divider noise helpers"""
import math
import pathlib
import sys
from concurrent.futures import Future

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_blocks  # noqa: E402
import model_bench  # noqa: E402


def test_crossing_of_a_sine_gives_its_slew_and_window():
    print("crossing figures of a 1.6 GHz sine")
    time = np.arange(0, 20e-9, 1e-12)
    peak, frequency = 0.3, 1.6e9
    plus = 1.5 + 0.5 * peak * np.sin(2 * math.pi * frequency * time)
    minus = 1.5 - 0.5 * peak * np.sin(2 * math.pi * frequency * time)
    instant, slew, window = model_bench.crossing_figures(time, plus, minus, time[-1])
    assert instant < time[-1] - 0.1e-9
    assert abs(slew) == pytest.approx(2 * math.pi * frequency * peak, rel=1e-3)
    assert window == pytest.approx(1 / (math.pi * frequency), rel=1e-3)
    with pytest.raises(RuntimeError):
        model_bench.crossing_figures(time, plus, plus, time[-1])
    with pytest.raises(RuntimeError):
        model_bench.crossing_figures(time[:1000], plus[:1000], minus[:1000], time[999])


def test_edge_noise_adds_kit_gates_and_stages_in_quadrature():
    print("edge noise of kit gates and one stage")
    frequency = np.logspace(3, 10, 71)
    edges = dict(frequency_hz=frequency, inverter_v2_per_hz=1e-17 * (1 + 1e5 / frequency))
    pfd, divider = dict(up_rise_s=30e-12, dn_rise_s=50e-12), dict(fb_rise_s=40e-12)
    slow_stage = 1e-30 * 1e5 / frequency
    stages = {"div1": dict(jitter_s=2e-13, frequency_hz=frequency, time_s2_per_hz=slow_stage)}
    jitter, white, slow = model_bench.edge_time_noise(edges, pfd, divider, stages, 1.2)
    # the median over 100 MHz to 10 GHz, not the least value there
    floor = 1e-17 * (1 + np.median(1e5 / frequency[frequency >= 1e8]))
    assert white == pytest.approx(floor, rel=1e-9)
    assert jitter["pfd"] == pytest.approx(loop_blocks.edge_jitter_s(floor, 40e-12, 1.2, loop_blocks.PFD_STAGES))
    gates = loop_blocks.DIVIDER_STAGES + model_bench.CML2CMOS_GATES
    assert jitter["divider_gates"] == pytest.approx(loop_blocks.edge_jitter_s(floor, 40e-12, 1.2, gates))
    assert jitter["div1"] == 2e-13
    at = int(np.argmin(np.abs(model_bench.NOISE_OFFSETS_HZ - 1e5)))
    offset = model_bench.NOISE_OFFSETS_HZ[at]
    excess = 1e-17 * 1e5 / offset - (floor - 1e-17)
    expected = (loop_blocks.PFD_STAGES * excess / (0.6 * 1.2 / 40e-12) ** 2
                + gates * excess / (0.6 * 1.2 / 40e-12) ** 2 + 1e-30 * 1e5 / offset)
    assert slow[at] == pytest.approx(expected, rel=1e-3)
    with pytest.raises(KeyError):
        model_bench.edge_time_noise({"frequency_hz": frequency}, pfd, divider, stages, 1.2)


def test_tank_common_mode_waits_for_the_cycle_or_fails_with_the_noise_runs():
    print("tank common mode from the noise runs")
    cycle, noise = Future(), Future()
    cycle.set_result(1.356)
    assert model_bench.tank_common_mode(cycle, noise) == 1.356
    failed = Future()
    failed.set_exception(RuntimeError("noise_cycle: ngspice failed"))
    with pytest.raises(RuntimeError):
        model_bench.tank_common_mode(Future(), failed)
    finished = Future()
    finished.set_result({})
    with pytest.raises(model_bench.BenchError):
        model_bench.tank_common_mode(Future(), finished)


def test_held_divider_deck_holds_every_node_but_the_pair_and_the_sources():
    print("held divider deck at one instant")
    circuit = "\n".join(["* chain", "vvdda vdda 0 {vdd}", "vtkp srcp 0 dc 1.25 sin(1.25 0.1 3.2e9 0 0 0)",
                         "vtkn srcn 0 dc 1.25 sin(1.25 0.1 3.2e9 0 0 180)", "xdiv1 vdda 0 tkp tkn d1p d1n ib cml_div2"])
    time = np.array([0.0, 1e-9, 2e-9])
    waves = {"time": time, "v(vdda)": np.full(3, 2.5), "v(srcp)": np.array([1.2, 1.3, 1.4]),
             "v(srcn)": np.array([1.3, 1.2, 1.1]), "v(xdiv1.sp)": np.array([2.0, 2.2, 2.4]),
             "v(xdiv1.sn)": np.array([2.4, 2.2, 2.0]), "v(xdiv1.tm)": np.array([0.8, 0.9, 1.0]),
             "v(xdiv1.xq1#c)": np.zeros(3)}
    deck, common = model_bench.held_divider_deck(circuit, waves, 0.5e-9, "div1", "xdiv1.sp", "xdiv1.sn")
    lines = deck.splitlines()
    assert "vtkp srcp 0 dc 1.250000" in lines and "vtkn srcn 0 dc 1.250000" in lines
    assert "vd_div1 xdiv1.sp xdiv1.sn dc -0.200000 ac 0" in lines
    assert "ll_xdiv1_tm l_xdiv1_tm xdiv1.tm 1e+09" in lines and "vl_xdiv1_tm l_xdiv1_tm 0 dc 0.850000" in lines
    assert "ll_xdiv1_sp l_xdiv1_sp xdiv1.sp 1e+09" in lines
    assert not any(line.startswith(("ll_xdiv1_sn", "ll_vdda", "ll_srcp", "ll_xdiv1_xq1")) for line in lines)
    assert common == pytest.approx(2.2)
    with pytest.raises(model_bench.BenchError):
        model_bench.held_divider_deck(circuit, waves, 0.5e-9, "div2", "xdiv2.sp", "xdiv2.sn")
