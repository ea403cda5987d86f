"""Controller testbench harness around the plant"""

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from stimulus import (CONTROL_PORTS, INPUT_PORTS, OUTPUT_PORTS, FeedbackView, InputSchedule, RegisterPort,
                      differences, picoseconds)

FB_DOMAIN_PORTS = ("cp_en", "locked", "ref_lost")
GATED_PORTS = ("cp_en", "locked")
STOP_SIGNAL = "pump_stop"
MISMATCH_LOG = 20

# After rst_n rises, the reference-domain reset synchroniser holds the logic for two more edges.
RESET_EDGES = 2


class HarnessError(RuntimeError):
    pass


def read_port(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Harness:
    """Runs the plant against the controller: each plant transition is driven into the controller at
    its own picosecond, and the controls that the controller then shows are handed back to the plant.

    With a reference model, every rising reference edge also steps the model with the inputs that
    the controller saw, and each cycle where an output differs counts as a mismatch."""

    def __init__(self, dut, source, *, reference=None, delays_s=None, walk_registers=True):
        self.dut = dut
        self.source = source
        self.schedule = InputSchedule(delays_s)
        self.registers = RegisterPort(walk=walk_registers)
        self.view = FeedbackView()
        self.levels = dict.fromkeys(INPUT_PORTS, 0)
        self.plant_levels = dict.fromkeys(INPUT_PORTS, 0)
        self.forced = {}
        self.register_inputs = (self.registers.idle_address, 0, 0)
        self.outputs = {}
        self.controls = {}
        self.edges = 0
        self.reference = None
        self.reference_factory = reference
        self.reference_outputs = None
        self.compared = 0
        self.mismatches = 0
        self.mismatch_log = []
        self.edge_hooks = []
        self.history = None
        # Rows of (time, "rise" or "fall", fb-domain outputs and dn just before the fb edge)
        self.fb_history = None
        self.pump_stop = 0
        self.pump_stops = 0
        self.event_time_s = 0.0
        self.last_rdata = None
        self.log = dut._log
        self.input_handles = {signal: getattr(dut, port) for signal, port in INPUT_PORTS.items()}
        self.output_handles = {port: getattr(dut, port) for port in OUTPUT_PORTS}
        self.stop_handle = self._internal(STOP_SIGNAL)
        self.reference_handles = {}
        if reference is not None:
            self.reference_handles = {port: self._internal(f"{port}_ref") for port in GATED_PORTS}

    # Drive and read

    def _internal(self, name):
        """A signal inside the top level: a reference-domain value before its feedback-domain gate, or
        the gate itself."""
        try:
            return getattr(self.dut, name)
        except AttributeError:
            raise HarnessError(f"{self.dut._name} has no signal {name}, so it cannot be watched") from None

    def _write(self, signal, level):
        self.input_handles[signal].value = level

    def _write_registers(self, inputs):
        address, data, enable = inputs
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = enable
        self.register_inputs = inputs

    def read_outputs(self):
        for port, handle in self.output_handles.items():
            self.outputs[port] = read_port(handle)
        return self.outputs

    def _pass_controls(self):
        controls = {port: self.outputs[port] for port in CONTROL_PORTS}
        if any(value is None for value in controls.values()):
            return
        if controls != self.controls:
            self.source.set_controls(**controls)
            self.controls = controls

    def unknown_outputs(self):
        return sorted(port for port, value in self.outputs.items() if value is None)

    async def _slot(self):
        """A time step in which inputs may change, 1 ps on, since none may change after ReadOnly."""
        await Timer(1, "ps")

    # Start and reset

    async def start(self):
        """Drive every input low with rst_n asserted; the plant's time 0 falls 1 ns later."""
        await self._slot()
        self.schedule.offset_ps = int(get_sim_time("ps")) + 1000
        for signal in INPUT_PORTS:
            self._write(signal, 0)
        self._write_registers(self.register_inputs)
        self.dut.rst_n.value = 0
        await ReadOnly()
        self.read_outputs()

    async def reset(self, cycles=4):
        """Hold rst_n low for some reference cycles, release it just after a rising edge, and return once
        the reference domain has left reset. A reference model starts there, in its reset state."""
        await self._slot()
        self.dut.rst_n.value = 0
        self.reference = None
        await self.run(cycles=cycles)
        await self._slot()
        self.dut.rst_n.value = 1
        self.released_s = self.source.time_s
        await self.run(cycles=RESET_EDGES)
        if self.reference_factory is not None:
            self.reference = self.reference_factory()

    # Forced inputs

    def force(self, signal, level):
        """Drive an input at a fixed level from the next picosecond on, whatever the plant does."""
        if signal == "ref_in" or signal not in INPUT_PORTS:
            raise HarnessError(f"{signal} cannot be forced")
        self.forced[signal] = int(bool(level))
        self.schedule.push(int(get_sim_time("ps")) + 1, signal, self.plant_levels[signal])

    def release(self, signal):
        self.forced.pop(signal, None)
        self.schedule.push(int(get_sim_time("ps")) + 1, signal, self.plant_levels[signal])

    # Register port

    async def write(self, address, data, limit_cycles=64):
        operation = self.registers.write(address, data)
        await self._wait_access(operation, limit_cycles)

    async def read(self, address, limit_cycles=64):
        operation = self.registers.read(address)
        await self._wait_access(operation, limit_cycles)
        return operation["data"]

    async def _wait_access(self, operation, limit_cycles):
        finished = await self.run(cycles=limit_cycles, until=lambda harness: operation["done"])
        if not finished:
            raise HarnessError(f"register access {operation} did not finish in {limit_cycles} cycles")

    # Running

    async def run(self, cycles=None, until=None, duration_s=None):
        """Run the plant until `until(harness)` holds after a rising reference edge (True), or until
        `cycles` rising edges or `duration_s` of plant time have passed (False)."""
        if cycles is None and duration_s is None:
            raise HarnessError("a run needs a cycle or time limit")
        first_edge = self.edges
        end_s = None if duration_s is None else self.source.time_s + duration_s
        while True:
            group = self.schedule.pop_group(picoseconds(self.source.time_s) + self.schedule.offset_ps)
            if group is not None:
                if await self._apply(*group):
                    if until is not None and until(self):
                        return True
                    if cycles is not None and self.edges - first_edge >= cycles:
                        return False
                continue
            if end_s is not None and self.source.time_s >= end_s:
                return False
            time_s, changes = self.source.next_transition()
            self.schedule.add(time_s, changes)

    async def _apply(self, when_ps, group):
        """Drive one group of input changes; True when it held a rising reference edge."""
        now = get_sim_time("ps")
        await Timer(max(when_ps - now, 1), "ps")
        self.event_time_s = (max(when_ps, now + 1) - self.schedule.offset_ps) * 1e-12

        rising = falling = False
        fb_edge = None
        for signal, level in group:
            if signal == "ref_in" and level != self.levels["ref_in"]:
                rising, falling = bool(level), not level
            elif signal == "fb" and level != self.levels["fb"]:
                fb_edge = "rise" if level else "fall"
        dn_before = self.levels["dn"]
        if rising:
            captured = self._capture() if self.reference is not None else None
            driven_registers = self.register_inputs
            rdata_before = read_port(self.dut.reg_rdata)

        for signal, level in group:
            self.plant_levels[signal] = level
            level = self.forced.get(signal, level)
            if self.levels[signal] != level:
                self._write(signal, level)
                self.levels[signal] = level
                self.view.drive(signal, level)

        # Register inputs change on the falling reference edge, half a cycle from the sampling edge
        if falling:
            inputs = self.registers.inputs()
            if inputs != self.register_inputs:
                self._write_registers(inputs)

        # Only the two clocks move an output: the reference every output, either fb edge the pump and lock flags
        if not (rising or fb_edge):
            return False
        await ReadOnly()
        if rising:
            self.read_outputs()
        else:
            for port in FB_DOMAIN_PORTS:
                self.outputs[port] = read_port(self.output_handles[port])
            self._watch_stop()
            if self.fb_history is not None:
                levels = {port: self.outputs[port] for port in FB_DOMAIN_PORTS}
                levels["dn"] = dn_before
                self.fb_history.append((self.event_time_s, fb_edge, levels))
        self._pass_controls()
        if not rising:
            return False

        self.edges += 1
        self.registers.edge(driven_registers, rdata_before)
        self.last_rdata = rdata_before
        if self.reference is not None:
            self._compare(captured)
        if self.history is not None:
            self.history.append((self.edges, self.event_time_s, dict(self.outputs)))
        for hook in list(self.edge_hooks):
            hook(self)
        return True

    def _watch_stop(self):
        """Count the rising edges of the pump stop."""
        stop = read_port(self.stop_handle)
        if stop == 1 and self.pump_stop == 0:
            self.pump_stops += 1
        self.pump_stop = stop

    # Reference model

    def _capture(self):
        """The reference model's inputs for the coming edge: the levels just before it.

        ref_lost is the controller's own feedback-domain flag, which the stopped-reference case checks
        against the fb edges. The count is taken from the divider edges that the controller has been driven with, not from
        plant.count_f8(), because an edge that the plant made within the reference edge's picosecond
        reaches the controller after it. The two differ by a constant otherwise."""
        from model.logic_ref import ReferenceInputs

        address, data, enable = self.register_inputs
        return ReferenceInputs(
            perr=bool(self.levels["perr"]),
            win_hi=bool(self.levels["win_hi"]),
            win_lo=bool(self.levels["win_lo"]),
            count=self.view.count,
            fb_counter=self.view.fb_counter,
            ref_lost=bool(self.outputs.get("ref_lost")),
            reg_addr=address,
            reg_wdata=data,
            reg_we=bool(enable),
        )

    def _compare(self, inputs):
        expected = self.reference.step(inputs)
        self.reference_outputs = expected
        reference_values = {field: getattr(expected, field) for field in OUTPUT_PORTS if hasattr(expected, field)}
        observed = dict(self.outputs)
        for port, handle in self.reference_handles.items():
            observed[port] = read_port(handle)
        found = differences(observed, reference_values, sorted(reference_values))
        self.compared += 1
        if found:
            self.mismatches += 1
            if len(self.mismatch_log) < MISMATCH_LOG:
                self.mismatch_log.append((self.edges, get_sim_time("ns"), found))
                self.log.warning("cycle %d at %.3f ns: controller differs from the reference in %s",
                                 self.edges, get_sim_time("ns"),
                                 ", ".join(f"{field} {dut} (reference {model})" for field, dut, model in found))

