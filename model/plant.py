"""Cycle-level plant of the loop"""

import heapq
import itertools
import json
import math
from dataclasses import MISSING, asdict, dataclass, fields
from pathlib import Path

import numpy as np

from model import events
from model.loop import ModelError

DIVIDE = 32
CYCLES_PER_STATE = 8
BANDS = 16
DAC_CODES = 64
DAC_MIDDLE = 32
ICP_CODES = 32
COUNT_MODULUS = 4096
COUNTER_MODULUS = 1024

# Johnson states of cmos_div4 as (state1, state0) in counting order; fb is state1
JOHNSON = ((1, 1), (1, 0), (0, 0), (0, 1))
RESET_STATE = 2
# The counter read after a divider reset gives 2 in state 00, and one more for each state step.
RESET_COUNT = 2

WINDOW_SHARES = (0.4, 0.6)
PRESET_SHARES = {1: 0.4, 2: 0.5, 3: 0.6}

# The warm curve covers the middle half only. It is extended with its end slopes to the edges of
# the control-voltage window and held flat beyond, so a vctrl outside the window gains nothing.
CURVE_REACH = (0.2, 0.8)

# The pump tables cover 0.35 to 0.65 VDDA. Each current is held flat to 0.3 V from its rail and
# falls to zero at the rail, so an open loop drives vctrl to a rail and no further. The 0.3 V
# compliance is a model choice, not a measured figure.
PUMP_COMPLIANCE_V = 0.3

# Longest step of the analog state; the window flags are checked at the end of every step
MAX_STEP_S = 2e-9
IDLE_LIMIT_S = 20e-6
KVCO_SPAN = 0.02

SIGNALS = ("ref_in", "fb", "state0", "state1", "up", "dn", "perr", "win_hi", "win_lo")
CONTROL_RESET = dict(band=8, dac=DAC_MIDDLE, icp=14, pre=0, cp_en=False, dac_fast=False, win_en=False,
                     bias_en=False, div_rst_n=False)
CONTROL_RANGES = dict(band=BANDS, dac=DAC_CODES, icp=ICP_CODES, pre=4)

# Order of events due at the same time, as in the event simulator
_RESET, _RISE, _EDGE, _LEVEL = range(4)
_GAUSS_NODES, _GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)


# Parameters

@dataclass
class PlantParameters:
    """Measured figures of one corner (SI units; drift tables at fixed codes, one entry a temperature)."""

    corner: str
    vdda_v: float
    temperature_c: float
    reference_hz: float
    lock_band: int
    curve_vctrl_v: list
    curve_hz: list
    band_codes: list
    band_hz: list
    drift_temperatures_c: list
    drift_middle_hz: list
    drift_chord_hz: list
    drift_dac_step_hz: list
    dac_filter_r_ohm: float
    dac_filter_c_f: float
    pump_codes: list
    pump_vctrl_v: list
    pump_up_a: list
    pump_dn_a: list
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    vctrl_load_f: float
    preset_r_ohm: float
    pfd_clock_to_out_s: float
    pfd_reset_s: float
    perr_threshold_s: float
    perr_threshold_measured: bool
    divider_delay_s: float
    # Oscillator start after bias_en rises: the tank's f as a share of its settled f in windows that end at
    # start_times_s after the edge, 0 where it does not run, the last share held. None starts it settled.
    start_times_s: list = None
    start_share: list = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("the corner must be named")
        if not isinstance(self.perr_threshold_measured, bool):
            raise ModelError("perr_threshold_measured must be true or false")
        for name in ("vdda_v", "reference_hz", "dac_filter_r_ohm", "dac_filter_c_f", "filter_r_ohm", "filter_c1_f",
                     "filter_c2_f", "preset_r_ohm", "pfd_reset_s", "perr_threshold_s"):
            setattr(self, name, _number(getattr(self, name), name, positive=True))
        for name in ("temperature_c", "vctrl_load_f", "pfd_clock_to_out_s", "divider_delay_s"):
            setattr(self, name, _number(getattr(self, name), name))
        for name in ("vctrl_load_f", "pfd_clock_to_out_s", "divider_delay_s"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        self.lock_band = _code(self.lock_band, "lock_band", BANDS)

        # Tuning curve and bands
        self.curve_vctrl_v = _series(self.curve_vctrl_v, "curve_vctrl_v", least=3, increasing=True)
        self.curve_hz = _series(self.curve_hz, "curve_hz", size=len(self.curve_vctrl_v), positive=True)
        if np.any(np.diff(self.curve_hz) <= 0):
            raise ModelError("the tuning curve must rise with vctrl")
        self.band_codes = [_code(code, "band code", BANDS) for code in _list(self.band_codes, "band_codes", 2)]
        if len(set(self.band_codes)) != len(self.band_codes):
            raise ModelError("a band is given twice")
        self.band_hz = _series(self.band_hz, "band_hz", size=len(self.band_codes), positive=True)

        # Drift at fixed codes
        self.drift_temperatures_c = _series(self.drift_temperatures_c, "drift_temperatures_c", least=2,
                                            increasing=True)
        size = len(self.drift_temperatures_c)
        if not any(abs(t - self.temperature_c) < 1e-9 for t in self.drift_temperatures_c):
            raise ModelError("the drift tables must hold the corner's own temperature")
        self.drift_middle_hz = _series(self.drift_middle_hz, "drift_middle_hz", size=size, positive=True)
        self.drift_chord_hz = _series(self.drift_chord_hz, "drift_chord_hz", size=size, positive=True)
        self.drift_dac_step_hz = _series(self.drift_dac_step_hz, "drift_dac_step_hz", size=size, positive=True)

        # Pump tables, one row a code and one column a vctrl
        self.pump_codes = [_code(code, "icp code", ICP_CODES) for code in _list(self.pump_codes, "pump_codes", 2)]
        if np.any(np.diff(self.pump_codes) <= 0):
            raise ModelError("the pump codes must rise")
        self.pump_vctrl_v = _series(self.pump_vctrl_v, "pump_vctrl_v", least=2, increasing=True)
        for name in ("pump_up_a", "pump_dn_a"):
            rows = _list(getattr(self, name), name, len(self.pump_codes))
            if len(rows) != len(self.pump_codes):
                raise ModelError(f"{name} needs one row for each pump code")
            table = [_series(row, name, size=len(self.pump_vctrl_v), positive=True) for row in rows]
            setattr(self, name, table)

        # Oscillator start
        if (self.start_times_s is None) != (self.start_share is None):
            raise ModelError("the oscillator start needs both start_times_s and start_share, or neither")
        if self.start_times_s is not None:
            self.start_times_s = _series(self.start_times_s, "start_times_s", least=2, increasing=True,
                                         positive=True)
            self.start_share = _series(self.start_share, "start_share", size=len(self.start_times_s))
            if min(self.start_share) < 0 or self.start_share[-1] <= 0:
                raise ModelError("the start shares must not be negative, and the last must be positive")

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            content = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ModelError(f"the plant parameters are not JSON: {error}") from None
        if not isinstance(content, dict):
            raise ModelError("the plant parameters must be a JSON object")
        names = {field.name for field in fields(cls)}
        required = {field.name for field in fields(cls) if field.default is MISSING}
        missing = sorted(required - set(content))
        unknown = sorted(set(content) - names)
        if missing or unknown:
            raise ModelError(f"plant parameters: missing {missing or 'none'}, unknown {unknown or 'none'}")
        return cls(**content)

    @classmethod
    def from_file(cls, path):
        """A parameter file as the model bench writes it; its provenance is left out."""
        path = Path(path)
        try:
            content = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"cannot read the plant parameters {path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if isinstance(content, dict):
            content.pop("provenance", None)
        return cls.from_json(json.dumps(content))

    def write(self, path, provenance):
        content = asdict(self)
        content["provenance"] = dict(provenance)
        Path(path).write_text(json.dumps(content, indent=1, sort_keys=True) + "\n")


def _number(value, label, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{label} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{label} must be a {'positive ' if positive else ''}finite number, got {value!r}")
    return value


def _code(value, label, codes):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < codes:
        raise ModelError(f"{label} must be a whole number from 0 to {codes - 1}, got {value!r}")
    return int(value)


def _list(values, label, least):
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) < least:
        raise ModelError(f"{label} must be a list of {least} or more values")
    return list(values)


def _series(values, label, least=1, size=None, increasing=False, positive=False):
    values = [_number(value, label, positive) for value in _list(values, label, least)]
    if size is not None and len(values) != size:
        raise ModelError(f"{label} holds {len(values)} values, {size} expected")
    if increasing and np.any(np.diff(values) <= 0):
        raise ModelError(f"{label} must increase")
    return values


# Plant

class Plant:
    """PFD, pump, filter, preset, window comparator, oscillator, divider and reference of one corner.

    f(band, dac, vctrl, T) = B(band) D(dac, T) K(T) (f_mid + g(T) (curve(vctrl) - f_mid)), where curve
    is the warm curve at the lock band, DAC code 32 and the corner's temperature, f_mid its value at
    0.5 VDDA, B geometric in the band code, D = 1 + s(T) (dac - 32) with the code filtered by the DAC's
    RC, and K and g the drift of the middle frequency and of the chord slope at fixed codes."""

    def __init__(self, parameters, temperature_c=None, reference_phase_s=0.0, vctrl_v=0.0):
        if not isinstance(parameters, PlantParameters):
            raise ModelError("the plant needs a PlantParameters")
        self.parameters = p = parameters
        self.vdda = p.vdda_v
        self.period_s = 1.0 / p.reference_hz
        self._build_curve()
        self._build_pump()
        self._build_drift()
        self._build_preset()
        self._loops = {}

        # Band factor: least squares of log f against the band code
        slope, _ = np.polyfit(p.band_codes, np.log(p.band_hz), 1)
        if not slope < 0:
            raise ModelError("the measured bands do not fall in frequency as the code rises")
        self.band_log_step = float(slope)
        self.dac_tau_s = p.dac_filter_r_ohm * p.dac_filter_c_f

        # Analog state
        self.time_s = 0.0
        self.temperature_c = None
        self.set_temperature(p.temperature_c if temperature_c is None else temperature_c)
        vctrl_v = _number(vctrl_v, "initial vctrl")
        self._vctrl = self._c1 = vctrl_v
        self._dac_effective = float(DAC_MIDDLE)
        self._enabled_s = None
        self.controls = dict(CONTROL_RESET)
        self.levels = dict.fromkeys(SIGNALS, 0)

        # Event queue, PFD and divider
        self._queue = []
        self._order = itertools.count()
        self._flip_flop = {"up": False, "dn": False}
        self._rise_s = {"up": 0.0, "dn": 0.0}
        self._divider_index = RESET_STATE
        self._divider_generation = 0
        self._cycles_to_step = float(CYCLES_PER_STATE)
        self.state_steps = 0
        self.fb_rises = 0
        self.comparisons = 0
        self.last_comparison_s = None

        # Reference
        self._reference_phase_s = _number(reference_phase_s, "reference phase")
        self._reference_running = True
        self._reference_generation = 0
        self._schedule_reference()

    # Construction

    def _build_curve(self):
        p = self.parameters
        v = np.array(p.curve_vctrl_v)
        f = np.array(p.curve_hz)
        low_v, high_v = (share * self.vdda for share in CURVE_REACH)
        if not (low_v < v[0] and v[-1] < high_v):
            raise ModelError("the tuning curve must lie inside the control-voltage window")
        low_slope = (f[1] - f[0]) / (v[1] - v[0])
        high_slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
        f_low = f[0] - low_slope * (v[0] - low_v)
        f_high = f[-1] + high_slope * (high_v - v[-1])
        if not f_low > 0:
            raise ModelError("the tuning curve's lower end slope reaches zero frequency")
        self.curve_v = np.concatenate(([-self.vdda, low_v], v, [high_v, 2 * self.vdda]))
        self.curve_hz = np.concatenate(([f_low, f_low], f, [f_high, f_high]))
        self.curve_middle_hz = float(np.interp(0.5 * self.vdda, v, f))

    def _build_pump(self):
        p = self.parameters
        measured = np.array(p.pump_vctrl_v)
        if not (PUMP_COMPLIANCE_V < measured[0] and measured[-1] < self.vdda - PUMP_COMPLIANCE_V):
            raise ModelError("the pump table must lie inside the pump's compliance")
        self.pump_grid_v = np.concatenate(([-self.vdda, 0.0, PUMP_COMPLIANCE_V], measured,
                                           [self.vdda - PUMP_COMPLIANCE_V, self.vdda, 2 * self.vdda]))
        self._pump_up = np.array(p.pump_up_a)
        self._pump_dn = np.array(p.pump_dn_a)

    def _build_drift(self):
        p = self.parameters
        degree = min(2, len(p.drift_temperatures_c) - 1)
        self._middle_fit = np.polyfit(p.drift_temperatures_c, p.drift_middle_hz, degree)
        self._chord_fit = np.polyfit(p.drift_temperatures_c, p.drift_chord_hz, degree)
        self._step_fit = np.polyfit(p.drift_temperatures_c, p.drift_dac_step_hz, degree)
        self._middle_own = float(np.polyval(self._middle_fit, p.temperature_c))
        self._chord_own = float(np.polyval(self._chord_fit, p.temperature_c))

    def _build_preset(self):
        p = self.parameters
        self._preset_rates, self._preset_vectors, self._preset_inverse = preset_modes(
            p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f + p.vctrl_load_f, p.preset_r_ohm)

    def loop(self, icp=None):
        """The event simulator's Loop of the base curve and the pump at an icp code."""
        code = self.controls["icp"] if icp is None else icp
        if code not in self._loops:
            p = self.parameters
            codes = np.array(p.pump_codes, dtype=float)
            up = np.array([np.interp(code, codes, column) for column in self._pump_up.T])
            dn = np.array([np.interp(code, codes, column) for column in self._pump_dn.T])
            self._loops[code] = events.Loop(
                self.curve_v, self.curve_hz, self.pump_grid_v, _roll_off(up, "up"), _roll_off(dn, "dn"),
                p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f + p.vctrl_load_f, DIVIDE, p.reference_hz,
                reset_s=p.pfd_reset_s, clock_to_out_s=p.pfd_clock_to_out_s, divider_delay_s=p.divider_delay_s)
        return self._loops[code]

    # Static oscillator

    def set_temperature(self, temperature_c):
        temperature_c = _number(temperature_c, "temperature")
        middle = float(np.polyval(self._middle_fit, temperature_c))
        chord = float(np.polyval(self._chord_fit, temperature_c))
        step = float(np.polyval(self._step_fit, temperature_c))
        if not (middle > 0 and chord > 0 and step > 0):
            raise ModelError(f"the drift fit gives no oscillator at {temperature_c:g} C")
        self.temperature_c = temperature_c
        self._drift = middle / self._middle_own
        self._slope_share = chord / self._chord_own / self._drift
        self._dac_share = step / middle

    def _factor(self, band, dac_effective):
        return (math.exp(self.band_log_step * (band - self.parameters.lock_band))
                * (1 + self._dac_share * (dac_effective - DAC_MIDDLE)) * self._drift)

    def _shape(self, curve_hz):
        return self.curve_middle_hz + self._slope_share * (curve_hz - self.curve_middle_hz)

    def static_frequency_hz(self, vctrl_v, band=None, dac=None, temperature_c=None):
        """Settled f at a vctrl (scalar or array), with the DAC filter settled at its code."""
        band = self.controls["band"] if band is None else band
        dac = self.controls["dac"] if dac is None else dac
        saved = self.temperature_c
        if temperature_c is not None:
            self.set_temperature(temperature_c)
        try:
            curve = np.interp(np.asarray(vctrl_v, dtype=float), self.curve_v, self.curve_hz)
            return self._factor(band, dac) * self._shape(curve)
        finally:
            if temperature_c is not None:
                self.set_temperature(saved)

    def frequency_hz(self):
        """f at the present vctrl, DAC filter state, temperature and time since bias_en."""
        if not self.controls["bias_en"]:
            return 0.0
        curve = float(np.interp(self._vctrl, self.curve_v, self.curve_hz))
        return (self._factor(self.controls["band"], self._dac_effective) * self._shape(curve)
                * self.start_share(self.time_s))

    def start_share(self, time_s):
        """The oscillator's f as a share of its settled f at time_s, from the start profile."""
        p = self.parameters
        if p.start_times_s is None or self._enabled_s is None:
            return 1.0
        index = int(np.searchsorted(p.start_times_s, time_s - self._enabled_s))
        return p.start_share[min(index, len(p.start_share) - 1)]

    def kvco_hz_per_v(self, vctrl_v=None):
        """Chord slope of the settled f over vctrl +-2% of VDDA."""
        vctrl_v = self._vctrl if vctrl_v is None else vctrl_v
        span = KVCO_SPAN * self.vdda
        low, high = self.static_frequency_hz([vctrl_v - span, vctrl_v + span])
        return float((high - low) / (2 * span))

    def calibration_kvco_hz_per_v(self):
        """Chord slope of the settled f between the gain calibration's presets, 0.4 and 0.6 VDDA, at the
        present band and DAC code: the gain that the calibration counts."""
        low_v, high_v = (PRESET_SHARES[code] * self.vdda for code in (1, 3))
        low, high = self.static_frequency_hz([low_v, high_v])
        return float((high - low) / (high_v - low_v))

    def pump_current_a(self, vctrl_v=None):
        """Mean of the UP and DN currents at the present icp code."""
        loop = self.loop()
        vctrl_v = self._vctrl if vctrl_v is None else vctrl_v
        return 0.5 * (events.pump_current_a(loop, vctrl_v, True, False) - events.pump_current_a(loop, vctrl_v, False, True))

    @property
    def vctrl_v(self):
        return self._vctrl

    @property
    def dac_effective(self):
        return self._dac_effective

    def settle_at(self, vctrl_v):
        """Put the filter at rest at vctrl and the DAC filter at its code, keeping the phase."""
        self._vctrl = self._c1 = _number(vctrl_v, "vctrl")
        self._dac_effective = float(self.controls["dac"])
        self._push(self.time_s, _LEVEL, "window")

    # Controls and reference

    def set_controls(self, **controls):
        unknown = set(controls) - set(CONTROL_RESET)
        if unknown:
            raise ModelError(f"unknown controls: {', '.join(sorted(unknown))}")
        new = dict(self.controls)
        for name, value in controls.items():
            if name in CONTROL_RANGES:
                new[name] = _code(value, name, CONTROL_RANGES[name])
            else:
                new[name] = bool(value)
        old, self.controls = self.controls, new

        # A divider reset holds 00 and restarts the counts
        if old["div_rst_n"] and not new["div_rst_n"]:
            self._divider_generation += 1
            self._divider_index = RESET_STATE
            self.state_steps = 0
            self.fb_rises = 0
            self._push(self.time_s, _EDGE, "divider", (RESET_STATE, self._divider_generation, False))
        if new["div_rst_n"] and not old["div_rst_n"]:
            self._cycles_to_step = float(CYCLES_PER_STATE)
        if new["bias_en"] and not old["bias_en"]:
            self._enabled_s = self.time_s
        if not new["bias_en"]:
            self._enabled_s = None
        if new["dac_fast"]:
            self._dac_effective = float(new["dac"])
        if any(old[name] != new[name] for name in ("win_en", "bias_en")):
            self._push(self.time_s, _LEVEL, "window")

    def stop_reference(self):
        self._reference_running = False
        self._reference_generation += 1

    def start_reference(self, phase_s=None):
        """Restart the reference on its grid, or on a grid through phase_s."""
        if phase_s is not None:
            self._reference_phase_s = _number(phase_s, "reference phase")
        self._reference_running = True
        self._reference_generation += 1
        self._schedule_reference()

    def _schedule_reference(self):
        index = math.ceil((self.time_s - self._reference_phase_s) / self.period_s - 1e-9)
        self._schedule_rise(max(index, 0))

    def _schedule_rise(self, index):
        time_s = self._reference_phase_s + index * self.period_s
        self._push(time_s, _EDGE, "ref_rise", (index, self._reference_generation))

    def count_f8(self):
        """f/8 count as a correct read of the Gray counter and the divider state gives it, mod 4096."""
        return (RESET_COUNT + self.state_steps) % COUNT_MODULUS

    # Stepping

    def next_transition(self):
        """Advance to the next change of a digital output; its time (s) and the new levels."""
        started = self.time_s
        while True:
            t_next = self._queue[0][0] if self._queue else self.time_s + MAX_STEP_S
            self._advance(t_next)
            changes = {}
            while self._queue and self._queue[0][0] <= self.time_s:
                _, _, _, kind, data = heapq.heappop(self._queue)
                self._apply(kind, data, changes)
            if changes:
                return self.time_s, changes
            if self.time_s - started > IDLE_LIMIT_S:
                raise ModelError(f"no output changed in {IDLE_LIMIT_S * 1e6:g} us after {started * 1e6:.3f} us")

    def _push(self, time_s, priority, kind, data=None):
        heapq.heappush(self._queue, (time_s, priority, next(self._order), kind, data))

    def _set(self, name, value, changes):
        if self.levels[name] != value:
            self.levels[name] = value
            changes[name] = value

    def _apply(self, kind, data, changes):
        p = self.parameters
        if kind == "ref_rise":
            index, generation = data
            if generation != self._reference_generation:
                return
            self._set("ref_in", 1, changes)
            self._pfd_edge("up")
            self._push(self.time_s + 0.5 * self.period_s, _LEVEL, "ref_fall")
            self._schedule_rise(index + 1)
        elif kind == "ref_fall":
            self._set("ref_in", 0, changes)
        elif kind == "divider":
            index, generation, counted = data
            if generation != self._divider_generation:
                return
            state1, state0 = JOHNSON[index]
            rising = state1 and not self.levels["fb"]
            self._set("state1", state1, changes)
            self._set("state0", state0, changes)
            self._set("fb", state1, changes)
            if counted:
                self.state_steps += 1
                if rising:
                    self.fb_rises += 1
                    self._pfd_edge("dn")
        elif kind == "pfd_rise":
            self._set(data, 1, changes)
            self._rise_s[data] = self.time_s
            if self.levels["dn" if data == "up" else "up"]:
                self._push(self.time_s + p.pfd_reset_s, _RESET, "pfd_reset")
        elif kind == "pfd_reset":
            # perr takes the comparison's verdict when the pulses end and holds it to the next one
            self._flip_flop = {"up": False, "dn": False}
            self._set("up", 0, changes)
            self._set("dn", 0, changes)
            self.last_comparison_s = self._rise_s["dn"] - self._rise_s["up"]
            self.comparisons += 1
            self._set("perr", int(abs(self.last_comparison_s) > p.perr_threshold_s), changes)
        elif kind == "window":
            high, low = self._window_flags(self._vctrl)
            self._set("win_hi", high, changes)
            self._set("win_lo", low, changes)
        else:
            raise ModelError(f"unknown plant event {kind}")

    def _pfd_edge(self, side):
        # An edge that meets its own flip-flop still set is lost
        if not self._flip_flop[side]:
            self._flip_flop[side] = True
            self._push(self.time_s + self.parameters.pfd_clock_to_out_s, _RISE, "pfd_rise", side)

    def _window_flags(self, vctrl_v):
        if not (self.controls["win_en"] and self.controls["bias_en"]):
            return 0, 0
        low, high = (share * self.vdda for share in WINDOW_SHARES)
        return int(vctrl_v > high), int(vctrl_v < low)

    # Analog state

    def _preset_v(self):
        share = PRESET_SHARES.get(self.controls["pre"])
        return None if share is None else share * self.vdda

    def _pump_on(self):
        return self.controls["cp_en"] and self.controls["bias_en"] and (self.levels["up"] or self.levels["dn"])

    def _state(self, loop, icp, dt, preset_v):
        """vctrl and c1 after dt (scalar or array) with icp constant."""
        if preset_v is None:
            return events.filter_step(loop, self._vctrl, self._c1, icp, dt)
        target = preset_v + icp * self.parameters.preset_r_ohm
        modes = self._preset_inverse @ np.array([self._vctrl - target, self._c1 - target])
        decay = np.exp(np.multiply.outer(self._preset_rates, np.asarray(dt, dtype=float)))
        vectors = self._preset_vectors
        vctrl = target + vectors[0, 0] * modes[0] * decay[0] + vectors[0, 1] * modes[1] * decay[1]
        c1 = target + vectors[1, 0] * modes[0] * decay[0] + vectors[1, 1] * modes[1] * decay[1]
        return vctrl, c1

    def _curve_cycles(self, loop, icp, dt, preset_v):
        """Integral of curve(vctrl(t)) over dt."""
        if dt <= 0:
            return 0.0
        if preset_v is None:
            return events.oscillator_cycles(loop, self._vctrl, self._c1, icp, dt)
        pieces = max(1, math.ceil(dt / events.PHASE_PIECE_S))
        width = dt / pieces
        times = width * np.arange(pieces)[:, None] + 0.5 * width * (1.0 + _GAUSS_NODES[None, :])
        vctrl, _ = self._state(loop, icp, times, preset_v)
        return float(0.5 * width * np.sum(_GAUSS_WEIGHTS[None, :] * events.frequency_hz(loop, vctrl)))

    def _cycles(self, loop, icp, dt, preset_v, factor):
        shape = self._slope_share
        return factor * ((1 - shape) * self.curve_middle_hz * dt + shape * self._curve_cycles(loop, icp, dt, preset_v))

    def _crossing(self, loop, icp, dt, preset_v, factor, needed, cycles_run):
        """Time within dt at which the oscillator has run `needed` cycles, by guarded Newton steps."""
        low, high = 0.0, dt
        time_s = dt * needed / cycles_run
        for _ in range(30):
            short = self._cycles(loop, icp, time_s, preset_v, factor) - needed
            if short < 0:
                low = time_s
            else:
                high = time_s
            vctrl, _ = self._state(loop, icp, time_s, preset_v)
            rate = factor * self._shape(float(events.frequency_hz(loop, float(vctrl))))
            step = short / rate
            following = time_s - step
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - time_s) < events.EDGE_TOLERANCE_S or high - low < events.EDGE_TOLERANCE_S:
                return min(max(following, low), high)
            time_s = following
        raise ModelError("the divider crossing did not converge")

    def _advance(self, t_stop):
        """Run the analog state to t_stop, stopping early at a divider step or a window flag change."""
        while self.time_s < t_stop:
            dt = min(t_stop - self.time_s, MAX_STEP_S)
            loop = self.loop()
            preset_v = self._preset_v()
            if self._pump_on():
                # Sub-step the pump current at the vctrl predicted for the sub-step's middle
                dt = min(dt, events.PUMP_SUBSTEP_S)
                up, dn = self.levels["up"], self.levels["dn"]
                first = events.pump_current_a(loop, self._vctrl, up, dn)
                middle, _ = self._state(loop, first, 0.5 * dt, preset_v)
                icp = events.pump_current_a(loop, float(middle), up, dn)
            else:
                icp = 0.0

            # Oscillator cycles, with the DAC filter taken at the step's middle
            code = self.controls["dac"]
            if self.controls["dac_fast"]:
                dac_middle = float(code)
            else:
                dac_middle = code + (self._dac_effective - code) * math.exp(-0.5 * dt / self.dac_tau_s)
            counting = self.controls["bias_en"] and self.controls["div_rst_n"]
            crossed = False
            if self.controls["bias_en"]:
                factor = self._factor(self.controls["band"], dac_middle) * self.start_share(self.time_s + 0.5 * dt)
                cycles = self._cycles(loop, icp, dt, preset_v, factor)
                if counting and cycles >= self._cycles_to_step:
                    dt = self._crossing(loop, icp, dt, preset_v, factor, self._cycles_to_step, cycles)
                    crossed = True
                elif counting:
                    self._cycles_to_step -= cycles

            # Filter, DAC filter and time
            vctrl, c1 = self._state(loop, icp, dt, preset_v)
            self._vctrl, self._c1 = float(vctrl), float(c1)
            if not self.controls["dac_fast"]:
                self._dac_effective = code + (self._dac_effective - code) * math.exp(-dt / self.dac_tau_s)
            self.time_s = t_stop if self.time_s + dt >= t_stop else self.time_s + dt

            stop = False
            if crossed:
                self._cycles_to_step = float(CYCLES_PER_STATE)
                self._divider_index = (self._divider_index + 1) % len(JOHNSON)
                self._push(self.time_s + self.parameters.divider_delay_s, _EDGE, "divider",
                           (self._divider_index, self._divider_generation, True))
                stop = True
            high, low = self._window_flags(self._vctrl)
            if high != self.levels["win_hi"] or low != self.levels["win_lo"]:
                self._push(self.time_s, _LEVEL, "window")
                stop = True
            if stop:
                return


def preset_modes(r_ohm, c1_f, c2_f, preset_r_ohm):
    """Decay rates (1/s) and mode vectors of vctrl and c1 with the preset driving vctrl through its resistance.

        C2 d vctrl / dt = (V_preset - vctrl) / R_preset - (vctrl - c1) / R
        C1 d c1 / dt    = (vctrl - c1) / R
    """
    r, c1, c2, rs = (_number(value, label, positive=True) for value, label in
                     ((r_ohm, "R"), (c1_f, "C1"), (c2_f, "C2"), (preset_r_ohm, "preset resistance")))
    matrix = np.array([[-(1 / rs + 1 / r) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    rates, vectors = np.linalg.eig(matrix)
    if np.any(np.abs(rates.imag) > 0) or np.any(rates.real >= 0):
        raise ModelError("the preset's filter modes are not two real decays")
    return rates.real, vectors.real, np.linalg.inv(vectors.real)


def preset_step(time_s, start_v, target_v, r_ohm, c1_f, c2_f, preset_r_ohm):
    """vctrl after the preset moves from start_v to target_v at t = 0, the filter at rest before."""
    rates, vectors, inverse = preset_modes(r_ohm, c1_f, c2_f, preset_r_ohm)
    modes = inverse @ np.full(2, float(start_v) - float(target_v))
    decay = np.exp(np.multiply.outer(rates, np.asarray(time_s, dtype=float)))
    return target_v + vectors[0, 0] * modes[0] * decay[0] + vectors[0, 1] * modes[1] * decay[1]


def _roll_off(current_a, side):
    """Pump current on the plant's vctrl grid: flat from the measured ends to the compliance, zero at the rail."""
    middle = list(current_a)
    if side == "up":
        return np.array([middle[0], middle[0], middle[0]] + middle + [middle[-1], 0.0, 0.0])
    return np.array([0.0, 0.0, middle[0]] + middle + [middle[-1], middle[-1], middle[-1]])


# Driver with the logic reference

def lol_sticky(outputs):
    """lol_sticky from its own field, or from bit 1 of STATUS where the outputs carry only that."""
    if hasattr(outputs, "lol_sticky"):
        return bool(outputs.lol_sticky)
    return bool(outputs.status & 0x02)


def run_with_logic(plant, logic, cycles, on_cycle=None):
    """Step the logic reference at every rising reference edge for `cycles` edges, or until on_cycle
    returns a true value; the number of edges run and the last outputs.

    Each edge sees the levels just before it; on_cycle(plant, outputs) runs after the outputs are applied."""
    from model.logic_ref import ReferenceInputs

    levels = dict(plant.levels)
    done = 0
    outputs = None
    while done < cycles:
        _, changes = plant.next_transition()
        if changes.get("ref_in") == 1:
            stepped = 1 if ("state0" in changes or "state1" in changes) else 0
            risen = 1 if changes.get("fb") == 1 else 0
            inputs = ReferenceInputs(perr=bool(levels["perr"]), win_hi=bool(levels["win_hi"]),
                                     win_lo=bool(levels["win_lo"]), count=(plant.count_f8() - stepped) % COUNT_MODULUS,
                                     fb_counter=(plant.fb_rises - risen) % COUNTER_MODULUS, ref_lost=False)
            outputs = logic.step(inputs)
            plant.set_controls(band=outputs.band, dac=outputs.dac, icp=outputs.icp, pre=outputs.pre,
                               cp_en=outputs.cp_en, dac_fast=outputs.dac_fast, win_en=outputs.win_en,
                               bias_en=outputs.bias_en, div_rst_n=outputs.div_rst_n)
            done += 1
            levels.update(changes)
            if on_cycle is not None and on_cycle(plant, outputs):
                break
        else:
            levels.update(changes)
    return done, outputs
