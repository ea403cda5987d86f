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

Two devices run out of headroom, and the rail then follows VDDA.

MP2 has only 0.25 to 0.36 V between source and drain at slow -40 C, less than its 0.58 V overdrive, so it works in triode and its current follows VDDA. Both `vcm` (through QV and RV) and `vrr` (through RUP) then move with VDDA.

The rail pass device MPASS (300/0.5 um) drops out. The rail amplifier cannot pull `pgate` below about 0.93 V, and at 0.95 VDDA that gate drive does not carry the core's 6 mA with the drop that is left. At typical 25 C and 0.95 VDDA the rail sat 41 mV under `vrr`, and at slow -40 C 96 mV under it. The frequency follows the rail steeply, because the rail sets the drain voltage and capacitance of the load PMOS devices. Lowering the rail by 0.1 V (RUP at 4.5 kOhm, run s7) lowered f by 240 MHz at typical 25 C, about 2.4 GHz/V.

## Fix

MP1 and MP2 now copy MPW, a 40/1 um PMOS diode at 20 uA from MNW, at 200/1 um for 100 uA, so they need about 0.2 V. MPASS is 1200/0.5 um, so it still regulates with 0.19 V across it at slow -40 C and 0.95 VDDA.

Scratch decks of the schematic on the `osc` bench's loads, 3 ns, code 32, vctrl held in volts at 0.5 of the corner's VDDA:

| Runs | Point and band | MPASS (um) | RUP | f at 0.95 and 1.05 VDDA (GHz) | Rail at 0.95 and 1.05 VDDA (V) | Pushing (MHz/V) |
|---|---|---|---|---|---|---|
| sup_lo, sup_hi | typical 25 C, band 8 | 300 | 5.5 kOhm | 3.172, 3.238 | 1.890, 1.936 | 264 |
| s6_tl, s6_th | typical 25 C, band 8 | 600 | 5.5 kOhm | 3.238, 3.246 | 1.928, 1.941 | 32 |
| s6_sl, s6_sh | slow -40 C, band 0 | 600 | 5.5 kOhm | 3.659, 4.022 | 1.973, 2.090 | 1528 |
| s7_sl, s7_sh | slow -40 C, band 0 | 600 | 4.5 kOhm | 3.360, 3.598 | 1.941, 1.988 | 1002 |
| s8_sl, s8_sh2 | slow -40 C, band 0 | 1200 | 5.5 kOhm | 4.021, 4.037 | 2.064, 2.096 | 67 |

The shorter RUP was not kept, because it cost 110 mV of tank swing at typical 25 C. On the `osc` bench (schematic, gyro_dac schematic) the pushing is now:

| Run | Point | Supply pushing (MHz/V) |
|---|---|---|
| run2 | typical 25 C | 19.3 |
| run3 | slow -40 C | 51.5 |
| run4 | slow 25 C | 5.0 |
| run6 | fast -40 C | 21.5 |
| run7 | fast 25 C | 25.5, from the run's own supply data, because the run was cut by the bench's 20-minute limit before it printed |
| run11 | typical 25 C, band bits 0 and 1 raised | 20.7 |
| run12 | fast -40 C, band bits 0 and 1 raised | 21.3 |
| run_b0_-40 | slow -40 C, band bits 0 and 1 raised | 51.0 |
| run_b0_25 | slow 25 C, band bits 0 and 1 raised | 5.3 |

The core now starts at 0.95 VDDA at slow -40 C. At typical -40 and 125 C, slow 125 C and fast 125 C the bench stopped before its supply step (see "aivco_core: drawn core loses its operating point in some runs"), so there is no figure there yet.

Note that `vrr` still moves by 27 mV over the supply range at slow -40 C, because MP2 keeps only 0.19 V at 0.95 VDDA. The rail's closed-loop impedance was checked with an AC current into the rail at typical 25 C (band 8, vctrl 1.25 V, code 32, scratch decks z300 and z1200c). It rises smoothly with frequency and shows no resonant peak, so the larger pass device does not appear to cost loop stability. The loop's phase margin itself was not measured, and you should measure it at slow and fast before the layout.

| Run | MPASS (um) | Rail impedance at 10 kHz (Ohm) | Largest rail impedance (Ohm) |
|---|---|---|---|
| z300 | 300 | 7.6 | 104, at 16 MHz |
| z1200c | 1200 | 0.70 | 97, at 16 MHz |
