"""Controller reference, cycle by cycle

Synchroniser convention: every asynchronous input, the count read and the feedback counter included,
is taken as its level just before a rising clk_ref edge n, passes the two flops of ctrl_sync at edges n
and n + 1, and is acted on at edge n + 2.
"""

from dataclasses import dataclass

STEP_OFF = 0
STEP_START = 1
STEP_SEARCH = 2
STEP_GAIN = 3
STEP_RELEASE = 4
STEP_ACQUIRE = 5
STEP_LOCKED = 6
STEP_MANUAL = 7

ADDRESS_CTRL = 0
ADDRESS_BAND = 1
ADDRESS_DAC = 2
ADDRESS_ICP = 3
ADDRESS_STATUS = 4
ADDRESS_LOCKCFG = 5
ADDRESS_CALCFG = 6
ADDRESS_COUNT = 7
ADDRESS_SEQ = 8

START_CYCLES = 100
RELEASE_CYCLES = 32
ACQUIRE_LIMIT = 4096
TIMER_MAX = ACQUIRE_LIMIT - 1

SEARCH_WAIT = 32
SEARCH_CYCLES = 64
BAND_TARGET = 256
BAND_START = 8

# Wait after each preset step, about three time constants of the preset drive (ctrl_gain_cal)
GAIN_WAIT = 200
GAIN_CYCLES = 384
GAIN_CODES = 32
GAIN_OFFSET = 20
GAIN_TARGET = 2640
GAIN_ERROR_MAX = (1 << 19) - 1

LOCK_WINDOW = 128
LOCK_COUNT = 512
LOCK_TOLERANCE = 2
COUNT_OFFSET = 384
PERR_LIMIT = 4
STALL_LIMIT = 8
LOCKCFG_MIN = 8
CALCFG_MIN = 16
CAL_STEP_CYCLES = 16
DAC_START = 32
DAC_TOP = 63

REF_LOST_LIMIT = 8

COUNT_MODULUS = 4096
COUNTER_MODULUS = 1024

PRE_RELEASED = 0b00
PRE_LOW = 0b01
PRE_MIDDLE = 0b10
PRE_HIGH = 0b11

SEARCH_IDLE, SEARCH_WAITING, SEARCH_COUNTING, SEARCH_NEIGHBOUR = range(4)
GAIN_IDLE, GAIN_LOW_WAIT, GAIN_LOW_COUNT, GAIN_HIGH_WAIT, GAIN_HIGH_COUNT, GAIN_PICK = range(6)


def gain_code(difference):
    """Pump code c in 0..31 that brings (20 + c) D nearest 2640, a tie keeping the lower code.

    A difference of zero or less is no measure of the gain, so it raises ValueError. The logic then
    keeps the code of the ICP register (14 at reset).
    """
    if difference <= 0:
        raise ValueError(f"count difference {difference} is no gain measure")
    errors = [abs((GAIN_OFFSET + code) * difference - GAIN_TARGET) for code in range(GAIN_CODES)]
    return errors.index(min(errors))


def read_count(state1, state0, rising, falling):
    """f/8 count, modulo 4096, from the divider state and the two counter copies (binary)."""
    state = (int(bool(state1)) << 1) | int(bool(state0))
    if state == 0b11:
        value = 4 * ((falling + 1) % COUNTER_MODULUS)
    elif state == 0b10:
        value = 4 * rising + 1
    elif state == 0b00:
        value = 4 * rising + 2
    else:
        value = 4 * falling + 3
    return value % COUNT_MODULUS


def to_gray(value):
    return value ^ (value >> 1)


@dataclass
class ReferenceInputs:
    """Levels just before a rising clk_ref edge."""

    perr: bool = False
    win_hi: bool = False
    win_lo: bool = False
    count: int = 0              # the f/8 count that read_count gives from the levels at this edge
    fb_counter: int = 0         # the rising-edge counter, binary
    ref_lost: bool = False      # the fb-domain flag
    reg_addr: int = 0
    reg_wdata: int = 0
    reg_we: bool = False


@dataclass
class ControllerOutputs:
    """Reference-domain outputs after an edge, reg_rdata for the same reg_addr."""

    band: int
    dac: int
    icp: int
    pre: int
    cp_en: bool
    bias_en: bool
    dac_fast: bool
    win_en: bool
    div_rst_n: bool
    locked: bool
    alarm: bool
    reg_rdata: int
    status: int
    seq: int


class FeedbackDomain:
    """Feedback-domain flops: Gray counter, falling copy, pump stop and ref_lost."""

    def __init__(self):
        self.rising = 0
        self.falling = 0
        self.pump_stop = False
        self.ref_lost = False
        self.gray_meta = 0
        self.gray_sync = 0
        self.gray_last = 0
        self.lost_count = 0
        self.locked_meta = False
        self.armed = False

    @property
    def rising_gray(self):
        return to_gray(self.rising)

    @property
    def falling_gray(self):
        return to_gray(self.falling)

    def rise(self, ref_gray, locked=False):
        """Rising fb edge with the levels of the reference Gray count and of the reference-domain lock flag
        (before ref_lost gates it) just before it."""
        seen = self.gray_sync != self.gray_last

        # Flip ref_lost after 8 edges that contradict it
        if seen == self.ref_lost:
            if self.lost_count == REF_LOST_LIMIT - 1:
                self.ref_lost = not self.ref_lost
                self.lost_count = 0
            else:
                self.lost_count += 1
        else:
            self.lost_count = 0

        self.gray_last = self.gray_sync
        self.gray_sync = self.gray_meta
        self.gray_meta = ref_gray & 3
        self.armed = self.locked_meta
        self.locked_meta = bool(locked)
        self.rising = (self.rising + 1) % COUNTER_MODULUS

    def fall(self, dn=False):
        """Falling fb edge with the level of dn just before it. The pump stop acts only while armed."""
        self.falling = self.rising
        self.pump_stop = bool(dn) and self.armed

    def count(self, state1, state0):
        return read_count(state1, state0, self.rising, self.falling)


class _Sync:
    def __init__(self, value=0):
        self.first = value
        self.second = value

    def shift(self, value):
        self.second = self.first
        self.first = value


class ControllerReference:
    """Reference-domain flops of dulgyro_ctrl as the reset synchroniser releases them.

    ref_gray is the two-bit Gray count of reference edges that FeedbackDomain.rise() samples.
    """

    def __init__(self):
        # Synchronisers
        self.perr = _Sync(False)
        self.win_hi = _Sync(False)
        self.win_lo = _Sync(False)
        self.ref_lost = _Sync(False)
        self.count = _Sync(read_count(0, 0, 0, 0))
        self.fb_counter = _Sync(0)

        # Register block
        self.ctrl = 0x07
        self.band_value = BAND_START
        self.band_override = False
        self.dac_value = DAC_START
        self.dac_override = False
        self.icp_value = 14
        self.icp_cal = True
        self.icp_override = False
        self.lockcfg = 64
        self.calcfg = 16
        self.count_register = 0
        self.lol_sticky = False
        self.ref_lost_sticky = False

        # Sequencer and output flops
        self.step_code = STEP_OFF
        self.timer = 0
        self.band_out = BAND_START
        self.dac_out = DAC_START
        self.icp_out = 14
        self.pre_out = PRE_RELEASED
        self.cp_en_out = False
        self.bias_en_out = False
        self.dac_fast_out = False
        self.win_en_out = False
        self.div_rst_n_out = False

        # Band search
        self.search_state = SEARCH_IDLE
        self.band_auto = BAND_START
        self.search_phase = 0
        self.search_start_read = 0
        self.trial_mask = 0
        self.search_result = 0
        self.pass_count = 0
        self.fail_count = 0
        self.passed = False
        self.failed = False
        self.search_done = False

        # Gain calibration
        self.gain_state = GAIN_IDLE
        self.gain_phase = 0
        self.gain_start_read = 0
        self.count_low = 0
        self.difference = 0
        self.product = 0
        self.code = 0
        self.best_code = 0
        self.best_error = GAIN_ERROR_MAX
        self.icp_auto = 14
        self.pre_request = PRE_MIDDLE

        # Lock detector
        self.locked = False
        self.clean_run = 0
        self.perr_run = 0
        self.window_count = 0
        self.window_start = 0

        # Drift calibration
        self.dac_auto = DAC_START
        self.wait_count = 0
        self.alarm = False

        # Stopped-fb watchdog and reference Gray count
        self.fb_previous = 0
        self.stall = 0
        self.ref_gray = 0

    # Register fields
    @property
    def enable(self):
        return bool(self.ctrl & 1)

    @property
    def cal_enable(self):
        return bool(self.ctrl & 2)

    @property
    def relock_enable(self):
        return bool(self.ctrl & 4)

    @property
    def manual(self):
        return bool(self.ctrl & 8)

    def status(self):
        return (int(self.locked) | int(self.lol_sticky) << 1 | int(self.alarm) << 2
                | int(self.ref_lost_sticky) << 3 | int(self.search_done) << 4
                | int(self.win_hi.second) << 5 | int(self.win_lo.second) << 6)

    def read(self, address):
        if address == ADDRESS_CTRL:
            return self.ctrl
        if address == ADDRESS_BAND:
            return int(self.band_override) << 7 | self.band_out
        if address == ADDRESS_DAC:
            return int(self.dac_override) << 7 | self.dac_out
        if address == ADDRESS_ICP:
            return int(self.icp_override) << 7 | int(self.icp_cal) << 6 | self.icp_out
        if address == ADDRESS_STATUS:
            return self.status()
        if address == ADDRESS_LOCKCFG:
            return self.lockcfg
        if address == ADDRESS_CALCFG:
            return self.calcfg
        if address == ADDRESS_COUNT:
            return self.count_register
        if address == ADDRESS_SEQ:
            return self.step_code
        return 0

    def outputs(self, address):
        return ControllerOutputs(
            band=self.band_out, dac=self.dac_out, icp=self.icp_out, pre=self.pre_out,
            cp_en=self.cp_en_out, bias_en=self.bias_en_out, dac_fast=self.dac_fast_out,
            win_en=self.win_en_out, div_rst_n=self.div_rst_n_out, locked=self.locked,
            alarm=self.alarm, reg_rdata=self.read(address), status=self.status(), seq=self.step_code)

    def step(self, inputs):
        """One rising clk_ref edge; every update reads the flops as they were before it."""
        updates = {}
        perr = self.perr.second
        win_hi = self.win_hi.second
        win_lo = self.win_lo.second
        ref_lost = self.ref_lost.second
        count_now = self.count.second
        step = self.step_code
        first = self.timer == 0

        # Stopped-fb watchdog
        fb_now = self.fb_counter.second
        fb_stopped = self.stall == STALL_LIMIT
        same = fb_now == self.fb_previous
        updates["stall"] = min(self.stall + 1, STALL_LIMIT) if same else 0
        updates["fb_previous"] = fb_now
        updates["ref_gray"] = (self.ref_gray & 1) << 1 | (1 - (self.ref_gray >> 1))

        search_done_pulse = self._band_search(updates, step, first, count_now)
        gain_done = self._gain_calibration(updates, step, first, count_now)
        gained, lost, count_strobe, window_count = self._lock_detect(
            updates, step, perr, ref_lost, fb_stopped, count_now)
        self._drift_calibration(updates, step, win_hi, win_lo)

        # Sequencer
        timeout = step == STEP_ACQUIRE and not gained and self.timer == TIMER_MAX
        next_step = self._next_step(step, search_done_pulse, gain_done, gained, lost, timeout)
        restart = next_step != step or timeout
        updates["step_code"] = next_step
        updates["timer"] = 0 if restart else min(self.timer + 1, TIMER_MAX)
        self._output_flops(updates, step)

        # Register block
        lol_event = lost or timeout
        self._registers(updates, inputs, lol_event, ref_lost, count_strobe, window_count)

        # Commit the edge
        for name, value in updates.items():
            setattr(self, name, value)
        self.perr.shift(bool(inputs.perr))
        self.win_hi.shift(bool(inputs.win_hi))
        self.win_lo.shift(bool(inputs.win_lo))
        self.ref_lost.shift(bool(inputs.ref_lost))
        self.count.shift(inputs.count % COUNT_MODULUS)
        self.fb_counter.shift(inputs.fb_counter % COUNTER_MODULUS)
        return self.outputs(inputs.reg_addr)

    def _next_step(self, step, search_done_pulse, gain_done, gained, lost, timeout):
        if not self.enable:
            return STEP_OFF
        if self.manual:
            return STEP_MANUAL
        if step in (STEP_OFF, STEP_MANUAL):
            return STEP_START
        if step == STEP_START:
            return STEP_SEARCH if self.timer == START_CYCLES - 1 else step
        if step == STEP_SEARCH:
            return STEP_GAIN if search_done_pulse else step
        if step == STEP_GAIN:
            return STEP_RELEASE if gain_done else step
        if step == STEP_RELEASE:
            return STEP_ACQUIRE if self.timer == RELEASE_CYCLES - 1 else step
        if step == STEP_ACQUIRE:
            if gained:
                return STEP_LOCKED
            if timeout:
                return STEP_START if self.relock_enable else STEP_ACQUIRE
            return step
        if lost:
            return STEP_START if self.relock_enable else STEP_ACQUIRE
        return step

    def _output_flops(self, updates, step):
        hold = self.manual
        starting = step == STEP_START
        band_auto = BAND_START if starting else self.band_auto
        dac_auto = DAC_START if starting else self.dac_auto
        updates["band_out"] = self.band_value if (self.band_override or hold) else band_auto
        updates["dac_out"] = self.dac_value if (self.dac_override or hold) else dac_auto
        icp_fixed = self.icp_override or hold or not self.icp_cal
        updates["icp_out"] = self.icp_value if icp_fixed else self.icp_auto

        running = step != STEP_OFF
        updates["bias_en_out"] = running
        updates["win_en_out"] = running
        updates["div_rst_n_out"] = running
        updates["dac_fast_out"] = step == STEP_START
        updates["cp_en_out"] = step in (STEP_ACQUIRE, STEP_LOCKED, STEP_MANUAL)
        if step in (STEP_START, STEP_SEARCH, STEP_RELEASE):
            updates["pre_out"] = PRE_MIDDLE
        elif step == STEP_GAIN:
            updates["pre_out"] = self.pre_request
        else:
            updates["pre_out"] = PRE_RELEASED

    def _band_search(self, updates, step, first, count_now):
        done = False
        if step in (STEP_OFF, STEP_START, STEP_MANUAL):
            updates["search_done"] = False

        if step != STEP_SEARCH:
            updates["search_state"] = SEARCH_IDLE
            if step == STEP_START:
                updates["band_auto"] = BAND_START
            return done

        if first:
            if self.band_override:
                done = True
                updates["search_state"] = SEARCH_IDLE
            else:
                updates.update(search_state=SEARCH_WAITING, search_phase=0, band_auto=BAND_START,
                               trial_mask=0b1000, search_result=0, passed=False, failed=False)
        elif self.search_state == SEARCH_WAITING:
            if self.search_phase == SEARCH_WAIT - 1:
                updates.update(search_start_read=count_now, search_phase=0, search_state=SEARCH_COUNTING)
            else:
                updates["search_phase"] = self.search_phase + 1
        elif self.search_state == SEARCH_COUNTING:
            if self.search_phase == SEARCH_CYCLES - 1:
                measured = (count_now - self.search_start_read) % COUNT_MODULUS
                keep = measured >= BAND_TARGET
                result = self.band_auto if keep else self.search_result
                if keep:
                    updates.update(pass_count=measured, passed=True)
                else:
                    updates.update(fail_count=measured, failed=True)
                updates["search_result"] = result
                updates["search_phase"] = 0
                if self.trial_mask > 1:
                    mask = self.trial_mask >> 1
                    updates.update(trial_mask=mask, band_auto=result | mask, search_state=SEARCH_WAITING)
                elif self.trial_mask == 1 and not (self.passed or keep):
                    updates.update(trial_mask=0, band_auto=0, search_state=SEARCH_WAITING)
                else:
                    updates["search_state"] = SEARCH_NEIGHBOUR
            else:
                updates["search_phase"] = self.search_phase + 1
        elif self.search_state == SEARCH_NEIGHBOUR:
            done = True
            updates["search_state"] = SEARCH_IDLE
            slower_nearer = (BAND_TARGET - self.fail_count) < (self.pass_count - BAND_TARGET)
            if self.passed and self.failed and slower_nearer:
                updates["band_auto"] = self.search_result + 1
            else:
                updates["band_auto"] = self.search_result

        if done:
            updates["search_done"] = True
        return done

    def _gain_calibration(self, updates, step, first, count_now):
        if step != STEP_GAIN:
            updates.update(gain_state=GAIN_IDLE, pre_request=PRE_MIDDLE)
            return False

        done = False
        state = self.gain_state
        measured = (count_now - self.gain_start_read) % COUNT_MODULUS
        if first:
            if self.icp_override or not self.icp_cal:
                done = True
            else:
                updates.update(gain_state=GAIN_LOW_WAIT, gain_phase=0, pre_request=PRE_LOW)
        elif state in (GAIN_LOW_WAIT, GAIN_HIGH_WAIT):
            if self.gain_phase == GAIN_WAIT - 1:
                updates.update(gain_start_read=count_now, gain_phase=0, gain_state=state + 1)
            else:
                updates["gain_phase"] = self.gain_phase + 1
        elif state == GAIN_LOW_COUNT:
            if self.gain_phase == GAIN_CYCLES - 1:
                updates.update(count_low=measured, gain_phase=0, pre_request=PRE_HIGH,
                               gain_state=GAIN_HIGH_WAIT)
            else:
                updates["gain_phase"] = self.gain_phase + 1
        elif state == GAIN_HIGH_COUNT:
            if self.gain_phase == GAIN_CYCLES - 1:
                difference = measured - self.count_low
                updates.update(difference=difference, product=GAIN_OFFSET * difference, code=0,
                               best_code=0, best_error=GAIN_ERROR_MAX, pre_request=PRE_MIDDLE,
                               gain_state=GAIN_PICK)
            else:
                updates["gain_phase"] = self.gain_phase + 1
        elif state == GAIN_PICK:
            error = abs(self.product - GAIN_TARGET)
            better = error < self.best_error
            if better:
                updates.update(best_error=error, best_code=self.code)
            updates["product"] = self.product + self.difference
            updates["code"] = (self.code + 1) % GAIN_CODES
            if self.code == GAIN_CODES - 1:
                done = True
                updates["gain_state"] = GAIN_IDLE
                if self.difference <= 0:
                    updates["icp_auto"] = self.icp_value
                else:
                    updates["icp_auto"] = self.code if better else self.best_code
        return done

    def _lock_detect(self, updates, step, perr, ref_lost, fb_stopped, count_now):
        gained = lost = count_strobe = False
        window_count = 0
        if step not in (STEP_ACQUIRE, STEP_LOCKED, STEP_MANUAL):
            updates.update(locked=False, clean_run=0, perr_run=0, window_count=0)
        elif not self.locked:
            run = 0 if perr else min(self.clean_run + 1, 255)
            updates["clean_run"] = run
            if run >= max(self.lockcfg, LOCKCFG_MIN):
                gained = True
                updates.update(locked=True, perr_run=0, window_count=0, window_start=count_now)
        else:
            perr_run = min(self.perr_run + 1, PERR_LIMIT) if perr else 0
            updates["perr_run"] = perr_run
            updates["window_count"] = (self.window_count + 1) % LOCK_WINDOW
            count_bad = False
            if self.window_count == LOCK_WINDOW - 1:
                window_count = (count_now - self.window_start) % COUNT_MODULUS
                updates["window_start"] = count_now
                count_strobe = True
                count_bad = abs(window_count - LOCK_COUNT) > LOCK_TOLERANCE
            lost = perr_run == PERR_LIMIT or count_bad or fb_stopped or ref_lost
            if lost:
                updates.update(locked=False, clean_run=0)
        return gained, lost, count_strobe, window_count

    def _drift_calibration(self, updates, step, win_hi, win_lo):
        step_up = win_hi
        step_down = win_lo
        alarm_set = False
        if step == STEP_START:
            updates["dac_auto"] = DAC_START

        active = step == STEP_LOCKED and self.cal_enable and not self.dac_override
        wait_length = max(self.calcfg, CALCFG_MIN) * CAL_STEP_CYCLES
        if not active:
            updates["wait_count"] = 0
        elif self.wait_count >= wait_length:
            if step_up:
                if self.dac_auto == DAC_TOP:
                    alarm_set = True
                else:
                    updates.update(dac_auto=self.dac_auto + 1, wait_count=0)
            elif step_down:
                if self.dac_auto == 0:
                    alarm_set = True
                else:
                    updates.update(dac_auto=self.dac_auto - 1, wait_count=0)
        else:
            updates["wait_count"] = self.wait_count + 1

        if not (win_hi or win_lo):
            updates["alarm"] = False
        elif alarm_set:
            updates["alarm"] = True

    def _registers(self, updates, inputs, lol_event, ref_lost, count_strobe, window_count):
        write = bool(inputs.reg_we)
        address = inputs.reg_addr & 0xF
        data = inputs.reg_wdata & 0xFF
        clear = write and address == ADDRESS_STATUS
        updates["lol_sticky"] = lol_event or (self.lol_sticky and not (clear and data & 0x02))
        updates["ref_lost_sticky"] = ref_lost or (self.ref_lost_sticky and not (clear and data & 0x08))
        if count_strobe:
            updates["count_register"] = min(max(window_count - COUNT_OFFSET, 0), 255)
        if not write:
            return
        if address == ADDRESS_CTRL:
            updates["ctrl"] = data & 0x0F
        elif address == ADDRESS_BAND:
            updates.update(band_value=data & 0x0F, band_override=bool(data & 0x80))
        elif address == ADDRESS_DAC:
            updates.update(dac_value=data & 0x3F, dac_override=bool(data & 0x80))
        elif address == ADDRESS_ICP:
            updates.update(icp_value=data & 0x1F, icp_cal=bool(data & 0x40), icp_override=bool(data & 0x80))
        elif address == ADDRESS_LOCKCFG:
            updates["lockcfg"] = data
        elif address == ADDRESS_CALCFG:
            updates["calcfg"] = data
