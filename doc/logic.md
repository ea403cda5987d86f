# dulgyro_ctrl

`dulgyro_ctrl` is the controller of the clock multiplier. It runs on VDDD and is clocked by the 100 MHz reference (`ref_in`), with a small part in the feedback domain (`fb`, 100 MHz when locked). It starts the loop, searches the band, calibrates the loop gain, declares lock, watches for its loss, and steps the gyrator-bias DAC while locked so that the control voltage stays in its window as the gyrator's Gm drifts with temperature. Every time below is in reference cycles (10 ns) unless it says otherwise.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk_ref | in | | The reference, `ref_in` |
| rst_n | in | async | Active-low reset, asserted asynchronously and released on the reference |
| fb | in | | Feedback clock from `cmos_div4` |
| state0, state1 | in | async | Johnson state of `cmos_div4` (fb is state1) |
| dn | in | async | PFD DN output |
| perr | in | async | PFD phase-error flag, held for one cycle by the PFD |
| win_hi, win_lo | in | async | Window comparator: vctrl above 0.6 or below 0.4 VDDA |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | clk_ref | Register port |
| reg_rdata[7:0] | out | clk_ref | Register read data, combinational from reg_addr |
| band[3:0] | out | clk_ref | Capacitor bank code (15 is the lowest frequency) |
| dac[5:0] | out | clk_ref | Gyrator-bias code; a step up raises the gyrator's Gm, lowers its inductance and raises f |
| icp[4:0] | out | clk_ref | Pump current, 150 uA + 7.5 uA a step |
| pre[1:0] | out | clk_ref | vctrl preset: 00 released, 01 0.4, 10 0.5, 11 0.6 VDDA |
| cp_en | out | both | Pump enable, forced low from the feedback domain when the reference stops |
| bias_en, dac_fast, win_en, div_rst_n | out | clk_ref | Bias enable, DAC filter bypass, window comparator enable, divider reset |
| locked | out | both | Lock flag, forced low from the feedback domain when the reference stops |
| alarm | out | clk_ref | Drift calibration cannot centre vctrl |
| ref_lost | out | fb | No reference edge for 8 feedback cycles |

`win_hi`, `win_lo` and `perr` pass two-flop synchronisers, as do the feedback counter and the divider state where the reference domain reads them. An asynchronous input is taken as its level just before reference edge n, passes the two flops at edges n and n + 1, and is acted on at edge n + 2. Every analog control output is a flop, so it follows the sequencer's step one cycle later; at Start the band and the DAC code are loaded together with `dac_fast`.

## Start-up sequence

After reset (or when `enable` is written to 1) the sequencer runs these steps. Release `rst_n`, or write `enable`, only once VDDA and VDDD are both up. The figures are the ones that the cold-start run meets (20 us limit).

| Step | Outputs | Cycles |
|---|---|---|
| Start | bias_en, win_en and div_rst_n high, dac 32, dac_fast high, pre 10 (0.5 VDDA), cp_en low, band 8 | 100 |
| Band search | dac_fast low; four trials of a binary search, each a wait of 32 and a count over 64; the neighbour compare | 386, or 482 when band 0 must be counted |
| Gain calibration | pre 01: wait 200, count over 384; pre 11: wait 200, count over 384; pre 10 for the 32 cycles that pick icp | 1,201 |
| Release | pre 10 for 32, then pre 00 and cp_en high | 32 |
| Acquire | `locked` after LOCKCFG (64) consecutive cycles without perr | 64 or more |

Every automatic search, the first and every relock, enters at Start, so the DAC is back at code 32 with its filter bypassed before the first count. The DAC holds the bypass for 0.9 to 1.3 us after `dac_fast` falls, through the first count.

### Frequency count

The feedback domain keeps a 10-bit Gray counter that steps on the rising edge of `fb`, and a copy of it taken on the falling edge. The divider's Johnson state, read in the reference domain, gives the position inside the feedback period in steps of f/8 (2.5 ns at lock). State (state1, state0) 11 follows the rising edge of `fb`, then 10, 00 (the falling edge) and 01. The reference domain reads the counter copy that is not changing at that moment and forms a count of the oscillator's f/8 clock, modulo 4096:

| State | Index s | Copy read | Count |
|---|---|---|---|
| 11 | 0 | falling-edge copy Cf | 4 (Cf + 1) + s |
| 10 | 1 | rising-edge counter Cr | 4 Cr + s |
| 00 | 2 | rising-edge counter Cr | 4 Cr + s |
| 01 | 3 | falling-edge copy Cf | 4 Cf + s |

A count over N cycles is the difference of two such reads N cycles apart, modulo 4096. Its error is at most one count, so a 128-cycle count in lock reads 511 to 513 for every reference-to-feedback phase, and never 508 or 516 as a read of the changing counter would.

### Band search

With vctrl held at 0.5 VDDA the search looks for the band whose count over 64 cycles is nearest 256 (3.2 GHz). It is a binary search from the top bit: a trial code whose count is 256 or more keeps its bit, because a higher code runs slower. The last trial that failed is always the result plus one, so the neighbour compare needs no further count: the result moves up by one when that count is nearer 256 (a tie keeps the lower code). When no trial passes, band 0 is counted as a fifth trial. A band override skips the search.

### Gain calibration

The difference D of the counts over 384 cycles at 0.6 and 0.4 VDDA measures KVCO. When D is zero or negative the step keeps the ICP register's code (14 after reset). The pump code c is the one that brings (20 + c) D nearest 2640, the product at the nominal 250 uA (33.33 steps of 7.5 uA) and 330 MHz/V (D = 79.2 at 2.5 V). A tie keeps the lower code. The logic does not know VDDA, so it takes D as the measure of the gain, which is what the loop sees because the presets are shares of VDDA. An ICP override or a cleared calibration enable skips the step.

## Lock and loss of lock

`locked` is asserted after LOCKCFG consecutive cycles without the synchronised `perr`. While locked, lock is lost when any of these holds:

- `perr` in 4 consecutive cycles;
- a count over 128 cycles that differs from 512 by more than 2 (the counts run back to back while locked);
- the feedback counter has not changed for 8 cycles (the feedback clock has stopped);
- `ref_lost` has been seen.

Loss of lock clears `locked` and sets `lol_sticky`. With `relock_enable` the sequencer goes back to Start; without it, it waits in Acquire with the pump on. An acquisition that has not locked after 4096 cycles counts as a loss of lock (without `relock_enable` it sets `lol_sticky` and starts the 4096 cycles again). In manual mode a loss of lock sets `lol_sticky` and the detector acquires again.

### Reference stopped

While locked, the feedback domain samples `dn` on each falling edge of `fb`, half a feedback period after the rising edge that starts the PFD's DN pulse. In lock that pulse ends within about 1 ns, so `dn` still high at a falling edge means that the reference edge is missing: `cp_en` is forced low at that edge, within one reference period of the first missing reference edge, and C1 holds vctrl after losing at most about 80 mV (1.3% of f) to the DN current. `dn` passes a single flop, because a second would let C1 drain for a further feedback period. The rising edge cannot be used, because DN rises only 271 to 530 ps after it (fast to slow), and a clock insertion delay of that order into the logic would catch the new pulse on every cycle and hold the pump off.

The stop is armed only while the reference domain's `locked` flag is set. The flag is taken before `ref_lost` gates it and reaches the feedback domain through a two-flop synchroniser on `fb`. A stopped reference freezes it, so the stop stays armed. Outside lock a DN pulse longer than half a feedback period is normal, for example while the pump is first enabled, and it does not stop the pump. The stop clears at the first falling `fb` edge with `dn` low, or at the first one after `locked` has fallen and passed the synchroniser.

The feedback domain also counts `fb` edges against a 2-bit Gray count of reference edges, and `ref_lost` flips after 8 consecutive `fb` edges that contradict it: it sets 10 to 11 feedback cycles after the last reference edge and clears 8 after the reference returns, so the reference domain is sure to see it. `ref_lost` forces `locked` low without the reference clock. When the reference returns, the reference domain sees `ref_lost`, sets the sticky STATUS bits and treats it as a loss of lock.

## Drift calibration

While locked, with `cal_enable` set and no DAC override, the calibration checks the synchronised window flags on every cycle once its wait has ended. The wait is CALCFG x 16 cycles (256 by default, never less), at least four time constants of the DAC's 0.43 us filter. With `win_hi` the DAC steps up by one, which raises f and brings vctrl down; with `win_lo` it steps down. A step reloads the wait. When the needed step is not available (code 63 with `win_hi`, code 0 with `win_lo`), `alarm` is set. It stays set until reset or until both window flags are clear.

## Registers

The register port is synchronous to the reference. A write takes effect at the clock edge with `reg_we` high; `reg_rdata` follows `reg_addr`.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 cal_enable, 2 relock_enable, 3 manual | 0x07 | enable 0 holds every block off; manual holds band, DAC and icp at their register values, releases the preset, enables the pump and runs only the lock detector |
| 1 | BAND | 3:0 value, 7 override | 0x08 | Read: the band in use and the override bit |
| 2 | DAC | 5:0 value, 7 override | 0x20 | Read: the code in use and the override bit |
| 3 | ICP | 4:0 value, 6 cal enable, 7 override | 0x4E | Read: the code in use, cal enable and the override bit |
| 4 | STATUS | 0 locked, 1 lol_sticky, 2 alarm, 3 ref_lost, 4 search_done, 5 win_hi, 6 win_lo | 0x00 | Write 1 to bit 1 or 3 to clear it; a new event in the same cycle wins over the write |
| 5 | LOCKCFG | 7:0 lock count | 64 | Values below 8 act as 8 |
| 6 | CALCFG | 7:0 wait in steps of 16 cycles | 16 | Values below 16 act as 16 |
| 7 | COUNT | 7:0 | 0 | Last count over 128 cycles while locked, minus 384, limited to 0 to 255 |
| 8 | SEQ | 3:0 | 0 | Sequencer step: 0 off, 1 start, 2 search, 3 gain calibration, 4 release, 5 acquire, 6 locked, 7 manual |

Unused addresses read 0.
