# Controller: the gain calibration counted before the preset had settled

The cold start in the model (the Python reference of `dulgyro_ctrl` around the cycle-level plant) set the pump 15% to 25% too high. On the committed typical parameter set it picked icp 22 (316.6 uA) against a counted gain, the chord of the settled curve from 0.4 to 0.6 VDDA, of 299.1 MHz/V: Icp x KVCO 14.8% over nominal. On the slow set it picked icp 29, 24.9% over. The model bench, which forms the counts from the settled curve, picks icp 18 at typical, so the error came from the sequence, not from the rule.

## Cause

`ctrl_gain_cal` waited 32 reference cycles (320 ns) after each preset step before its 384-cycle count. The preset drives vctrl through its ladder and the loop filter: the model bench's preset-drive run fits 29.5 kOhm at typical and 38.1 kOhm at slow, with R and C1 a time constant of about 0.63 and 0.86 us, and vctrl takes 2.8 us to come within 1% of a 0.2 VDDA step at typical. The count at 0.6 VDDA therefore began with vctrl about 0.3 V short and the count at 0.4 VDDA with vctrl still high, so the count difference came out about 15% small, and the rule set the pump current 15% high.

## Fix

The wait after each preset step is now 200 cycles (2 us, about three time constants), in the RTL (`PRESET_WAIT`) and in the reference (`GAIN_WAIT`). The gain calibration takes 1,201 cycles instead of 865, and the cold start about 18 us instead of 14.7, inside its 20 us. With the reference on the committed parameter sets (scratch script, Python, working tree of this commit; the model's cold start with each wait):

| Wait (cycles) | typical: icp, calibration error, cold start | slow: icp, calibration error, cold start |
|---|---|---|
| 32 | 22, +14.79%, 14.63 us | 29, +24.87%, 14.74 us |
| 150 | 18, +3.96%, 17.29 us | 22, +7.80%, 17.16 us |
| 200 | 17, +1.25%, 17.98 us | 21, +5.36%, 18.04 us |
| 300 | 17, +1.25%, 20.12 us | 20, +2.92%, 19.89 us |

The 5.36% left at slow is the calibration's dependence on VDDA (finding L4 of the design review, section "Review of the controller"): at 2.375 V the presets span 5% fewer volts. `test_gain_calibration_takes_1200_cycles` checks the new length of the step in the reference, and the logic bench's cold-start cases run the RTL.
