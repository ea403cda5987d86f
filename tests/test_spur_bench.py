"""Spur bench measurement helpers"""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "spur_bench", pathlib.Path(__file__).resolve().parents[1] / "benches" / "spur.py")
spur = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spur)

PERIOD = 10e-9


def ripple(amplitude, phase=0.3, points=2001, drift=0.0):
    t = 5e-9 + np.linspace(0, PERIOD, points)
    # harmonics and an offset that must not count
    v = (0.9 + amplitude * np.cos(2 * np.pi * 1e8 * (t - 5e-9) + phase)
         + 0.7 * amplitude * np.sin(4 * np.pi * 1e8 * t) + drift * (t - 5e-9) / PERIOD)
    return t, v


def test_known_fundamental():
    print("fundamental of a 3 mV ripple with a second harmonic")
    t, v = ripple(3e-3)
    assert spur.fundamental(t, v, 1e8) == pytest.approx(3e-3, rel=1e-3)


def test_fundamental_on_uneven_steps():
    print("fundamental on a nonuniform time grid")
    t = 5e-9 + PERIOD * np.sort(np.r_[0, 1, np.random.default_rng(7).uniform(0, 1, 3000)])
    v = 2e-3 * np.sin(2 * np.pi * 1e8 * t)
    assert spur.fundamental(t, v, 1e8) == pytest.approx(2e-3, rel=2e-3)


def test_drift_is_taken_out():
    print("fundamental with a linear drift across the cycle")
    t, v = ripple(1e-3, drift=5e-4)
    assert spur.fundamental(t, v, 1e8) == pytest.approx(1e-3, rel=1e-3)


def test_known_spur():
    print("spur of a 2 mV ripple on 330 MHz/V")
    t, v = ripple(2e-3)
    level = spur.spur_dbc(330e6, spur.fundamental(t, v, 1e8))
    # beta = 330e6 * 2e-3 / 1e8 = 6.6e-3, sideband beta / 2
    assert level == pytest.approx(20 * math.log10(3.3e-3), abs=0.05)
    assert level == pytest.approx(-49.63, abs=0.05)


def test_spur_doubles_with_ripple():
    print("spur rises 6 dB for twice the ripple")
    assert spur.spur_dbc(330e6, 4e-3) - spur.spur_dbc(330e6, 2e-3) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_zero_charge_interpolation(order, sign):
    print(f"zero-charge offset, order {order}, sign {sign}")
    offsets = np.array([-40e-12, 10e-12, 40e-12])[::order]
    # line 2 fC + 0.1 fC/ps x offset has its zero at -20 ps
    charges = sign * (2e-15 + 0.1e-15 * offsets * 1e12)
    assert spur.zero_charge_offset(offsets, charges) == pytest.approx(-20e-12, abs=1e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_zero_charge_unequal_slopes(order):
    print("zero-charge offset between unequal neighbours")
    offsets = [-40e-12, 32e-12, 40e-12][::order]
    charges = [-3e-15, 1e-15, 7e-15][::order]
    assert spur.zero_charge_offset(offsets, charges) == pytest.approx(-40e-12 + 72e-12 * 0.75, abs=1e-16)


def test_linear_estimate():
    print("zero of the line through two runs")
    assert spur.linear_estimate([-40e-12, 40e-12], [-6e-15, 2e-15]) == pytest.approx(20e-12, abs=1e-16)


def test_no_sign_change_fails():
    print("no zero when every charge has the same sign")
    with pytest.raises(spur.BenchError):
        spur.zero_charge_offset([-40e-12, 40e-12], [1e-15, 3e-15])


@pytest.mark.parametrize("offsets, charges", [
    ([-40e-12], [1e-15]),
    ([-40e-12, 40e-12], [1e-15]),
    ([-40e-12, float("nan")], [-1e-15, 1e-15]),
    ([-40e-12, 40e-12], ["garbled", 1e-15]),
    ([10e-12, 10e-12], [-1e-15, 1e-15]),
    ([], []),
])
def test_bad_offsets_fail(offsets, charges):
    print(f"bad input {offsets} {charges}")
    with pytest.raises(spur.BenchError):
        spur.zero_charge_offset(offsets, charges)


def test_bad_ripple_fails():
    print("missing, short, garbled and wrong-length ripple records")
    t, v = ripple(1e-3)
    with pytest.raises(spur.BenchError):
        spur.fundamental(t[:1000], v[:1000], 1e8)
    with pytest.raises(spur.BenchError):
        spur.fundamental(t, v[:-1], 1e8)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(spur.BenchError):
        spur.fundamental(t, broken, 1e8)
    with pytest.raises(spur.BenchError):
        spur.fundamental([], [], 1e8)
    with pytest.raises(spur.BenchError):
        spur.spur_dbc(330e6, 0.0)


def test_drift_per_cycle():
    print("drift of a ramp with a periodic ripple")
    t = np.linspace(0, 8 * PERIOD, 8001)
    v = 1.2 + 1e-4 * t / PERIOD + 2e-3 * np.sin(2 * np.pi * t / PERIOD)
    starts = np.arange(8) * PERIOD
    assert spur.drift_per_cycle(t, v, starts) == pytest.approx(1e-4, rel=1e-3)


def test_drift_needs_whole_cycles():
    print("too few whole cycles")
    t = np.linspace(0, 2.5 * PERIOD, 1001)
    with pytest.raises(spur.BenchError):
        spur.drift_per_cycle(t, np.ones_like(t), [0, PERIOD, 2 * PERIOD])


def test_ports_with_continuation():
    print("ports from a continued .subckt line")
    netlist = ".subckt other a b\n.ends\n.subckt cp vdda vddd vss up dn\n+ vctrl icp0 icp1 icp2 icp3 icp4 en ib w=1\nx1 a b\n.ends\n"
    names = spur.ports(netlist, "cp")
    assert names == ["vdda", "vddd", "vss", "up", "dn", "vctrl", "icp0", "icp1", "icp2", "icp3", "icp4", "en", "ib"]
    assert spur.icp_width(names) == 5


def test_unknown_port_fails():
    print("unknown port and missing cell")
    with pytest.raises(spur.BenchError):
        spur.instance("xcore", "aivco_core", ["vdda", "gref"], {"vdda": "vdda"})
    with pytest.raises(spur.BenchError):
        spur.ports(".subckt lpf vctrl vss\n.ends\n", "cp")
    with pytest.raises(spur.BenchError):
        spur.icp_width(["icp0", "icp2"])
