# aivco_core: varactor bias runs out of headroom, KVCO low at 3.2 GHz

The thick-oxide NMOS varactors (sg13_hv_nmos, rfmode=1, source and drain on vctrl, bulk at vss) change capacitance where the gate-to-vctrl voltage crosses the threshold, including the body effect of vctrl. A replica (a diode-connected hv NMOS whose source sits on a ground-referenced tap V_k) places that crossing at vctrl = V_k. In device runs with V_k = 1.25 V, 5/1 um devices and a 1 uA replica, the capacitance fell from about 25 fF to 11 fF between vctrl 1.0 and 1.4 V at typical, slow and fast, at -40, 25 and 125 C alike.

The replica gate sits at V_k plus a threshold of 0.93 V (typical) to 1.02 V (slow -40 C), so a group switching at 1.5 V needs a gate near 2.5 V, above VDDA at 2.375 V. The trial core therefore has four groups (3/1 um per side, 30 fF coupling capacitors, 50 kOhm gate resistors) with taps at 0.9, 1.1, 1.3 and 1.5 V, and the two upper groups sit on vctrl shifted down by an hv NMOS source follower (4/0.5 um, 20 uA), with the same follower as a replica in their bias. A PMOS in accumulation was rejected earlier, because a 4/1 um device only moves from 13 to 9 fF over 0.5 to 1.5 V.

## What was seen

The follower-shifted groups switch as intended at typical and slow, but KVCO is below 220 MHz/V at the 3.2 GHz point everywhere, and at fast the top sub-range collapses. Slopes are in MHz/V, from four runs at vctrl 0.35, 0.45, 0.55 and 0.65 VDDA (diode-connected tail reference, self-heating on, code 32, 3 ns runs).

| Runs | Corner | Temp | Band | f at 0.35 to 0.65 VDDA (GHz) | 0.35 to 0.45 | 0.45 to 0.55 | 0.55 to 0.65 |
|---|---|---|---|---|---|---|---|
| skv_tt25 | typical | 25 C | 0 | 4.263 to 4.475 | 300 | 288 | 260 |
| skv_ss-40 | slow | -40 C | 0 | 3.354 to 3.517 | 211 | 248 | 227 |
| skv_ff125 | fast | 125 C | 0 | 4.489 to 4.662 | 309 | 259 | 91 |
| sk3_tt25 | typical | 25 C | 7 | 3.087 to 3.199 | 160 | 148 | 140 |
| sk3_ss-40 | slow | -40 C | 3 | 2.921 to 3.039 | 156 | 181 | 160 |
| sk3_ff125 | fast | 125 C | 9 | 3.106 to 3.193 | 149 | 133 | 50 |
| sk3_ss125 | slow | 125 C | 2 | 3.161 to 3.272 | 147 | 177 | 143 |
| sk3_ff-40 | fast | -40 C | 11 | 3.181 to 3.276 | 160 | 152 | 50 |

The same trial with the beta-helper tail reference and selft=0 gave nearly the same band 0 slopes (typical 25 C 300, 280 and 260, slow -40 C 232, 282 and 244, fast 125 C 312, 263 and 95 MHz/V).

## Cause

The low slope near 3.2 GHz is a matter of size. The varactors' capacitance change is fixed while the band bank adds fixed capacitance, so the slope falls roughly with the square of f from band 0 (4.3 GHz, 260 to 300 MHz/V) to the band that holds 3.2 GHz (140 to 180 MHz/V).

The collapse at fast comes from the taps. They are a ZTAT current times an rppd ladder, so they follow the resistor corner and its temperature coefficient, while the window is a fraction of VDDA. Measured at the operating point (band 0, 0.5 VDDA):

| Corner and temp | VDDA | Taps V0 to V3 (V) | Top tap as fraction of VDDA | Top replica gate vb3 (V) |
|---|---|---|---|---|
| slow -40 C | 2.375 V | 0.959, 1.168, 1.380, 1.592 | 0.67 | 1.554 |
| typical 25 C | 2.5 V | 0.908, 1.108, 1.304, 1.500 | 0.60 | 1.455 |
| fast 125 C | 2.625 V | 0.835, 1.019, 1.201, 1.384 | 0.53 | 1.312 |

At fast 125 C every group has switched by about 0.6 VDDA, so nothing is left for the top sub-range.

## Fix

Raise the varactor capacitance change and set the taps from a voltage rather than a current times a resistor. Feed the ladder with a current made from a ZTAT voltage across rppd of the same width, so that the sheet resistance cancels, and place the taps at about 1.0, 1.17, 1.33 and 1.5 V. That keeps every group inside the part of the window common to VDDA 2.375 and 2.625 V (0.92 to 1.54 V). A divider from VDDA would track the window but moves the C-V curve with VDDA at fixed vctrl volts, which costs supply pushing at this KVCO.

Both changes were tried on the trial netlist, with 50 fF coupling capacitors and 5/1 um devices per side, the band bank at 0.8 of its trial values, and the ladder re-scaled at each point so that the taps land at 1.0, 1.17, 1.33 and 1.5 V there (an emulation of the voltage-set ladder, not the circuit itself). Slopes in MHz/V:

| Runs | Corner | Temp | Band | f at 0.35 to 0.65 VDDA (GHz) | 0.35 to 0.45 | 0.45 to 0.55 | 0.55 to 0.65 |
|---|---|---|---|---|---|---|---|
| tp_tt25 | typical | 25 C | 7 | 3.128 to 3.344 | 252 | 328 | 284 |
| tp_ss-40 | slow | -40 C | 0 | 3.094 to 3.380 | 286 | 476 | 442 |
| tp_ff125 | fast | 125 C | 12 | 2.909 to 3.080 | 232 | 251 | 168 |

KVCO is now inside 220 to 550 MHz/V in every sub-range at typical 25 C and slow -40 C. At fast 125 C the top sub-range is still low (168 MHz/V at 3.05 GHz), because at VDDA 2.625 V the top of the window (1.71 V) lies 0.2 V above the top tap. Add a fifth group at about 1.62 V on the shifted vctrl, whose replica gate then needs about 1.6 V, and recheck fast -40 C and fast 125 C in the band that holds 3.2 GHz.
