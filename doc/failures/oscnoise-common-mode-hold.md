# oscnoise: held tank nodes opened the common-mode loops

The first oscillator noise estimate held outp, outn and the gyrator's internal nodes to ground by ideal sources at each bias point of the cycle, and read each node's short-circuit noise current. At typical it gave a free-running L(1 MHz) of -33.6 dBc/Hz (estimate, run `noise_dev/run_typical`, schematic), 50 dB above the plan's -85 dBc/Hz.

Holding each node to ground opens the core's common-mode control loops, so the held currents carried their open-loop common-mode noise (about 1e-13 A^2/Hz at 1 kHz). The single-ended kicks, half common mode, then gave a large dc impulse sensitivity (0.33) that upconverted it.

Each bias-point deck now holds only the differential voltages, by a floating source between the two nodes of a pair, and every other node through a large inductor, so the common-mode loops stay closed at every noise frequency and the DC common mode stays within 0.005 mV of the cycle's. The kicks are differential. At typical the device noise gives L(1 MHz) of -83 dBc/Hz and the differential dc sensitivity is -0.004 (estimate, run `noise2_dev/run_typical`). Common-mode upconversion is not included in the estimate.
