# Charge pump: vctrl moves when the disabled pump sees DN

In the loop bench's pre-run (typical corner, pump disabled with cp_en low, no reference) vctrl fell from 1.25 V to 1.06 V within 1 ns of the first feedback edge, when the PFD raised DN, and then recovered through the filter resistor in about 10 ns. About 90 fC reached vctrl. A disabled pump must hold vctrl, for example while the reference is stopped.

The steering switches followed up and dn even with en low, while the current sources that feed them were off and their drains floated. Steering then connected a floating drain to vctrl and shared its charge.

## Fix

The first gate of each switch driver (xup1, xdn1) is now a nand2_2 of up or dn with `enl`, en at the 1.2 V level made by the thick-oxide inverter MEL1 and MEL2 from `enb`. With en low both latches rest in the off state, every switch gate is static, the main switches stay off and the dummy switches stay on. The same gate is in both chains, so the UP and DN paths keep equal delays. The current sources now stay on while the pump is disabled, so `nup` and `ndn` remain at `vdum` and no floating drain is left to share charge when the pump is enabled again.

A disabled pump on the loop filter with the PFD toggling up and dn was added to the pump bench for the `pump_hold` row, but that bench found no operating point at typical, so `pump_hold` has no figure yet.
