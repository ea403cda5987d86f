# aivco_core: the gyrator's internal node had no wire load

The schematic carried no wire load on the gyrator's internal nodes (`yp`, `yn`) or on its emitter nodes (`eap`, `ean`, `ebp`, `ebn`). The internal node holds only about 67 fF a side, all device parasitics, because the y bank's capacitors sit behind their switches, so f moves about 0.75% a femtofarad there against 0.23% on the tank. Extraction would have taken 5 to 7% of f from a band plan that kept no margin for it.

## Wire loads

The loads are `cparasitic` devices in the core's schematic, sized from the wire that the planned layout needs, at about 0.12 fF/um. That is Metal2 0.4 um wide over field oxide (0.018 fF/um2 and 0.045 fF/um an edge in the kit's LEF) with the other side's wire routed alongside.

| Node | Route | Length | Load a side |
|---|---|---|---|
| `yp`, `yn` | Gm1 collector, Gm2 base, y load drain, sense resistor, four y bank capacitors | about 65 um | 8 fF |
| `eap`, `ean` | Gm1 emitter, its tail's collector, REA, MGA | about 20 um | 2.5 fF |
| `ebp`, `ebn` | Gm2 emitter, its tail's collector, REB, MGB | about 20 um | 2.5 fF |

A deliberate cap_cmim on `y` was not added. Every 10 fF on `y` costs about 7% of f in the top band, which the gyrator's Gm would have to win back with current or with less degeneration, and the y bank's weights would have to be set again. The wiring share of the y capacitance with the loads in is about 11%.

## What was seen

The `osc` bench with the loads in and nothing else changed (schematic, runs `v2_osc1_*`):

| Point | Top band at 0.65 VDDA | Bottom band at 0.35 VDDA |
|---|---|---|
| Without loads (run `osc_t4`, slow 125 C and fast -40 C) | 3.6407 GHz | 3.1287 GHz |
| Loads in, slow 125 C | 3.3761 GHz (-7.3%) | |
| Loads in, fast -40 C | | 3.0061 GHz (-3.9%) |

The fixed load costs more in the top band, where `y` carries no bank capacitance, than in the bottom band. With the loads in, band 0 at slow 125 C ended 0.2% over 3.37 GHz (3.2 GHz less a further 5% of extraction), while band 15 at fast -40 C lay 158 MHz under 3.2 GHz less half its step.

## Fix

Both degeneration resistors were shortened by 3% (REA to 10.45 um, REB to 4.5 um), which raises every band by about 1.8% and keeps the bank as it was. The `osc` bench now prints both margins: `top_margin_pct` (how far the highest band at 0.65 VDDA lies over 3.2 GHz once a further 5% is lost) and `bottom_margin_mhz` (how far the lowest band at 0.35 VDDA lies under 3.2 GHz less half its step to the next band). Both must be positive at every point.

With the loads in and the shorter degeneration, the `osc` bench gives at the two ends (schematic, runs `v2_osc3_slow_125` and `v2_osc3_fast_-40`):

| Point | Band and vctrl | f | Margin |
|---|---|---|---|
| slow 125 C | band 0 at 0.65 VDDA | 3.4363 GHz | `top_margin_pct` 2.02% |
| fast -40 C | band 15 at 0.35 VDDA | 3.0596 GHz | `bottom_margin_mhz` 104.3 MHz (half step 36.1 MHz) |

Band overlap, reach, KVCO, DAC range, tail sensitivity, supply pushing and stress stay met at the nine points. The least overlap is 66.6% at slow 125 C and KVCO at the target spans 252 to 362 MHz/V.
