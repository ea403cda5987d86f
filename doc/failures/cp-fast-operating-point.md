# Pump bench: no operating point at the fast corner

At the fast corner (ff, 2.625 V, -40 C) the pump bench stops before its first time point. Gmin stepping and source stepping both fail and ngspice reports trouble at `iba`, the bias input of the first pump instance. A `.nodeset` of 1.15 V on every bias input did not help. The same pump alone (two instances in a DC sweep of `vctrl`) solves at the fast corner, so the cause is still open. The cells to suspect first are the pump at code 0, the lvl_up latches and the PFD, which are only in the full bench.

## Second attempt

At the fast corner the pump bench still finds no operating point. Gmin and source stepping both fail after about 8 minutes, every node ends at NaN, and ngspice reports trouble at `iba`. During the stepping every `RN` (and `RP` of the PFD-driven pump) warns that its terminal voltage exceeds the model's vmax, so `iba` runs away while its current source has no working path.

The following decks solve at the fast corner with ordinary gmin stepping. One pump alone with ideal levels, the four static pumps with ideal or lvl_up-driven code levels, and the PFD with its pump. Only the full bench fails, so no single block has a missing solution. In three of the static pumps the dummy node is at a rail, because the steered-off half pushes up to 385 uA into `vdum` and the buffer can only carry its 30 uA tail. The full bench's operating point did solve at the fast corner (in 2.5 minutes) with a 300 uA buffer tail. However, at the typical corner that tail moved icp_ua from 262.9 to 278.1 uA and mismatch_pct from 0.50 to 6.8%, so it was not kept. The cause of the difference has not been found.

## Third attempt

The failure was narrowed down with operating-point decks at the fast corner (schematic). One pump at code 14 with both halves steered to the dummy node (up and dn low, en high, vctrl held by a source) fails in the same way as the bench, while three pumps steered one-sided solve in 30 s. In the failing deck every node ends at NaN, and the first quantities to fail are the internal nodes of the kit resistor model (rppd, r3_cmc) in the pump, after its vmax warnings on `RN`. The bias current is forced into `ib`, and `RN` is the only element in its path until MN2 and MN1 conduct.

Replacing `RN` alone by an ideal 11 kOhm resistor makes the same deck solve at once by dynamic gmin stepping, so the operating point exists and the rppd model at `RN` is where the search fails. Two circuit changes were measured:

| Change at `RN` | One pump, both halves on the dummy | Whole pump bench |
|---|---|---|
| Triode hv NMOS (2 um by 1 um, gate at VDDA) in place of `RN` | solves at slow, typical and fast; cascode lift 0.36, 0.11 and 0.05 V | no operating point at typical, with the class-AB dummy buffer then in the pump (see the dummy-buffer note) |
| Weak triode NMOS (1 um by 2 um) in parallel with `RN` | not run | with the 5-transistor buffer it solves at typical, but with the 1.5 um current units then in use the UP current at code 14 was 298 uA and the mismatch 10.4%, and at fast it was still in gmin stepping after about 4 CPU-minutes |

Neither was kept, and the fault stays open. The next step is a bias input whose current always has a transistor path, for example a diode-connected device with the cascode gate made by a second branch, so that no rppd terminal follows a current-driven node.

## Fourth attempt

A clamp was placed across `RN` in a trial copy of the pump schematic: `MNC`, an sg13_hv_nmos of 2 um by 1 um with drain and gate on `ib`, source on `vbn` and bulk on `vss`. At the 0.24 V across `RN` it is far below threshold and carries 2 fA at typical, 8e-18 A at fast and 0.8 pA at slow (bias deck with 20 uA into `ib`), so `ib`, `vbn` and `sn` stay within 0.1 uV of the bare pump. During the search it holds `ib` within about one gate voltage of `vbn` and gives the forced current a transistor path into MN2 and MN1. The trial schematic netlists to the pump netlist with this one line added.

| Run, corner | Operating point | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps |
|---|---|---|---|---|---|
| run2, typical (25 C) | solves | 263.19 | 1.37 | 0.432 | 300 |
| run3, slow (125 C) | solves | 257.15 | 1.60 | 0.587 | 420 |
| run1, fast (-40 C) | dynamic gmin stepping fails, stopped in true gmin stepping after 8 minutes | | | | |

These are pump bench runs on a trial copy with `MNC` added, schematic. The clamp keeps typical and slow solving with the same figures, but the whole bench still finds no operating point at fast. Four operating-point decks of the whole bench at fast (its netlist with `.op` in place of `.tran`) then showed that `RN` is not the only obstacle:

| Variant at fast | Result |
|---|---|
| ideal 11 kOhm resistor in place of `RN` in all five pumps | no rppd warnings at all, dynamic gmin stepping fails after 6 minutes |
| `MNC` and a PMOS clamp across `RP` (sg13_hv_pmos 4 um by 1 um, source `vbp`, gate and drain `vcp`) | dynamic gmin stepping fails |
| `MNC` and the push-pull follower of the dummy-node buffer (see the dummy-buffer note) | dynamic gmin stepping fails after 6 minutes |
| `MNC` and a 300 uA buffer tail (`MA5` at m=20) | dynamic gmin stepping fails after 6 minutes |

The 300 uA tail no longer makes the bench solve, as it did in the second attempt on the earlier pump. The obstacle at fast is therefore outside the bias input, and it is not removed by a stronger dummy-node buffer alone. Smaller `.op` decks cut from the bench at fast show where it is:

| Deck at fast, `MNC` in every pump | Result |
|---|---|
| one pump of the third attempt (code 14, up and dn held low by a source, en high, vctrl at 0.5 VDDA) | dynamic gmin stepping completes, 1.7 s |
| the same deck without `MNC` | gmin and source stepping and the transient operating point fail, 52 s |
| PFD with the bench's code levels and kit inverters, no pump | dynamic gmin stepping completes, 2 s |
| PFD driving the pump `xe`, static pumps removed | gmin and source stepping and the transient operating point fail, 131 s |
| the same deck with the up and dn inputs of `xe` tied low instead of to the PFD | gmin stepping fails, source stepping completes, 12.6 s |

The clamp cures the one-pump deck of the third attempt. The pump alone and the PFD alone then solve at fast, but a deck that holds both fails when the PFD drives the pump and solves only by source stepping when it does not. The PFD's outputs sit at 0 V in its own operating point, so the trouble lies in the search through the PFD's flip-flops and the pump's input gates and level-shifter latches together, not in a missing solution. The next step is to cut this deck further (the PFD's output buffers, the pump's nand2_2 input gates and the latches behind them) to find the node that will not converge. You should keep `MNC` in any case, because it removes the rppd fault at `RN` at no cost in the figures.

## Fifth attempt

Operating-point decks at the fast corner (schematic, `MNC` in every pump) found the node behind the PFD-driven failure. The deck of the PFD driving the pump `xe`, which failed in the fourth attempt, solves by dynamic gmin stepping in 6.4 s with `.option gshunt=1e-12`, so some node had no DC conductance once gmin was removed. With that shunt, `p6n` sat at 7 mV and `p6p` at 0.36 V, far from any neighbour. These are the inner nodes of the series switches that pass the p6 tap of the preset ladder. With pre at 00, as in every bench, MTp6a and MTp6b are both off and so are MTp6c and MTp6d, and at -40 C the off hv devices leave each node with a conductance of the order of 1e-18 S. A 1 GOhm diagnostic resistor from each node to `vctrl` made the same deck solve in 5.2 s without the shunt. Each pump has these two nodes, and the smaller decks solved in spite of them, but with the PFD's flip-flops in the same deck the search no longer converged. An ideal resistor in place of the PFD's rppd line resistor did not help, and neither did a `.nodeset` of `qu` and `qd` to 0 V.

The fix is in the pump. `MKp6n` (sg13_hv_nmos 0.5 um by 0.45 um, gate `pre1b`) ties `p6n` to `vctrl`, and `MKp6p` (sg13_hv_pmos 1 um by 0.45 um, gate `pre1`) ties `p6p` to `vctrl`. Each conducts when the tap-side switch of its node is off, so the node is always driven, either from the tap or from `vctrl`, and neither device carries current in a steady state. The tap-side switch stays off between the tap and `vctrl`, so the leakage onto `vctrl` is that of one off switch, as for the p4 and p5 taps already. The other inner nodes (`p4n`, `p4p`, `p5n`, `p5p`) float only while a preset is asserted, which no bench does at its operating point.

| Deck at fast, `MNC` and the keepers | Result |
|---|---|
| PFD with the tracking detector (see the perr threshold note) driving `xe` | dynamic gmin stepping completes, 9 s |
| the four static pumps, each alone | dynamic gmin stepping completes, 1 to 2.7 s |
| static pumps `xa` and `xb` together | dynamic gmin stepping completes, 3.6 s |
| static pumps `xa`, `xb` and `xc` together | dynamic gmin stepping completes, 11.6 s |
| all four static pumps | gmin and source stepping fail |
| all four static pumps with an ideal follower from `vctrl` to `vdum` (diagnostic) | dynamic gmin stepping completes, 25 s |

The whole bench at fast therefore still has no operating point, and the obstacle is now the static pumps. In `xa`, `xc` and `xd` the dummy node sits at 12 to 26 mV and in `xb` at 2.59 V, because the steered-off half carries up to 385 uA into `vdum` and the dummy-node buffer cannot carry it (see the dummy-buffer note). Each railed pump solves alone, but the search time grows steeply with their number and four fail together. Only the ideal follower, which holds `vdum` at `vctrl`, cured it. The following changes of the buffer did not, in the deck of the four static pumps:

| Change at `vdum` | Result |
|---|---|
| push-pull follower of the dummy-buffer note | gmin and source stepping fail |
| NMOS and PMOS followers (20 um and 40 um) with their gates on `vctrl`, catching `vdum` a threshold away | gmin and source stepping fail |
| equal 7.5 uA sinks on `ao` and `vdum`, so the mirror never starves | gmin and source stepping fail |
| 450 uA buffer tail (`MA5` at m=30) | gmin and source stepping fail |
| buffer disconnected from `vdum` | gmin and source stepping fail |
| `.option gshunt=1e-12` (diagnostic) | dynamic gmin stepping fails |

The next step is a buffer that holds `vdum` within a few tens of millivolts of `vctrl` while it carries the whole one-sided current at code 31, checked first in the four-pump deck above.

In the pump bench itself (with the hold section of the disabled-charge note) run1 at fast was stopped after 9 minutes in dynamic gmin stepping, as the four-pump deck predicts. At typical, run3 found no operating point when the hold pump shared the measured PFD, and run4, with the hold pump on its own PFD, found it by the transient method.

## Sixth attempt

The 5-transistor buffer failed for two reasons. Its output current is limited to its 30 uA tail, and at the fast corner its NMOS input pair left the tail only 0.14 V with `vctrl` at 0.35 VDDA, where every bench starts. The buffer was redrawn as a two-stage amplifier with a PMOS input pair, an NMOS output sink and a resistor source (schematic). It is now in `cp.sch`, although at fast it misses pump_current and perr_threshold, because with it every pump row has a figure at every corner:

| Device | Type, size | Drain, gate, source |
|---|---|---|
| `MA1` | sg13_hv_pmos 20 um by 1 um, ng=2 | `ao`, `vdum`, `at` |
| `MA2` | sg13_hv_pmos 20 um by 1 um, ng=2 | `bo`, `vctrl`, `at` |
| `MA3`, `MA4` | sg13_hv_nmos 3 um by 1 um | `ao` and `bo`, `ao`, `vss` |
| `MA5` | sg13_hv_pmos 16 um by 1 um, ng=2, m=2 (30 uA tail) | `at`, `bp`, `vdda` |
| `MB1` | sg13_hv_nmos 3 um by 1 um (one 15 uA unit) | `bs`, `vbn`, `vss` |
| `MB2` | sg13_hv_nmos 3 um by 0.5 um (cascode) | `bp`, `ib`, `bs` |
| `MB3` | sg13_hv_pmos 16 um by 1 um, ng=2 (diode) | `bp`, `bp`, `vdda` |
| `MO1` | sg13_hv_nmos 45 um by 0.5 um, ng=5 | `vdum`, `bo`, `vss` |
| `RO` | rppd 4 um by 26 um (1.52, 1.70 and 1.91 kOhm at fast, typical and slow) | `vdda` to `vdum` |
| `CC` | cap_cmim 14 um by 14 um (0.3 pF) | `bo` to `vdum` |
| `CD` | unchanged, 1 pF | `vdum` to `vss` |

`RO` sources 435 uA at slow with `vctrl` at 0.65 VDDA, which is more than the DN current at code 31, and `MO1` sinks the rest together with any UP current. `RO` draws 0.43 to 1.12 mA over the `vctrl` range and the corners, and about 0.64 mA (1.6 mW) at the lock point of the spur bench at typical. The tail no longer hangs on `vbn`, so a step of `vctrl` reaches the pump's bias only through the small `MB1`, whose drain `MB3` holds.

These operating-point decks use the schematic netlist of the pump at the fast corner, except where a corner is named:

| Deck | Result | `vdum` minus `vctrl` |
|---|---|---|
| the four static pumps, code levels through lvl_up | dynamic gmin stepping completes, 22 s | +0.4 to +1.6 mV |
| one pump at code 31 with UP steered to `vdum` (403 uA into `vdum`) | dynamic gmin stepping completes | +1.8 mV |
| one pump at code 31 with DN steered to `vdum`, slow, 0.65 VDDA | dynamic gmin stepping completes | -1.7 mV |

With these sizes the whole pump bench finds its operating point at fast by dynamic gmin stepping:

| Run, corner | Operating point | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps |
|---|---|---|---|---|---|
| run1, typical (25 C), former buffer | by the transient method after gmin and source stepping fail | 263.19 | 1.39 | 0.432 | 300 |
| run5, typical (25 C) | by dynamic gmin stepping | 265.40 | 0.61 | 0.432 | 300 |
| run6, slow (125 C) | by the transient method after gmin and source stepping fail | 258.50 | 1.27 | 0.587 | 420 |
| run7, fast (-40 C) | by dynamic gmin stepping, after about 4.5 minutes | 271.88 | 0.59 | 0.329 | 220 |

These are pump bench runs of the schematic. The run at fast took 24 minutes, most of it in the transient. At fast, icp_ua is above its limit of 270 uA and perr_threshold_ps below its limit of 250 ps. Slow solved by dynamic gmin stepping before this change (257.15 uA and 1.60% in the fourth attempt's run3), so its operating point has become harder to find.

Note that the pump current itself does not depend on `vdum`. At 0.35 VDDA, before the first step of `vctrl`, xa delivers 262.2 to 262.3 uA at typical with the former buffer, with the new one and with an ideal follower alike. The bench reads its currents 14 ns after each step, while the pump's bias is still settling, and a held `vdum` changes how the step reaches that bias. An ideal follower in a diagnostic copy of the typical bench gave 264.7 uA and 0.83%, so icp_ua and mismatch_pct move with any buffer that holds `vdum`. At fast, xa delivers 267.9 uA at 0.35 VDDA and 271.9 uA when the bench reads it after the step to 0.5 VDDA (run7), so the excess over 270 uA is smaller than this settling error.

The buffer settles slowly near 0.65 VDDA, where its tail has the least headroom. In a copy of run6's deck, 20 ns after the step to 0.65 VDDA, `vdum` was still 17, 9 and 4 mV below `vctrl` in xd, xa and xb and still closing. In the same deck the PFD-driven pump's `vdum` moved from 44 mV below to 18 mV above `vctrl` while the PFD ran.

Other buffers were tried first, all in the four-pump deck or a one-pump deck at fast:

| Buffer | Result |
|---|---|
| NMOS-pair amplifier driving a PMOS output, constant 450 uA sink | one pump fails gmin and source stepping at 0.35 VDDA, solves in 1.6 s at 0.5 VDDA |
| PMOS-pair amplifier, NMOS output, 450 uA PMOS source mirrored from a diode | one pump fails gmin and source stepping. With that source ideal (diagnostic) it solves in 2.8 s |
| PMOS pair with `RO`, 60 uA tail | four pumps fail gmin and source stepping |
| PMOS pair with `RO`, 4 um tail and diode, 0.5 pF `CC`, 90 um by 1 um `MO1` | four pumps solve, `vdum` 74 mV behind `vctrl` 14 ns after the step to 0.65 VDDA at typical |
| as above with 0.3 pF `CC` and 45 um by 0.5 um `MO1` | four pumps solve, but the whole bench at fast fails (run2, 13 minutes, trouble at `iba`) |

With that last sizing the whole bench's `.op` deck at fast solved in 77 s with ideal code levels in place of the lvl_up cell (diagnostic). It did not solve with one lvl_up for each pump (still in dynamic gmin stepping after 400 s), nor with an ideal follower on `vdum` (diagnostic, still in source stepping after 420 s). Widening the tail and its diode fourfold then let the whole bench solve, but the margin of the search is small, so you should run the pump bench at fast after any change to the pump or the PFD.

With this buffer the spur bench gives a static offset of 17.1 ps at typical and 4.6 ps at fast, and a reference spur of -58.5 and -55.6 dBc (`spur_main`, schematic, worst of icp codes 0 and 31), against 9.3 and 10.7 ps and -60.9 and -57.8 dBc with the 5-transistor buffer. Both rows stay met. The bench now solves with KLU, which takes its run at fast from over 30 minutes on a loaded machine to a few minutes (see "Pump bench: the run at fast outlasts its 30 minutes").

The pump current and the perr threshold at fast, and the slow corner's operating point by dynamic gmin stepping, are the next steps.

## Seventh attempt

The bench now takes its operating point by `optran` (a 3 us transient from rest), and signoff notes that at every corner. Operating-point decks cut from the clean-clone CI run of commit 1ac543f (the bench's own deck with `op` in place of `optran` and the transient, schematic) found: at typical the operating point converges by dynamic gmin stepping; at slow gmin stepping fails with a singular matrix at the inner node of the PFD's rppd `R1` and at the noise node of the bias cell's `MV1`; at fast gmin and source stepping fail and the transient search stops with a singular matrix at the inner node of the bias cell's rppd `RC`. At slow and fast ngspice also reports a NaN in the HBTs' self-heating limiter during the search. A `.nodeset` of eleven nodes of each of the five bias cells (`pg`, `q2c`, `vb`, `ne`, `pv`, `vs1`, `vs2`, `sx`, `nh`, `nv`, `ph`) at their values in the transient solution did not help at fast. The `optran` start stays, and the node is not found; the next step is an operating-point deck of one bias cell with one pump at fast.
