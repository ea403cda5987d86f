"""Controller cases around the plant"""

import functools
import os
from pathlib import Path

import cocotb

from harness import Harness
from stimulus import (BAND, CALCFG, COUNT, CTRL, DAC, ICP, LOCKCFG, REFERENCE_PERIOD_S, SEQ, STATUS, STATUS_BITS,
                      CaseRecord, IdealFeedback, load_parameters)

REPOSITORY = Path(__file__).resolve().parents[2]
CASE_DIR = Path(os.environ.get("DULGYRO_CASE_DIR", "cases"))
PLANT_DIR = Path(os.environ.get("DULGYRO_PLANT_DIR", REPOSITORY / "tests" / "cases"))

CTRL_ENABLE, CTRL_CAL, CTRL_RELOCK, CTRL_MANUAL = 0x01, 0x02, 0x04, 0x08
CTRL_AUTOMATIC = CTRL_ENABLE | CTRL_CAL | CTRL_RELOCK
OVERRIDE = 0x80
ICP_CAL = 0x40
REGISTER_NAMES = ("CTRL", "BAND", "DAC", "ICP", "STATUS", "LOCKCFG", "CALCFG", "COUNT", "SEQ")
RESET_VALUES = {CTRL: 0x07, BAND: 0x08, DAC: 0x20, ICP: 0x4E, STATUS: 0x00, LOCKCFG: 64, CALCFG: 16, COUNT: 0}
STEP_OFF, STEP_START, STEP_SEARCH, STEP_GAIN, STEP_RELEASE, STEP_ACQUIRE, STEP_LOCKED, STEP_MANUAL = range(8)
PRE_LOW, PRE_HIGH = 0b01, 0b11

# Plant runs
LOCK_LIMIT_CYCLES = 4000
COLD_START_LIMIT_US = 20.0
GAIN_ERROR_LIMIT_PCT = 5.0
MIDDLE_HALF = (0.35, 0.65)
CURVE_REACH = (0.2, 0.8)
SETTLE_CYCLES = 300
TARGET_HZ = 3.2e9
SEARCH_COUNT_HZ = 12.5e6
# The drift calibration's default wait, 256 cycles, and the step edge
CAL_STEP_CYCLES = 257

# fb clock insertion delay into the logic
FB_INSERTION_S = 0.5e-9
# Phase and frequency set up at pump enable: fb ahead of the reference by DN_LEAD_S and slow by ENABLE_OFFSET_HZ, so
# that the DN pulses shrink slowly from there
DN_LEAD_S = 8.5e-9
DN_LEAD_RANGE_NS = (6.0, 9.0)
ENABLE_OFFSET_HZ = -3e6

# Count phase sweep
# A feedback clock 2.5e-4 off the reference slides through a whole period in 4000 cycles.
SLIDE = 2.5e-4
SLIDE_CYCLES = 4000
COUNT_SETTLE_CYCLES = 2 * 128 + 8
COUNT_PHASE_CONFIGS = (
    ("aligned", {}, +1),
    ("state bits 1 ns after fb", {"state0": 1e-9, "state1": 1e-9}, -1),
    ("state bits 1 ns before fb", {"fb": 1e-9}, +1),
    ("state0 1 ns after fb and state1", {"state0": 1e-9}, -1),
    ("state0 1 ns before fb and state1", {"fb": 1e-9, "state1": 1e-9}, +1),
)


def case(timeout_us):
    """A cocotb test that keeps a record of its figures and checks, and fails on any missed check."""
    def wrap(body):
        @functools.wraps(body)
        async def test(dut):
            record = CaseRecord(body.__name__, CASE_DIR)
            try:
                await body(dut, record)
                record.finished = True
            except BaseException as error:
                record.note(f"stopped: {type(error).__name__}: {error}")
                raise
            finally:
                record.write()
            missed = record.failed_checks()
            assert record.passed, "missed: " + "; ".join(missed)
        return cocotb.test(timeout_time=timeout_us, timeout_unit="us")(test)
    return wrap


def report(dut, record, text):
    dut._log.info("%s: %s", record.name, text)


def status_bit(value, name):
    return bool(value >> STATUS_BITS[name] & 1)


def register_name(address):
    return REGISTER_NAMES[address] if address < len(REGISTER_NAMES) else f"address {address}"


def edges_where(history, port, level, since=0):
    """Edges after `since` at which an output changed to `level`."""
    found = []
    previous = None
    for edge, _, outputs in history:
        value = outputs[port]
        if edge > since and previous is not None and value == level and previous != level:
            found.append(edge)
        previous = value
    return found


def scaled_plant(corner, scale=1.0, dn_lead_s=None, enable_offset_hz=0.0):
    """The corner's plant with every band's frequency multiplied by `scale`, which stands for a shift of
    the oscillator that the temperature tables do not reach.

    With dn_lead_s the plant is set up once, when the pump is enabled: the filter at rest where f is
    enable_offset_hz from 3.2 GHz, and the reference moved so that the first DN pulse with the pump on lasts
    dn_lead_s, fb leading the reference by that much."""
    from model.plant import Plant

    class ScaledPlant(Plant):
        def _factor(self, band, dac_effective):
            return self.scale * super()._factor(band, dac_effective)

    class LeadingPlant(ScaledPlant):
        lead_s = dn_lead_s
        offset_hz = enable_offset_hz
        lead_step = "off"
        lead_comparisons = None
        measured_lead_s = None

        def set_controls(self, **controls):
            releasing = self.controls["pre"] != 0 and controls.get("pre", self.controls["pre"]) == 0
            super().set_controls(**controls)

            # Rest the filter at the offset frequency when the preset is released
            # The release marks pump enable even where a pump stop holds cp_en low. The filter is put at rest
            # because C1 and C2 would otherwise share their charge and move f by tens of MHz.
            if releasing and self.lead_step == "off":
                self.lead_step = "enabled"
                self.settle_at(vctrl_for(self, TARGET_HZ + self.offset_hz))
                self.enable_hz = self.frequency_hz()

        def next_transition(self):
            time_s, changes = super().next_transition()

            # Move the reference at an fb edge that starts a DN pulse from an idle PFD
            # An fb edge that ends an UP pulse is let pass with the reference held, so the next one finds the
            # PFD idle.
            if changes.get("fb") == 1 and self.lead_step in ("enabled", "held"):
                if self._flip_flop["up"]:
                    self.stop_reference()
                    self.lead_step = "held"
                else:
                    self.start_reference(phase_s=time_s + self.lead_s)
                    self.lead_step = "moved"
                    self.lead_comparisons = self.comparisons

            # Take the DN pulse's width from the PFD's own comparison
            if self.lead_step == "moved" and self.comparisons > self.lead_comparisons:
                self.measured_lead_s = -self.last_comparison_s
                self.lead_step = "done"
            return time_s, changes

    kind = ScaledPlant if dn_lead_s is None else LeadingPlant
    kind.scale = scale
    return kind(load_parameters(PLANT_DIR / f"plant_{corner}.json"))


def vctrl_for(plant, frequency_hz):
    """The settled vctrl that gives frequency_hz at the present band and DAC code."""
    from scipy import optimize

    low, high = (share * plant.vdda for share in CURVE_REACH)
    return optimize.brentq(lambda vctrl: float(plant.static_frequency_hz(vctrl)) - frequency_hz, low, high, xtol=1e-6)


async def started(record, harness):
    await harness.start()
    await harness.reset()
    unknown = harness.unknown_outputs()
    record.check("no output unknown after reset" + (f" ({', '.join(unknown)})" if unknown else ""), not unknown)
    return harness


async def plant_harness(dut, record, plant, delays_s=None):
    from model.logic_ref import ControllerReference

    harness = Harness(dut, plant, reference=ControllerReference, delays_s=delays_s)
    harness.history = []
    return await started(record, harness)


async def acquire(harness, limit=LOCK_LIMIT_CYCLES):
    """Run until locked; the time from reset release to lock (us), or None."""
    locked = await harness.run(cycles=limit, until=lambda h: h.outputs["locked"] == 1)
    if not locked:
        return None
    return (harness.event_time_s - harness.released_s) * 1e6


def lock_point(plant):
    """Settled vctrl for 3.2 GHz at the present band and DAC code, and the gain error there (%)."""
    from model import ramp

    vctrl = ramp.lock_vctrl(plant)
    if vctrl is None:
        return None, None, None, None
    icp_a = plant.pump_current_a(vctrl)
    kvco = plant.kvco_hz_per_v(vctrl)
    return vctrl, icp_a, kvco, ramp.gain_error_pct(icp_a, kvco)


def share(plant, vctrl_v):
    return vctrl_v / plant.vdda


def reference_checks(record, harness):
    record.figure("compared_cycles", harness.compared)
    record.figure("mismatches", harness.mismatches)
    record.check("the controller matches the reference model on every cycle",
                 harness.compared > 0 and harness.mismatches == 0)


async def expect_register(record, harness, address, expected, label=""):
    value = await harness.read(address)
    name = register_name(address)
    return record.check(f"{name} reads 0x{expected:02X}{label} (read {value if value is None else f'0x{value:02X}'})",
                        value == expected)


async def expect_outputs(record, harness, label, **expected):
    """Outputs two edges after a write: one edge takes the write, the next the output flops."""
    await harness.run(cycles=2)
    wrong = {port: harness.outputs[port] for port, value in expected.items() if harness.outputs[port] != value}
    shown = ", ".join(f"{port} {value}" for port, value in expected.items())
    return record.check(f"{label}: {shown}" + (f" (read {wrong})" if wrong else ""), not wrong)


@case(timeout_us=400)
async def count_phase(dut, record):
    worst_low, worst_high, drops_total, stops_total = 999, -1, 0, 0
    pump_stops_total, slips_total = 0, 0
    for label, delays, sign in COUNT_PHASE_CONFIGS:
        source = IdealFeedback(fb_frequency_hz=(1 + sign * SLIDE) / REFERENCE_PERIOD_S)
        harness = Harness(dut, source, delays_s=delays, walk_registers=False)
        harness.registers.idle_address = COUNT
        await started(record, harness)
        await harness.write(CTRL, CTRL_ENABLE | CTRL_CAL | CTRL_RELOCK | CTRL_MANUAL)
        locked = await harness.run(cycles=400, until=lambda h: h.outputs["locked"] == 1)
        record.check(f"{label}: manual mode locks on the ideal feedback", locked)
        if not locked:
            continue

        # Watch COUNT, the lock flag and the pump gate on every cycle of the slide
        lock_edge = harness.edges
        fb_rises_before, stops_before = harness.view.fb_rises, harness.pump_stops
        counts, watch = [], {"drops": 0, "stops": 0}

        def observe(h):
            if not h.outputs["locked"]:
                watch["drops"] += 1
            if not h.outputs["cp_en"]:
                watch["stops"] += 1
            if h.edges - lock_edge > COUNT_SETTLE_CYCLES:
                counts.append(h.last_rdata)

        harness.edge_hooks.append(observe)
        await harness.run(cycles=SLIDE_CYCLES + COUNT_SETTLE_CYCLES)
        harness.edge_hooks.remove(observe)

        # A cycle slip is an fb period gained or lost against the reference over the slide
        slips = abs((harness.view.fb_rises - fb_rises_before) - (harness.edges - lock_edge))
        pump_stops = harness.pump_stops - stops_before
        status = await harness.read(STATUS)

        low, high = min(counts), max(counts)
        report(dut, record, f"{label}: COUNT {low} to {high} over {len(counts)} cycles, "
                            f"{watch['drops']} cycles unlocked, lol_sticky {int(status_bit(status, 'lol_sticky'))}, "
                            f"{watch['stops']} cycles with the pump stopped, {pump_stops} pump stops in {slips} "
                            f"cycle slips")
        record.check(f"{label}: COUNT within 127 to 129", 127 <= low and high <= 129)
        record.check(f"{label}: no loss of lock", watch["drops"] == 0 and not status_bit(status, "lol_sticky"))
        record.check(f"{label}: at most one pump stop a cycle slip ({pump_stops} in {slips})", pump_stops <= slips)
        worst_low, worst_high = min(worst_low, low), max(worst_high, high)
        drops_total += watch["drops"]
        stops_total += watch["stops"]
        pump_stops_total += pump_stops
        slips_total += slips

    record.figure("count_min", worst_low)
    record.figure("count_max", worst_high)
    record.figure("unlocked_cycles", drops_total)
    record.figure("pump_stop_cycles", stops_total)
    record.figure("pump_stops", pump_stops_total)
    record.figure("cycle_slips", slips_total)


@case(timeout_us=300)
async def registers(dut, record):
    from model.logic_ref import ControllerReference

    harness = Harness(dut, IdealFeedback(fb_phase_s=0.3e-9), reference=ControllerReference)
    harness.history = []
    await started(record, harness)

    # Reset values, the sequencer already in Start
    for address in range(16):
        await expect_register(record, harness, address, RESET_VALUES.get(address, STEP_START if address == SEQ else 0),
                              " after reset")

    # LOCKCFG and CALCFG keep every bit, short values included
    for address, value in ((LOCKCFG, 0xA5), (CALCFG, 0x5A), (LOCKCFG, 0x03), (CALCFG, 0x05)):
        await harness.write(address, value)
        await expect_register(record, harness, address, value)

    # First lock with LOCKCFG 3, which acts as 8
    report(dut, record, "automatic start on the ideal feedback with LOCKCFG 3")
    mark = harness.edges
    locked = await harness.run(cycles=2500, until=lambda h: h.outputs["locked"] == 1)
    record.check("locks with LOCKCFG 3", locked)
    short_acquire = harness.edges - edges_where(harness.history, "cp_en", 1, mark)[-1]
    await harness.run(cycles=300)
    await expect_register(record, harness, STATUS, 0x11, " (locked, search done)")
    await expect_register(record, harness, COUNT, 128, " on the ideal 100 MHz feedback")
    await expect_register(record, harness, SEQ, STEP_LOCKED)

    # Drift calibration wait: CALCFG 5 acts as 16 (256 cycles), 32 gives 512
    intervals = {}
    harness.force("win_hi", 1)
    for calcfg in (0x05, 0x20):
        await harness.write(CALCFG, calcfg)
        mark = harness.edges
        await harness.run(cycles=3 * 16 * max(calcfg, 16) + 40)
        steps = [edge for edge, _, _ in harness.history if edge > mark]
        codes = {edge: outputs["dac"] for edge, _, outputs in harness.history if edge > mark}
        moves = [edge for edge in steps[1:] if codes[edge] != codes[edge - 1]]
        intervals[calcfg] = [later - earlier for earlier, later in zip(moves, moves[1:])]
        record.check(f"win_hi steps the DAC up with CALCFG {calcfg}",
                     len(moves) >= 2 and all(codes[edge] == codes[edge - 1] + 1 for edge in moves))
    await expect_register(record, harness, STATUS, 0x31, " (win_hi seen)")
    harness.release("win_hi")
    short_wait, long_wait = intervals[0x05], intervals[0x20]
    report(dut, record, f"DAC steps every {short_wait} cycles with CALCFG 5 and {long_wait} with CALCFG 32")
    record.figure("cal_wait_cycles", short_wait[0] if short_wait else None)
    record.check("CALCFG 5 waits as 16 and CALCFG 32 waits 256 cycles longer",
                 bool(short_wait and long_wait) and 256 <= min(short_wait) and max(short_wait) <= 258
                 and all(wait - short_wait[0] == 256 for wait in long_wait))
    harness.force("win_lo", 1)
    before = harness.outputs["dac"]
    await harness.run(cycles=530)
    harness.release("win_lo")
    record.check(f"win_lo steps the DAC down (from {before} to {harness.outputs['dac']})",
                 harness.outputs["dac"] == before - 1)
    drifted = harness.outputs["dac"]

    # Overrides and their release
    await harness.write(BAND, OVERRIDE | 5)
    await expect_outputs(record, harness, "BAND override", band=5)
    await expect_register(record, harness, BAND, OVERRIDE | 5)
    await harness.write(BAND, 0x08)
    await expect_outputs(record, harness, "BAND override released", band=15)
    await expect_register(record, harness, BAND, 15)
    await harness.write(DAC, OVERRIDE | 44)
    await expect_outputs(record, harness, "DAC override", dac=44)
    await expect_register(record, harness, DAC, OVERRIDE | 44)
    await harness.write(DAC, 0x20)
    await expect_outputs(record, harness, "DAC override released", dac=drifted)
    await harness.write(ICP, OVERRIDE | ICP_CAL | 25)
    await expect_outputs(record, harness, "ICP override", icp=25)
    await expect_register(record, harness, ICP, OVERRIDE | ICP_CAL | 25)
    await harness.write(ICP, ICP_CAL | 14)
    await expect_outputs(record, harness, "ICP override released", icp=14)

    # Loss of lock from perr, lol_sticky and its write-1-to-clear
    await harness.write(ICP, 14)
    await harness.write(LOCKCFG, 64)
    harness.force("perr", 1)
    await harness.run(cycles=8)
    harness.release("perr")
    record.check("four cycles of perr clear locked", harness.outputs["locked"] == 0)
    status = await harness.read(STATUS)
    record.check("lol_sticky is set", status is not None and status_bit(status, "lol_sticky"))
    await harness.write(STATUS, 0xFD)
    status = await harness.read(STATUS)
    record.check("writing 0xFD, bit 1 clear, keeps lol_sticky", status is not None and status_bit(status, "lol_sticky"))
    await harness.write(STATUS, 0x02)
    status = await harness.read(STATUS)
    record.check("writing 1 to bit 1 clears lol_sticky", status is not None and not status_bit(status, "lol_sticky"))

    # Relock with the calibration enable cleared and LOCKCFG 64
    mark = harness.edges
    relocked = await harness.run(cycles=2500, until=lambda h: h.outputs["locked"] == 1)
    record.check("relocks with the calibration enable cleared", relocked)
    presets = {outputs["pre"] for edge, _, outputs in harness.history if edge > mark}
    record.check("no gain calibration preset while the calibration enable is cleared",
                 not presets & {PRE_LOW, PRE_HIGH})
    record.check("icp keeps its register value 14", harness.outputs["icp"] == 14)
    long_acquire = harness.edges - edges_where(harness.history, "cp_en", 1, mark)[-1]
    report(dut, record, f"acquisition takes {short_acquire} cycles with LOCKCFG 3 and {long_acquire} with 64")
    record.check("LOCKCFG 3 acts as 8: acquisition 56 cycles shorter than with 64",
                 long_acquire - short_acquire == 56)

    # ref_lost sticky bit and its write-1-to-clear
    await harness.run(cycles=4)
    harness.source.stop_reference()
    await harness.run(duration_s=200e-9)
    harness.source.start_reference()
    await harness.run(cycles=40)
    status = await harness.read(STATUS)
    record.check("a stopped reference sets the ref_lost and lol_sticky bits",
                 status is not None and status_bit(status, "ref_lost") and status_bit(status, "lol_sticky"))
    await harness.write(STATUS, 0x08)
    status = await harness.read(STATUS)
    record.check("writing 1 to bit 3 clears ref_lost and keeps lol_sticky",
                 status is not None and not status_bit(status, "ref_lost") and status_bit(status, "lol_sticky"))

    # Manual mode holds the register values and runs the lock detector
    await harness.write(BAND, 0x03)
    await harness.write(DAC, 0x15)
    await harness.write(ICP, ICP_CAL | 10)
    await harness.write(CTRL, CTRL_AUTOMATIC | CTRL_MANUAL)
    await expect_outputs(record, harness, "manual", band=3, dac=21, icp=10, pre=0, cp_en=1, dac_fast=0)
    await expect_register(record, harness, SEQ, STEP_MANUAL)
    locked = await harness.run(cycles=200, until=lambda h: h.outputs["locked"] == 1)
    record.check("manual mode locks", locked)

    # Enable off holds every block off, enable on starts again
    await harness.write(CTRL, CTRL_CAL | CTRL_RELOCK)
    await expect_outputs(record, harness, "enable off", bias_en=0, win_en=0, div_rst_n=0, cp_en=0, dac_fast=0,
                         pre=0, locked=0)
    await expect_register(record, harness, SEQ, STEP_OFF)
    await harness.write(CTRL, CTRL_AUTOMATIC)
    await expect_outputs(record, harness, "enable on", bias_en=1, win_en=1, div_rst_n=1, dac_fast=1, pre=2, dac=32)
    await expect_register(record, harness, SEQ, STEP_START)
    await harness.run(cycles=20)

    reference_checks(record, harness)


async def cold_start(dut, record, corner, delays_s=None, leading=False):
    if leading:
        plant = scaled_plant(corner, dn_lead_s=DN_LEAD_S, enable_offset_hz=ENABLE_OFFSET_HZ)
    else:
        plant = scaled_plant(corner)
    report(dut, record, f"cold start on the {corner} plant at {plant.temperature_c:g} C")
    harness = await plant_harness(dut, record, plant, delays_s)
    lock_us = await acquire(harness)
    if leading:
        lead_checks(dut, record, plant)
    record.check("locks", lock_us is not None)
    record.figure("locked", int(lock_us is not None))
    if delays_s or leading:
        record.figure("pump_stops", harness.pump_stops)
        record.check(f"no pump stop before lock ({harness.pump_stops})", harness.pump_stops == 0)
    if lock_us is None:
        reference_checks(record, harness)
        return
    vctrl, icp_a, kvco, error = lock_point(plant)
    record.figure("lock_us", round(lock_us, 3))
    record.figure("band", plant.controls["band"])
    record.figure("icp", plant.controls["icp"])
    record.figure("gain_error_pct", None if error is None else round(error, 2))
    point = "none" if vctrl is None else (f"{vctrl:.3f} V, Icp {icp_a * 1e6:.1f} uA, KVCO {kvco / 1e6:.1f} MHz/V, "
                                          f"gain error {error:+.2f}%")
    report(dut, record, f"locked after {lock_us:.2f} us in band {plant.controls['band']} with icp "
                        f"{plant.controls['icp']}; lock point {point}")
    record.check(f"time to lock at most {COLD_START_LIMIT_US:g} us", lock_us <= COLD_START_LIMIT_US)
    record.check("the band holds a lock point for 3.2 GHz", vctrl is not None)
    record.check(f"Icp x KVCO within {GAIN_ERROR_LIMIT_PCT:g}% of 250 uA x 330 MHz/V",
                 error is not None and abs(error) <= GAIN_ERROR_LIMIT_PCT)
    # The calibration's own error, as the plan budgets it: Icp times the gain it counts, the chord from
    # 0.4 to 0.6 VDDA. The check above takes KVCO at the lock point, which also holds the curve's
    # slope change across the calibration window.
    from model import ramp
    calibration = ramp.gain_error_pct(icp_a, plant.calibration_kvco_hz_per_v())
    record.figure("calibration_error_pct", round(calibration, 2))
    report(dut, record, f"Icp x the counted chord KVCO {plant.calibration_kvco_hz_per_v() / 1e6:.1f} MHz/V: "
                        f"calibration error {calibration:+.2f}%")
    record.check(f"Icp x the chord KVCO over 0.4 to 0.6 VDDA within {GAIN_ERROR_LIMIT_PCT:g}% of nominal",
                 abs(calibration) <= GAIN_ERROR_LIMIT_PCT)

    # Stay locked with the counts in range
    await harness.run(cycles=SETTLE_CYCLES)
    count = await harness.read(COUNT)
    record.check(f"stays locked {SETTLE_CYCLES} cycles, COUNT 127 to 129 (read {count})",
                 harness.outputs["locked"] == 1 and count is not None and 127 <= count <= 129)
    reference_checks(record, harness)


@case(timeout_us=400)
async def cold_start_typical(dut, record):
    await cold_start(dut, record, "typical")


@case(timeout_us=400)
async def cold_start_slow(dut, record):
    await cold_start(dut, record, "slow")


@case(timeout_us=400)
async def cold_start_fast(dut, record):
    await cold_start(dut, record, "fast")


def lead_checks(dut, record, plant):
    lead_ns = None if plant.measured_lead_s is None else round(plant.measured_lead_s * 1e9, 3)
    offset_mhz = None if plant.lead_step == "off" else round((plant.enable_hz - TARGET_HZ) / 1e6, 3)
    record.figure("dn_lead_ns", lead_ns)
    record.figure("enable_offset_mhz", offset_mhz)
    report(dut, record, f"at pump enable f is {offset_mhz} MHz from 3.2 GHz, and the first DN pulse with the pump "
                        f"on is {lead_ns} ns wide")
    low, high = DN_LEAD_RANGE_NS
    record.check(f"fb leads the reference by {low:g} to {high:g} ns at pump enable",
                 lead_ns is not None and low <= lead_ns <= high)


@case(timeout_us=400)
async def cold_start_dn_lead(dut, record):
    await cold_start(dut, record, "typical", leading=True)


@case(timeout_us=400)
async def fb_delay_cold_start(dut, record):
    await cold_start(dut, record, "typical", delays_s={"fb": FB_INSERTION_S})


@case(timeout_us=100)
async def fb_delay_locked(dut, record):
    from model.logic_ref import ControllerReference

    harness = Harness(dut, IdealFeedback(), reference=ControllerReference, delays_s={"fb": FB_INSERTION_S},
                      walk_registers=False)
    await started(record, harness)
    report(dut, record, f"manual mode on the ideal feedback, fb {FB_INSERTION_S * 1e9:g} ns late into the logic")
    await harness.write(CTRL, CTRL_AUTOMATIC | CTRL_MANUAL)
    locked = await harness.run(cycles=400, until=lambda h: h.outputs["locked"] == 1)
    record.check("manual mode locks on the ideal feedback", locked)
    if not locked:
        reference_checks(record, harness)
        return

    # Watch the pump gate on every cycle of the lock
    watch = {"stopped": 0}
    stops_before = harness.pump_stops

    def observe(h):
        watch["stopped"] += not h.outputs["cp_en"]

    harness.edge_hooks.append(observe)
    await harness.run(cycles=SETTLE_CYCLES)
    harness.edge_hooks.remove(observe)
    stops = harness.pump_stops - stops_before
    record.figure("pump_stop_cycles", watch["stopped"])
    record.figure("pump_stops", stops)
    report(dut, record, f"{watch['stopped']} of {SETTLE_CYCLES} cycles with the pump stopped, {stops} pump stops")
    record.check(f"the pump runs on every cycle of {SETTLE_CYCLES} while locked", watch["stopped"] == 0 and stops == 0)
    record.check("still locked", harness.outputs["locked"] == 1)
    reference_checks(record, harness)


def solve_scale(plant, band, dac, vctrl_v):
    """The scale at which the settled lock point at band and dac sits at vctrl_v."""
    from scipy import optimize

    saved = plant.scale

    def short(scale):
        plant.scale = scale
        return float(plant.static_frequency_hz(vctrl_v, band, dac)) - TARGET_HZ

    try:
        return optimize.brentq(short, 0.5, 2.0, xtol=1e-9)
    finally:
        plant.scale = saved


def ramp_scale(harness, plant, segments):
    """Move the plant's scale in lines through (target, cycles) segments, from the next edge on."""
    plan = []
    start, first = plant.scale, harness.edges
    for target, cycles in segments:
        plan.append((first, first + cycles, start, target))
        start, first = target, first + cycles

    def step(h):
        for begin, end, low, high in plan:
            if h.edges <= end:
                plant.scale = low + (high - low) * (h.edges - begin) / (end - begin)
                return
        plant.scale = plan[-1][3]
        h.edge_hooks.remove(step)

    harness.edge_hooks.append(step)


async def band_midway_at(dut, record, offset_counts):
    plant = scaled_plant("typical")
    lower = min(plant.parameters.lock_band, 14)
    middle = 0.5 * plant.vdda
    pair = [float(plant.static_frequency_hz(middle, band, 32)) for band in (lower, lower + 1)]

    # Put 3.2 GHz between the two bands, their distances from it one count apart for each count of error
    centre = TARGET_HZ + 0.5 * offset_counts * SEARCH_COUNT_HZ
    plant.scale = 2 * centre / sum(pair)
    above, below = ((plant.scale * f - TARGET_HZ) / SEARCH_COUNT_HZ for f in pair)
    report(dut, record, f"band {lower} {above:+.2f} and band {lower + 1} {below:+.2f} counts from 256 "
                        f"(scale {plant.scale:.5f})")
    record.figure("bands", f"{lower}/{lower + 1}")

    harness = await plant_harness(dut, record, plant)
    lock_us = await acquire(harness)
    record.check("locks", lock_us is not None)
    if lock_us is not None:
        await harness.run(cycles=SETTLE_CYCLES)
        band = plant.controls["band"]
        vctrl, _, _, _ = lock_point(plant)
        measured = share(plant, plant.vctrl_v)
        record.figure("band", band)
        record.figure("search_counts", f"{harness.reference.pass_count}/{harness.reference.fail_count}")
        record.figure("lock_us", round(lock_us, 3))
        record.figure("vctrl_share", round(measured, 4))
        report(dut, record, f"band {band}, vctrl {measured:.3f} VDDA after {SETTLE_CYCLES} cycles, "
                            f"lock point {None if vctrl is None else round(share(plant, vctrl), 3)} VDDA")
        record.check(f"the search picks band {lower} or {lower + 1}", band in (lower, lower + 1))
        record.check("vctrl in the middle half", MIDDLE_HALF[0] <= measured <= MIDDLE_HALF[1])
        record.check("the lock point in the middle half",
                     vctrl is not None and MIDDLE_HALF[0] <= share(plant, vctrl) <= MIDDLE_HALF[1])
        record.check("still locked", harness.outputs["locked"] == 1)
    reference_checks(record, harness)


@case(timeout_us=400)
async def band_midway(dut, record):
    await band_midway_at(dut, record, 0)


@case(timeout_us=400)
async def band_midway_low(dut, record):
    await band_midway_at(dut, record, -1)


@case(timeout_us=400)
async def band_midway_high(dut, record):
    await band_midway_at(dut, record, +1)


async def settled_lock(dut, record, before=None):
    """The typical plant from reset to lock, then SETTLE_CYCLES more: (plant, harness), or None when it
    does not lock, with that miss recorded. before(plant, harness) runs ahead of the acquisition."""
    plant = scaled_plant("typical")
    harness = await plant_harness(dut, record, plant)
    if before is not None:
        before(plant, harness)
    lock_us = await acquire(harness)
    record.check("locks", lock_us is not None)
    if lock_us is None:
        reference_checks(record, harness)
        return None
    await harness.run(cycles=SETTLE_CYCLES)
    return plant, harness


@case(timeout_us=400)
async def relock(dut, record):
    plant_dac = {}

    def watch_dac(plant, harness):
        harness.edge_hooks.append(lambda h: plant_dac.__setitem__(h.edges, plant.dac_effective))

    locked = await settled_lock(dut, record, watch_dac)
    if locked is None:
        return
    plant, harness = locked

    # Drift the oscillator down until the lock point at code 32 sits at 0.66 VDDA, and let the DAC follow
    band = plant.controls["band"]
    target = solve_scale(plant, band, 32, 0.66 * plant.vdda)
    report(dut, record, f"locked in band {band}; oscillator scaled to {target:.5f} over {SETTLE_CYCLES} cycles")
    ramp_scale(harness, plant, [(target, SETTLE_CYCLES)])
    await harness.run(cycles=SETTLE_CYCLES + 5 * CAL_STEP_CYCLES)
    drifted = plant.controls["dac"]
    record.figure("drifted_dac", drifted)
    record.check(f"the drift calibration moved the DAC up from 32 (to {drifted})", drifted > 32)
    record.check("locked through the drift", harness.outputs["locked"] == 1)

    # Force a loss of lock and watch the start of the relock
    mark = harness.edges
    harness.force("perr", 1)
    await harness.run(cycles=8)
    harness.release("perr")
    record.check("perr clears locked", harness.outputs["locked"] == 0)
    relocked = await harness.run(cycles=LOCK_LIMIT_CYCLES, until=lambda h: h.outputs["locked"] == 1)
    record.check("relocks", relocked)

    rows = [(edge, outputs) for edge, _, outputs in harness.history if edge > mark]
    fast = [edge for edge, outputs in rows if outputs["dac_fast"]]
    start_run = 0
    if fast:
        first = fast[0]
        while first + start_run in fast:
            start_run += 1
    codes_in_start = {outputs["dac"] for edge, outputs in rows if edge in fast}
    record.figure("start_cycles", start_run)
    record.check(f"dac_fast high for the 100-cycle start ({start_run} cycles)", start_run == 100)
    record.check(f"DAC code 32 through the start (codes {sorted(codes_in_start)})", codes_in_start == {32})
    if fast:
        # The band search counts from 32 cycles after the start
        count_edge = fast[0] + start_run + 32
        code = next(outputs["dac"] for edge, outputs in rows if edge == count_edge)
        settled = plant_dac.get(count_edge)
        record.figure("dac_at_first_count", code)
        record.figure("dac_filter_at_first_count", None if settled is None else round(settled, 4))
        report(dut, record, f"relock start {start_run} cycles, first count with code {code}, "
                            f"DAC filter at {settled:.4f}")
        record.check("the first count runs with DAC code 32", code == 32)
        record.check("the DAC filter has settled at 32 for the first count",
                     settled is not None and abs(settled - 32) < 0.05)
    reference_checks(record, harness)


@case(timeout_us=400)
async def reference_stop(dut, record):
    locked = await settled_lock(dut, record)
    if locked is None:
        return
    plant, harness = locked

    # Stop the reference just after a rising edge, so the next edge is the first one missing
    harness.fb_history = []
    await harness.run(cycles=8)
    last_edge_s = harness.event_time_s
    fb_before = [time_s for time_s, edge, _ in harness.fb_history if edge == "rise"]
    fb_period_s = (fb_before[-1] - fb_before[0]) / (len(fb_before) - 1)
    missing_s = last_edge_s + plant.period_s
    harness.fb_history = []
    plant.stop_reference()
    await harness.run(duration_s=2e-6)
    held_error = 100.0 * (plant.frequency_hz() / TARGET_HZ - 1)

    # Pump stop on either fb edge; ref_lost and locked on the rising edges, the one paired with the last
    # reference edge left out
    edges = [(time_s, edge, levels) for time_s, edge, levels in harness.fb_history if time_s > last_edge_s]
    rows = [(time_s, levels) for time_s, edge, levels in edges
            if edge == "rise" and time_s > last_edge_s + 0.5 * fb_period_s]
    fb_edges = [time_s for time_s, _ in rows]
    dn_held = next((time_s for time_s, edge, levels in edges if edge == "fall" and levels["dn"]), None)
    pump_off = next((time_s for time_s, _, levels in edges if not levels["cp_en"]), None)
    lost_at = next((time_s for time_s, levels in rows if levels["ref_lost"]), None)
    unlocked_at = next((time_s for time_s, levels in rows if not levels["locked"]), None)
    edges_to_lost = None if lost_at is None else fb_edges.index(lost_at) + 1
    record.figure("pump_stop_ns", None if pump_off is None else round((pump_off - missing_s) * 1e9, 3))
    record.figure("fb_cycles_to_ref_lost", edges_to_lost)
    record.figure("held_error_pct", round(held_error, 3))
    report(dut, record, f"pump off {record.figures['pump_stop_ns']} ns after the first missing edge "
                        f"(fb period {fb_period_s * 1e9:.3f} ns before the stop, "
                        f"{(fb_edges[1] - fb_edges[0]) * 1e9:.3f} ns after it), "
                        f"dn first high at a falling fb edge "
                        f"{None if dn_held is None else round((dn_held - missing_s) * 1e9, 3)} ns after it, "
                        f"ref_lost {edges_to_lost} fb cycles after the last reference edge, "
                        f"f {held_error:+.3f}% after 2 us")
    record.check("cp_en falls at the first falling fb edge with dn still high, within one reference period of "
                 "the first missing edge",
                 pump_off is not None and pump_off == dn_held and missing_s < pump_off <= missing_s + plant.period_s)
    record.check("ref_lost rises 8 fb cycles after the last reference edge, plus at most the 2 of its "
                 "synchroniser", edges_to_lost is not None and 8 <= edges_to_lost <= 10)
    record.check("locked falls with ref_lost", unlocked_at is not None and unlocked_at == lost_at)
    record.check("cp_en stays low while the reference is stopped",
                 pump_off is not None and all(not levels["cp_en"] for time_s, _, levels in edges if time_s > pump_off))
    record.check("the held frequency is within 1.3% of 3.2 GHz", abs(held_error) <= 1.3)
    harness.fb_history = None

    # Reference back: sticky flags and the relock
    plant.start_reference()
    await harness.run(cycles=30)
    status = await harness.read(STATUS)
    record.check("STATUS holds ref_lost and lol_sticky after the reference returns",
                 status is not None and status_bit(status, "ref_lost") and status_bit(status, "lol_sticky"))
    relock_us = await harness.run(cycles=LOCK_LIMIT_CYCLES, until=lambda h: h.outputs["locked"] == 1)
    record.check("relocks after the reference returns", relock_us)
    reference_checks(record, harness)


@case(timeout_us=400)
async def cal_fail(dut, record):
    locked = await settled_lock(dut, record)
    if locked is None:
        return
    plant, harness = locked

    # Drift the oscillator down past the DAC's range. The drift keeps pace with the calibration's step
    # rate, so the lock point stays near 0.66 VDDA, above the window, while the DAC climbs, and ends
    # where even code 63 needs vctrl at 0.68 VDDA.
    band = plant.controls["band"]
    climb = [(solve_scale(plant, band, code, 0.66 * plant.vdda), CAL_STEP_CYCLES) for code in range(33, 64)]
    segments = [(solve_scale(plant, band, 32, 0.66 * plant.vdda), SETTLE_CYCLES)] + climb
    segments.append((solve_scale(plant, band, 63, 0.68 * plant.vdda), SETTLE_CYCLES))
    watch = {"unlocked": 0, "vctrl_max": 0.0, "dac_max": 0}

    def observe(h):
        watch["unlocked"] += not h.outputs["locked"]
        watch["vctrl_max"] = max(watch["vctrl_max"], plant.vctrl_v)
        watch["dac_max"] = max(watch["dac_max"], h.outputs["dac"])

    harness.edge_hooks.append(observe)
    ramp_cycles = sum(cycles for _, cycles in segments)
    report(dut, record, f"locked in band {band}; oscillator scaled to {segments[-1][0]:.5f} over {ramp_cycles} "
                        f"cycles")
    ramp_scale(harness, plant, segments)
    alarmed = await harness.run(cycles=ramp_cycles + 4 * CAL_STEP_CYCLES, until=lambda h: h.outputs["alarm"] == 1)
    alarm_at = plant.controls["dac"]
    await harness.run(cycles=SETTLE_CYCLES)
    status = await harness.read(STATUS)
    harness.edge_hooks.remove(observe)

    high = share(plant, watch["vctrl_max"])
    record.figure("alarm", int(alarmed and alarm_at == 63))
    record.figure("dac_max", watch["dac_max"])
    record.figure("vctrl_max_share", round(high, 4))
    record.figure("unlocked_cycles", watch["unlocked"])
    report(dut, record, f"alarm {int(alarmed)} at DAC code {alarm_at}, vctrl up to {high:.3f} VDDA, "
                        f"{watch['unlocked']} cycles unlocked")
    record.check("the DAC climbs to code 63", watch["dac_max"] == 63)
    record.check("alarm rises with the DAC at 63 and vctrl above the window", alarmed and alarm_at == 63)
    record.check("alarm stays set while vctrl stays above the window",
                 harness.outputs["alarm"] == 1 and status is not None and status_bit(status, "alarm")
                 and status_bit(status, "win_hi"))
    if high < CURVE_REACH[1]:
        record.check("the loop stays locked, vctrl within its range",
                     watch["unlocked"] == 0 and status is not None and not status_bit(status, "lol_sticky"))
    else:
        record.check(f"vctrl stays within its range (up to {high:.3f} VDDA)", False)
    reference_checks(record, harness)
