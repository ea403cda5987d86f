# Pump bench: DC measures gave no figures next to a transient

The first pump bench measured the static UP and DN currents with a `.dc` sweep of the held `vctrl` and the PFD overlap with a `.tran` in the same deck. ngspice ran both analyses, printed the header of the DC measurements and then no DC figure at all, with no error. The static pumps now sit in the transient instead, and the bench source steps `vctrl` through 0.35, 0.5 and 0.65 VDDA (held for 16 ns each), so every figure comes from one analysis and a missing one fails its `.meas`.
