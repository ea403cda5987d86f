"""Plant stimulus for the controller testbench"""

import heapq
import itertools
import json
import math
from collections import deque
from pathlib import Path

PICOSECOND_S = 1e-12
REFERENCE_PERIOD_S = 10e-9
COUNT_MODULUS = 4096
FB_COUNTER_MODULUS = 1024
REGISTER_ADDRESSES = 16

# Controller port of each plant signal
INPUT_PORTS = {
    "ref_in": "clk_ref",
    "fb": "fb",
    "state0": "state0",
    "state1": "state1",
    "dn": "dn",
    "perr": "perr",
    "win_hi": "win_hi",
    "win_lo": "win_lo",
}
CONTROL_PORTS = ("band", "dac", "icp", "pre", "cp_en", "dac_fast", "win_en", "bias_en", "div_rst_n")
FLAG_PORTS = ("locked", "alarm", "ref_lost")
OUTPUT_PORTS = CONTROL_PORTS + FLAG_PORTS + ("reg_rdata",)

# (state1, state0) to the index inside the feedback period
JOHNSON_INDEX = {(1, 1): 0, (1, 0): 1, (0, 0): 2, (0, 1): 3}

# Register map
CTRL, BAND, DAC, ICP, STATUS, LOCKCFG, CALCFG, COUNT, SEQ = range(9)
STATUS_BITS = {"locked": 0, "lol_sticky": 1, "alarm": 2, "ref_lost": 3, "search_done": 4,
               "win_hi": 5, "win_lo": 6}


class StimulusError(RuntimeError):
    pass


def picoseconds(seconds):
    value = float(seconds)
    if not math.isfinite(value):
        raise StimulusError(f"a transition time must be finite, got {seconds!r}")
    return int(round(value / PICOSECOND_S))


def count_difference(later, earlier, modulus=COUNT_MODULUS):
    return (later - earlier) % modulus


class FeedbackView:
    """The f/8 count and the feedback edge count as the controller's own inputs show them.

    Every step of the Johnson state changes exactly one of state0 and state1, so the number of
    bit changes driven is the f/8 count, whatever the skew between the two bits."""

    def __init__(self):
        self.levels = {"fb": 0, "state0": 0, "state1": 0}
        self.steps = 0
        self.fb_rises = 0

    def drive(self, port, level):
        if port not in self.levels or self.levels[port] == level:
            return
        self.levels[port] = level
        if port == "fb" and level:
            self.fb_rises += 1
        elif port in ("state0", "state1"):
            self.steps += 1

    @property
    def count(self):
        return self.steps % COUNT_MODULUS

    @property
    def fb_counter(self):
        return self.fb_rises % FB_COUNTER_MODULUS

    @property
    def state_index(self):
        return JOHNSON_INDEX[(self.levels["state1"], self.levels["state0"])]


class InputSchedule:
    """Plant transitions as timed changes of the controller's inputs, each port with its own delay.

    The plant's time 0 falls at offset_ps of simulation time. Delays must not be negative, because an
    input cannot be driven before the plant has made it, so a skew of the state bits ahead of fb is a
    delay on fb."""

    def __init__(self, delays_s=None):
        delays_s = dict(delays_s or {})
        unknown = set(delays_s) - set(INPUT_PORTS)
        if unknown:
            raise StimulusError(f"no input named {', '.join(sorted(unknown))}")
        self.delays_ps = {}
        for signal in INPUT_PORTS:
            delay = picoseconds(delays_s.get(signal, 0.0))
            if delay < 0:
                raise StimulusError(f"the delay of {signal} is negative")
            self.delays_ps[signal] = delay
        self.heap = []
        self.order = itertools.count()
        self.offset_ps = 0

    def add(self, time_s, changes):
        when = picoseconds(time_s) + self.offset_ps
        for signal, level in changes.items():
            if signal in INPUT_PORTS:
                self.push(when + self.delays_ps[signal], signal, int(bool(level)))

    def push(self, when_ps, signal, level):
        heapq.heappush(self.heap, (when_ps, next(self.order), signal, level))

    def next_time(self):
        return self.heap[0][0] if self.heap else None

    def pop_group(self, limit_ps):
        """Every change at the earliest time up to limit_ps, as (time_ps, [(signal, level)]).

        A reference edge is driven alone: any other input due in its picosecond moves 1 ps later,
        so the edge samples the old level, as the count given to the reference model assumes."""
        if not self.heap or self.heap[0][0] > limit_ps:
            return None
        when = self.heap[0][0]
        group = []
        while self.heap and self.heap[0][0] == when:
            _, _, signal, level = heapq.heappop(self.heap)
            group.append((signal, level))
        edges = [change for change in group if change[0] == "ref_in"]
        if edges and len(group) > len(edges):
            for signal, level in group:
                if signal != "ref_in":
                    self.push(when + 1, signal, level)
            group = edges[-1:]
        return when, group


class RegisterPort:
    """Register accesses, one a reference cycle, with the idle address walking the register map."""

    def __init__(self, walk=True):
        self.walk = walk
        self.queue = deque()
        self.current = None
        self.idle_address = STATUS

    def write(self, address, data):
        self._check(address, data)
        operation = {"kind": "write", "address": address, "data": data, "done": False}
        self.queue.append(operation)
        return operation

    def read(self, address):
        self._check(address, 0)
        operation = {"kind": "read", "address": address, "data": None, "done": False}
        self.queue.append(operation)
        return operation

    @staticmethod
    def _check(address, data):
        if not 0 <= address < REGISTER_ADDRESSES or not 0 <= data <= 0xFF:
            raise StimulusError(f"register access out of range: address {address}, data {data}")

    def inputs(self):
        """reg_addr, reg_wdata and reg_we for the coming edge."""
        if self.current is None and self.queue:
            self.current = self.queue.popleft()
        if self.current is None:
            return self.idle_address, 0, 0
        operation = self.current
        if operation["kind"] == "write":
            return operation["address"], operation["data"], 1
        return operation["address"], 0, 0

    def edge(self, driven, rdata_before_edge):
        """Close the access that the edge just took, if its inputs had reached the port."""
        if driven != self.inputs():
            return
        if self.current is not None:
            if self.current["kind"] == "read":
                self.current["data"] = rdata_before_edge
            self.current["done"] = True
            self.current = None
        elif self.walk:
            self.idle_address = (self.idle_address + 1) % REGISTER_ADDRESSES


def differences(dut_outputs, reference_outputs, fields):
    """Fields whose controller value differs from the reference model's."""
    found = []
    for field in fields:
        dut_value = dut_outputs.get(field)
        reference_value = reference_outputs.get(field)
        if dut_value is None or reference_value is None or int(dut_value) != int(reference_value):
            found.append((field, dut_value, reference_value))
    return found


class IdealFeedback:
    """The reference and a fixed-frequency feedback clock with the divider's Johnson state.

    It stands in for the plant where only the count's phase matters. The PFD is taken as
    locked: dn is a short pulse after each fb edge and perr and the window flags stay low."""

    def __init__(self, fb_frequency_hz=1.0 / REFERENCE_PERIOD_S, fb_phase_s=0.0,
                 reference_period_s=REFERENCE_PERIOD_S, dn_delay_s=0.38e-9, dn_width_s=0.4e-9):
        if not fb_frequency_hz > 0 or not reference_period_s > 0:
            raise StimulusError("the clocks need positive frequencies")
        self.reference_period_s = float(reference_period_s)
        self.fb_period_s = 1.0 / float(fb_frequency_hz)
        self.fb_phase_s = float(fb_phase_s)
        self.dn_delay_s = float(dn_delay_s)
        self.dn_width_s = float(dn_width_s)
        first_rise = self.reference_period_s + self.fb_phase_s
        if first_rise - 0.25 * self.fb_period_s <= 0:
            raise StimulusError("the feedback phase puts its first edge before t = 0")
        if self.dn_delay_s + self.dn_width_s >= 0.25 * self.fb_period_s:
            raise StimulusError("the dn pulse must end inside the first quarter of the feedback period")
        self.time_s = 0.0
        self.steps = 0
        self.controls = {}
        self.reference_running = True
        self._events = []
        self._order = itertools.count()
        self._reference_edge = 0
        self._fb_edge = 0
        self._push_reference()
        self._push_fb()

    def _push(self, time_s, changes):
        heapq.heappush(self._events, (time_s, next(self._order), changes))

    def _push_reference(self):
        rise = (self._reference_edge + 1) * self.reference_period_s
        self._push(rise, {"ref_in": 1})
        self._push(rise + 0.5 * self.reference_period_s, {"ref_in": 0})
        self._reference_edge += 1

    def _push_fb(self):
        period = self.fb_period_s
        rise = self.reference_period_s + self.fb_phase_s + self._fb_edge * period
        self._push(rise - 0.25 * period, {"state0": 1})
        self._push(rise, {"fb": 1, "state1": 1})
        self._push(rise + self.dn_delay_s, {"dn": 1})
        self._push(rise + self.dn_delay_s + self.dn_width_s, {"dn": 0})
        self._push(rise + 0.25 * period, {"state0": 0})
        self._push(rise + 0.5 * period, {"fb": 0, "state1": 0})
        self._fb_edge += 1

    def next_transition(self):
        time_s, _, changes = heapq.heappop(self._events)
        changes = dict(changes)
        while self._events and self._events[0][0] == time_s:
            changes.update(heapq.heappop(self._events)[2])
        if changes.get("ref_in") == 1:
            self._push_reference()
        if not self.reference_running:
            changes.pop("ref_in", None)
        if changes.get("fb") == 1:
            self._push_fb()
        self.steps += sum(1 for signal in ("state0", "state1") if signal in changes)
        self.time_s = time_s
        return time_s, changes

    def set_controls(self, **controls):
        self.controls.update(controls)

    def stop_reference(self):
        self.reference_running = False

    def start_reference(self):
        self.reference_running = True

    def count_f8(self):
        return self.steps % COUNT_MODULUS


def load_parameters(path):
    """A committed plant parameter set, without the generator's provenance fields."""
    path = Path(path)
    try:
        content = json.loads(path.read_text())
    except OSError as error:
        raise StimulusError(f"cannot read the plant parameters {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise StimulusError(f"{path} is not JSON: {error}") from None
    provenance = content.pop("provenance", None) if isinstance(content, dict) else None
    if not isinstance(provenance, dict) or provenance.get("generator") != "benches/plant_cases.py":
        raise StimulusError(f"{path} is not a parameter set written by benches/plant_cases.py")
    from model.plant import PlantParameters

    return PlantParameters.from_json(json.dumps(content))


class CaseRecord:
    """A case's figures and checks, written as JSON for the bench to collect."""

    def __init__(self, name, folder):
        self.name = name
        self.path = Path(folder) / f"{name}.json"
        self.figures = {}
        self.checks = []
        self.notes = []
        self.finished = False

    def figure(self, name, value):
        self.figures[name] = value
        return value

    def check(self, label, passed):
        self.checks.append({"check": label, "passed": bool(passed)})
        return bool(passed)

    def note(self, text):
        self.notes.append(text)

    @property
    def passed(self):
        return self.finished and bool(self.checks) and all(item["passed"] for item in self.checks)

    def failed_checks(self):
        return [item["check"] for item in self.checks if not item["passed"]]

    def write(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps({
            "case": self.name,
            "passed": self.passed,
            "finished": self.finished,
            "figures": self.figures,
            "checks": self.checks,
            "notes": self.notes,
        }, indent=2) + "\n")
