"""Device stress tests"""

from pathlib import Path

import numpy as np
import pytest

from model.stress import devices, pairs, stress_pct, watched_nodes

NETLIST = (Path(__file__).parent / "cases" / "stress_two_level.spice").read_text()
TOP = ["XDUT vdda vss in out en chip"]


def flat():
    return devices(NETLIST, TOP)


def quiet(length=4):
    return {node: np.zeros(length) for node in watched_nodes(flat())}


# Flattening

def test_devices_flat_names():
    found = {path: (kind, terminals) for path, kind, terminals in flat()}
    assert sorted(found) == [
        "xdut.xa.xm1", "xdut.xa.xm2", "xdut.xa.xq1",
        "xdut.xb.xm1", "xdut.xb.xm2", "xdut.xb.xq1", "xdut.xm3",
    ]
    assert found["xdut.xa.xq1"] == ("npn13G2", {"c": "xdut.mid", "b": "in", "e": "xdut.xa.tail", "bn": "vss"})
    assert found["xdut.xb.xq1"] == ("npn13G2", {"c": "out", "b": "xdut.mid", "e": "xdut.xb.tail", "bn": "vss"})
    assert found["xdut.xb.xm1"] == ("sg13_lv_nmos", {"d": "xdut.xb.tail", "g": "vbias", "s": "vss", "b": "vss"})
    assert found["xdut.xa.xm2"] == ("sg13_hv_pmos", {"d": "xdut.mid", "g": "xdut.xa.ctl", "s": "vdda", "b": "vdda"})
    assert found["xdut.xm3"] == ("sg13_hv_nmos", {"d": "en", "g": "en", "s": "0", "b": "vss"})


def test_devices_inside_a_standard_cell():
    text = NETLIST + """
.subckt sg13g2_inv_1 VDD VSS Y A
XX1 VSS A Y VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XX2 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
"""
    found = devices(text, ["x1 vddd vss q d sg13g2_inv_1"])
    assert found[1] == ("x1.xx2", "sg13_lv_pmos", {"d": "q", "g": "d", "s": "vddd", "b": "vddd"})


@pytest.mark.parametrize("top", [
    ["xdut vdda vss in out en nothere"],
    ["xdut vdda vss in out chip"],
    ["x1 vddd vss q d sg13g2_inv_1"],
    ["xq c b e vss npn13G2v"],
    ["rdut a b 1k"],
])
def test_devices_refuse(top):
    with pytest.raises(ValueError):
        devices(NETLIST, top)


def test_devices_refuse_missing_ends():
    with pytest.raises(ValueError):
        devices(NETLIST.replace(".ends stage", ""), TOP)


# Watched pairs

def test_pairs_unique_with_rating():
    watched = pairs(flat())
    keys = [(a, b) for a, b, _ in watched]
    assert len(keys) == len(set(keys))
    rating = {(a, b): value for a, b, value in watched}
    assert rating[("xdut.mid", "xdut.xa.tail")] == 1.6
    assert rating[("vbias", "vss")] == 1.32
    assert rating[("vdda", "xdut.xa.ctl")] == 3.63
    assert rating[("0", "en")] == 3.63
    assert ("en", "en") not in rating
    assert ("in", "xdut.xa.tail") not in rating
    assert "0" not in watched_nodes(flat())


def test_pairs_keep_tightest_rating():
    thick = ("xh", "sg13_hv_nmos", {"d": "x", "g": "y", "s": "0", "b": "gnd"})
    thin = ("xl", "sg13_lv_nmos", {"d": "x", "g": "y", "s": "0", "b": "0"})
    for found in ([thick, thin], [thin, thick]):
        assert pairs(found) == [("0", "x", 1.32), ("0", "y", 1.32), ("x", "y", 1.32)]


# Worst stress

def test_stress_picks_worst_npn_both_orders():
    waves = quiet()
    waves["xdut.mid"] = np.array([0.0, 1.2, 0.3, 0.0])
    waves["out"] = np.array([0.0, 0.5, 1.4, 0.0])
    pct, path, terminals = stress_pct(waves, flat())
    assert (path, terminals) == ("xdut.xb.xq1", ("c", "e"))
    assert pct == pytest.approx(100 * 1.4 / 1.6)

    waves["xdut.mid"], waves["out"] = waves["out"], waves["xdut.mid"]
    pct, path, terminals = stress_pct(waves, flat())
    assert (path, terminals) == ("xdut.xa.xq1", ("c", "e"))
    assert pct == pytest.approx(100 * 1.4 / 1.6)


def test_stress_mos_pair_and_sign():
    waves = quiet()
    waves["vbias"] = np.full(4, 1.0)
    waves["xdut.xb.tail"] = np.full(4, 0.3)
    pct, path, terminals = stress_pct(waves, flat())
    assert (path, terminals) == ("xdut.xa.xm1", ("d", "g"))
    assert pct == pytest.approx(100 / 1.32)

    waves["xdut.xa.tail"] = np.full(4, 0.3)
    assert stress_pct(waves, flat())[1:] == ("xdut.xa.xm1", ("g", "s"))

    waves["vdda"] = np.array([0.0, 3.0, 3.0, 3.0])
    pct, path, terminals = stress_pct(waves, flat())
    assert (path, terminals) == ("xdut.xa.xm2", ("d", "s"))
    assert pct == pytest.approx(100 * 3.0 / 3.63)


def test_stress_ground_is_zero():
    waves = quiet()
    waves["en"] = np.array([0.0, -3.0, 0.0, 0.0])
    pct, path, terminals = stress_pct(waves, flat())
    assert (path, terminals) == ("xdut.xm3", ("d", "s"))
    assert pct == pytest.approx(100 * 3.0 / 3.63)


def test_stress_refuses_bad_waveforms():
    waves = quiet()
    del waves["xdut.xb.tail"]
    with pytest.raises(ValueError):
        stress_pct(waves, flat())
    waves = quiet()
    waves["vss"] = np.zeros(3)
    with pytest.raises(ValueError):
        stress_pct(waves, flat())
    waves = quiet()
    waves["vss"][1] = np.nan
    with pytest.raises(ValueError):
        stress_pct(waves, flat())
    with pytest.raises(ValueError):
        stress_pct(quiet(), [])
