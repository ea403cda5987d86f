"""Cold start and temperature ramp of the plant with the logic reference"""

import math
import time
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from model.loop import ModelError
from model.plant import CURVE_REACH, DIVIDE, WINDOW_SHARES, Plant, lol_sticky, run_with_logic

LOCK_CYCLE_LIMIT = 4000
ICP_NOMINAL_A = 250e-6
KVCO_NOMINAL_HZ_PER_V = 330e6

RAMP_LOW_C = -40.0
RAMP_HIGH_C = 125.0
RAMP_RATE_C_PER_S = 100.0
SCAN_STEP_C = 0.5

# Each event starts 2 mV past the window edge, because at the edge itself the pump's ripple
# decides the flag that the logic samples.
EVENT_MARGIN_V = 2e-3

# The logic's default calibration wait, and the edges its synchronisers add
DRIFT_WAIT_CYCLES = 256
SYNC_CYCLES = 4
EVENT_CYCLE_LIMIT = 8000
EVENT_LIMIT = 400


@dataclass
class ColdStart:
    locked: bool
    cycles: int
    time_us: float
    band: int
    icp: int
    dac: int
    vctrl_v: float
    icp_a: float
    kvco_hz_per_v: float
    gain_error_pct: float
    calibration_error_pct: float
    plant: Plant = field(repr=False)
    logic: object = field(repr=False)
    outputs: object = field(repr=False)


@dataclass
class Ramp:
    finished: bool
    lock_losses: int
    dac_steps: int
    dac_min: int
    dac_max: int
    alarm: bool
    peak_error_s: float
    events: int
    event_cycles: int
    cpu_s: float
    note: str
    start: ColdStart = field(repr=False)


# Quasi-static lock

def target_hz(plant):
    return DIVIDE * plant.parameters.reference_hz


def lock_vctrl(plant, band=None, dac=None, temperature_c=None):
    """vctrl at which the settled f is N f_ref, or None when the tuning range misses it."""
    low, high = (share * plant.vdda for share in CURVE_REACH)
    target = target_hz(plant)

    def short(vctrl_v):
        return float(plant.static_frequency_hz(vctrl_v, band, dac, temperature_c)) - target

    below, above = short(low), short(high)
    if below > 0 or above < 0:
        return None
    if below == 0:
        return low
    return optimize.brentq(short, low, high, xtol=1e-9)


def next_event(plant, band, dac, start_c, end_c, levels_v, step_c=SCAN_STEP_C):
    """First temperature after start_c, up to end_c, at which the lock point's vctrl reaches one of
    levels_v, and the index of that level; None when it reaches none of them."""
    if end_c == start_c:
        return None
    target = target_hz(plant)
    count = max(2, math.ceil(abs(end_c - start_c) / step_c) + 1)
    grid = np.linspace(start_c, end_c, count)

    def short(temperature_c, level_v):
        return float(plant.static_frequency_hz(level_v, band, dac, temperature_c)) - target

    # f at a fixed vctrl passes N f_ref exactly where the lock point passes that vctrl
    found = None
    for index, level_v in enumerate(levels_v):
        values = np.array([short(t, level_v) for t in grid])
        signs = np.sign(values)
        for k in range(1, count):
            if signs[k] == 0 and signs[k - 1] != 0:
                crossing = grid[k]
            elif signs[k] * signs[k - 1] < 0:
                crossing = optimize.brentq(short, grid[k - 1], grid[k], args=(level_v,), xtol=1e-7)
            else:
                continue
            if found is None or abs(crossing - start_c) < abs(found[0] - start_c):
                found = (float(crossing), index)
            break
    return found


# Cold start

def cold_start(parameters, temperature_c=None, cycles=LOCK_CYCLE_LIMIT):
    """Reset the logic reference and the plant, with vctrl discharged, and run until `locked`."""
    from model.logic_ref import ControllerReference

    plant = Plant(parameters, temperature_c=temperature_c, vctrl_v=0.0)
    logic = ControllerReference()
    locked_at = []

    def until_locked(plant, outputs):
        if outputs.locked:
            locked_at.append(plant.time_s)
            return True
        return False

    run, outputs = run_with_logic(plant, logic, cycles, until_locked)
    band, icp, dac = plant.controls["band"], plant.controls["icp"], plant.controls["dac"]
    if not locked_at:
        return ColdStart(False, run, math.nan, band, icp, dac, plant.vctrl_v, math.nan, math.nan, math.nan, math.nan,
                         plant, logic, outputs)

    # Gain at the lock point from the plant's own pump and oscillator
    vctrl = lock_vctrl(plant)
    if vctrl is None:
        raise ModelError(f"band {band} and DAC code {dac} hold no lock point, yet the logic locked")
    icp_a = plant.pump_current_a(vctrl)
    kvco = plant.kvco_hz_per_v(vctrl)
    error = gain_error_pct(icp_a, kvco)
    calibration = gain_error_pct(icp_a, plant.calibration_kvco_hz_per_v())
    return ColdStart(True, run, locked_at[0] * 1e6, band, icp, dac, vctrl, icp_a, kvco, error, calibration, plant,
                     logic, outputs)


def gain_error_pct(icp_a, kvco_hz_per_v):
    """Icp x KVCO against the nominal 250 uA x 330 MHz/V (%)."""
    return 100.0 * (icp_a * kvco_hz_per_v / (ICP_NOMINAL_A * KVCO_NOMINAL_HZ_PER_V) - 1)


# Temperature ramp

class _Tally:
    def __init__(self, plant, logic, outputs):
        self.plant = plant
        self.logic = logic
        self.locked = outputs.locked
        self.lol = lol_sticky(outputs)
        self.losses = 0
        self.steps = 0
        self.alarm = False
        self.peak_error_s = 0.0
        self.events = 0
        self.cycles = 0
        self.dac_min = self.dac_max = plant.controls["dac"]

    def event(self, temperature_c, rate_c_per_s, since_change):
        """Run the logic cycle by cycle, the temperature moving at rate, until the logic is quiet: locked,
        vctrl inside the window and the calibration wait over, or the alarm set. The temperature at its end."""
        plant = self.plant
        started = plant.time_s
        state = dict(cycles=0, since=since_change, dac=plant.controls["dac"], comparisons=plant.comparisons,
                     quiet=False)

        def watch(plant, outputs):
            state["cycles"] += 1
            plant.set_temperature(temperature_c + rate_c_per_s * (plant.time_s - started))
            if outputs.dac != state["dac"]:
                self.steps += 1
                state["since"] = 0
                state["dac"] = outputs.dac
            else:
                state["since"] += 1
            self.dac_min = min(self.dac_min, outputs.dac)
            self.dac_max = max(self.dac_max, outputs.dac)
            lol = lol_sticky(outputs)
            if (self.locked and not outputs.locked) or (lol and not self.lol):
                self.losses += 1
            self.locked, self.lol = outputs.locked, lol
            if plant.comparisons != state["comparisons"] and plant.last_comparison_s is not None:
                self.peak_error_s = max(self.peak_error_s, abs(plant.last_comparison_s))
                state["comparisons"] = plant.comparisons
            self.alarm = self.alarm or outputs.alarm
            inside = not (plant.levels["win_hi"] or plant.levels["win_lo"])
            waited = state["since"] >= DRIFT_WAIT_CYCLES + SYNC_CYCLES and state["cycles"] > SYNC_CYCLES
            state["quiet"] = outputs.alarm or (outputs.locked and inside and waited)
            return state["quiet"]

        run_with_logic(plant, self.logic, EVENT_CYCLE_LIMIT, watch)
        self.events += 1
        self.cycles += state["cycles"]
        if not state["quiet"]:
            raise ModelError(f"the logic was not quiet {EVENT_CYCLE_LIMIT} cycles into the event at "
                             f"{temperature_c:.3f} C")
        return temperature_c + rate_c_per_s * (plant.time_s - started)


def temperature_ramp(parameters, low_c=RAMP_LOW_C, high_c=RAMP_HIGH_C, rate_c_per_s=RAMP_RATE_C_PER_S):
    """Cold start at low_c, then low_c to high_c and back at rate_c_per_s, quasi-static between the
    logic's calibration events and cycle by cycle through each of them."""
    started = time.process_time()
    start = cold_start(parameters, low_c)
    if not start.locked:
        return Ramp(False, 1, 0, start.dac, start.dac, False, math.nan, 0, 0, time.process_time() - started,
                    f"no lock in the cold start at {low_c:g} C", start)
    plant, logic = start.plant, start.logic
    tally = _Tally(plant, logic, start.outputs)
    window_v = [share * plant.vdda for share in WINDOW_SHARES]

    # The calibration wait runs from the lock
    temperature = tally.event(low_c, rate_c_per_s, since_change=0)
    note = ""
    finished = True
    for end_c in (high_c, low_c):
        rate = math.copysign(rate_c_per_s, end_c - temperature)
        while (end_c - temperature) * rate > 0:
            if tally.events >= EVENT_LIMIT:
                raise ModelError(f"the ramp needed over {EVENT_LIMIT} calibration events")
            band, dac = plant.controls["band"], plant.controls["dac"]
            vctrl = lock_vctrl(plant, band, dac, temperature)
            if vctrl is None:
                tally.losses += 1
                finished = False
                note = f"band {band} and DAC code {dac} hold no lock point at {temperature:.2f} C"
                break

            # Inside the window an event starts past an edge; outside it (alarm) when vctrl comes
            # back in or leaves the tuning range
            inside = window_v[0] <= vctrl <= window_v[1]
            if inside:
                levels = [window_v[0] - EVENT_MARGIN_V, window_v[1] + EVENT_MARGIN_V]
            else:
                levels = [window_v[0] + EVENT_MARGIN_V, window_v[1] - EVENT_MARGIN_V,
                          CURVE_REACH[0] * plant.vdda, CURVE_REACH[1] * plant.vdda]
            found = next_event(plant, band, dac, temperature, end_c, levels)
            if found is None:
                temperature = end_c
                plant.set_temperature(temperature)
                plant.settle_at(lock_vctrl(plant, band, dac, temperature))
                break
            temperature, index = found
            if index >= 2:
                tally.losses += 1
                finished = False
                note = f"the lock point leaves the tuning range at {temperature:.2f} C with the alarm set"
                break
            plant.set_temperature(temperature)
            plant.settle_at(levels[index])
            temperature = tally.event(temperature, rate, since_change=DRIFT_WAIT_CYCLES + SYNC_CYCLES)
        if not finished:
            break
    return Ramp(finished, tally.losses, tally.steps, tally.dac_min, tally.dac_max, tally.alarm, tally.peak_error_s,
                tally.events, tally.cycles, time.process_time() - started, note, start)
