# aivco_core: no operating point for the common-mode-controlled core

The trial core with common-mode control is a plain netlist (not yet a schematic), simulated with the `osc` bench's loads: the first CML divider with the second as its load, the CML output buffer into its driver fixture and 15 fF of wire a side. Its PMOS loads sit on a regulated rail, each node pair has a CMFB amplifier, and the gyrator and cross-pair tails take their base voltage `vbt` from one npn reference. In the trial netlist that reference was a beta-helper loop: XQR (collector fed with 100 uA through 5 kOhm, 1.5 kOhm emitter degeneration) with the emitter follower XQH driving `vbt`, which carries the base current of all ten tail HBTs.

## What was seen

With self-heating on every npn13G2 (selft=1) the operating point failed at most of the nine corner and temperature points, and it came and went with changes that have no DC effect. Larger `itl1`, smaller `gmin`, `rshunt`, more gmin and source steps did not help. Every failing run of the first round named the tail reference XQR ("Timestep too small; trouble with xcore.xqr", 13 of 13 logs), in the operating point and in power-up transients alike, and with selft=0 as well.

| Arrangement (band 0 to 7, code 32, 0.5 VDDA) | selft | Nodesets | Operating point |
|---|---|---|---|
| Beta-helper reference | 1 on every npn | none | 1 of 9 (fast -40 C only) |
| Beta-helper reference | 1 on every npn | rail, CMFB outputs, tank, y, vcm, and every HBT thermal node at 0 | typical 25 C converges, slow 125 C fails |
| Beta-helper reference | 0 on every npn | rail, CMFB outputs, tank, y, vcm | slow 125 C fails in band 0 at 0.5 and 0.65 VDDA and in band 15 at 0.65 VDDA |
| Diode-connected reference | 1 on every npn | none | 9 of 9 |

## Cause

The beta-helper is a two-transistor loop of high gain whose output carries the base current of all ten tail HBTs. Newton iterations on that loop take XQR to a point where the VBIC thermal network receives a NaN from its temperature-limiting function. This is inferred from the device named in every failure and from the result of removing the loop below. The gyrator and cross-pair devices were not the cause.

## Fix

Make the tail reference a plain diode: XQR with collector tied to base at the 100 uA reference node (1.5 kOhm emitter degeneration kept), and `vbt` taken from that node through 500 Ohm of rppd with 1 pF of cap_cmim to vss. Without nodesets the operating point then converged at all nine points, and from it the core oscillated everywhere with self-heating on:

| Run | Corner | VDDA | Temp | f (GHz) | Tank swing (V, diff. peak) | y swing (V) | Tank common mode (V) | Core current (mA) |
|---|---|---|---|---|---|---|---|---|
| s_tt-40 | typical | 2.5 V | -40 C | 3.235 | 0.33 | 0.46 | 1.40 | 6.41 |
| s_tt25 | typical | 2.5 V | 25 C | 3.147 | 0.32 | 0.45 | 1.34 | 5.67 |
| s_tt125 | typical | 2.5 V | 125 C | 2.944 | 0.31 | 0.44 | 1.25 | 4.77 |
| s_ss-40 | slow | 2.375 V | -40 C | 2.514 | 0.24 | 0.33 | 1.44 | 6.10 |
| s_ss25 | slow | 2.375 V | 25 C | 2.649 | 0.29 | 0.41 | 1.38 | 5.26 |
| s_ss125 | slow | 2.375 V | 125 C | 2.534 | 0.33 | 0.47 | 1.29 | 4.30 |
| s_ff-40 | fast | 2.625 V | -40 C | 3.722 | 0.28 | 0.39 | 1.35 | 6.60 |
| s_ff25 | fast | 2.625 V | 25 C | 3.626 | 0.27 | 0.38 | 1.29 | 5.91 |
| s_ff125 | fast | 2.625 V | 125 C | 3.409 | 0.26 | 0.37 | 1.20 | 5.05 |

These runs are band 7, code 32, vctrl 0.5 VDDA, 3 ns with a 100 uA kick. Without the helper the tail base current comes out of the reference current, so the core current at typical 25 C is 5.67 mA against 6.37 mA with the beta-helper (selft=0, same sizes). Re-size the reference current or the tail degeneration if the old tail currents are wanted. Note that the y swing is about 1.4 times the tank swing, so Gm2's degeneration must be sized for y, and that the tank swing is below 0.3 V at slow -40 C and at fast.

With the diode reference, 124 of 127 trial transients with self-heating on started from an operating point found without nodesets (bands 0, 2, 3, 7, 9, 11 and 15, vctrl 0.35 to 0.65 VDDA, codes 0, 32 and 63, three varactor and bank sizings). The three that failed are all at fast -40 C, and the tail reference is still the weak device:

| Run | Case | Without nodesets | With the old nodesets | With XQR at Nx=2 |
|---|---|---|---|---|
| sdt_ff-40_c63 | band 7, code 63, 5.75 mV step | fails on XQR | converges, 4.273 GHz | converges, but the core current drops from 6.60 to 5.81 mA |
| sgm_ff-40_b15_0.35 | Gm raised by 1.25, band 15, 0.35 VDDA | fails on XQR | converges, 3.211 GHz | fails on XQR |
| sgm_ff-40_b15_0.65 | as above, 0.65 VDDA | fails on XQR | fails on tail XQTAN | not run |

Keep the nodesets (rail 1.85 V, CMFB outputs 0.9 V, tank 1.35 V, y 1.33 V, vcm 1.37 V) in the bench together with the diode reference, and check the operating point of the drawn core at all nine points in its extreme bands and codes. If fast -40 C still fails there, give the reference more current density margin (a wider emitter with the tail ratio restored) before anything else.

## Power-up transient is not a start-up path

A transient with every supply and bias current ramped from 0 in 10 ns (operating point at zero supply) did not start the oscillator, so the bench must keep its operating-point start.

| Reference and CMFB capacitor | Corner and temp | Result |
|---|---|---|
| Beta-helper, capacitor to rail | typical 25 C | no oscillation after 200 ns, tank common mode 0.02 to 0.04 V, core current 0.5 to 0.8 mA |
| Beta-helper, capacitor to rail | slow 125 C | the same after 200 ns |
| Beta-helper, capacitor to rail | fast -40 C | stopped at 9.2 ns on XQR |
| Diode, capacitor to vss | typical 25 C | stopped at 9.3 ns on XQAP |
| Diode, capacitor to vss | fast -40 C | stopped at 7.9 ns on XQR |
| Diode, capacitor to vss | slow 125 C | no oscillation after 60 ns, rail 1.06 V, tank 0.72 V |

With the 1 pF compensation capacitor returned to the rail, each CMFB output rises with the rail during the ramp and holds the load PMOS off. It then slews down at its 4 uA tail current into 1 pF (4 mV/ns), from 1.64 V at 20 ns to 1.08 V at 200 ns at typical 25 C, while the tails hold the tank near ground and saturate the gyrator. If the drawn core must also start from a supply ramp, it needs a start-up device that pulls both CMFB outputs low until the tank common mode is up, and a CMFB tail current well above 4 uA. That is not verified.
