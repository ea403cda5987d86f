# aivco_core: drawn core loses its operating point in some runs

The drawn core, the unit-device DAC and the oscillator bench's supply-sweep start are kept on the `cmfb-core` branch until the whole loop locks with them (see "aivco_core: the drawn core's frequency settles for tens of nanoseconds after start"). On the drawn schematic, with the bench's nodesets, many `osc` runs find their operating point, but some stop at t = 0 with "Timestep too small; initial timepoint: trouble with xcore.xqr", also after the bench's 5 ps retry. The failures change with the run and its settings rather than with the corner, so the bench stops at a different step each time.

| Run | Corner and temp | DAC | Nodesets | Where it stopped |
|---|---|---|---|---|
| tt25 | typical 25 C | ideal stand-in | rail, CMFB, tank, y, vcm | completed |
| ss-40 | slow -40 C | ideal stand-in | as above | completed |
| ff125 | fast 125 C | ideal stand-in | as above | codes, after all 16 bands |
| run1 | typical 25 C | gyro_dac schematic | as above | codes, after all 16 bands |
| run2 | typical -40 C | gyro_dac schematic | as above and `vbt`, `qref`, `vbg`, `vk4` | band 0, second vctrl |
| run3 | typical 125 C | gyro_dac schematic | as above and `vbt`, `qref`, `vbg`, `vk4` | band 0 |

Single-run checks of the failing decks gave no setting that always converges:

| Deck | Change | Result |
|---|---|---|
| run3 band 0, first vctrl (a125, b125, g125) | no nodesets, extra nodesets, gmin 1e-11 | fails, converges, fails |
| run2 band 0, 0.5 VDDA (v1, v2) | gmin 1e-11, original nodesets only | converges, fails |
| ff125 codes, code 0 (bff125c) | extra nodesets | converges |
| ss-40 band 0, first vctrl (bss-40) | extra nodesets | converges |

## The device that ngspice names

ngspice names the first HBT in the netlist whose convergence test fails, and QR is the first npn13G2 of the core. With the `XQR` line moved below the other devices, the same failing deck (slow 125 C, band 0, 0.35 VDDA) stopped with "trouble with xcore.xqv". The message therefore does not single out QR, and the earlier reading that QR is the weak device does not hold.

When the search fails, it fails in every homotopy in turn: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point. The operating point itself exists, and a supply sweep reaches it without a jump. A DC sweep of VDDA from 0 to 2.5 V in 5 mV steps (typical 125 C, band 0, 0.35 VDDA, code 32, every HBT at selft=0, a point where all six cases of run op_f9a failed) converged at every step and ended on the operating point. No node jumped by more than 15 mV between steps except the CMFB outputs `pcx` and `pcy`, which moved by 78 mV at 0.8 V.

## Tail follower and wider reference

The tail reference was changed so that QR carries no tail base current:

| Device | Role |
|---|---|
| QD (two emitters) | diode on top of QR, at `qtop` |
| QF (one emitter, collector on the rail) | follower from `qtop` into RQ and the tail bases |
| MNQ | 40 uA sink under QF |
| QR | eight emitters, RR 1.81 kOhm, so the tails keep their current (`tap` 0.082 V at typical -40 C, as before) |
| MPW, MNW | 20 uA low-overdrive PMOS diode that feeds MP1 and MP2 (200/1 um) |

An NMOS follower does not fit in the headroom. With 1 V between source and bulk, an hv NMOS needs 1.22 to 1.37 V of gate voltage at slow (scratch device deck), so its gate would sit near 2.25 V, which MP1 cannot reach at 0.95 VDDA at slow (2.256 V). The npn stack puts `qtop` at 1.86 V at slow -40 C.

The change did not make the search reliable. Operating-point decks of the schematic on the `osc` bench's loads (bands 0, 7 and 15 at 0.35 and 0.65 VDDA, code 32, at all nine points, 54 cases) gave:

| Deck | Nodesets | Operating points found |
|---|---|---|
| drawn core before the change (op_base0) | none | 37 of 54 |
| drawn core before the change (op_basex) | the bench's | 39 of 54 |
| tail follower (op_f4) | none | 42 of 54 |
| tail follower, ideal resistors in place of the core's rppd (op_f4i) | none | 36 of 54 |
| tail follower, selft=0 on every HBT of the core (op_f4s) | none | 48 of 54 |
| tail follower and the wider rail pass device, selft=0 on every HBT of the deck (op_f9a) | none | 48 of 54 |

Within a point the outcome follows vctrl and not the band, although vctrl reaches only the varactors and the vctrl follower. At slow 125 C (6 cases each), holding any one of `rail`, `pgate`, `vbt`, `vcm`, `vbg` or `bc1` with a source let every case converge, while holding `pcx` and `pcy` did not help (runs ko_*). No single block is the obstacle. The search appears to be upset by the loops together: the rail regulator, the Brokaw tap reference, the tail reference and the two CMFB loops all start from zero, and their PMOS sources then start fully on. This is inferred from the runs above.

On the `osc` bench (22 decks a point when every step runs), the drawn core before the change stopped in band 0 at typical -40 and 125 C and completed at typical 25 C (run0). With the follower and the wider rail pass device (see "aivco_core: rail reference follows VDDA, supply pushing too high"):

| Run | Point | Decks that found their operating point | Where it stopped |
|---|---|---|---|
| run2 | typical -40 C | 16 | target search, after all 16 bands |
| run2 | typical 25 C | 22 | completed |
| run2 | typical 125 C | 0 | band 0 |
| run3 | slow -40 C | 22 | completed |
| run4 | slow 25 C | 22 | completed |
| run5 | slow 125 C | 17 | DAC codes |
| run6 | fast -40 C | 22 | completed |
| run7 | fast 25 C | 21 | the stress deck, cut by the bench's 20-minute limit |
| run8 | fast 125 C | 0 | band 0 |

Five of the nine points found every operating point, two stopped part way, and both 125 C points at typical and fast stopped at the first deck. The 125 C points are the most fragile in the scratch decks too.

## Start from a supply sweep

The `osc` bench now starts every transient from a supply sweep instead of the operating-point search. For each run, ngspice first solves a DC sweep of VDDA from 0 V to the run's supply in steps of about 10 mV and writes the last point of the sweep as `.ic` lines (`wrnodev`). The transient deck includes those lines, so its operating point is solved with every node held at the sweep's value and the homotopies are not needed. This models a slow power-up of the chip. The nodesets are gone, and every deck of the bench (bands, target search, DAC codes, tail variants, supply pushing and stress) takes the same start. The supply-pushing runs sweep to 95% and 105% of the corner's supply.

The sweep deck differs from the transient deck in two ways, and both serve only the start:

- The bench's fixed levels (band and code bits, vctrl, the supply of the driver fixture) and its bias currents are B sources that follow VDDA in proportion, so they reach their own values exactly at the end of the sweep.
- Every node has a 10 GOhm shunt to ground (`.options rshunt=1e10`).

With the levels held at their full values, the sweep at typical -40 C failed at 0 V, and with the levels ramped but no shunt it failed at 10 mV (scratch decks `try/A` and `try/C`, band 0, "trouble with xcore.xqr"). With the shunt it reached 2.5 V. The end point hardly depends on the sweep: at typical 125 C, steps of 5, 10 and 25 mV ended within 1.4 mV of each other (`try/sweep`, `try/sw10m`, `try/sw25m`), and at typical -40 C shunts of 10 GOhm and 1 TOhm ended within 0.9 mV (`try/R3`, `try/R1`). The largest differences are on the HBT thermal nodes. A sweep that stops short of the supply fails the bench.

Note that ngspice drops the end point of a DC sweep when its steps add up to a hair more than the stop value (0 to 2.375 V in 10 mV steps ends at 2.37 V). The bench therefore divides each sweep into whole steps and shortens the step by one part in 10^9. Note also that ngspice writes `wrnodev` files in lower case, so the bench gives it a bare file name in the run folder.

### Runs

Each run is one point of `signoff sim signoff/dulgyro.toml osc` on the schematic. A deck found its start when its sweep reached the supply and its transients got past t = 0. The first three 125 C runs (run1, run3, run4) used the first form of the start, which swept with the levels at their full values and no shunt. The same form had not finished the first sweep at typical -40 C, typical 25 C and slow -40 C after 5 minutes, when those runs were stopped, and it failed at 0 V in the scratch deck at typical -40 C. That led to the final form. Every other run used the final form. The two forms start the transients from the same point: the bands that both forms ran at 125 C (run11, run12 and run10 against run1, run3 and run4) agree within 0.5 MHz.

| Run | Point | Start | Decks that found their start | Result |
|---|---|---|---|---|
| run1 | typical 125 C | first | 22 of 22 | completed |
| run3 | fast 125 C | first | 22 of 22 | completed |
| run4 | slow 125 C | first | 20 of 21 | the supply-pushing deck's sweep failed, stress deck not reached |
| run2 | typical -40 C | final | 22 of 22 | completed |
| run5 | typical 25 C | final | 22 of 22 | completed |
| run6 | slow -40 C | final | 22 of 22 | completed |
| run7 | slow 25 C | final | 22 of 22 | completed |
| run8 | fast -40 C | final | 18 of 18 | stopped unfinished in the 19th deck (tail 80%) |
| run9 | fast 25 C | final | 22 of 22 | completed |
| run10 | slow 125 C | final | 9 of 9 | stopped unfinished in band 9 |
| run11 | typical 125 C | final | 9 of 9 | stopped unfinished in band 9 |
| run12 | fast 125 C | final | 8 of 8 | stopped unfinished in band 8 |

One transient (band 14 at fast -40 C, 0.5 VDDA) stopped early and ran through on the bench's 5 ps retry (see "osc: transient stops in the HBT temperature limiter"). Every other transient ran at the 6 ps step. The bench's time limit was raised from 20 to 40 minutes, because a deck now runs up to three more ngspice calls and the first-form runs at 125 C took 32 and 34 minutes of CPU.

### Figures

The figures come from the schematic, with the DAC at code 32 unless the row says otherwise. A bench that stops measures none of its rows.

| Run | Point | reach_3g2 (% of window) | band_overlap (% of step) | stress_oscillator (% of rating) | dac_range (% of f) | tail_sensitivity (% of f) | supply_pushing (MHz/V) | kvco_at_target (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| run1 | typical 125 C | 41.5 | 69.2 | 72.3 | 17.5 (missed) | 1.00 | 36.6 | 312 |
| run3 | fast 125 C | 59.9 | 96.5 | 81.0 | 15.0 (missed) | 1.17 | 45.4 | 275 |
| run2 | typical -40 C | 40.9 | 113 | 81.8 | 20.8 | 0.69 | 18.3 | 306 |
| run5 | typical 25 C | 42.4 | 92.5 | 79.1 | 20.3 | 0.11 | 20.3 | 310 |
| run6 | slow -40 C | 57.8 | 60.9 | 84.9 | 22.0 | 0.70 | 49.9 | 286 |
| run7 | slow 25 C | 59.4 | 48.1 | 82.6 | 22.0 | 0.09 | 4.3 | 270 |
| run9 | fast 25 C | 43.5 | 135 | 87.8 | 18.0 (missed) | 0.05 | 24.4 | 291 |
| run4, run10 | slow 125 C | not measured | not measured | not measured | not measured | not measured | not measured | not measured |
| run8 | fast -40 C | not measured | not measured | not measured | not measured | not measured | not measured | not measured |

### What still fails

Every deck that ran with the final form found its start, 154 decks at all nine points. The first form found 64 of 65. Runs run8, run10, run11 and run12 did not fail. They were stopped unfinished, so fast -40 C and slow 125 C have no figures from this bench yet.

At slow 125 C, the first form (run4) failed in both sweeps of the supply-pushing deck, one at 0.43 V and one at 0 V, so the bench stopped before the stress deck. The same deck with the final form found both starts in a scratch run (`supply125`) and gave 3.2282 GHz at 2.2563 V and 3.2323 GHz at 2.4937 V, about 17 MHz/V. That is a single deck and not the row's figure, which needs the full bench with the final form (run10 did not finish).

The DAC range misses its 19.2% at typical 125 C (17.5%, run1) and fast 125 C (15.0%, run3), which is the shortfall described in "aivco_core: DAC range falls short at 125 C", and also at fast 25 C (18.0%, run9). These are not start problems. Every other measured row is met.

## Fix

The `osc` bench starts from the supply sweep (see "Start from a supply sweep" above), which finds the start at every point where the search failed. The follower stays, because QR no longer carries the tail base current and its current no longer depends on the HBT current gain. The search itself is as fragile as before, so a bench that starts the drawn core by the search can meet the same failure. Within the core, the candidates are start-up paths that keep the PMOS gates of the regulator, the Brokaw cell and the reference sources away from vss while the search begins.

## Neighbouring runs and the bench's time

With every deck starting from its own sweep, the bench took 32 to 34 CPU-minutes at 125 C, over its limit of 30. A run differs from the first run at the same supply only in vctrl, codes or bands, so it now takes that run's solved point as nodesets for its own operating point, and only the first run at each supply sweeps. At typical 25 C this gave every band within 0.5 MHz of run5, in 615 CPU-s against 737. A copy of band 8 at typical -40 C gave the same frequency within 40 kHz as from its own sweep.

At typical 125 C the nodeset search fails (gmin and source stepping, "trouble with xcore.xqr"), and each failed search costs about as much as a transient. Once a run fails from its neighbour, the bench sweeps for every later run, which costs about 5 CPU-s when hot. A DC sweep that walks the neighbour's point to the new vctrl in 40 steps also found the start at typical 125 C, but took 21 CPU-s against 5 for the supply sweep, so it is not used.

At 125 C the transients themselves are slower. With about ten runs loading the machine, the bench did not finish in 30 minutes at slow and fast 125 C (`osc_slow_125`, `osc2_fast_125`). Each band now runs only at the two ends of the middle half, and only the target band runs at its centre. In `band_overlap`, the centre of a band is taken as the mean of its two ends.

### Fourth round

This round ran the bench with these changes, with the DAC step raised to 7.5 mV a unit and `ib_ref` taken from a copy of the bias cell's PTAT resistor (see "aivco_core: DAC range falls short at 125 C"). It ran as `signoff sim signoff/dulgyro.toml osc --corner typical,slow,fast` (run `osc9`, commit acd1564 on the `cmfb-core` branch, schematic). Every deck found its start.

| Point | reach_3g2 (%) | band_overlap (%) | stress_oscillator (%) | dac_range (%) | tail_sensitivity (%) | supply_pushing (MHz/V) | kvco_at_target (MHz/V) | CPU-s |
|---|---|---|---|---|---|---|---|---|
| typical -40 C | 57.5 | 109.1 | 81.8 | 26.8 | 0.55 | 19.1 | 275 | 926 |
| typical 25 C | 63.9 | 90.0 | 79.1 | 25.7 | 0.14 | 21.5 | 293 | 510 |
| typical 125 C | 49.7 | 67.5 | 72.3 | 21.5 | 1.19 | 39.8 | 311 | 1278 |
| slow -40 C | 44.6 | 59.5 | 84.9 | 26.2 | 0.60 | 46.9 | 325 | 800 |
| slow 25 C | 46.4 | 47.4 | 82.6 | 25.8 | 0.14 | 5.4 | 340 | 537 |
| slow 125 C | 64.6 | 36.0 | 76.3 | 21.6 | 1.22 | 18.3 | 281 | 1619 |
| fast -40 C | none | none | none | none | none | none | none | |
| fast 25 C | 46.8 | 129.0 | 87.8 | 25.2 | 0.22 | 27.2 | 268 | 568 |
| fast 125 C | 55.0 | 92.8 | 81.0 | 20.2 | 1.40 | 55.1 | 260 | 1248 |

Every row is met at eight of the nine points. At fast -40 C the bench stopped with "band 15 does not reach 3.2 GHz inside the window". The larger DAC step raised the frequency at code 32, and band 15, the lowest, now runs from 3.226 to 3.449 GHz over the middle half (3.076 to 3.290 GHz with the 5.75 mV step and the ideal PTAT reference, run `osc_fast_-40` on commit 7487a5c). The band plan or the DAC's centre must move down by about 5% at fast -40 C, which the failure note on the DAC range describes. The slowest point, slow 125 C, took 27 CPU-minutes.
