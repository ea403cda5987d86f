# aivco_core: bias-network flicker sets the jitter

With each device's flicker taken through its own effective ISF, the model bench gives 5.73 ps rms at typical, 6.93 ps at slow and 7.45 ps at fast (estimate, 100 kHz to 50 MHz), against the specification's 5 ps, and the oscillator's device noise gives 5.38, 6.66 and 7.07 ps of it (runs `pn_model_typ2`, `pn_model_slow2` and `pn_model_fast`, schematic, with the core in the working tree of each hour, which changed between the typical run and the other two). The same core gave 3.67 ps at typical while the flicker term was zero by construction (run `pn_model_typ`).

The free-running flicker is -55.0 dBc/Hz at 100 kHz, 8 dB above the white part. It comes from devices whose noise reaches the gyrator's tails as a common current, which the transconductor pair steers into the tank with the sign of its input, so that it modulates the gyrator's gain in step with the tank's ISF. No single device dominates: the gyrator's degeneration device `xmga` gives 10.8% of the sum, the tail reference `xmnp` 9.5%, the bias cell's `xr1` 7.3% and `xmp1` 5.8%, the varactor bias `xrb1` 5.9% and the common-mode `xmra2` 5.5%. The tank's PMOS loads give the largest coherent bounds (9.1e6 1/s^2/Hz each) but, being nearly stationary against an ISF of mean 0.015, 2% of the sum.

Not fixed yet. The fix lies in the core and the bias cell: filter the tail reference and bias lines below 100 kHz, or lower their devices' flicker (longer, wider MOS).
