# aivco_core: tail reference at one emitter fails at typical 25 C

With the tail reference QR at one emitter (100 uA, 1.5 kOhm emitter resistor), the `osc` bench's first run on the drawn core (typical 25 C, band 0, 0.35 VDDA, code 32) stopped at the operating point with "timestep too small; trouble with xcore.xqr", and again after the bench's 5 ps retry. The same run at fast 125 C stopped the same way.

| Run (typical 25 C, band 0, 0.35 VDDA) | QR | RR | Operating point |
|---|---|---|---|
| tt_a | Nx=1, selft=1 | 1.5 kOhm | fails on XQR |
| tt_b | Nx=2, selft=1 | 1.68 kOhm | converges, 4.01 GHz |
| tt_c | Nx=1, selft=0 | 1.5 kOhm | converges, 3.99 GHz |
| tt_d | Nx=2, selft=0 | 1.68 kOhm | converges, 4.01 GHz |

The runs are scratch decks of the schematic with an ideal stand-in for the DAC. Run ff_b (fast 125 C, band 0, Nx=2) also converged.

## Cause

The reference diode carries the base current of all ten tail HBTs through RQ, and at one emitter its current density leaves the least margin to the region where the kit's VBIC temperature limiter returns a NaN during Newton iterations. This is the weak device named in "aivco_core: no operating point for the common-mode-controlled core".

## Fix

QR has two emitters. Its Vbe is then about 18 mV lower, so RR is 1.68 kOhm to keep `vbt` and the tail currents where they were. Self-heating stays on as the kit sets it.
