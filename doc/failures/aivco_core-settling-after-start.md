# aivco_core: the drawn core's frequency settles for tens of nanoseconds after start

With the drawn common-mode-controlled core (`cmfb-core` branch), the `loop` bench at typical found its lock point (band 4, vctrl 1.1175 V, 3.2 GHz from four 8 ns search runs) and then stopped in its pre-run: "fb edges are not 100 MHz apart (spacing 9.347e-09 to 9.508e-09 s)". With `vctrl` held, the feedback edges came 3.37 to 3.42 GHz apart, against the 3.2 GHz the search had measured.

## What was seen

The frequency keeps moving long after the tank's swing has built up. The two tables below come from copies of the bench decks, run with ngspice on the schematic at typical 25 C, each extended to 40 ns. In each table, f is the mean over 1 to 1.5 ns from the time given.

The loop bench's pre-run deck, band 4, vctrl held at 1.1175 V, bias from `bias_dvbe`:

| Time (ns) | 2 | 4 | 8 | 15 | 20 | 30 | 38 |
|---|---|---|---|---|---|---|---|
| f (GHz) | 3.171 | 3.197 | 3.252 | 3.337 | 3.378 | 3.432 | 3.457 |
| peak differential swing (mV) | 219 | 221 | 227 | 238 | 243 | 251 | 255 |
| `gref` (V) | 1.426 | 1.430 | 1.435 | 1.436 | 1.434 | 1.428 | 1.424 |
| core reference `vbg` (V) | 1.061 | 1.062 | 1.064 | 1.066 | 1.068 | 1.068 | 1.067 |

With the divider held in reset for the whole run, every figure was the same to four digits, so the divider's release at 10 ns is not the cause. `gyr`, `ib_core`, `ib_dac`, the tank common mode and the rail node held within 1 mV.

The oscillator bench's deck, band 8, vctrl 0.5 VDDA, ideal bias currents:

| Time (ns) | 2 | 5 | 8 | 12 | 20 | 30 | 39 |
|---|---|---|---|---|---|---|---|
| f (GHz) | 3.238 | 3.224 | 3.200 | 3.173 | 3.133 | 3.106 | 3.095 |
| peak differential swing (mV) | 327 | 323 | 319 | 316 | 304 | 298 | 296 |

In the loop deck, the frequency rises by 9% while the swing grows by 16%. In the oscillator bench deck, it falls by 4.4% while the swing shrinks by 10%. In both decks, both keep moving at 40 ns, with a time constant of about 15 ns.

## Cause

These are HBTs with self-heating: the kit's npn13G2 has a thermal network of about 3.3 kK/W and 1.6 pF for four emitters, which gives a time constant of about 5 ns per device. The tank's swing sets how much power each transconductor dissipates, and the gyrator's Gm, and with it f, follows the temperature of its devices. The tail reference and the core's Brokaw reference warm too (`vbg` moves by 7 mV), so the settling is slower than one device's time constant. The tail_sensitivity row does not show this, because the oscillator bench measures from 1.2 to 3 ns, before the devices warm.

This is not a fault of the loop. A locked loop tracks a drift of a few percent over tens of nanoseconds. But the bench's 8 ns search runs measure a frequency that the pre-run and the lock run never see.

## Fix

Every bench that reads the core's frequency or swing now starts each short deck warm: from a `wrnodev` snapshot of every node, electrical and thermal (the VBIC instances' `t` nodes), taken at the end of a settled run of 60 ns at the nearest setting that the same script has settled (failure note "osc bench: warm starts that carried the wrong state"). The `osc` bench reads f from 1.2 to 3 ns of such a deck, and the `loop` bench searches on settled core runs and starts its lock run from a settled 60 ns pre-run of the whole deck; the loop locks with the drawn core at typical (run `loop_t2`).

`make warmcheck` compares, at each setting, the figure read warm as the bench reads it with the frequency over the last 3 ns of a 100 ns run of the same setting from its own supply-sweep start, and gives the cold figure, read at 1.2 to 3 ns of that run, beside it (run `warm_t3`, `benches/warm_check.py`, working tree of 8411de3, schematic):

| Setting | typical 25 C (band 9): cold | warm | 100 ns | slow 125 C (band 2): cold | warm | 100 ns |
|---|---|---|---|---|---|---|
| code 32 | 3.28785 GHz (+4.197%) | 3.15662 GHz (+0.038%) | 3.15543 GHz | 3.28535 GHz (+1.029%) | 3.25183 GHz (-0.002%) | 3.25188 GHz |
| code 0 | 2.81857 GHz (+5.235%) | 2.67950 GHz (+0.042%) | 2.67837 GHz | 2.79412 GHz (+1.752%) | 2.74596 GHz (-0.002%) | 2.74601 GHz |
| code 63 | 3.72872 GHz (+3.221%) | 3.61288 GHz (+0.014%) | 3.61237 GHz | 3.71400 GHz (+0.475%) | 3.69642 GHz (-0.001%) | 3.69645 GHz |
| tail 80% | 3.26292 GHz (+2.647%) | 3.17910 GHz (+0.010%) | 3.17880 GHz | 3.23302 GHz (-0.457%) | 3.24781 GHz (-0.002%) | 3.24787 GHz |
| tail 120% | 3.31074 GHz (+5.765%) | 3.13137 GHz (+0.035%) | 3.13028 GHz | 3.31278 GHz (+1.928%) | 3.25090 GHz (+0.024%) | 3.25013 GHz |
| VDDA 95% | 3.28079 GHz (+4.191%) | 3.14938 GHz (+0.018%) | 3.14881 GHz | 3.28109 GHz (+1.065%) | 3.24659 GHz (+0.003%) | 3.24650 GHz |
| VDDA 105% | 3.29486 GHz (+4.202%) | 3.16284 GHz (+0.027%) | 3.16199 GHz | 3.29063 GHz (+1.007%) | 3.25801 GHz (+0.006%) | 3.25782 GHz |

Every warm figure lies within 0.042% of its 100 ns run, against 0.3%; the cold figures lie up to 5.8% away. The check took 1,544 and 1,702 CPU-s. Its first form started the 100 ns runs from the supply sweep's end point held as `.ic`, whose node shunts left `gyr` off behind the DAC filter, and gave -1.38% at code 32 at typical; the 100 ns runs now use that point as a guide only, as the bench's settled runs do.
