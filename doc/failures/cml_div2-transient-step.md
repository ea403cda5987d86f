# cml_div2: divider bench stops with a 12.5 ps step

The divider bench was first run with a 12.5 ps print step to save CPU time. ngspice stopped within the first 2 ns with "timestep too small" in the VBIC model of an input-side HBT (the tank stand-in pair or a first-divider follower), with and without KLU, and with looser reltol or gmin. With a 6.25 ps step (50 points a 3.2 GHz cycle) the run completes with self-heating left on in every device, so the bench keeps that step and pays for it in run time.
