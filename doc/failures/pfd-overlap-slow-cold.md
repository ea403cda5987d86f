# PFD: reset overlap over 0.6 ns at ss and -40 C

At the `slow_cold` crossing (ss, -40 C, VDDA 2.375 V, VDDD 1.14 V) the pump bench gives a PFD reset overlap of 0.624 ns, over the 0.6 ns of `pfd_overlap` (run `cross_main`, schematic). At the slow CI corner (ss, 125 C) it is 0.588 ns, and at the other crossings 0.36 to 0.50 ns. The perr threshold is 420 ps at both slow-MOS crossings, as at the slow corner.

## Cause

The overlap is set by the reset path of the PFD, kit cells (an and2 into the clear of dfrbp flip-flops), and by the rise of UP and DN through the pump's level shifters. All of it is gate delay, which is longest with slow MOS at the lowest VDDD and the cold end. The path was not timed gate by gate at this crossing.

## Fix

Not made. A shorter reset path, or a stronger drive of the flip-flops' clear, could shorten the overlap, which must drop by 24 ps; no variant was simulated. The perr threshold follows gate delay in the same way, and its tracking detector was tried and withdrawn (see "PFD: perr threshold detector"). Both misses are listed under `crossings` in `signoff/pending`.
