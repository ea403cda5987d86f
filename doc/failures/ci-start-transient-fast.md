# CI: the start transient stopped at fast, and the model bench with it

In the clean-clone CI run of commit 6772150 the `model` bench's lock point at fast fell in band 15. There, every damped run of the start transient stopped with "timestep too small", naming the bias cell's Q1, 0.33 to 0.43 us after `bias_en`. It stopped at 100 ps with gear, 100 ps with trap, 25 ps with gear and 10 ps with trap, and with rshunt=1e9, gmin=1e-10 or reltol=1e-4 added (runs fx_a, fx_b, fx_c). The bench exited with an error, so every `model` row at fast had no figure, and the run ended SIGNOFF FAIL (run-time record, section "Clean-clone run of commit 6772150").

## Cause

The damped run stops the tank, so the two dividers' clock inputs sit balanced, and each divider runs free as a ring of two latches. As a latch resolves from its balanced point, the solution turns to NaN in every node (the snapshot written at the stop holds 565 NaN of 580 nodes), and ngspice names the first HBT of the deck. With gear the second divider was resolving at the stop, with trap the first (runs `w3` and `w4` on the deck of band 15 at fast, every node saved). The same deck without the second divider ran to its end with gear. With the dividers' HBTs run without self-heating, or their resistors replaced by ideal ones, it still stopped (runs `ns`, `nst`, `ir`, `irt`). Itl4=100, gear of order 2, the sparse solver in place of KLU and damping of 20, 50 or 200 Ohm also stopped, at the same times. Which device gives the NaN has not been found. The same damped run had passed in band 14 (run fin_fast), where the latches resolved at other times.

## Fix

The damped run replaces each divider by the load that it puts on its bias output (the diode load of the oscillator bench's bias sweep). The dividers' state is not carried into the restart, whose operating point solves it with the tank running. With that, the damped run passes at the first try (100 ps, gear) in band 15 and band 14 at fast, at typical and at slow (runs `nd_fast15`, `nd_fast14`, `nd_typical`, `nd_slow`, `make startup` with the lock points given, working tree that became commit e70df0e). The model bench still goes on, without the start figure and with the oscillator settled for the cold start, if every damped run fails.
