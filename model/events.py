"""Cycle-level event simulator of the loop

Units are SI unless a name says otherwise: amperes, volts, ohms, farads, seconds, hertz.
The filter is R in series with C1, both across C2, from vctrl to ground, and the pump's net
current icp flows into vctrl:

    C2 d vctrl / dt = icp - (vctrl - c1) / R
    C1 d c1 / dt    = (vctrl - c1) / R

With icp constant over an interval dt the mean voltage vm = (C1 c1 + C2 vctrl) / (C1 + C2) and
the difference d = vctrl - c1 follow in closed form:

    vm(dt) = vm(0) + icp dt / (C1 + C2)
    d(dt)  = d_inf + (d(0) - d_inf) exp(-dt / tau_p),  d_inf = icp R C1 / (C1 + C2)
    tau_p  = R C1 C2 / (C1 + C2)
    vctrl  = vm + C1 d / (C1 + C2),  c1 = vm - C2 d / (C1 + C2)

The feedback phase theta, in feedback cycles, is the oscillator's cycles divided by N:

    theta(t) = theta(0) + (1 / N) integral from 0 to t of f(vctrl(t')) dt'

integrated by Gauss-Legendre quadrature on the closed-form vctrl. Feedback edge k leaves the
divider the divider delay after theta crosses the integer k + 1 (theta(0) lies below it).

PFD: an edge sets its own flip-flop unless that flip-flop is already set, and the output
follows the clock-to-output delay later. Once both outputs are high, both fall t_reset after the
later one rose, which is the reset overlap of the transistor PFD. An edge that meets its own
flip-flop still set is lost, so the PFD keeps the sign of a frequency error across cycle slips.

    icp = UP I_up(vctrl) - DN I_dn(vctrl)

The pump currents are sub-stepped within a pulse (at most PUMP_SUBSTEP_S a sub-step), each
sub-step holding the current at the vctrl predicted for its midpoint.
"""

import heapq
import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model.loop import ModelError, _not_negative, _positive

PUMP_SUBSTEP_S = 100e-12
PHASE_PIECE_S = 0.5e-9
EDGE_TOLERANCE_S = 1e-17
STEP_EDGES = 10

_GAUSS_NODES, _GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)


def _table(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{label} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{label} must be a one-dimensional table of two or more values")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{label} holds NaN or infinite values")
    return array


def _increasing(values, label):
    array = _table(values, label)
    if np.any(np.diff(array) <= 0):
        raise ModelError(f"{label} must increase")
    return array


def _count(value, label, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ModelError(f"{label} must be a whole number of at least {least}, got {value!r}")
    return int(value)


class Loop:
    """Measured blocks of one corner: tuning table, pump table, filter, divider and PFD delays."""

    def __init__(self, vctrl_table_v, frequency_table_hz, pump_vctrl_v, up_a, dn_a,
                 r_ohm, c1_f, c2_f, divide=32, reference_hz=100e6, *,
                 reset_s, clock_to_out_s, divider_delay_s=0.0):
        self.vctrl_table_v = _increasing(vctrl_table_v, "tuning-table vctrl")
        self.frequency_table_hz = _table(frequency_table_hz, "tuning-table frequency")
        if self.frequency_table_hz.size != self.vctrl_table_v.size:
            raise ModelError("the tuning table needs one frequency for each vctrl")
        if np.any(self.frequency_table_hz <= 0):
            raise ModelError("every tuning-table frequency must be positive")

        self.pump_vctrl_v = _increasing(pump_vctrl_v, "pump-table vctrl")
        self.up_a = _table(up_a, "UP current")
        self.dn_a = _table(dn_a, "DN current")
        if not self.up_a.size == self.dn_a.size == self.pump_vctrl_v.size:
            raise ModelError("the pump table needs one UP and one DN current for each vctrl")
        if np.any(self.up_a < 0) or np.any(self.dn_a < 0):
            raise ModelError("pump currents are magnitudes and must not be negative")

        # C2 must be above zero: without it the pump drives R alone and vctrl steps
        self.r_ohm = _positive(r_ohm, "R")
        self.c1_f = _positive(c1_f, "C1")
        self.c2_f = _positive(c2_f, "C2")
        self.divide = _count(divide, "N")
        self.reference_hz = _positive(reference_hz, "reference frequency")
        self.reset_s = _positive(reset_s, "PFD reset overlap")
        self.clock_to_out_s = _not_negative(clock_to_out_s, "PFD clock-to-output delay")
        self.divider_delay_s = _not_negative(divider_delay_s, "divider delay")

    @property
    def period_s(self):
        return 1.0 / self.reference_hz

    @property
    def c_total_f(self):
        return self.c1_f + self.c2_f

    @property
    def tau_pole_s(self):
        return self.r_ohm * self.c1_f * self.c2_f / self.c_total_f


@dataclass(frozen=True)
class State:
    """vctrl and the C1 voltage (V), and theta (feedback cycles), at t = 0 with the PFD idle."""

    vctrl_v: float
    c1_v: float
    theta_cycles: float


# Blocks

# share of the tuning table's span that vctrl may pass its ends by, along the end segments
# A pump pulse's drop across R can carry vctrl briefly past the measured span (1 mV at slow).
TABLE_OVERRUN = 0.05


def frequency_hz(loop, vctrl_v):
    """f(vctrl), linear between the tuning table's points and along its end segments just past them."""
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    table_v, table_hz = np.asarray(loop.vctrl_table_v, dtype=float), np.asarray(loop.frequency_table_hz, dtype=float)
    margin = TABLE_OVERRUN * (table_v[-1] - table_v[0])
    low, high = table_v[0] - margin, table_v[-1] + margin
    if not np.all(np.isfinite(vctrl_v)) or np.any(vctrl_v < low) or np.any(vctrl_v > high):
        outside = vctrl_v[~((vctrl_v >= low) & (vctrl_v <= high))]
        raise ModelError(f"vctrl reached {outside.flat[0]:.4g} V, outside the tuning table "
                         f"({table_v[0]:.4g} to {table_v[-1]:.4g} V, with {margin * 1e3:.0f} mV either side)")
    inside = np.interp(vctrl_v, table_v, table_hz)
    below = table_hz[0] + (vctrl_v - table_v[0]) * (table_hz[1] - table_hz[0]) / (table_v[1] - table_v[0])
    above = table_hz[-1] + (vctrl_v - table_v[-1]) * (table_hz[-1] - table_hz[-2]) / (table_v[-1] - table_v[-2])
    return np.where(vctrl_v < table_v[0], below, np.where(vctrl_v > table_v[-1], above, inside))


def pump_current_a(loop, vctrl_v, up, dn):
    """icp = UP I_up(vctrl) - DN I_dn(vctrl), each current held flat outside its table."""
    icp = 0.0
    if up:
        icp += float(np.interp(vctrl_v, loop.pump_vctrl_v, loop.up_a))
    if dn:
        icp -= float(np.interp(vctrl_v, loop.pump_vctrl_v, loop.dn_a))
    return icp


def filter_step(loop, vctrl_v, c1_v, icp_a, dt_s):
    """vctrl and c1 after dt with icp constant, in closed form; dt may be an array."""
    vm = (loop.c1_f * c1_v + loop.c2_f * vctrl_v) / loop.c_total_f + icp_a * dt_s / loop.c_total_f
    d_inf = icp_a * loop.r_ohm * loop.c1_f / loop.c_total_f
    d = d_inf + (vctrl_v - c1_v - d_inf) * np.exp(-dt_s / loop.tau_pole_s)
    return vm + loop.c1_f * d / loop.c_total_f, vm - loop.c2_f * d / loop.c_total_f


def oscillator_cycles(loop, vctrl_v, c1_v, icp_a, dt_s):
    """Integral of f(vctrl(t)) over dt with icp constant, by composite Gauss-Legendre."""
    if dt_s <= 0:
        return 0.0
    pieces = max(1, math.ceil(dt_s / PHASE_PIECE_S))
    width = dt_s / pieces
    starts = width * np.arange(pieces)[:, None]
    times = starts + 0.5 * width * (1.0 + _GAUSS_NODES[None, :])
    vctrl, _ = filter_step(loop, vctrl_v, c1_v, icp_a, times)
    return float(0.5 * width * np.sum(_GAUSS_WEIGHTS[None, :] * frequency_hz(loop, vctrl)))


def crossing_time_s(loop, vctrl_v, c1_v, icp_a, dt_s, cycles_needed):
    """Time within dt at which the oscillator has run cycles_needed cycles."""
    def short(time_s):
        return oscillator_cycles(loop, vctrl_v, c1_v, icp_a, time_s) - cycles_needed

    return optimize.brentq(short, 0.0, dt_s, xtol=EDGE_TOLERANCE_S, rtol=4 * np.finfo(float).eps)


# Initial state

def feedback_phase(loop, vctrl_v, c1_v, first_feedback_s):
    """theta at t = 0 that puts the first feedback edge at first_feedback_s with the pump off."""
    free_run_s = float(first_feedback_s) - loop.divider_delay_s
    if not math.isfinite(free_run_s) or free_run_s <= 0:
        raise ModelError("the first feedback edge must come after t = 0 plus the divider delay")
    frequency_hz(loop, [vctrl_v, c1_v])
    return 1.0 - oscillator_cycles(loop, vctrl_v, c1_v, 0.0, free_run_s) / loop.divide


# Simulation

_RESET, _RISE, _EDGE, _WINDOW = range(4)


def simulate(loop, state, first_reference_s, cycles):
    """Run `cycles` reference cycles from state with the PFD idle, and return per cycle
    (numpy arrays):

    t_ref_s   reference edge k
    t_fb_s    feedback edge k
    error_s   t_fb - t_ref, positive when feedback lags (edges paired by count)
    vctrl_v   vctrl at reference edge k
    charge_c  charge into vctrl from half a period before to half a period after edge k
              (from t = 0 for edge 0)
    """
    if not isinstance(state, State):
        raise ModelError("state must be a State")
    cycles = _count(cycles, "cycles")
    first_reference_s = _not_negative(first_reference_s, "first reference edge")
    vctrl, c1, theta = (float(value) for value in (state.vctrl_v, state.c1_v, state.theta_cycles))

    # Check the start lies on the tuning table
    frequency_hz(loop, [vctrl, c1])
    if not math.isfinite(theta):
        raise ModelError("theta must be finite")

    period = loop.period_s
    t_ref = first_reference_s + period * np.arange(cycles)
    window_end = t_ref + 0.5 * period
    next_integer = math.floor(theta) + 1

    # Queue the reference edges and charge windows
    queue = []
    order = itertools.count()
    for k in range(cycles):
        heapq.heappush(queue, (t_ref[k], _EDGE, next(order), "ref"))
        heapq.heappush(queue, (window_end[k], _WINDOW, next(order), "window"))

    flip_flop = {"up": False, "dn": False}
    output = {"up": False, "dn": False}
    t = 0.0
    ref_count = 0
    window = 0
    t_fb = []
    vctrl_at_ref = np.zeros(cycles)
    charge = np.zeros(cycles)

    event_count = 0
    event_limit = 50 * cycles + 100
    while ref_count < cycles or window < cycles or len(t_fb) < cycles:
        event_count += 1
        if event_count > event_limit:
            raise ModelError(f"no end after {event_limit} events: the feedback edges stopped")

        # Look one period ahead when only the next feedback edge is left
        t_next = queue[0][0] if queue else t + period
        up, dn = output["up"], output["dn"]

        # Advance the filter and theta, stopping at a divider crossing
        while t < t_next:
            dt = t_next - t
            if up or dn:
                dt = min(dt, PUMP_SUBSTEP_S)
                vctrl_mid, _ = filter_step(loop, vctrl, c1, pump_current_a(loop, vctrl, up, dn), 0.5 * dt)
                icp = pump_current_a(loop, float(vctrl_mid), up, dn)
            else:
                icp = 0.0
            cycles_run = oscillator_cycles(loop, vctrl, c1, icp, dt)
            cycles_needed = (next_integer - theta) * loop.divide
            crossed = cycles_run >= cycles_needed
            if crossed:
                dt = crossing_time_s(loop, vctrl, c1, icp, dt, cycles_needed)
                theta = float(next_integer)
                next_integer += 1
            else:
                theta += cycles_run / loop.divide
            vctrl, c1 = (float(value) for value in filter_step(loop, vctrl, c1, icp, dt))
            if window < cycles:
                charge[window] += icp * dt
            t = t_next if t + dt >= t_next else t + dt
            if crossed:
                heapq.heappush(queue, (t + loop.divider_delay_s, _EDGE, next(order), "fb"))
                break
        if not queue or t < queue[0][0]:
            continue

        # Apply every event due now
        while queue and queue[0][0] <= t:
            _, _, _, kind = heapq.heappop(queue)
            if kind == "window":
                window += 1
            elif kind == "reset":
                flip_flop = {"up": False, "dn": False}
                output = {"up": False, "dn": False}
            elif kind in ("ref", "fb"):
                side = "up" if kind == "ref" else "dn"
                if kind == "ref":
                    vctrl_at_ref[ref_count] = vctrl
                    ref_count += 1
                else:
                    t_fb.append(t)
                # An edge that meets its own flip-flop still set is lost
                if not flip_flop[side]:
                    flip_flop[side] = True
                    heapq.heappush(queue, (t + loop.clock_to_out_s, _RISE, next(order), side))
            else:
                output[kind] = True
                other = "dn" if kind == "up" else "up"
                if output[other]:
                    heapq.heappush(queue, (t + loop.reset_s, _RESET, next(order), "reset"))

    t_fb = np.array(t_fb[:cycles])
    return {
        "t_ref_s": t_ref,
        "t_fb_s": t_fb,
        "error_s": t_fb - t_ref,
        "vctrl_v": vctrl_at_ref,
        "charge_c": charge,
    }


# Step response and its figures

def step_response(loop, vctrl_v, c1_v, step_s, cycles=STEP_EDGES):
    """Edge errors (s) of the first `cycles` reference edges after a phase step.

    The loop starts at vctrl and C1 with the PFD idle, and the first feedback edge is placed
    step_s after the first reference edge (positive: feedback lags) as the oscillator would
    run with the pump off, which is how the transistor run places its reference."""
    step_s = float(step_s)
    if not math.isfinite(step_s):
        raise ModelError("the phase step must be finite")
    first_reference_s = 0.5 * loop.period_s + loop.divider_delay_s + max(0.0, -step_s)
    theta = feedback_phase(loop, vctrl_v, c1_v, first_reference_s + step_s)
    run = simulate(loop, State(vctrl_v, c1_v, theta), first_reference_s, cycles)
    return run["error_s"]


def settle_time(loop, vctrl_v, c1_v, step_s, tolerance_s, last=20, max_cycles=150):
    """Reference cycles after the step until every error of the following `last` cycles
    lies within tolerance_s. The run lasts max_cycles reference cycles.

    Errors are taken to the nearest feedback edge, within half a period, as the PFD sees
    them, so a loop that locks after a cycle slip counts as settled."""
    tolerance_s = _positive(tolerance_s, "tolerance")
    last = _count(last, "last")
    max_cycles = _count(max_cycles, "max_cycles", least=last)
    errors = step_response(loop, vctrl_v, c1_v, step_s, max_cycles)
    period = loop.period_s
    errors = np.abs((errors + 0.5 * period) % period - 0.5 * period)
    inside = errors <= tolerance_s
    for k in range(max_cycles - last + 1):
        if np.all(inside[k:k + last]):
            return k
    raise ModelError(f"the loop does not settle within {tolerance_s * 1e12:.3g} ps "
                     f"in {max_cycles} reference cycles (last error {errors[-1] * 1e12:.4g} ps)")


def step_error_pct(model_errors_s, transistor_errors_s, step_s):
    """Largest |e_model(k) - e_transistor(k)| over the first ten reference edges after the
    step, as a share of |step|, in percent."""
    model = _table(model_errors_s, "model edge errors")
    transistor = _table(transistor_errors_s, "transistor edge errors")
    if model.size != transistor.size:
        raise ModelError(f"{model.size} model edge errors against {transistor.size} transistor ones")
    if model.size < STEP_EDGES:
        raise ModelError(f"{model.size} edge errors, at least {STEP_EDGES} are needed")
    step_s = float(step_s)
    if not math.isfinite(step_s) or step_s == 0:
        raise ModelError("the phase step must be finite and not zero")
    difference = np.abs(model[:STEP_EDGES] - transistor[:STEP_EDGES])
    return float(100.0 * np.max(difference) / abs(step_s))
