# aivco_core: tail capacitance adds tank loss

With ten-emitter tail HBTs under each gyrator transconductor (chosen to match the density of the tail reference), the redrawn core oscillated only weakly in the highest bands at slow 125 C. Band 0 had 4 to 56 mV of swing and band 1 59 to 139 mV, while band 15 had 400 mV (scratch transients of the netlist, 20 ns from a supply sweep).

## Cause

An AC analysis of the tank with the cross pair disconnected gave a parallel loss of 6.0 mS (167 Ohm differential) in band 0 at slow 125 C, against the cross pair's 6 mS of negative conductance. Most of that loss comes from the gyrator itself: each tail's collector-substrate and collector-base capacitance sits on the emitter node, in parallel with half of the degeneration resistor, so each transconductance leads in phase at the tank frequency. A lead in the gyrator loop turns into a positive parallel conductance of the active inductor. The trim MOS's gate adds to the same node.

| Tail emitters (Gm1, Gm2), same currents | Band 0 tank loss at slow 125 C |
|---|---|
| 10, 10 | 5.85 mS |
| 4, 5 | 4.51 mS |
| 2, 3 | 3.96 mS |

## Fix

The tails have 3 and 4 emitters, and their reference stays at two emitters with the degeneration resistors retuned to keep 0.75 and 1.2 mA. The trim device is 4.5/0.5 um rather than a longer one, because its gate capacitance on the emitter scales with L squared at a given conductance. With the smaller tails every band oscillated at slow 125 C (358 to 637 mV before the cross-pair current was lowered), and the cross-pair tail was then lengthened to bring the swing to 200 to 400 mV.
