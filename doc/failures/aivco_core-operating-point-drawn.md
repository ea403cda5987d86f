# aivco_core: drawn core loses its operating point in some runs

The drawn core and the unit-device DAC are kept on the `cmfb-core` branch until this is fixed. On the drawn schematic, with the bench's nodesets, many `osc` runs find their operating point, but some stop at t = 0 with "Timestep too small; initial timepoint: trouble with xcore.xqr", also after the bench's 5 ps retry. The failures change with the run and its settings rather than with the corner, so the bench stops at a different step each time.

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

## Fix

Open. The follower stays, because QR no longer carries the tail base current and its current no longer depends on the HBT current gain. The next step is a start from the supply sweep, which converged where the search had failed: the bench can solve a DC sweep of VDDA up to the corner's supply and start each transient from its last point. That is a change to how the bench starts, not to the core, so it needs a decision of its own. Within the core, the candidates are start-up paths that keep the PMOS gates of the regulator, the Brokaw cell and the reference sources away from vss while the search begins.
