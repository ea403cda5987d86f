# Charge pump: vctrl moves when the disabled pump sees DN

In the loop bench's pre-run (typical corner, pump disabled with cp_en low, no reference) vctrl fell from 1.25 V to 1.06 V within 1 ns of the first feedback edge, when the PFD raised DN, and then recovered through the filter resistor in about 10 ns. About 90 fC reached vctrl. A disabled pump must hold vctrl, for example while the reference is stopped.

The steering switches followed up and dn even with en low, while the current sources that feed them were off and their drains floated. Steering then connected a floating drain to vctrl and shared its charge.

## Fix

The first gate of each switch driver (xup1, xdn1) is now a nand2_2 of up or dn with `enl`, en at the 1.2 V level made by the thick-oxide inverter MEL1 and MEL2 from `enb`. With en low both latches rest in the off state, every switch gate is static, the main switches stay off and the dummy switches stay on. The same gate is in both chains, so the UP and DN paths keep equal delays. The current sources now stay on while the pump is disabled, so `nup` and `ndn` remain at `vdum` and no floating drain is left to share charge when the pump is enabled again.

A disabled pump on the loop filter with the PFD toggling up and dn was added to the pump bench for the `pump_hold` row, but that bench found no operating point at typical, so `pump_hold` has no figure yet.

## Hold section with the clamped pump

With the bias clamp `MNC` in a trial copy of the pump (see the fast operating-point note), the hold section solves. It is a disabled pump (`en` low, code 14, its own 20 uA bias) on the lpf cell, driven by the bench's PFD, with `vctrl` preset to 0.5 VDDA through a bench switch (100 Ohm on, 1 TOhm off) that opens at 20 ns.

| Run, corner | Deck | Operating point | hold_mv | vctrl at 30 ns, 300 ns, 1030 ns |
|---|---|---|---|---|
| run6, typical (25 C) | pump bench with the hold section, 53 ns | solves | 1.50 over 22 to 53 ns | |
| run7, typical (25 C) | PFD, enabled pump and the hold section, 1030 ns | solves | 0.95 over 30 to 1030 ns | 1.2500, 1.2499, 1.2500 V |
| run8, slow (125 C) | the same deck | solves | 0.63 over 30 to 1030 ns | 1.1875, 1.1874, 1.1875 V |
| fast (-40 C) | the same deck | not run, because the PFD driving a pump has no operating point at fast | | |

In run6 the other pump bench figures were icp_ua 263.1, mismatch_pct 1.01, overlap_ns 0.399 and perr_threshold_ps 300. At 30, 100, 300 and 1030 ns vctrl is within 0.1 mV of the preset, so the span comes from short excursions and not from a drift. The window from 22 ns in run6 reads 1.5 mV, so the largest excursions come soon after the release. Whether they come from the opening bench switch or from the pump has not been separated. The hold therefore meets the specification's 1 mV at typical and slow, with a margin of only 0.05 mV at typical, and the window must start at least 30 ns after the release to do so.

## Hold section tried in the pump bench

A hold section was added to a copy of the pump bench so that it measures `hold_mv` itself. The hold pump `xh` (code 14, its own 20 uA bias) sits on the lpf cell and is driven by a second PFD with its own inverters, so that the measured PFD still drives one pump. Its `en` falls at 20 ns, when the preset switch also opens, and the span of `vch` is taken from 60 ns to 1060 ns, 40 ns after the fall. These are schematic figures:

| Run, corner | hold_mv | Note |
|---|---|---|
| run2, slow (125 C) | 0.263 | hold pump on the measured PFD |
| run5, slow (125 C) | 0.262 | hold pump on its own PFD |
| run4, typical (25 C) | none | operating point by the transient method, then the transient stopped at 708 ns with a time step too small at `ref` |
| fast (-40 C) | none | no operating point (see the fast operating-point note) |

That copy runs a 1060 ns transient, which took about 22 minutes at slow. At typical the run stopped after 28 minutes of a transient that would have taken about 42, and the cause of the stop at `ref` has not been found. The project's pump bench therefore keeps its short transient without the hold section, and `pump_hold` has no figure from it. The trial deck's 0.95 mV at typical and the copy's 0.262 mV at slow are the only hold figures. The next step is a hold bench of its own, short enough for CI, with the stop at typical found first.

## Hold bench

The `hold` bench now gives `pump_hold` its figure, so the pump bench keeps its short transient. It contains one pump at code 14 with its own 20 uA bias on the lpf cell, the PFD with kit inverters on ref and fb, and lvl_up cells for the code levels, for `en` and for `pre1`. `en` falls at 2 ns and the pump's own preset to 0.5 VDDA (pre 10) is released at 10 ns. From 12 ns the reference runs at 100 MHz, and the feedback edge comes 1 ns late and 1 ns early in turn, so UP and DN each carry a pulse of about 1.3 ns every 20 ns. The span of `vctrl` is measured from 40 to 1040 ns, 30 ns after the release, by `meas` over that window in the control block, together with the values interpolated at both ends of the window. The bench also prints the following figures:

| Figure | Meaning |
|---|---|
| `hold_mv` | span of `vctrl` from 40 to 1040 ns |
| `release_mv` | `vctrl` at 40 ns minus `vctrl` at 9 ns, under the preset |
| `drift_mv` | `vctrl` at 1040 ns minus `vctrl` at 40 ns |
| `up_ns`, `dn_ns` | width of one UP pulse (late cycle) and one DN pulse (early cycle) after 500 ns |

These are schematic figures from `signoff sim signoff/dulgyro.toml hold --corner NAME`. The operating point was found by dynamic gmin stepping at every corner.

| Run, corner | hold_mv | release_mv | drift_mv | up_ns, dn_ns | CPU time |
|---|---|---|---|---|---|
| run7, typical (25 C) | 0.021 | 0.175 | -0.021 | 1.38, 1.38 | 619 s |
| run6, slow (125 C) | 0.080 | 0.295 | -0.071 | 1.54, 1.53 | 531 s |
| run5, fast (-40 C) | 0.005 | 0.133 | -0.004 | 1.28, 1.28 | 646 s |

The row is met at every corner with a wide margin. The preset switches leave a step of 0.13 to 0.30 mV when they open, about 2 to 5 fC on the 15.5 pF of the filter. Their release first lifts `vctrl` by about 4 mV, and the filter has not quite settled from it when the window opens. Copies of the bench that also wrote `vctrl` show it falling by 5, 21 and 80 uV (fast, typical and slow) in the first 40 ns of the window, after which it stays within 0.1 uV at typical and fast and rises by 9 uV at slow (runs B0_typical with the former solver settings, V6_slow and V6_fast with reltol 3e-4, schematic). The span is therefore the end of that settling, and a leakage adds at most 9 uV in 1 us. Any kick at the PFD's edges is below 0.01 mV, because the span exceeds the fall by at most 0.009 mV. The earlier 0.95 mV at typical was taken with a bench switch as the preset and a window from 10 ns after its release, and could not separate the switch from the pump. With the pump's own preset and the window 30 ns after the release, the span at typical is 0.021 mV.

The bench uses KLU, which took 646 s at fast against 735 s with the default solver (run3) for the same figures. Runs 2, 3 and 4 of the deck with the default solver gave the same hold_mv, release_mv and drift_mv at slow, fast and typical.

### Run time

With reltol 1e-4 the truncation error, not the 200 ps largest step, sets the time step, so a 1 ns largest step alone still took 29,315 time points at typical against 32,034. The bench now runs with the default reltol (1e-3) and a 2 ns largest step. It then takes less than half the Newton iterations, and the span stays within 4 uV of the former settings at every corner. The level of `vctrl` moves by up to 0.1 mV with the looser tolerance, which shows in release_mv but cancels in the span and in drift_mv. With the longer steps the first time point after 40 ns came up to 1 ns late, on the tail of the release, and the span read 2 uV low at typical and 14 uV low at slow. For that reason the span now includes the values interpolated at both ends of the window.

These are schematic figures from `signoff sim` on the working tree of commit 8411de3, with the pump's mirror in 0.5 um fingers (see "Charge pump: code-14 current above nominal and spread by the bias resistors"). The former settings ran as a copy of the former deck. CPU time is ngspice's analysis time, with other simulations sharing the machine.

| Run, corner | Settings | hold_mv | release_mv | drift_mv | Time points | Iterations | CPU time |
|---|---|---|---|---|---|---|---|
| hb_typical, typical | former | 0.021 | 0.175 | -0.021 | 32,034 | 128,641 | 269 s |
| hold_typical, typical | new | 0.021 | 0.139 | -0.021 | 8,992 | 51,610 | 178 s |
| hb_slow, slow | former | 0.080 | 0.295 | -0.071 | 28,080 | 114,115 | 354 s |
| hold_slow, slow | new | 0.076 | 0.274 | -0.066 | 8,977 | 52,671 | 145 s |
| hb_fast, fast | former | 0.005 | 0.182 | -0.005 | 33,396 | 134,171 | 281 s |
| hold_fast, fast | new | 0.005 | 0.136 | -0.005 | 9,941 | 57,549 | 191 s |

The CPU time follows the load of the machine. Started together at typical, the former deck took 353 s (run hb2_typical) and the new one 167 s (run hold2_typical).

The stop of the earlier copy at `ref` was not reproduced. Two PFDs of that copy's cells with its stimulus (30 ps edges, a 4.04 ns feedback period against a 4 ns reference) ran through 720 ns at typical in a scratch deck (run refstop, 14,652 time points, 451 CPU s). The hold bench's circuit with the same stimulus and the copy's default tolerances ran through 1060 ns at typical (run stim30, 21,457 time points, 602 CPU s, hold_mv 0.019). The stop therefore depends on more of the copy's deck than the PFD and one pump (it also held four static pumps, the measured PFD's pump and the tracking detector then in the PFD), and its cause is still open. The hold bench does not depend on it, because its stimulus keeps every edge at 50 ps on a 50 ps grid and repeats every 20 ns, so ref and fb edges never come closer than 1 ns. In the copy the feedback drifted 40 ps a cycle against the reference and swept every phase between them.
