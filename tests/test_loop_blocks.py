"""Block measurements of the loop model: the pure parts"""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "loop_blocks", pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop_blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)

TANK_HZ = 3.2e9
VDDD = 1.2


def square(t, edges, low, high, width=10e-12):
    """Waveform that starts at low and toggles at each edge with a linear ramp centred on it."""
    share = np.zeros_like(t)
    for index, edge in enumerate(edges):
        ramp = np.clip((t - edge) / width + 0.5, 0.0, 1.0)
        share += ramp if index % 2 == 0 else -ramp
    return low + (high - low) * share


def rising(edges):
    return np.asarray(edges)[0::2]


def chain_waves(delays, toggles_per_fb=2, stop=32e-9, step=1e-12):
    """Tank and divider waveforms of a chain with known stage delays."""
    t = np.arange(0.0, stop, step)
    swing = 0.29
    tank = 0.5 * swing * np.sin(2 * np.pi * TANK_HZ * (t - 0.3e-12))
    tank_rises = 0.3e-12 + np.arange(1, int(stop * TANK_HZ) + 1) / TANK_HZ
    waves = {"tkp": 1.25 + 0.5 * tank, "tkn": 1.25 - 0.5 * tank}

    # Each CML /2 toggles on its input's rising crossings
    edges = tank_rises
    for index, stage in enumerate(("d1", "d2", "d3")):
        edges = rising(edges) if index else edges
        edges = edges + delays[index]
        edges = edges[edges < stop - 50e-12]
        waves[f"{stage}p"] = square(t, edges, 1.9, 2.3)
        waves[f"{stage}n"] = 4.2 - waves[f"{stage}p"]

    # cml2cmos follows both edges of its input, and the Johnson counter's fb toggles every second clock
    c2c_edges = edges + delays[3]
    c2c_edges = c2c_edges[c2c_edges < stop - 50e-12]
    waves["c2c"] = square(t, c2c_edges, 0.0, VDDD)
    fb_edges = rising(c2c_edges)[::toggles_per_fb] + delays[4]
    waves["fb"] = square(t, fb_edges[fb_edges < stop - 50e-12], 0.0, VDDD, width=30e-12)
    return t, waves


# Line fit and mismatch

def test_line_fit_recovers_the_pump_law():
    print("straight line through three pump codes")
    codes = np.array([0, 14, 31])
    icp0, step = blocks.line_fit(codes, 150e-6 + 7.5e-6 * codes)
    assert icp0 == pytest.approx(150e-6, rel=1e-9)
    assert step == pytest.approx(7.5e-6, rel=1e-9)


def test_line_fit_is_least_squares():
    print("line fit of three points off a line")
    icp0, step = blocks.line_fit([0, 1, 2], [0.0, 2.0, 1.0])
    assert step == pytest.approx(0.5)
    assert icp0 == pytest.approx(0.5)


@pytest.mark.parametrize("codes, currents", [([14, 14], [1e-4, 2e-4]), ([0, 14], [1e-4]), ([0, 14], [1e-4, math.nan])])
def test_line_fit_refuses_bad_input(codes, currents):
    print(f"line fit refuses codes {codes} with currents {currents}")
    with pytest.raises(blocks.BlockError):
        blocks.line_fit(codes, currents)


def test_mismatch_sign_and_size():
    print("mismatch of 250 uA UP and 255 uA DN")
    result = blocks.mismatch_pct([250e-6, 255e-6], [255e-6, 250e-6])
    assert result[0] == pytest.approx(100 * 5 / 252.5)
    assert result[1] == pytest.approx(-100 * 5 / 252.5)


def test_mismatch_matches_the_pump_bench_formula():
    print("mismatch against 200 (iup + idn) / (idn - iup) with UP read as a negative meter current")
    meter_up, meter_dn = -257.03e-6, 257.31e-6
    expected = 200 * (meter_up + meter_dn) / (meter_dn - meter_up)
    assert blocks.mismatch_pct([-meter_up], [meter_dn])[0] == pytest.approx(expected)


@pytest.mark.parametrize("up, dn", [([0.0], [1e-4]), ([1e-4], [-1e-4]), ([1e-4, 1e-4], [1e-4]), ([math.inf], [1e-4])])
def test_mismatch_refuses_bad_currents(up, dn):
    print(f"mismatch refuses UP {up} and DN {dn}")
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_pct(up, dn)


def test_window_mean_of_a_ramp():
    print("mean of a ramp over a window between samples")
    t = np.linspace(0, 10e-9, 11)
    assert blocks.window_mean(t, 2 * t / 1e-9, 2.5e-9, 6.5e-9) == pytest.approx(9.0)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(t, t, 8e-9, 12e-9)


# Divider chain

def test_stage_delays_of_a_synthetic_chain():
    print("stage delays and latency of a synthetic divider chain")
    delays = [22e-12, 30e-12, 29e-12, 340e-12, 280e-12]
    t, waves = chain_waves(delays)
    figures = blocks.divider_figures(t, waves, VDDD)
    assert figures["edges"] >= 2
    assert figures["stage_delays_s"] == pytest.approx(delays, abs=0.05e-12)
    assert figures["latency_s"] == pytest.approx(sum(delays), abs=0.2e-12)
    assert figures["latency_change_s"] == pytest.approx(0.0, abs=0.2e-12)
    assert figures["fb_rise_s"] == pytest.approx(0.6 * 30e-12, rel=0.02)


def test_chain_that_divides_wrongly_is_refused():
    print("a chain that divides by 16 is refused")
    t, waves = chain_waves([22e-12, 30e-12, 29e-12, 340e-12, 280e-12], toggles_per_fb=1)
    with pytest.raises(blocks.BlockError, match="divides by 16"):
        blocks.divider_figures(t, waves, VDDD)


def test_trace_follows_the_latest_crossing():
    print("each output edge pairs with the latest input crossing before it")
    delays, source = blocks.trace_chain(10.0, [np.array([1.0, 4.0, 8.5]), np.array([2.0, 9.0, 11.0])])
    assert delays == pytest.approx([0.5, 1.0])
    assert source == pytest.approx(8.5)
    with pytest.raises(blocks.BlockError):
        blocks.trace_chain(0.5, [np.array([1.0, 2.0])])


def test_transition_times_of_a_ramp_edge():
    print("20 to 80% rise and fall of a trapezoid")
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.2e-9, 4e-9], [0, 0, VDDD, VDDD, 0, 0])
    rise = blocks.transition_times(t, v, 0.2 * VDDD, 0.8 * VDDD, "rise")
    fall = blocks.transition_times(t, v, 0.2 * VDDD, 0.8 * VDDD, "fall")
    assert rise == pytest.approx([60e-12], abs=1e-13)
    assert fall == pytest.approx([120e-12], abs=1e-13)


# PFD

def pfd_waves(up_delay=380e-12, dn_delay=382e-12, reset=380e-12, edge=30e-12):
    t = np.arange(0.0, 12e-9, 1e-12)
    ref_rises = np.array(blocks.PFD_REF_RISES)
    fb_rises = np.array(blocks.PFD_FB_RISES)
    ref = square(t, np.ravel(np.c_[ref_rises, ref_rises + 1e-9]), 0, VDDD)
    fb = square(t, np.ravel(np.c_[fb_rises, fb_rises + 1e-9]), 0, VDDD)
    up_rises, dn_rises = ref_rises + up_delay, fb_rises + dn_delay
    ends = np.maximum(up_rises, dn_rises) + reset
    up = square(t, np.ravel(np.c_[up_rises, ends]), 0, VDDD, edge / 0.6)
    dn = square(t, np.ravel(np.c_[dn_rises, ends]), 0, VDDD, edge / 0.6)
    return t, ref, fb, up, dn


def test_pfd_figures_of_synthetic_pulses():
    print("clock-to-output delays, overlap and edge times of synthetic PFD pulses")
    figures = blocks.pfd_figures(*pfd_waves(), VDDD)
    assert figures["clock_to_up_s"] == pytest.approx(380e-12, abs=0.1e-12)
    assert figures["clock_to_dn_s"] == pytest.approx(382e-12, abs=0.1e-12)
    assert figures["reset_overlap_s"] == pytest.approx(380e-12, abs=0.1e-12)
    assert figures["reset_delay_s"] == pytest.approx(380e-12, abs=0.1e-12)
    assert figures["up_rise_s"] == pytest.approx(30e-12, abs=0.2e-12)


def test_pfd_with_a_missing_pulse_is_refused():
    print("a PFD record with a missing DN pulse is refused")
    t, ref, fb, up, dn = pfd_waves()
    dn[t > 7.5e-9] = 0.0
    with pytest.raises(blocks.BlockError, match="dn has 2"):
        blocks.pfd_figures(t, ref, fb, up, dn, VDDD)


def test_overlap_needs_overlapping_pulses():
    print("pulses that do not overlap are refused")
    with pytest.raises(blocks.BlockError):
        blocks.pulse_overlap(1.0, 2.0, 3.0, 4.0)


# Logs and outputs

def test_values_from_a_log():
    print("values printed by ngspice are read at full precision")
    log = "No. of Data Rows : 1\ngyr_31_v = 1.634512345678e+00\n  net_on_a = -3.05654e-07\n"
    values = blocks.logged_values(log, ["gyr_31_v", "net_on_a"])
    assert values == {"gyr_31_v": pytest.approx(1.634512345678), "net_on_a": pytest.approx(-3.05654e-07)}


@pytest.mark.parametrize("log", ["other = 1.0\n", "gyr_31_v = garbled\n", "gyr_31_v = nan\n", "gyr_31_v = -1e99\n"])
def test_missing_or_garbled_values_raise(log):
    print(f"log {log.strip()!r} gives no value")
    with pytest.raises(blocks.BlockError):
        blocks.logged_values(log, ["gyr_31_v"])


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; initial timepoint",
                                  "Error: no such vector onoise_spectrum", "noise simulation(s) aborted",
                                  "Error: Transient op failed, timestep too small"])
def test_failed_runs_are_seen_in_the_log(line):
    print(f"log line {line!r} marks a failed run")
    assert blocks.log_problems(f"Circuit: deck\n{line}\nNote: done\n")


def test_clean_log_has_no_problem():
    print("a clean log has no problem")
    assert blocks.log_problems("Note: Transient op finished successfully\nNo. of Data Rows : 51\n") == []


def test_noise_table_is_read(tmp_path):
    print("a noise spectrum is read and squared")
    path = tmp_path / "noise.txt"
    frequencies = np.logspace(3, 8, 51)
    path.write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.8e} {1e-11:.8e}\n" for f in frequencies))
    frequency_hz, density = blocks.noise_spectrum(path, "test")
    assert frequency_hz == pytest.approx(frequencies)
    assert density == pytest.approx(np.full(51, 1e-22))


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n 1e3 1e-11\n 1e4 bad\n",
                                  " frequency onoise_spectrum\n 1e3 1e-11\n 1e4 1e-11\n 1e5 1e-11\n",
                                  " frequency other\n 1e3 1e-11\n 1e8 1e-11\n 1e9 1e-11\n"])
def test_garbled_or_short_noise_tables_raise(tmp_path, text):
    print("a garbled, short or mislabelled noise table is refused")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.noise_spectrum(path, "test")


def test_missing_output_file_raises(tmp_path):
    print("a missing output file is refused")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "absent.txt", ["onoise_spectrum"])


def test_corner_without_a_key_is_refused(tmp_path):
    print("a corner without its netlist is refused")
    with pytest.raises(blocks.BlockError, match="netlist"):
        blocks.Setup(dict(header=str(tmp_path), directory=str(tmp_path), vdda=2.5, vddd=1.2, temp=25,
                          name="typical"))


# Edge noise

def test_edge_jitter_scales_as_expected():
    print("edge jitter grows with the root of density, edge time and stage count")
    base = blocks.edge_jitter_s(7e-17, 30e-12, VDDD, 1)
    assert base == pytest.approx(math.sqrt(7e-17 * 50e-12 / 2) / VDDD)
    assert blocks.edge_jitter_s(4 * 7e-17, 30e-12, VDDD, 1) == pytest.approx(2 * base)
    assert blocks.edge_jitter_s(7e-17, 30e-12, VDDD, 9) == pytest.approx(3 * base)
    with pytest.raises(blocks.BlockError):
        blocks.edge_jitter_s(0.0, 30e-12, VDDD, 1)
