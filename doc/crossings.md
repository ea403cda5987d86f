# Range crossings

The CI corners pair slow silicon with heat and fast silicon with cold. The specification's ranges also allow the crossings below, and `make crossings` runs each block's shortest bench at them through `benches/crossings.toml`, outside CI.

| Crossing | Process | Resistors and capacitors | HBT | VDDA / VDDD | Temperature |
|---|---|---|---|---|---|
| `slow_cold` | ss | wcs | wcs | 2.375 / 1.14 V | -40 C |
| `fast_hot_low` | ff | bcs | bcs | 2.375 / 1.14 V | 125 C |
| `mos_slow_passive_fast` | ss | bcs | typical | 2.5 / 1.2 V | 25 C |
| `mos_fast_passive_slow` | ff | wcs | typical | 2.5 / 1.2 V | 25 C |

## Results

The blocks whose circuits are final were run on commit 26f5202 with `signoff sim benches/crossings.toml bias div2 divider buffer` at the four crossings (schematic, no mismatch samples).

| Row | slow_cold | fast_hot_low | mos_slow_passive_fast | mos_fast_passive_slow |
|---|---|---|---|---|
| `bias_startup` (at most 12 us) | 8.75 us | 7.41 us | 8.21 us | 7.40 us |
| `duty_cycle` (47 to 53%) | 49.95% | 49.98% | 49.98% | 49.95% |
| `div2_count` (exactly 32) | 32 | 32 | 32 | 32 |
| `divider_count` (exactly 32) | 32 | 32 | 32 | 32 |

The divider bench at `slow_cold` first ran past its 20-minute limit. Its transient had finished, and the time went into `.meas` lines over every time point (see "divider bench: the measures outlast the simulation at slow and cold" in the failure notes). With those measures moved into the control block, the same bench gave 32 at `slow_cold` in 8.6 CPU-minutes (`signoff sim benches/crossings.toml divider --corner slow_cold`, schematic, on the commit that made the change).

The oscillator, DAC, pump and spur benches have not been run at the crossings. The core and the pump do not yet work at every CI corner, and their crossings will be run once they do.
