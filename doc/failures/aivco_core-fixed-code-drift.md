# aivco_core: fixed-code drift with temperature-independent tails

With ZTAT gyrator tails (a copy of the Brokaw ladder current, vbg over rppd), the redrawn core's frequency at band 8, code 32 and 0.5 VDDA fell 12.0% at typical, 11.9% at slow and 12.7% at fast from -40 to 125 C (scratch transients, 50 ns from a supply sweep, ideal DAC). The drift calibration needs at least twice that drift in DAC range, and the DAC gave about 19 to 24% at that point.

## Cause

Each transconductance is 1/(R + 2 re), and re = VT/I grows 70% from -40 to 125 C when I is constant. With re 7 to 9% of the degeneration, that alone takes about 5% off the frequency, and the trim device's mobility and the HBTs' transit time take the rest.

## Fix

The tail reference is fed from the PTAT current (`ib_neg`), so re stays constant. PTAT tails alone made the swing grow when cold (410 mV at fast -40 C) and collapse when hot (108 mV at slow 125 C), because the cross pair's resistor tails kept a temperature-independent current, and the large cold swing compressed Gm2, so the frequency fell at -40 C. The cross pair's base bias `vbcx` is now a Vbe plus a PTAT drop (20 uA PTAT over 22 kOhm), so its current is PTAT too. The swing then held at 236 to 282 mV from -40 to 125 C, and the drift fell to 7.2% at typical, 7.7% at slow and 7.0% at fast in the same scratch runs. The drawn core's figures with the bias cell and DAC are in the `osc` bench's rows.
