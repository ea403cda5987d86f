# oscnoise: the settled cycle held too few crossings

The model bench at typical stopped in the oscillator noise runs with "fewer than three crossings, waveform flat or missing" (run `pn_base_typ`, schematic, with the core in the working tree of that hour, lock point band 6 at vctrl 1.1548 V). The deck `noise_cycle` itself ran to its end.

The settled-cycle run keeps only its last 0.8 ns, which at 3.2 GHz is 2.56 cycles. Depending on where the cycle's phase falls, that window holds two or three rising crossings of outp - outn, and the crossing finder needs three. The earlier runs at typical had three by chance.

The window is now 1.3 ns, which holds at least three rising crossings down to 2.5 GHz. The run that followed (`pn_model_typ`) passed the cycle and its noise runs.
