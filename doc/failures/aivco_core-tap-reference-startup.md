# aivco_core: tap reference start-up loses the operating point

The varactor taps of the drawn core are set from a voltage. A Brokaw cell (QB1 at eight emitters, QB2 at one, RB1 5.3 kOhm, RB2 15.7 kOhm) holds `vbg` near 1.05 V, and its error node `bc1` drives MPL into the top of an rppd ladder that places the taps at 1.00, 1.17, 1.33, 1.50 and 1.62 V. Because every tap is a resistor ratio times `vbg`, the sheet resistance and its temperature coefficient cancel. In a device run of the cell and ladder alone, the taps stayed within 10 mV of their targets at typical, slow and fast from -40 to 125 C.

## What was seen

The first drawn start-up was switched: a weak PMOS pulled a node high, an NMOS on `vbg` pulled it low once the cell was up, and that node gated a pull-down on `bc1`. With it, the core's operating point failed at fast -40 C (code 32, 5.75 mV step, with the bench's nodesets), in band 7 at 0.5 VDDA and in band 15 at 0.65 VDDA, with "timestep too small" on XQAP or XQCP. Extra nodesets on `vbg` and the taps, or selft=0 on QB1 and QB2, did not help. With the start-up removed the operating point converged, but in the cell's zero-current state (`vbg` 0.20 V, every tap at 0.2 V).

| Runs (scratch decks of the schematic, fast -40 C, band 7, 0.5 VDDA) | Start-up | QB1, QB2 | Operating point |
|---|---|---|---|
| ff-40_b7_0.5, ff-40_b7_0.5_ns | switched | selft=1 | fails on XQAP |
| ff-40_b7_0.5_t2 | switched | selft=0 | fails on XQAP |
| ff-40_b7_0.5_t1, ff-40_b7_0.5_t3 | none | either | converges, `vbg` 0.20 V |
| ff-40_b7_0.5_w | constant 0.5 uA sink on `bc1` | selft=1 | converges, `vbg` 1.056 V, 3.63 GHz |

## Cause

The switched start-up adds a second high-gain loop around the Brokaw cell, and the Newton iterations on both loops together drive the gyrator devices out of range. This is inferred from the runs above.

## Fix

MST is now a constant sink of about 0.5 uA on `bc1` (0.4/8 um hv NMOS from `ib_core`), with no sense device. In the zero-current state it pulls `bc1` low, so MPL turns on and lifts the ladder. In operation it unbalances the 10 uA collector currents by about 5%, which raises `vbg` by about 15 mV (1.065 V at typical 25 C). The same change converged at fast -40 C in band 15 at 0.65 VDDA (run ff-40_b15_0.65_w).
