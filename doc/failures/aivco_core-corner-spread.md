# aivco_core: frequency spread over corners exceeds the band range

With rppd emitter degeneration and cap_cmim for Cg, the gyrator's frequency follows the resistor and capacitor corners directly, and the band plan must be set from the spread measured on the core, not from the intended values.

## What was seen

An earlier trial (ZTAT tails, REA 805 Ohm, Cg 70 fF, no band bank, code 32, 0.5 VDDA) ran at 3.51 GHz at typical 25 C, 2.65 GHz at slow 125 C and 4.27 GHz at fast -40 C, a spread of 1.61. The present trial (REA 700 Ohm, Cg 10 fF, diode-connected tail reference, self-heating on) has a smaller spread, and its slowest point is slow -40 C:

| Runs | Band | Slow -40 C | Slow 125 C | Typical 25 C | Fast 125 C | Fast -40 C | Fast -40 C over slowest |
|---|---|---|---|---|---|---|---|
| s_* (0.5 VDDA) | 7 | 2.514 | 2.534 | 3.147 | 3.409 | 3.722 | 1.48 |
| skv_*, sbd_* (0.35 to 0.65 VDDA) | 0 | 3.354 to 3.517 | 3.537 to 3.675 | 4.263 to 4.475 | 4.489 to 4.662 | 4.865 to 5.086 | 1.45 |
| sbd_* (0.35 to 0.65 VDDA) | 15 | | 1.870 to 1.910 | 2.350 to 2.415 | | 2.827 to 2.902 | 1.52 |

Frequencies are in GHz. The bank (11, 20, 36 and 68 fF on each tank node, 7, 14, 27 and 50 fF on each y node) spans more than enough (band 0 over band 15 is 1.83 at typical 25 C), but its steps are too large for the varactors. The average step is 4.4% at slow 125 C, 4.1% at typical 25 C and 3.8% at fast -40 C, while the middle half of the band that holds 3.2 GHz spans only 2.8% (fast) to 4.0% (slow -40 C) of f (runs sk3_*, see "aivco_core: varactor bias runs out of headroom, KVCO low at 3.2 GHz"). One step of overlap needs a span of two steps, so the plan misses it by about two at every corner.

## Band plan

With a fixed-code spread of 1.45 to 1.52, the bank ratio (band 0 over band 15 at one point) must be about 1.55 to 1.6, which is 15 steps of 3.0 to 3.2%. One step of overlap then needs a middle-half span of 6.0 to 6.4% at 3.2 GHz, that is KVCO of at least 270 MHz/V at VDDA 2.375 V and 255 MHz/V at 2.5 V, in every sub-range, inside the specification's 220 to 550 MHz/V.

Two sizings were measured with larger varactors (50 fF coupling capacitors and 5/1 um devices per side in place of 30 fF and 3/1 um, taps unchanged), self-heating on, code 32:

| Bank (tank / y, fF) | Runs | Point | Band 0 (GHz, 0.35 to 0.65 VDDA) | Band 15 (GHz) | Band 0 over band 15 |
|---|---|---|---|---|---|
| 6.6, 12, 22, 41 / 4.2, 8.4, 16, 30 | nv_* | slow -40 C | 3.150 to 3.413 | 2.299 to 2.424 | 1.39 |
| | | slow 125 C | 3.400 to 3.617 | 2.324 to 2.429 | 1.48 |
| | | fast -40 C | 4.660 to 5.017 | 3.421 to 3.615 | 1.38 |
| 8.8, 16, 29, 54 / 5.6, 11, 22, 40 | nw_* | slow -40 C | 3.096 to 3.349 | 2.028 to 2.124 | 1.55 |
| | | slow 125 C | 3.327 to 3.537 | 2.019 to 2.099 | 1.67 |
| | | typical 25 C | 3.991 to 4.317 | 2.520 to 2.652 | 1.61 |
| | | fast -40 C | 4.557 to 4.903 | 3.010 to 3.163 | 1.53 |

The smaller bank cannot reach 3.2 GHz at fast -40 C (band 15 starts at 3.42 GHz). The bank at 0.8 of the trial's values does cover both ends: at slow -40 C 3.2 GHz lies in band 0 near 0.47 VDDA, and at fast -40 C band 15 ends at 3.16 GHz, so 3.2 GHz falls in band 14 or above. Its middle-half span is 8.0% in band 0 at slow -40 C and 7.8% at typical 25 C, but only 5.0% in band 15 at fast -40 C and 3.9% in band 15 at slow 125 C. The varactor gain falls with the square of f in the high-capacitance bands, so these spans alone do not give the overlap. With the taps also set from a voltage (runs tp_*, see "aivco_core: varactor bias runs out of headroom, KVCO low at 3.2 GHz"), the middle-half span at 3.2 GHz rose to 6.7% in band 7 at typical 25 C, where the 0.8 bank's mean step is 3.2%, and to 5.8% in band 12 at fast 125 C, where the mean step at fast is about 2.9%. That is one step of overlap at typical and just at fast. Use the 0.8 bank as the starting point and set the final weights from a full 16-band sweep at all nine points, because the small bits weigh less than their ratio ("aivco_core: band steps not binary, least overlap at the MSB").

## Gm and power

The present Gm (gyrator tails 1.5 and 1.8 mA, REA 700 Ohm) is enough to place 3.2 GHz in band 0 at slow -40 C, but without margin, and extracted wiring will lower every band. A trial with Gm raised by 1.25 (tails 1.875 and 2.25 mA, REA 560 Ohm, runs sgm_*) raised band 0 by 14% at typical 25 C (4.851 to 5.091 GHz) and 16% at slow 125 C (4.109 to 4.268 GHz). It cost 0.97 mA at typical 25 C (6.64 against 5.67 mA, 2.4 mW more) and 0.59 mA at slow 125 C. With the 0.5 mA cross pair unchanged, the swing at typical 25 C fell from 0.28 to 0.18 V, and at slow -40 C the core did not start (3 mV after 3 ns). Raise Gm by about 10% for margin, and raise the cross-pair tail with it in proportion. The core now draws 5.67 mA (14.2 mW) at typical 25 C, 4.30 mA at slow 125 C and 6.60 mA at fast -40 C, so about 15 mW is expected with that margin.

## Fixed-code drift

At band 7, code 32 and 0.5 VDDA, f falls 9.0% from -40 to 125 C at typical (3.235 to 2.944 GHz) and 8.4% at fast (3.722 to 3.409 GHz). At slow it is not monotonic (2.514, 2.649 and 2.534 GHz at -40, 25 and 125 C), because the start-up margin is smallest at slow -40 C (0.24 V swing). Count this drift against the DAC range ("aivco_core: DAC range falls short at 125 C").
