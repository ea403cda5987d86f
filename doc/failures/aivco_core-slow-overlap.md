# aivco_core: band overlap and KVCO short at slow 25 C

The `osc` bench on the schematic with the gyro_dac schematic (run10, slow, 2.375 V, 25 C) gave a least band overlap of 18.6% and a KVCO of 134 MHz/V at the 3.2 GHz point, against 33.34% and 220 MHz/V. At slow -40 C (run4) the same core gave 58.8% and 478 MHz/V, and at typical 25 C (run8) 47.2% and 287 MHz/V.

| Band | f at 0.35, 0.5, 0.65 VDDA (GHz, run10) |
|---|---|
| 2 | 3.289, 3.385, 3.513 |
| 3 | 3.193, 3.282, 3.403 |
| 4 | 3.032, 3.114, 3.224 |
| 5 | 2.951, 3.028, 3.132 |

## Cause

The shortfall is at the step from band 3 to band 4 (169 MHz), where bit 2 replaces bits 0 and 1, against 97 MHz from band 2 to band 3. Bits 0 and 1 still weigh less than their ratio (see "aivco_core: band steps not binary, least overlap at the MSB"). In the target band 3.2 GHz lies at about 0.37 VDDA (0.88 V), below tap 0 at 1.00 V, where no varactor group is switching, so the slope there is low. The taps are fixed in volts, and at 2.375 V the bottom of the middle half of the window (0.83 V) lies under tap 0.

## Fix

Open. Raise bits 0 and 1 by about 10% (tank and y banks) and recheck the 16-band sweep at all nine points, and move tap 0 down toward 0.9 V (RLV0 and RLVB) so that a group switches at the bottom of the slow window.
