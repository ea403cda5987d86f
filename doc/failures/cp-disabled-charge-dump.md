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
