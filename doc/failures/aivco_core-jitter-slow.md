# aivco_core: oscillator noise sets the jitter at slow

The model bench gives 5.72 ps rms (estimate, 100 kHz to 50 MHz) at slow (125 C), against the specification's 5 ps, and 3.67 and 3.79 ps at typical and fast (run `model_t5`, schematic). The oscillator's device noise gives 5.40 ps of it at slow, against 3.08 ps at typical.

The tank's differential charge swing q_max, its differential capacitance times its peak differential swing, is 20.8 fC at slow and 33.4 fC at typical, and the phase noise of the device currents goes as 1/q_max^2. The loop suppresses the oscillator only inside its 4.8 to 5.9 MHz bandwidth there.

Not fixed yet. A larger swing at slow (more cross-pair current, or a smaller share of the tank capacitance in the bank at the low bands) raises q_max, but the swing is bounded by the stress row and by the gyrator's linearity (failure note "aivco_core: frequency follows the swing").
