# aivco_core: bias-network flicker sets the jitter

With each device's flicker taken through its own effective ISF, the model bench gives 5.73 ps rms at typical, 6.93 ps at slow and 7.45 ps at fast (estimate, 100 kHz to 50 MHz), against the specification's 5 ps, and the oscillator's device noise gives 5.38, 6.66 and 7.07 ps of it (runs `pn_model_typ2`, `pn_model_slow2` and `pn_model_fast`, schematic, with the core in the working tree of each hour, which changed between the typical run and the other two). The same core gave 3.67 ps at typical while the flicker term was zero by construction (run `pn_model_typ`).

The free-running flicker is -55.0 dBc/Hz at 100 kHz, 8 dB above the white part. It comes from devices whose noise reaches the gyrator's tails as a common current, which the transconductor pair steers into the tank with the sign of its input, so that it modulates the gyrator's gain in step with the tank's ISF. No single device dominates: the gyrator's degeneration device `xmga` gives 10.8% of the sum, the tail reference `xmnp` 9.5%, the bias cell's `xr1` 7.3% and `xmp1` 5.8%, the varactor bias `xrb1` 5.9% and the common-mode `xmra2` 5.5%. The tank's PMOS loads give the largest coherent bounds (9.1e6 1/s^2/Hz each) but, being nearly stationary against an ISF of mean 0.015, 2% of the sum.

Not fixed yet. The fix lies in the core and the bias cell: filter the tail reference and bias lines below 100 kHz, or lower their devices' flicker (longer, wider MOS).

## Attempt: RC low-pass on the core's two mirror gate lines

The core's mirrors were given their gates through a low-pass, so that the flicker of the bias cell and of the tail reference would reach the tails only below about 100 kHz. Every NMOS mirror except the diode MNW and the clamp's MCLN takes its gate from `ib_neg` through 190 um of rhigh (0.5 um wide, 0.56 MOhm at typical 25 C and, with its negative temperature coefficient, about the same at slow 125 C) with a 40 x 40 um cap_cmim to vss. The PMOS mirrors MPT, MPC and MPR0 to MPR4 take theirs from `pw` through the same resistor with a 40 x 40 um cap_cmim to vdda, so that their gates follow the supply. With the gates' own capacitance (about 0.8 pF on the PMOS line and 0.3 pF on the NMOS line) the poles are estimated at 88 and 106 kHz at typical and 83 and 98 kHz at slow. The clamps stay on the unfiltered lines, so they engage and release as before. The change was run on a copy of the schematic's netlist only.

| Figure (slow, schematic) | Before (`reh/spec/model/slow`) | After (`v4c_model_slow`) |
|---|---|---|
| `jitter_ps` (model estimate) | 6.93 | 6.61 |
| `jitter_oscillator_ps` | 6.66 | 6.34 |
| `jitter_varactor_gates_ps` | 1.43 | 1.31 |
| `oscillator_flicker_100khz_dbc_per_hz` | -53.99 | -53.82 |
| `oscillator_flicker_1000khz_dbc_per_hz` | -76.98 | -79.08 |
| `bandwidth_max_mhz` | 6.12 | 6.02 |

The bias cell's `xr1` and `xmp1` and the tail reference's `xmnp` and `xmnw` left the list of the largest flicker devices, but the two filter resistors took their place (`xrfp` 25.1% of the sum at 100 kHz, `xrfn` 6.7%). That is their thermal noise (about 110 nV/rtHz at 0.56 MOhm and 125 C), which below the pole is as large as the flicker it replaced and is counted as flicker because the filter confines it below the white band. The free-running flicker fell by 2 dB from 0.5 to 2 MHz but only by 0.5 dB at 5 MHz, near the loop bandwidth, where the unfiltered devices now set it (`xrb1` and `xmga` 6.3% each, `xmpl` 4.5%, `xmp2` 3.6%). Above the pole the resistor's noise on the gate falls as 1/(R C^2), so a larger capacitor does more than a larger resistor.

The `osc` bench at slow 125 C (run `v4c_osc_slow_125`, against `v2_osc3_slow_125` on the same core without the filter) moved no row materially: top band 3.4362 GHz (3.4363), swing 213.0 and 197.7 mV (213.0 and 197.8), supply pushing 42.8 MHz/V (43.3), tail sensitivity 0.100% (0.119%), stress 84.2% (84.2%). The cost is 3200 um^2 of MIM and two 190 um rhigh strips, and a core bias that settles about 10 us after the bias cell's (time constants of 1.6 and 1.9 us in series at slow, estimated). Neither the start-up (loop bench) nor the model at typical and fast was run.

Not in the product. The filter takes 0.32 ps off the 1.93 ps that slow needs, so it is not enough alone.
