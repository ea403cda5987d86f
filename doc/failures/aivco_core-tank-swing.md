# aivco_core: tank swing below 0.3 V

The drawn core keeps the trial's 0.5 mA cross-pair tail. On the `osc` bench (schematic, ideal stand-in for the DAC) the tank swing over all bands and the middle half of the window was 238 to 333 mV differential peak at typical 25 C (run tt25) and 153 to 231 mV at slow -40 C (run ss-40), against the 0.3 to 0.5 V required. It is lowest in band 0, where the tank has the least capacitance and the highest frequency.

## What was seen

Scratch decks of the schematic with a larger cross-pair tail (RTCP and RTCN shortened), code 32:

| Runs | Point | Cross-pair tail | f (GHz) | Tank swing (mV) | y swing (mV) |
|---|---|---|---|---|---|
| tt25_b7_0.45_w | typical 25 C, band 7, 0.45 VDDA | 0.5 mA | 3.097 | 280 | 446 |
| tt25_b7_0.5_t08 | typical 25 C, band 7, 0.5 VDDA | 0.8 mA | 3.119 | 405 | 629 |
| tt25_b7_0.5_t10 | typical 25 C, band 7, 0.5 VDDA | 1.0 mA | 3.053 | 463 | 715 |
| ss-40_b0_0.45 | slow -40 C, band 0, 0.45 VDDA | 0.5 mA | 2.992 | 164 | 285 |
| ss-40_b0_0.5_t08 | slow -40 C, band 0, 0.5 VDDA | 0.8 mA | 2.864 | 224 | 377 |
| ss-40_b0_0.5_t10 | slow -40 C, band 0, 0.5 VDDA | 1.0 mA | 2.806 | 251 | 419 |

These runs have 700 Ohm of gyrator degeneration, against 670 Ohm in the schematic.

## Cause

Every tail is a ZTAT base voltage over rppd, so at slow -40 C the cross-pair current is about 15% below typical while the tank loss is higher. Raising the tail to 1.0 mA brings typical 25 C near the top of the window but leaves slow -40 C at 0.25 V. The frequency then falls by about 6% at slow -40 C, because the y node (1.7 times the tank swing) compresses Gm2, which takes away the margin that places 3.2 GHz in band 0 there.

## Fix

Open. Over the bands and the two points run, the swing spans 153 to 333 mV, a ratio of 2.2, while the 0.3 to 0.5 V window allows 1.67, so scaling the tail alone cannot meet it. The cross-pair tail needs a current that rises at slow and cold (a reference set by a Vbe over rppd rather than a ZTAT base voltage), or an amplitude loop, and Gm2 needs its degeneration sized for the larger y swing. The `osc` bench's `tail_sensitivity` stayed within 1% at typical 25 C and slow -40 C with the 0.5 mA tail.

## After the rail fix

With the rail pass device widened (see "aivco_core: rail reference follows VDDA, supply pushing too high"), the rail now sits at its intended 0.55 V above `vcm` at every corner, where before it fell short in dropout. The load PMOS devices then have more drain voltage, and the swing rose by about 35 mV at typical 25 C and from 153 to 231 mV (run ss-40) to 325 to 450 mV at slow -40 C. Swing over every band and the middle half of the window on the `osc` bench (schematic, gyro_dac schematic, cross-pair tail unchanged at 0.5 mA):

| Run | Point | Tank swing (mV, diff. peak) |
|---|---|---|
| run0 (before the change) | typical 25 C | 236 to 330 |
| run2 | typical -40 C | 296 to 383 (band maxima) |
| run2 | typical 25 C | 269 to 374 |
| run3 | slow -40 C | 325 to 450 |
| run4 | slow 25 C | 314 to 430 |
| run5 | slow 125 C | 330 to 417 (band maxima) |
| run6 | fast -40 C | 230 to 323 |

The slow corner is now inside the 0.3 to 0.5 V window. The shortfall has moved to the fast corner and to the highest bands at typical (band 0, 269 mV at typical 25 C), where the frequency is highest and the tank loss largest. The spread over these points is 230 to 450 mV, a ratio of 2.0 against the 1.67 that the window allows, so a fixed tail still cannot meet it everywhere. An amplitude loop, or a cross-pair tail that rises at fast and in the high bands, is the next step.
