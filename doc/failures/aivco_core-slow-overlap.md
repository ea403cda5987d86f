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

With the rail pass device widened (see "aivco_core: rail reference follows VDDA, supply pushing too high"), the rail regulates at slow, and KVCO at slow 25 C rose to 332 MHz/V (run4), so tap 0 was left at 1.00 V. The least overlap was then 11.5% at slow 25 C and 21.3% at slow -40 C (runs 4 and 3), still at the step from band 3 to band 4.

Converted to capacitance (1/f squared at mid window), the bits of run4 weighed 1, 2.40, 5.48 and 11.4 times bit 0, so bits 0 and 1 were light against bit 2. Scaling their effective capacitance by 1.2 and 1.1 in that conversion predicted a least overlap of 42% at slow 25 C and 54% at slow -40 C. Because the switch node parasitic takes a larger share of a small capacitor, the area was raised by less: bit 0 to 10.1 fF (tank) and 6.5 fF (y), bit 1 to 17.4 fF and 11.9 fF.

| Run | Point | Bits 0 and 1 (tank) | Least overlap | Step 3 to 4 (MHz) | KVCO (MHz/V) | reach_3g2 |
|---|---|---|---|---|---|---|
| run4 | slow 25 C | 8.8, 16 fF | 11.5% | 190 | 332 | 50.6% |
| run9 | slow 25 C | 10.1, 17.4 fF | 40.6% | 135 | 280 | 57.3% |
| run3 | slow -40 C | 8.8, 16 fF | 21.3% | 191 | 327 | 50.1% |
| run10 | slow -40 C | 10.1, 17.4 fF | 52.6% | 134 | 288 | 57.4% |
| run5 | slow 125 C | 8.8, 16 fF | 1.9% (from the bands) | 180 | none | none |
| run13 | slow 125 C | 10.1, 17.4 fF | 29.8% (from the bands) | 132 | none | none |
| run11 | typical 25 C | 10.1, 17.4 fF | 82.8% | 143 | 310 | 42.1% |
| run12 | fast -40 C | 10.1, 17.4 fF | 151.0% | 146 | 269 | 55.4% |

At slow 125 C the bench stopped at the DAC codes after all 16 bands (see "aivco_core: drawn core loses its operating point in some runs"), so the overlap there is worked out from the bands that it printed. There the least overlap moved to the step from band 1 to band 2, where bit 1 replaces bit 0, because the tuning range is narrowest when hot. Bit 0 was therefore raised once more, to 10.5 fF (tank) and 6.7 fF (y), which the same conversion predicted at 37% for slow 125 C:

| Run | Point | Bits 0 and 1 (tank) | Least overlap | Step 3 to 4 (MHz) | KVCO (MHz/V) | reach_3g2 |
|---|---|---|---|---|---|---|
| run_b0_-40 | slow -40 C | 10.5, 17.4 fF | 60.9% | 126 | 286 | 57.8% |
| run_b0_25 | slow 25 C | 10.5, 17.4 fF | 48.1% | 127 | 270 | 59.3% |
| run_b0_125 | slow 125 C | 10.5, 17.4 fF | 35.9% (from the bands) | 125 | none | none |

The band rows now hold at slow -40 and 25 C, and at slow 125 C as far as the bands show. The typical and fast points were last run with bit 0 at 10.1 fF (runs 11 and 12), where the margin was 83% and 151%.
