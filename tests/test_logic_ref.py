"""Controller reference"""

import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from model import logic_ref
from model.logic_ref import (ControllerReference, FeedbackDomain, ReferenceInputs, gain_code, read_count,
                             to_gray)

ROOT = Path(__file__).resolve().parent.parent
LOCK_RATE = Fraction(4)


class Bench:
    """The reference with an ideal oscillator: counts a cycle follow the outputs of the edge before."""

    def __init__(self, rate=lambda out: LOCK_RATE):
        self.model = ControllerReference()
        self.rate = rate
        self.phase = Fraction(0)
        self.out = None
        self.frozen = False

    def edge(self, **levels):
        ticks = int(self.phase)
        inputs = ReferenceInputs(count=(ticks + 2) % 4096, fb_counter=(ticks // 4) % 1024, **levels)
        self.out = self.model.step(inputs)
        if not self.frozen:
            self.phase += self.rate(self.out)
        return self.out

    def run(self, edges, **levels):
        return [self.edge(**levels) for _ in range(edges)]

    def write(self, address, data):
        return self.edge(reg_addr=address, reg_wdata=data, reg_we=True)

    def read(self, address):
        return self.edge(reg_addr=address).reg_rdata

    def until(self, test, limit, **levels):
        for count in range(1, limit + 1):
            if test(self.edge(**levels)):
                return count
        raise AssertionError(f"condition not met in {limit} edges (SEQ {self.out.seq})")

    def lock_fast(self):
        """Skip the search and the gain calibration by override, then lock."""
        self.write(logic_ref.ADDRESS_BAND, 0x88)
        self.write(logic_ref.ADDRESS_ICP, 0x8E)
        self.until(lambda out: out.seq == logic_ref.STEP_LOCKED, 400)


def band_rate(counts):
    """Rate from a table of counts over 64 cycles by band, outside the gain presets."""
    def rate(out):
        if out is None or not out.div_rst_n:
            return Fraction(0)
        if out.cp_en:
            return LOCK_RATE
        return Fraction(counts[out.band], 64)
    return rate


def searched_band(counts):
    bench = Bench(band_rate(counts))
    bench.until(lambda out: out.seq == logic_ref.STEP_GAIN, 700)
    bench.run(2)
    return bench.out.band


# Gain code
@pytest.mark.parametrize("difference, code", [(79, 13), (60, 24), (120, 2), (96, 7), (200, 0), (50, 31), (1, 31)])
def test_gain_code(difference, code):
    assert gain_code(difference) == code


def test_gain_code_tie_keeps_lower():
    assert abs(27 * 96 - 2640) == abs(28 * 96 - 2640)
    assert gain_code(96) == 7


@pytest.mark.parametrize("difference", [0, -1, -79])
def test_gain_code_refuses_no_gain(difference):
    with pytest.raises(ValueError):
        gain_code(difference)


def gain_rate(low, high):
    """Counts over 384 cycles at the 0.4 and 0.6 VDDA presets, 3.2 GHz elsewhere."""
    def rate(out):
        if out is None or not out.div_rst_n:
            return Fraction(0)
        if out.pre == logic_ref.PRE_LOW:
            return Fraction(low, 384)
        if out.pre == logic_ref.PRE_HIGH:
            return Fraction(high, 384)
        return LOCK_RATE
    return rate


@pytest.mark.parametrize("low, high, code", [(1500, 1579, 13), (1500, 1560, 24), (1400, 1496, 7), (1500, 1620, 2)])
def test_gain_calibration_picks_code(low, high, code):
    bench = Bench(gain_rate(low, high))
    bench.write(logic_ref.ADDRESS_BAND, 0x88)
    bench.until(lambda out: out.seq == logic_ref.STEP_RELEASE, 1600)
    bench.run(2)
    assert bench.out.icp == code


def test_gain_calibration_without_gain_keeps_register():
    bench = Bench(gain_rate(1500, 1497))
    bench.write(logic_ref.ADDRESS_BAND, 0x88)
    bench.write(logic_ref.ADDRESS_ICP, 0x45)
    bench.until(lambda out: out.seq == logic_ref.STEP_RELEASE, 1600)
    bench.run(2)
    assert bench.out.icp == 5


def test_gain_calibration_takes_1200_cycles():
    bench = Bench(gain_rate(1500, 1579))
    bench.write(logic_ref.ADDRESS_BAND, 0x88)
    bench.until(lambda out: out.seq == logic_ref.STEP_GAIN, 300)
    presets = [bench.edge().pre for _ in range(1300) if bench.out.seq == logic_ref.STEP_GAIN]
    assert len(presets) == 1201
    assert presets.count(logic_ref.PRE_LOW) == 584
    assert presets.count(logic_ref.PRE_HIGH) == 584


# Band search
def band_table(middle, above, below):
    """Counts over 64 cycles falling with the code, with band 6 and band 7 set."""
    counts = [334 - 12 * band for band in range(16)]
    counts[6], counts[7] = above, below
    return counts


@pytest.mark.parametrize("above, below, band", [
    (262, 250, 6),   # 3.2 GHz exactly midway keeps the lower code
    (262, 251, 7),   # one count nearer the slower band
    (262, 249, 6),   # one count nearer the faster band
    (256, 244, 6),   # exactly 3.2 GHz passes
    (268, 255, 7),   # 255 fails, and is nearer
    (256, 256, 7),   # 256 keeps its bit in either band
])
def test_band_search_nearest(above, below, band):
    assert searched_band(band_table(256, above, below)) == band


def test_band_search_all_fast_gives_slowest():
    assert searched_band([400 - band for band in range(16)]) == 15


def test_band_search_all_slow_counts_band_zero():
    assert searched_band([200 - band for band in range(16)]) == 0


def test_band_search_only_band_zero_passes():
    counts = [258] + [240 - band for band in range(1, 16)]
    assert searched_band(counts) == 0
    counts[1] = 255
    assert searched_band(counts) == 1


@pytest.mark.parametrize("counts, edges", [(band_table(256, 262, 250), 386), ([200] * 16, 482)])
def test_band_search_time(counts, edges):
    bench = Bench(band_rate(counts))
    outputs = bench.run(1200)
    assert sum(out.seq == logic_ref.STEP_SEARCH for out in outputs) == edges


def test_band_override_skips_search():
    bench = Bench(band_rate([200] * 16))
    bench.write(logic_ref.ADDRESS_BAND, 0x83)
    outputs = bench.run(400)
    assert sum(out.seq == logic_ref.STEP_SEARCH for out in outputs) == 1
    assert outputs[-1].band == 3


# Start and relock
def test_every_start_loads_dac_32_with_filter_bypassed():
    bench = Bench()
    bench.write(logic_ref.ADDRESS_CTRL, 0x07)
    outputs = bench.run(1936)
    fast = [index for index, out in enumerate(outputs) if out.dac_fast]
    assert len(fast) == 100
    assert all(outputs[index].dac == 32 for index in fast)
    assert all(out.seq == logic_ref.STEP_START for out in outputs[fast[0] - 1:fast[-1]])

    # Relock after a drift step
    assert outputs[-1].seq == logic_ref.STEP_LOCKED
    bench.run(300, win_hi=True)
    assert bench.out.dac == 33
    bench.run(4, perr=True)
    outputs = bench.run(300)
    fast = [out for out in outputs if out.dac_fast]
    assert len(fast) == 100 and all(out.dac == 32 for out in fast)


# Count read
def test_count_read_every_state():
    assert read_count(1, 1, 5, 4) == 20
    assert read_count(1, 0, 5, 4) == 21
    assert read_count(0, 0, 5, 5) == 22
    assert read_count(0, 1, 5, 5) == 23


def test_count_read_rollover():
    assert read_count(1, 1, 0, 1023) == 0
    assert read_count(0, 1, 0, 1023) == 4095
    assert read_count(1, 0, 1023, 1023) == 4093


def test_count_read_across_changes():
    """A state, counter or copy sampled on either side of its change reads the old or the new count."""
    for rising in (1022, 1023, 0, 5):
        falling = rising
        before = read_count(0, 1, rising, falling)
        after = (before + 1) % 4096
        for state1, state0 in ((0, 1), (1, 1)):
            for counter in (rising, (rising + 1) % 1024):
                assert read_count(state1, state0, counter, falling) in (before, after)
        rising = (rising + 1) % 1024
        before = read_count(1, 0, rising, falling)
        after = (before + 1) % 4096
        for state1, state0 in ((1, 0), (0, 0)):
            for copy in (falling, rising):
                assert read_count(state1, state0, rising, copy) in (before, after)


def test_feedback_count_steps_with_every_state():
    feedback = FeedbackDomain()
    state = (0, 0)
    successor = {(0, 0): (0, 1), (0, 1): (1, 1), (1, 1): (1, 0), (1, 0): (0, 0)}
    for ticks in range(1, 4 * 1024 + 20):
        state = successor[state]
        if state == (1, 1):
            feedback.rise(0)
        elif state == (0, 0):
            feedback.fall()
        assert feedback.count(*state) == (ticks + 2) % 4096


# Pump stop
def feedback_cycles(feedback, cycles, dn, locked, ref_gray=0):
    """Whole fb periods with dn, the lock flag and the reference Gray count held; pump_stop after each
    falling edge."""
    stops = []
    for _ in range(cycles):
        feedback.rise(ref_gray, locked)
        feedback.fall(dn)
        stops.append(feedback.pump_stop)
    return stops


def test_pump_stop_ignores_dn_outside_lock():
    assert feedback_cycles(FeedbackDomain(), 20, dn=True, locked=False) == [False] * 20


def test_pump_stop_arms_two_edges_after_lock():
    feedback = FeedbackDomain()
    assert feedback_cycles(feedback, 3, dn=True, locked=True) == [False, True, True]


def test_pump_stop_samples_dn_on_falling_edge():
    feedback = FeedbackDomain()
    feedback_cycles(feedback, 4, dn=False, locked=True)
    feedback.rise(0, True)
    assert not feedback.pump_stop
    feedback.fall(True)
    assert feedback.pump_stop
    feedback.rise(0, True)
    assert feedback.pump_stop
    feedback.fall(False)
    assert not feedback.pump_stop


def test_pump_stop_disarms_two_edges_after_lock_loss():
    feedback = FeedbackDomain()
    feedback_cycles(feedback, 4, dn=True, locked=True)
    assert feedback_cycles(feedback, 3, dn=True, locked=False) == [True, False, False]


def test_stopped_reference_keeps_pump_stop():
    feedback = FeedbackDomain()
    gray = 0
    for _ in range(12):
        gray = (gray & 1) << 1 | (1 - (gray >> 1))
        feedback.rise(gray, True)
        feedback.fall(False)
    assert not feedback.pump_stop and not feedback.ref_lost

    # The reference domain is frozen, so its Gray count and lock flag hold
    stops = feedback_cycles(feedback, 12, dn=True, locked=True, ref_gray=gray)
    assert all(stops)
    assert feedback.ref_lost


# Lock detector
@pytest.mark.parametrize("lockcfg, edges", [(3, 8), (0, 8), (8, 8), (64, 64), (200, 200)])
def test_lockcfg_limit(lockcfg, edges):
    bench = Bench()
    bench.write(logic_ref.ADDRESS_LOCKCFG, lockcfg)
    bench.write(logic_ref.ADDRESS_BAND, 0x88)
    bench.write(logic_ref.ADDRESS_ICP, 0x8E)
    bench.until(lambda out: out.seq == logic_ref.STEP_ACQUIRE, 200)
    assert bench.until(lambda out: out.locked, 300) == edges
    assert bench.read(logic_ref.ADDRESS_LOCKCFG) == lockcfg


def test_perr_in_acquire_restarts_run():
    bench = Bench()
    bench.write(logic_ref.ADDRESS_BAND, 0x88)
    bench.write(logic_ref.ADDRESS_ICP, 0x8E)
    bench.until(lambda out: out.seq == logic_ref.STEP_ACQUIRE, 200)
    bench.run(40)
    bench.edge(perr=True)
    assert bench.until(lambda out: out.locked, 200) == 64 + 2


@pytest.mark.parametrize("run, lost", [(3, False), (4, True)])
def test_consecutive_perr(run, lost):
    bench = Bench()
    bench.write(logic_ref.ADDRESS_CTRL, 0x03)
    bench.lock_fast()
    bench.run(run, perr=True)
    outputs = bench.run(4)
    assert (outputs[-1].seq == logic_ref.STEP_ACQUIRE) == lost
    assert bool(bench.read(logic_ref.ADDRESS_STATUS) & 0x02) == lost


@pytest.mark.parametrize("count, lost", [(509, True), (510, False), (512, False), (514, False), (515, True)])
def test_count_window(count, lost):
    bench = Bench(lambda out: Fraction(count, 128))
    bench.write(logic_ref.ADDRESS_CTRL, 0x03)
    bench.lock_fast()
    outputs = bench.run(128 * 3)
    assert (not all(out.locked for out in outputs)) == lost
    if lost:
        assert next(index for index, out in enumerate(outputs) if not out.locked) == 127
    assert bench.read(logic_ref.ADDRESS_COUNT) == count - 384


def test_stopped_feedback_loses_lock():
    bench = Bench()
    bench.write(logic_ref.ADDRESS_CTRL, 0x03)
    bench.lock_fast()
    bench.frozen = True
    outputs = bench.run(16)
    first = next(index for index, out in enumerate(outputs) if not out.locked)
    assert 8 <= first <= 12


def test_ref_lost_loses_lock_and_sticks():
    bench = Bench()
    bench.lock_fast()
    bench.run(3, ref_lost=True)
    outputs = bench.run(2)
    assert outputs[-1].seq == logic_ref.STEP_START
    assert bench.read(logic_ref.ADDRESS_STATUS) & 0x0A == 0x0A


def test_acquire_timeout():
    bench = Bench()
    bench.write(logic_ref.ADDRESS_CTRL, 0x03)
    bench.write(logic_ref.ADDRESS_BAND, 0x88)
    bench.write(logic_ref.ADDRESS_ICP, 0x8E)
    bench.until(lambda out: out.seq == logic_ref.STEP_ACQUIRE, 200)
    outputs = bench.run(4100, perr=True)
    flagged = [index for index, out in enumerate(outputs) if out.status & 0x02]
    assert flagged[0] == 4095
    assert all(out.seq == logic_ref.STEP_ACQUIRE for out in outputs)


# Drift calibration
def dac_steps(outputs, start):
    codes = [start] + [out.dac for out in outputs]
    return [(index, codes[index + 1] - codes[index]) for index in range(len(outputs)) if codes[index + 1] != codes[index]]


def test_drift_steps_up_on_win_hi_and_down_on_win_lo():
    bench = Bench()
    bench.lock_fast()
    steps = dac_steps(bench.run(800, win_hi=True), 32)
    assert steps == [(257, 1), (514, 1), (771, 1)]
    steps = dac_steps(bench.run(800, win_lo=True), 35)
    assert [change for _, change in steps] == [-1, -1, -1]
    assert steps[1][0] - steps[0][0] == 257


@pytest.mark.parametrize("calcfg, edges", [(5, 258), (16, 258), (17, 274), (32, 514)])
def test_calcfg_limit(calcfg, edges):
    bench = Bench()
    bench.write(logic_ref.ADDRESS_CALCFG, calcfg)
    bench.lock_fast()
    assert bench.until(lambda out: out.dac == 33, 600, win_hi=True) == edges


def test_alarm_at_top_code():
    bench = Bench()
    bench.lock_fast()
    bench.until(lambda out: out.dac == 63, 32 * 258, win_hi=True)
    assert not bench.out.alarm
    assert bench.until(lambda out: out.alarm, 300, win_hi=True) == 256
    assert bench.out.dac == 63 and bench.out.status & 0x04

    # Clear it with both flags low
    bench.run(2, win_hi=True)
    assert bench.out.alarm
    bench.run(3)
    assert not bench.out.alarm


def test_alarm_at_bottom_code():
    bench = Bench()
    bench.lock_fast()
    bench.until(lambda out: out.dac == 0, 33 * 258, win_lo=True)
    assert bench.until(lambda out: out.alarm, 300, win_lo=True) == 256
    assert bench.out.dac == 0
    bench.run(3)
    assert not bench.out.alarm


def test_drift_idle_with_dac_override():
    bench = Bench()
    bench.write(logic_ref.ADDRESS_DAC, 0x80 | 40)
    bench.lock_fast()
    bench.run(800, win_hi=True)
    assert bench.out.dac == 40


# Registers
def test_register_reset_values():
    bench = Bench()
    expected = {0: 0x07, 1: 0x08, 2: 0x20, 3: 0x4E, 5: 64, 6: 16, 7: 0}
    for address, value in expected.items():
        assert bench.read(address) == value
    assert all(bench.read(address) == 0 for address in range(9, 16))


def test_status_write_one_to_clear():
    bench = Bench()
    bench.lock_fast()
    bench.run(3, ref_lost=True)
    bench.run(5)
    assert bench.read(logic_ref.ADDRESS_STATUS) & 0x0A == 0x0A
    bench.write(logic_ref.ADDRESS_STATUS, 0xF5)
    assert bench.read(logic_ref.ADDRESS_STATUS) & 0x0A == 0x0A
    bench.write(logic_ref.ADDRESS_STATUS, 0x02)
    assert bench.read(logic_ref.ADDRESS_STATUS) & 0x0A == 0x08
    bench.write(logic_ref.ADDRESS_STATUS, 0x08)
    assert bench.read(logic_ref.ADDRESS_STATUS) & 0x0A == 0x00


def test_status_event_wins_over_clear():
    bench = Bench()
    bench.edge(ref_lost=True)
    bench.edge()
    bench.edge(reg_addr=logic_ref.ADDRESS_STATUS, reg_wdata=0x08, reg_we=True)
    assert bench.read(logic_ref.ADDRESS_STATUS) & 0x08


def test_manual_holds_register_codes():
    bench = Bench()
    bench.write(logic_ref.ADDRESS_BAND, 0x05)
    bench.write(logic_ref.ADDRESS_DAC, 0x1A)
    bench.write(logic_ref.ADDRESS_ICP, 0x43)
    bench.write(logic_ref.ADDRESS_CTRL, 0x0F)
    outputs = bench.run(100)
    assert all(out.seq == logic_ref.STEP_MANUAL for out in outputs[1:])
    last = outputs[-1]
    assert (last.band, last.dac, last.icp, last.pre, last.cp_en, last.locked) == (5, 26, 3, 0, True, True)


# RTL against the reference
def from_gray(value):
    binary = 0
    while value:
        binary ^= value
        value >>= 1
    return binary


def test_gray_round_trip():
    assert all(from_gray(to_gray(value)) == value for value in range(1024))


def test_rtl_matches_reference(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    names = (ROOT / "rtl" / "dulgyro_ctrl.f").read_text().split()
    sources = [str(ROOT / "rtl" / name) for name in names]
    image = tmp_path / "sequence_tb.vvp"

    # Simulate the sequence
    print("compiling the sequence testbench")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                    str(ROOT / "tests" / "logic" / "sequence_tb.sv"), *sources], check=True, cwd=tmp_path)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    print(run.stdout)
    assert "sequence done" in run.stdout and "FAIL" not in run.stdout

    # Replay the reference edges
    model = ControllerReference()
    fields = ("band", "dac", "icp", "pre", "cp_en", "bias_en", "dac_fast", "win_en", "div_rst_n", "locked",
              "alarm", "reg_rdata")
    lines = (tmp_path / "reference_edges.txt").read_text().splitlines()
    misses = []
    for number, line in enumerate(lines, 1):
        values = [int(value) for value in line.split()]
        perr, win_hi, win_lo, lost, state, rising, falling, binary, address, data, write = values[:11]
        count = read_count(state >> 1, state & 1, from_gray(rising), from_gray(falling))
        out = model.step(ReferenceInputs(perr=bool(perr), win_hi=bool(win_hi), win_lo=bool(win_lo), count=count,
                                         fb_counter=binary, ref_lost=bool(lost), reg_addr=address,
                                         reg_wdata=data, reg_we=bool(write)))
        got = [int(getattr(out, name)) for name in fields]
        if got != values[11:]:
            misses.append((number, [(name, a, b) for name, a, b in zip(fields, got, values[11:]) if a != b]))
    print(f"{len(lines)} reference edges, {len(misses)} mismatches")
    assert len(lines) > 20000
    assert not misses, misses[:5]

    # Replay the feedback edges
    feedback = FeedbackDomain()
    lines = (tmp_path / "feedback_edges.txt").read_text().splitlines()
    misses = []
    stopped = ignored = 0
    for number, line in enumerate(lines, 1):
        kind, level, gray, rising, falling, stop, lost = line.split()
        if kind == "R":
            feedback.rise(int(gray), level == "1")
        else:
            feedback.fall(level == "1")
            stopped += feedback.pump_stop
            ignored += level == "1" and not feedback.pump_stop
        got = (feedback.rising, feedback.falling_gray, int(feedback.pump_stop), int(feedback.ref_lost))
        if got != (int(rising), int(falling), int(stop), int(lost)):
            misses.append(number)
    print(f"{len(lines)} feedback edges, {len(misses)} mismatches, dn high at {stopped} falling edges that "
          f"stopped the pump and {ignored} that did not")
    assert len(lines) > 40000
    assert stopped and ignored
    assert not misses, misses[:5]
