# aivco_core: oscillator noise sets the jitter at slow

The model bench gives 5.72 ps rms (estimate, 100 kHz to 50 MHz) at slow (125 C), against the specification's 5 ps, and 3.67 and 3.79 ps at typical and fast (run `model_t5`, schematic). The oscillator's device noise gives 5.40 ps of it at slow, against 3.08 ps at typical.

The tank's differential charge swing q_max, its differential capacitance times its peak differential swing, is 20.8 fC at slow and 33.4 fC at typical, and the phase noise of the device currents goes as 1/q_max^2. The loop suppresses the oscillator only inside its 4.8 to 5.9 MHz bandwidth there.

Not fixed yet. A larger swing at slow (more cross-pair current, or a smaller share of the tank capacitance in the bank at the low bands) raises q_max, but the swing is bounded by the stress row and by the gyrator's linearity (failure note "aivco_core: frequency follows the swing").

## Attempts on the core with the gyrator wire loads

The swing in the band that holds 3.2 GHz is lowest at slow 125 C, because that band is band 1, where the tank has the least capacitance and the highest loss. With the wire loads in (failure note "aivco_core: the gyrator's internal node had no wire load") the `osc` bench gave these swings, differential peak (schematic):

| Run | Point | `swing_mv` | `swing_min_mv` |
|---|---|---|---|
| `v2_osc2_slow_125` | slow 125 C, target band 1 | 213.0 | 197.8 |
| `v2_osc2_typical_25` | typical 25 C, target band 7 | 297.3 | 227.5 |

### Longer y loads

MLYP and MLYN at 0.6 um in place of 0.3 um (width unchanged) would cut their flicker, which for a fixed current and width falls about as 1/L^2. On the `osc` bench at slow 125 C (run `v2_scratch/v4f_slow_125`, a copy of the schematic's netlist, bands 0 to 13) every band fell by 10.6% (band 0 at 0.65 VDDA 3.0722 against 3.4363 GHz), while the swing stayed where it was (band 1: 223 against 226 mV). Worked as 1/f^2 and taken all on `y`, that is about 19 fF a side, more than twice the y wire load, so the top band would miss 3.2 GHz before any extraction. Not kept.

### Cross-pair tail raised in the high bands

The band that holds 3.2 GHz moves with the corner (band 1 at slow 125 C, band 7 at typical 25 C, band 15 at fast -40 C), so a cross-pair tail that is higher while `band3` is low follows the corner without a loop. RCB was split, 10.75 um of rppd was added under it (+25% of the base drop, and so of the tail), and a thick-oxide switch (20/0.45 um) gated by `band3` shorts the addition in bands 8 to 15. On a copy of the schematic's netlist:

| Run | Point | `swing_mv` | `swing_min_mv` | Other rows |
|---|---|---|---|---|
| `v2_scratch/v4s_slow_125` | slow 125 C | band 1: 307 (226 before) | band 0: 300 (219) | bands only; band 0 at 0.65 VDDA 3.4274 GHz (-0.26%) |
| `v2_scratch/v4s_typical_25` | typical 25 C | 373.4 (297.3) | 297.2 (227.5) | tail_sensitivity 1.30% (0.73), dac_range 27.5% (29.0), kvco_at_target 286 MHz/V (316), reach_3g2 39.4% (52.0), band_overlap 106.0% (111.4), supply_pushing 57.2 MHz/V (49.6), stress in oscillation 82.4% |

The charge swing in the target band at slow 125 C rises by about 36% with it, so the oscillator's share of the jitter would fall from 5.40 ps to about 4.0 ps (scaled from the model's figure, not a model run). Every row that the typical run measured held, but the larger swing lowered bands 0 to 7 by 1.2% at typical 25 C, and band 7 (3.1518 GHz at mid window) fell 1 MHz under band 8 (3.1528 GHz). The band search assumes that f falls with the band code, so the attempt was not kept. The slow 125 C run was stopped after its bands, so its other rows were not measured.

The next step is the same switch with bit 3 heavier by the frequency that bands 0 to 7 lose, or a smaller rise of the tail, each run at all nine points together with the model's jitter estimate.
