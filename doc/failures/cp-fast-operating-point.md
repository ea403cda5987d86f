# Pump bench: no operating point at the fast corner

At the fast corner (ff, 2.625 V, -40 C) the pump bench stops before its first time point. Gmin stepping and source stepping both fail and ngspice reports trouble at `iba`, the bias input of the first pump instance. A `.nodeset` of 1.15 V on every bias input did not help. The same pump alone (two instances in a DC sweep of `vctrl`) solves at the fast corner, so the cause is still open. The cells to suspect first are the pump at code 0, the lvl_up latches and the PFD, which are only in the full bench.
