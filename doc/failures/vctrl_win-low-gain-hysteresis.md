# vctrl_win: hysteresis widened by a slow comparator

After the input pairs were shrunk to cut the load on vctrl, the lower comparator showed 23.7 mV of hysteresis at the fast corner on a 3.75 mV/us ramp, outside the 10 to 20 mV window. With 1 um mirror loads its gain was low, so its decision lagged the ramp and the lag added to the ladder's step in both directions.

The mirror loads of both comparators were lengthened to 2 um, and the ladder step was reduced from 0.006 to 0.0054 of VDDA. Hysteresis is now 11.7 to 17.1 mV over the three corners, from a 0.375 mV/us ramp and a 3.75 mV/us ramp.
