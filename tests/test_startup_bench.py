"""Oscillator start bench: frequency windows and the plant's start profile"""
import importlib.util
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("startup_bench", BENCHES / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)


def snapshot(values, extra=()):
    """wrnodev text of twelve core nodes at values(k), and extra lines."""
    return "\n".join([f".ic v(xcore.n{k}) = {values(k)}" for k in range(12)] + list(extra))


def empty_cells():
    """A netlist of the bench's cells with their ports and nothing inside."""
    cells = dict(startup.osc.NETS, cml_div2={}, cml_buf={})
    return "\n".join(f".subckt {cell} {' '.join(nets)}\n.ends" for cell, nets in cells.items())


def test_windows_read_zero_until_the_tank_runs():
    print("flat for 25 ns, then 3.2 GHz at 0.2 V")
    time_s = np.arange(0, 60e-9, 5e-12)
    wave = np.where(time_s > 25e-9, 0.2 * np.sin(2 * np.pi * 3.2e9 * time_s), 1e-4 * np.sin(2 * np.pi * 3.2e9 * time_s))
    ends, frequency = startup.profile(time_s, wave)
    assert ends == pytest.approx([10e-9, 20e-9, 30e-9, 40e-9, 50e-9])
    assert list(frequency[:2]) == [0.0, 0.0]
    assert frequency[3:] == pytest.approx(3.2e9, rel=1e-4)


def test_plant_profile_holds_the_first_count_share():
    print("the share read at the first count, from the edge on")
    profile = startup.plant_start(dict(share=0.998))
    assert profile["share"] == [0.998, 0.998]
    assert profile["times_s"][0] == startup.FIRST_COUNT
    assert profile["times_s"][1] > profile["times_s"][0]


def test_the_read_follows_the_start_step():
    print("dac_fast falls 100 cycles after bias_en and the first count starts 32 cycles later")
    assert startup.FAST_LENGTH == pytest.approx(100 * 10e-9)
    assert startup.FIRST_COUNT == pytest.approx(132 * 10e-9)
    assert startup.RESTART < startup.FIRST_COUNT - startup.FAST_LENGTH


def test_restart_takes_thermal_nodes_from_the_settled_run():
    print("electrical nodes of the coarse run, thermal nodes of the settled run")
    coarse = snapshot(lambda k: f"{k * 0.1:.1f}", [".ic v(xcore.xq1.t) = 1.0", ".ic v(vdda) = 2.5"])
    warm = snapshot(lambda k: 9, [".ic v(xcore.xq1.t) = 2.6"])
    lines = startup.restart_lines(coarse, warm)
    assert ".ic v(xcore.xq1.t)=2.6" in lines
    assert ".ic v(xcore.xq1.t)=1.0" not in lines
    assert ".ic v(xcore.n3)=0.3" in lines
    assert not any("vdda" in line for line in lines)
    with pytest.raises(startup.StartError):
        startup.restart_lines(coarse, snapshot(lambda k: f"{k * 0.1:.1f}"))


def test_damped_run_has_the_dividers_bias_loads_in_their_place():
    print("no divider in the damped run, the load of its bias output instead")
    lines = startup.damped_circuit(dict(netlist_text=empty_cells()))
    assert not any(line.startswith(("Xdiv1 ", "Xdiv2 ", "XCdiv")) for line in lines)
    loads = dict(startup.osc.BIAS_LOADS)
    assert loads["ibdiv1"] in lines and loads["ibdiv2"] in lines
    assert any(line.startswith("Xbuf ") for line in lines)
    assert any(line.startswith("Rdamp outp outn") for line in lines)


def test_restart_leaves_out_the_divider_loads():
    print("the restart solves the dividers afresh, so the loads' nodes stay out of it")
    coarse = snapshot(lambda k: f"{k * 0.1:.1f}", [".ic v(xldiv1.s1) = 0.8", ".ic v(q.xldiv2.qnpn13g2#collci) = 0.9"])
    warm = snapshot(lambda k: 9, [".ic v(xcore.xq1.t) = 2.6"])
    lines = startup.restart_lines(coarse, warm)
    assert not any("xldiv" in line for line in lines)
    assert ".ic v(xcore.n3)=0.3" in lines


def test_damped_run_stops_without_dividers_to_replace():
    print("a circuit without the dividers is an error, not a damped run with them left in")
    circuit = startup.osc.circuit
    startup.osc.circuit = lambda env: [line for line in circuit(env) if not line.startswith("Xdiv2 ")]
    try:
        with pytest.raises(startup.StartError):
            startup.damped_circuit(dict(netlist_text=empty_cells()))
    finally:
        startup.osc.circuit = circuit
