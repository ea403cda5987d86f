# dac bench: the code sweep loses the core's operating point

The `dac` bench sweeps all 64 codes in one DC sweep, with the DAC loaded by the drawn core, whose `gref` replica sits at the gyrator's degeneration midpoints. With the unit-device DAC and the common-mode-controlled core (`cmfb-core` branch), that sweep stopped at typical corner with "Timestep too small ... trouble with xcore.xqr" (the core's 8-emitter tail reference), so `dac_monotonic` had no figure.

## What was seen

Each case is the bench's deck at the typical corner, run with ngspice on the schematic.

| Case | Code bits | Start | Result |
|---|---|---|---|
| bench as first written | jump a whole code at each of 64 points | operating-point search | 25 C: stopped at code 4 |
| with a 10 GOhm shunt on every node | as above | as above | 25 C: stopped at code 26 |
| bits move in a line between codes, 20 points a code, shunt | smooth | as above | 25 C: ran through, steps 0.998 to 1.0025 LSB (5.75 mV unit); -40 and 125 C: no operating point at code 0 |
| as above | smooth, 20 points a code | supply sweep at code 0, its end point as nodesets | 125 C: ran through; 25 C: stopped at code 35.55; -40 C: not finished after 5 minutes |
| as above | smooth, 50 points a code | as above | 25 C: ran through in 58 CPU-s; -40 C: ran through in 239 CPU-s |

A gmin of 1e-11 instead of 50 points a code also ran through at 25 C (80 CPU-s), and raising `itl2` to 200 made the sweep slower without mending it.

## Cause

Between two codes the DC sweep takes the previous point as its first guess. A whole-code jump, or a twentieth of one at some codes, moves the core's tail reference and its thermal node too far for that guess, and the homotopies that follow (gmin and source stepping) fail in the same HBT. The operating-point search at code 0 fails at -40 and 125 C as it does in the oscillator bench (see "aivco_core: drawn core loses its operating point in some runs").

## Fix

On the branch, the bench now starts as the oscillator bench does: a sweep of VDDA from 0 V at code 0 gives the first point, which the code sweep takes as nodesets. The code bits move in a line from one whole code to the next over 50 points, with a 10 GOhm shunt on every node, and the bench reads the sweep at the whole codes. Its time limit is 15 minutes.

## Runs with the fix

On commit 917929a (`cmfb-core` branch, schematic), the bench ran through at eight of the nine points (runs `dac_typ4` and `dac_sf`), with the largest step error 0.002 to 0.007 LSB at every point but slow 125 C, where the top codes run out of headroom (0.48 LSB, see "aivco_core: DAC range falls short at 125 C"). At fast 25 C the code sweep stopped at 0.48 of the first code ("trouble with xcore.xqr"), so that point has no figure. The slowest point, typical -40 C, took 316 CPU-s.
