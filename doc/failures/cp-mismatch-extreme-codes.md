# cp: mismatch at the highest code at slow

The plan asks for UP/DN mismatch of at most 2% across the middle half of the vctrl range at the lowest and highest icp codes. The figures below come from the model bench's pump decks (one pump with its own `bias_dvbe`, each vctrl level held 48 ns), run as scratch decks of the schematic at codes 0, 14, 17, 18, 19 and 31 (runs `codes_before` and `codes_after`). Five UP decks at codes 17 to 19 stopped in `Q8` of the bias cell with a 0.5 ns largest step and were run again with 0.2 ns.

At slow, code 31 gives UP 364.66, 362.92 and 349.93 uA against DN 371.67, 374.64 and 375.14 uA at 0.35, 0.5 and 0.65 VDDA, so the mismatch is 1.90, 3.18 and 6.95%. Codes 17 to 19 reach 2.11 to 2.57% at 0.65 VDDA for the same reason. Code 0 is within 0.93% at every corner, and code 31 within 1.57% at typical and 0.58% at fast.

## Cause

At code 31, slow and 0.65 VDDA, the UP path has 0.83 V between VDDA and vctrl. The switch `MS1` takes 0.33 V of it, and `MU1` and `MU2` are left with about 0.5 V at 350 uA, where `MU2` has 1.44 V from source to gate and leaves saturation (operating point of one pump fed 19.72 uA, run `explore_v3`, schematic). The current therefore falls as vctrl rises. The cascode bias is not the limit. With `RP` shortened from 11 to 6 um, UP at code 31 moved by under 0.4% at every vctrl (DC sweep with an ideal 19.72 uA reference, run `rp_sweep`, schematic).

## UP/DN skew

Each delay runs from the pump's up or dn input crossing VDDD/2, driven through a kit inverter as in the pump bench, to the last crossing of 50% of the settled current at vctrl 0.5 VDDA (15 ns pulses, meter current smoothed over 20 ps, runs `skew_before` and `skew_after`, schematic). The last column is the difference in charge between a DN and an UP pulse of the same input width, in ps of the on current.

| Corner | Code | UP on, off (ps) | DN on, off (ps) | DN later, on and off (ps) | Charge, DN minus UP (ps) |
|---|---|---|---|---|---|
| typical | 0 | 660, 655 | 709, 723 | 49, 68 | -38 |
| typical | 31 | 652, 638 | 706, 678 | 54, 39 | -7 |
| slow | 0 | 1014, 1002 | 1092, 1104 | 78, 102 | -51 |
| slow | 31 | 993, 991 | 1084, 1042 | 91, 51 | -29 |
| fast | 0 | 463, 491 | 496, 507 | 33, 16 | -37 |
| fast | 31 | 458, 451 | 496, 490 | 38, 39 | -4 |

DN lags UP at every corner, and a DN pulse delivers less charge than an UP pulse, most at code 0 and at slow. With the wider UP mirror below, every UP delay and every charge difference stays within 8 ps of these figures.

## Attempt: a wider UP mirror

`MP1` and `MU1` were widened from 100 to 250 um (25 fingers, L 1 um) and `MP2` and `MU2` from 60 to 150 um (15 fingers, L 0.5 um). At code 31, slow and 0.65 VDDA, `MU1` then has 0.95 V from source to gate and `MU2` 1.18 V, so the pair passes more current in the same voltage. `MS1` and `RP` are unchanged.

Largest mismatch over 0.35 to 0.65 VDDA, before and after (runs `codes_before` and `codes_after`, schematic):

| Code | Typical | Slow | Fast |
|---|---|---|---|
| 0 | 0.79, 0.93% | 0.88, 1.17% | 0.93, 0.98% |
| 14 | 0.47, 0.72% | 1.55, 0.98% | 0.62, 0.78% |
| 17, 18, 19 | 0.58 to 0.67, 0.64 to 0.67% | 2.11 to 2.57, 0.89 to 0.93% | 0.52 to 0.56, 0.72 to 0.74% |
| 31 | 1.57, 0.42% | 6.95, 1.03% | 0.58, 0.54% |

At slow, the mean of UP and DN at 0.35, 0.5 and 0.65 VDDA rises by 0.36, 0.40 and 0.80% at code 14, by 0.43 to 0.49, 0.49 to 0.56 and 1.03 to 1.23% at codes 17 to 19, and by 1.23, 1.46 and 2.94% at code 31. At typical and fast it rises by at most 0.30 and 0.14% at codes 17 to 19.

The pump bench (`signoff sim`, schematic) gives:

| Run | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps | Codes 0 and 31 |
|---|---|---|---|---|---|
| `pump_before_typical` | 257.00 | 0.46 | 0.432 | 300 | 151.8, 382.9 uA |
| `pump_after_typical` | 257.80 | 0.72 | 0.432 | 300 | 152.1, 385.2 uA |
| `pump_before_slow` | 249.08 | 1.54 | 0.587 | 420 | 147.8, 362.9 uA |
| `pump_after_slow` | 251.07 | 0.98 | 0.587 | 420 | 148.2, 373.8 uA |
| `pump_before_fast` | 253.94 | 0.62 | 0.329 | 220 | 149.9, 379.5 uA |
| `pump_after_fast` | 254.40 | 0.78 | 0.329 | 220 | 150.0, 380.5 uA |

The attempt is not kept, and the UP mirror is back at its earlier sizes. It brings every measured code within 1.17% at every corner, meets `pump_current` and `pump_mismatch` and leaves the overlap and the perr threshold unchanged, but it raises the loop gain at slow. The gain calibration picks codes 17 and 18 (run `model_t5`), and the model bench reads the pump at codes 0, 14 and 31 only, so between 0.4 and 0.6 VDDA it would see 0.60 to 1.22% more current at those codes. That is more than the margin of `bandwidth_high` at slow (5.978 MHz against 6 MHz, model bench in the clean-clone CI run of commit 1ac543f, schematic). Codes 17 to 19 lose their UP current to the same lack of headroom as code 31, so a change of the UP path that corrects code 31 also raises them. It can be taken up again once `bandwidth_high` has margin at slow. The spur, hold and model benches were not run on it.
