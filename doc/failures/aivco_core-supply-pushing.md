# aivco_core: rail reference follows VDDA, supply pushing too high

The regulated rail of the load PMOS devices is set 0.55 V above the common-mode reference `vcm` (RUP from `vrr` to `vcm`), and MP2 feeds that string with 100 uA from VDDA. The `osc` bench on the schematic gave a supply pushing of 239 MHz/V at typical 25 C (run tt25) against the 100 MHz/V limit. At slow -40 C (run ss-40) the core did not oscillate at 0.95 VDDA, so the figure (61274 MHz/V) is not a frequency change but a failed start.

## What was seen

Operating point and transient at slow -40 C, band 0, code 32, vctrl 1.1875 V, with an ideal stand-in for the DAC (runs sup and supply_0, supply_1 of ss-40):

| VDDA (V) | `vrr` (V) | Rail (V) | `vcm` (V) | Tank CMFB output `pcx` (V) | f (GHz) | Tank swing (mV, diff. peak) |
|---|---|---|---|---|---|---|
| 2.256 | 1.960 | 1.760 | 1.429 | 0.564 | no oscillation | 4.5 |
| 2.375 | 2.011 | 1.882 | 1.457 | 0.741 | 3.10 | 165 |
| 2.494 | 2.041 | 1.986 | 1.473 | 0.868 | 3.65 | 261 |

## Cause

MP2 has only 0.25 to 0.36 V between source and drain at slow -40 C, less than its 0.58 V overdrive, so it works in triode and its current follows VDDA. Both `vcm` (through QV and RV) and `vrr` (through RUP) then move with VDDA, and the rail follows `vrr`. At slow -40 C `vrr` is highest, because the Vbe of QV is largest and the ZTAT current times rppd in RV and RUP is 16% above typical. The swing and the load conductance change with the rail, and the start-up margin at slow -40 C is small enough that the core stops at 0.95 VDDA.

## Fix

This is not fixed. Taking the rail reference from the top of the tap ladder (a sixth tap at 1.88 V, set from `vbg`) with MP2 feeding `vcm` directly was tried and rejected, because the operating point then failed at typical 25 C (band 0), fast 125 C and slow -40 C with "trouble with xcore.xqr", also with selft=0 on QR and with nodesets on `vbt`, `qref`, `vbg` and the ladder. The next step is a reference string with at least 0.3 V of headroom under 0.95 VDDA at slow -40 C: a wide, low-overdrive source for MP2 from its own diode, and V0 set from `vbg` rather than a ZTAT current times rppd. Recheck the operating point at all nine points after that change.
