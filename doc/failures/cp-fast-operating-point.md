# Pump bench: no operating point at the fast corner

At the fast corner (ff, 2.625 V, -40 C) the pump bench stops before its first time point. Gmin stepping and source stepping both fail and ngspice reports trouble at `iba`, the bias input of the first pump instance. A `.nodeset` of 1.15 V on every bias input did not help. The same pump alone (two instances in a DC sweep of `vctrl`) solves at the fast corner, so the cause is still open. The cells to suspect first are the pump at code 0, the lvl_up latches and the PFD, which are only in the full bench.

## Second attempt

At the fast corner the pump bench still finds no operating point. Gmin and source stepping both fail after about 8 minutes, every node ends at NaN, and ngspice reports trouble at `iba`. During the stepping every `RN` (and `RP` of the PFD-driven pump) warns that its terminal voltage exceeds the model's vmax, so `iba` runs away while its current source has no working path.

The following decks solve at the fast corner with ordinary gmin stepping. One pump alone with ideal levels, the four static pumps with ideal or lvl_up-driven code levels, and the PFD with its pump. Only the full bench fails, so no single block has a missing solution. In three of the static pumps the dummy node is at a rail, because the steered-off half pushes up to 385 uA into `vdum` and the buffer can only carry its 30 uA tail. The full bench's operating point did solve at the fast corner (in 2.5 minutes) with a 300 uA buffer tail. However, at the typical corner that tail moved icp_ua from 262.9 to 278.1 uA and mismatch_pct from 0.50 to 6.8%, so it was not kept. The cause of the difference has not been found.
