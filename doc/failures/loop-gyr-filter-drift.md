# loop bench: the gyrator bias drifted behind the DAC filter through the lock run

## What failed

The first whole-loop run with the drawn core (run `loop_t1`, typical, working tree of 8411de3 with the drawn core, schematic) found its lock point warm, and its settled pre-run gave 3.2027 GHz. The lock run then missed `lock_typical`: 69.8 ps over the last 20 of 50 reference cycles, against 50 ps. The error did not ring down like the behavioural loop's. It crossed zero at the 7th cycle, then sat near -112 ps from the 13th to the 20th and only fell below 20 ps at the 40th, while `vctrl` fell from 1.0108 to 0.994 V, 7.5 mV under its start. The oscillator's frequency was drifting up by about 2.4 MHz (0.076%) through the run, and the loop's error follows such a ramp.

## Cause

The pre-run starts from the settled run of the core on the oscillator bench. Its bias cell there feeds loads that stand in for the other blocks, and in the loop deck the DAC's output came out 0.54 mV higher (`gyr_raw` 1.64068 V at the end of the pre-run, against 1.64014 V in the oscillator bench). The pre-run held every core node, `gyr` included, and kept `dac_fast` low, so `gyr` followed `gyr_raw` only through the DAC's 288 kOhm and 1.5 pF filter (0.43 us). At about 0.48% of f an LSB (5.75 mV), the 0.64 mV that `gyr` still had to move is 0.053% of f, most of the drift seen.

## Fix

The pre-run no longer holds `gyr` and the DAC's nodes: its operating point solves them in the loop deck's own bias. It also holds `dac_fast` high, as the start-up sequence does before its first count, so that whatever remains settles through the bypassed filter (28 kOhm and 1.5 pF, 42 ns). The edge and lock runs release `dac_fast` and solve its level shifter afresh. The run that shows it is `loop_t2`.
