# oscnoise: noise through gyr counted twice

Once each device's flicker went through its own effective ISF, the DAC's noise gave a flicker term through the impulse sensitivity of 0.65 times its frequency-modulation term (K_gyr squared times its noise on gyr) at every noise frequency from 1 kHz to 1 GHz, and the common-mode, tail-reference and bias-cell groups gave terms within 20% of theirs (run `pn_model_typ`, typical, schematic, estimate). The DAC's noise reaches the tank only through gyr, so the two estimates agree on the same noise, and every group other than the DAC was counted through both.

The bias-point decks held gyr through an inductor like every other node, so its noise voltage moved the gyrator's degeneration there too. They now hold gyr by a source, and the noise on gyr is taken once, as frequency modulation from the bias-node deck, where gyr stays free. The DAC's term through the impulse sensitivity fell from 6.4e6 to 0.5 1/s^2/Hz at 100 kHz, and the devices' flicker sum from 2.94e6 to 2.50e6 (run `pn_model_typ2`).
