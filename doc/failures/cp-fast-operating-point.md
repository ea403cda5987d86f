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
