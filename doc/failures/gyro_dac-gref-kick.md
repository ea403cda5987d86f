# gyro_dac: switch charge kicks gref at the major carry

The drift calibration steps the code by one LSB, and the worst such step is the major carry (31 to 32 and back). In a transient of that step with `fast` low, `gyr` itself moved by exactly one step and never passed its end values, but `gref` was kicked by 76 mV at typical 25 C and by 82 mV at slow 125 C, and stayed more than one LSB away for 2 to 5 ns (runs udac_carry_nocap, schematic, with the replica stand-in described in "gyro_dac: code steps uneven in the 64-code sweep").

## Cause

Bit 5 leaves `gref` as its gref switch turns off, but its `gyr_raw` switch turns on only after the bit's inverter, so its 32 units briefly have no path and their drain node rises. When the switch closes, that charge and the gate charge of six switches (4/0.45 um, 2.5 V swing) land on `gref`. `gref` is not filtered, and its only capacitance is that of the replica's gates and the switch drains, so a few femtocoulombs move it by tens of millivolts. The RF-CF filter keeps the kick off `gyr`, but not off `gref`, so the core's replica and anything in the core referred to it would see it.

## Fix

CR, a 1 pF cap_cmim from `gref` to vss, is placed in the DAC. The kick is then 8.3 mV at typical 25 C, 6.4 mV at slow 125 C and 9.2 mV at fast -40 C, and lasts less than 1 ns above one LSB (runs udac_carry). The DC steps, the settling times and the noise on `gyr` did not change.

## Redrawn DAC

The DAC as drawn in `cells/gyro_dac.sch` has larger units (8/5 um, two fingers), so more drain charge moves at the carry. With CR kept at 1 pF and `bias_dvbe` feeding `ib_ref`, the kick on `gref` is 13.8 and 18.6 mV (31 to 32 and back) at typical 25 C, 19.9 and 24.1 mV at slow 125 C and 10.2 and 15.1 mV at fast -40 C, and `gref` stays more than one LSB from its end value for 3.0 to 5.3 ns; `gyr` passes its end values by at most 0.32 mV, and `gref` returns to within 5 uV (runs gdac_tran, schematic, scratch deck with the replica stand-in). The kick lasts one to two oscillator-bias time constants of the core and under a reference cycle, so the calibration's single-step moves are not expected to unlock the loop; that is checked only when the model's temperature ramp with drift calibration is built.
