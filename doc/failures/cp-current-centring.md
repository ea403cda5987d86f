# Charge pump: code-14 current above nominal and spread by the bias resistors

With an ideal 20 uA reference for each pump, the pump bench gave 265.4, 258.5 and 271.85 uA at icp code 14 (typical, slow and fast, run `pump_main2`), against 255 uA nominal and the 240 to 270 uA of `pump_current`. The current was 1 to 7% high and missed the row at fast.

## Cause

Two causes made the current high, and the bench hid a third.

The bench read each current 14 ns after a step of `vctrl`, while the pump's bias was still settling. In a scratch deck of the four static pumps with each level held for 300 ns (runs `settle2_typical`, `settle2_slow`, `settle2_fast` and `settle2_slow_cold`), the reading 14 ns after a step is 0.1 to 1.3% above the settled current. Every pump is within 0.1% of it from 46 ns after the step at all four corners.

The mirror's output devices were narrower than its reference. At equal gate and drain voltages a 3 um by 1 um sg13_hv_nmos unit carries 2.6, 0.8 and 4.5% more than 3/4 of the 4 um reference `MN1` (typical, slow and fast), and the 1.5 um half unit 18, 7 and 35% more than 3/8, because the threshold falls with the width. Every code carried this excess, most of all at fast.

The ideal source left out the bias cell. The pump's reference on the chip is `ib_cp` of `bias_dvbe`, 19.97, 18.09 and 22.19 uA at typical, slow and fast (bias bench, runs `bias_typical`, `bias_slow` and `bias_fast`). Both of its shares are voltages across rppd resistors, so it follows the rppd sheet resistance, which is 10% above typical at slow (res wcs) and 10% below at fast (res bcs).

## Fix

Every device of the NMOS mirror and of its cascodes is cut into 0.5 um fingers at unchanged width: `MN1` and `MN2` into 8, each 3 um unit into 6, each 1.5 um half unit into 3, and `MB1` and `MB2` into 6. In an operating-point check of the bare devices the unit and the half unit then carry exactly 3/4 and 3/8 of the reference at every corner.

The pump bench now feeds each of its five pumps from a `bias_dvbe` of its own. Its `en` is the `hi` output of the bench's lvl_up, and its eight other outputs share a 5 kOhm load at about 0.9 V. Each `vctrl` level is held for 48 ns after its step, and the bench reads the mean current over the last 4 ns of the level. With five bias cells in the deck, gmin and source stepping no longer find the operating point (two pumps with their bias cells already fail at fast), so the bench takes it from a 3 us transient from rest with the supplies on (ngspice `optran`). Each bias cell reaches 99% of its current within 0.6 us of that start. In a deck of four pumps (with the earlier mirror) and their bias cells at fast, this operating point gave the same UP current (296.487 uA) as Newton iteration from node sets taken from a one-pump deck.

## Result

These are figures of the schematic from `signoff sim` on the working tree of commit 8411de3. The CPU time is ngspice's analysis time for the run, with other simulations sharing the machine.

| Run, corner | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps | Codes 0 and 31 | CPU time |
|---|---|---|---|---|---|---|
| `pump_typical`, typical | 254.68 | 0.46 | 0.432 | 300 | 150.4, 379.5 uA | 193 s |
| `pump_slow`, slow | 229.20 | 1.16 | 0.587 | 420 | 135.8, 336.9 uA | 173 s |
| `pump_fast`, fast | 284.06 | 0.49 | 0.329 | 220 | 167.6, 424.4 uA | 196 s |
| `crossings_1`, slow_cold | 231.85 | 0.49 | 0.614 | 420 | 136.9, 345.3 uA | 111 s |
| `crossings_1`, fast_hot_low | 279.20 | 1.19 | 0.406 | 260 | 165.4, 411.4 uA | 110 s |
| `crossings_2`, mos_slow_passive_fast | 281.97 | 0.83 | 0.490 | 420 | 166.8, 417.6 uA | 112 s |
| `crossings_2`, mos_fast_passive_slow | 231.97 | 0.51 | 0.356 | 260 | 136.9, 346.4 uA | 121 s |

The code-14 current is 0.1% under its nominal at typical, and 12.67 to 12.80 times `ib_cp` over the corners against the intended 12.75. Against code 14, code 0 is 0.3 to 0.8% above its ratio of 150 to 255 uA and code 31 is 0.4 to 2.0% below its ratio of 382.5 to 255 uA, most at 125 C. The current still misses `pump_current` at slow and fast and at all four crossings, because it follows `ib_cp`. It is 229 to 232 uA wherever the resistors are at wcs and 279 to 284 uA wherever they are at bcs, while the MOS corner moves it by about 1%. The ratio of the two, 1.24, is larger than the 1.125 between 270 and 240 uA, so no mirror ratio in the pump can meet the row at every corner, and the pump cannot be centred further. A code-14 current held to 6% needs a reference that does not follow the rppd sheet resistance, or a trim of the icp code, for example by the gain calibration. Neither lies in the pump.

## Second attempt: an rhigh share taken off the rppd shares

Every resistor of the kit moves the same way at the resistor corners, so a share over another resistor type cannot cancel the rppd shares by itself. The amounts differ, however. The sheet resistance of rppd is 234 and 286 Ohm/sq at bcs and wcs against 260 Ohm/sq, that of rsil moves by 14%, and that of rhigh is 1020 and 1700 Ohm/sq against 1360 Ohm/sq, a move of 25%. A current over rhigh therefore moves about 2.5 times as far as one over rppd, and a share of it taken off the rppd shares cancels their move when it is about 0.38 of them. Because 1/R is not linear in R, the difference then lies about 2.4% under its typical value at both resistor corners instead of 9% under and 11% over.

A share set by a MOS gate-source voltage over rppd was not tried. Its threshold is highest with slow MOS, and the crossing `mos_slow_passive_fast` pairs slow MOS with low rppd, where the current is already highest, so such a share would widen the spread there.

`ib_cp` is now made of three currents. They are given here at typical 25 C from an operating point of one bias cell and one pump at code 14, an ngspice deck of the schematic netlists on the working tree of commit 8411de3 with 0 V meters in the shares (run `shares_a2`):

| Share | Devices | Current |
|---|---|---|
| PTAT, dVbe/R1 | `MZ1`, widened from 2.4 to 5 um | 12.6 uA |
| Vbe/R2 | `Q7` and `R2`, shortened from 102 to 68.8 um | 20.3 uA |
| Vbe/R3, taken off | `Q8` on the two-Vbe stack, `R3` (rhigh, 1 by 38 um), and `MW1` and `MW2`, which feed it into `pv` | 12.8 uA |

`MV1` and `MZ2` therefore carry the difference of the two Vbe shares (7.5 uA). Because the temperature coefficient of rhigh (-2300 ppm/K) is larger than the fall of Vbe, Vbe/R3 rises with temperature, and the difference falls steeply. The PTAT share was raised to hold the sum flat. The three sizes were set from DC sweeps over -40 to 125 C of one bias cell and one pump at code 14 at each corner. No other device of the bias cell changed.

### Result

These are figures of the schematic from `signoff sim` on the working tree of commit 8411de3. The CPU time is ngspice's analysis time for the run, with other simulations sharing the machine.

| Run, corner | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps | Codes 0 and 31 | CPU time |
|---|---|---|---|---|---|---|
| `a2_pump_typical`, typical | 257.05 | 0.46 | 0.432 | 300 | 151.8, 383.0 uA | 156 s |
| `a2_pump_slow`, slow | 249.17 | 1.54 | 0.587 | 420 | 147.8, 363.0 uA | 130 s |
| `a2_pump_fast`, fast | 253.97 | 0.62 | 0.329 | 220 | 149.9, 379.5 uA | 187 s |
| `a2_crossings_1`, slow_cold | 249.58 | 0.55 | 0.614 | 420 | 147.4, 371.2 uA | 126 s |
| `a2_crossings_1`, fast_hot_low | 252.52 | 0.84 | 0.406 | 260 | 149.5, 374.1 uA | 123 s |
| `a2_crossings_2`, mos_slow_passive_fast | 250.54 | 0.64 | 0.490 | 420 | 148.2, 372.4 uA | 152 s |
| `a2_crossings_2`, mos_fast_passive_slow | 251.19 | 0.42 | 0.356 | 260 | 148.3, 374.9 uA | 167 s |

The code-14 current over temperature, with each corner's own process, resistors and supply, is given below in uA. The runs at the other temperatures are named after their corner and temperature (for example `a2_pump_typical_t-40`), and `a2_pump_slow_t-40` gave the same figures as `slow_cold`.

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| typical | 257.40 | 257.05 | 257.09 |
| slow (ss, res wcs, 2.375 V) | 249.58 | 249.59 | 249.17 |
| fast (ff, res bcs, 2.625 V) | 253.97 | 252.55 | 254.85 |
| fast_hot_low (ff, res bcs, 2.375 V) | | | 252.52 |
| mos_slow_passive_fast | 252.56 | 250.54 | 250.06 |
| mos_fast_passive_slow | 250.66 | 251.19 | 252.34 |

At `mos_slow_passive_fast` and 125 C, perr was not asserted within the run, so `signoff sim` gives no figure for that run, and its row above (250.06 uA, with 1.09% and 0.514 ns) is read from the run's own log. In the ten runs at the other temperatures, mismatch_pct is 0.35 to 1.11% and overlap_ns 0.330 to 0.614 ns (0.599 ns at slow 25 C), and each run took 164 to 214 s of CPU time. The overlap is the same as in the third attempt to four digits, because the PFD does not see the bias cell.

The code-14 current is 249.2 to 257.4 uA at every corner and temperature, so it is at least 9.2 uA above the lower limit of `pump_current` and 12.6 uA below its upper limit. Over temperature it moves by 0.35 and 0.42 uA at typical and slow and by 1.7 to 2.5 uA (under 1%) at the other corners, so the current stays ZTAT. The remaining spread is the curvature of 1/R. The current is 1 to 3% under typical wherever the resistors are off typical, and the MOS corner moves it by under 1%.

The bias bench gives `ib_cp` of 20.16, 19.72 and 19.81 uA and a start-up time of 6.43, 6.82 and 6.25 us at typical, slow and fast (runs `a2_bias_typical`, `a2_bias_slow`, `a2_bias_fast`), against 12 us for `bias_startup`. Every other output is a copy of the PTAT core and has not changed (`ib_neg` is 20.416, 24.607 and 17.714 uA, as in the runs `bias_typical`, `bias_slow` and `bias_fast`). The cell draws 268.5 uA from VDDA at typical, against 248.7 uA in `bias_typical`.

The larger PTAT share brings more of the core's random error into `ib_cp`. In the deck of `shares_a2` with the kit's mismatch libraries and no meters (typical 25 C, 30 fixed seeds), the standard deviation of the code-14 current is 14.4 uA (run `mc_a2`), against 8.7 uA for the bias cell before this attempt (run `mc_orig`). With HBT mismatch alone it is 10.3 against 5.5 uA, because the dVbe of the core (`Q1` and `Q2`) sets the PTAT share, which is now 63% of `ib_cp` instead of 30%. `pump_current` is judged at the corners with no mismatch. A code-14 current held to its row on every die still needs the icp code to be trimmed, for example by the gain calibration (7.5 uA a step).

## Third attempt: a share that rises with the sheet resistance

Instead of taking a share off, a share can rise at the wcs corner. A PTAT unit (`MP4`) through a diode (`Q9`) and an rhigh resistor (`R4`, 1 by 41 um) gives 0.62 V at typical, which follows rhigh/rppd and is 14% higher at wcs. A follower (`Q10`) puts that voltage on an rppd resistor (`R5`, 0.5 by 89.8 um), so its current, copied to `ib_cp` by `MW1` and `MW2`, follows rhigh/rppd squared. That ratio is 3% above typical at wcs and 7% below at bcs. This share was made two thirds of `ib_cp` (13.4 uA at typical), the rest was Vbe/R2 (`R2` 208 um, 7.0 uA), and `MZ1` was removed (run `shares_a3`, the same kind of deck as `shares_a2`). The sizes were set in the same way as in the second attempt, starting from the bias cell as it was before the second attempt.

| Run, corner | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps | CPU time |
|---|---|---|---|---|---|
| `a3_pump_typical`, typical | 260.27 | 0.48 | 0.432 | 300 | 211 s |
| `a3_pump_typical_t-40`, typical at -40 C | no operating point | | | | 12 s |
| `a3_pump_typical_t125`, typical at 125 C | 254.34 | 0.77 | 0.437 | 300 | 113 s |
| `a3_pump_slow`, slow | 248.68 | 1.53 | 0.587 | 420 | 186 s |
| `a3_pump_fast`, fast | 254.83 | 0.61 | 0.329 | 220 | 130 s |
| `a3_crossings_1`, slow_cold | 247.73 | 0.54 | 0.614 | 420 | 128 s |
| `a3_crossings_1`, fast_hot_low | 251.68 | 0.83 | 0.406 | 260 | 125 s |
| `a3_crossings_2`, mos_slow_passive_fast | no operating point | | | | 8 s |
| `a3_crossings_2`, mos_fast_passive_slow | 257.69 | 0.40 | 0.356 | 260 | 142 s |

The bias bench gave 7.39, 8.58 and 6.73 us for the start-up at typical, slow and fast (runs `a3_bias_typical`, `a3_bias_slow`, `a3_bias_fast`).

Where the bench solved, the current met the row (247.7 to 260.3 uA), with less margin than in the second attempt. It was not kept, for three reasons. First, the current bows over temperature. It fell 2.3% from 25 to 125 C at typical, because the rhigh share is a PTAT current times a resistor whose coefficient bends it, and the Vbe share cannot correct both ends at once. Second, at typical -40 C and at `mos_slow_passive_fast` the transient from rest that gives the bench its operating point stopped in `Q10` of one of the five bias cells, so those points have no figure. Third, it gave no relief from mismatch, because its rhigh share is a copy of the core's PTAT current (14.1 uA, run `mc_a3`). The bias cell was returned to the second attempt, which is the design in the tree.
