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

The pump and spur benches were run on commit 802a77c with `signoff sim benches/crossings.toml pump spur` at the four crossings (run `cross_main`, schematic, no mismatch samples). The pump has its two-stage dummy-node buffer, and the spur bench uses the core of the main line.

| Row | slow_cold | fast_hot_low | mos_slow_passive_fast | mos_fast_passive_slow |
|---|---|---|---|---|
| `pump_current` (240 to 270 uA) | 268.97 uA | 261.15 uA | 264.36 uA | 266.00 uA |
| `pump_mismatch` (at most 2%) | 0.38% | 0.92% | 0.40% | 0.40% |
| `pfd_overlap` (at most 0.6 ns) | 0.624 ns (missed) | 0.406 ns | 0.497 ns | 0.356 ns |
| `perr_threshold` (250 to 400 ps) | 420 ps (missed) | 260 ps | 420 ps (missed) | 260 ps |
| `static_offset` (at most 25 ps) | 6.1 ps | no figure | 0.05 ps | no figure |
| `ref_spur` (at most -35 dBc) | -77.5 dBc | no figure | -48.0 dBc | no figure |

The PFD's reset overlap and perr delay follow gate delay, so slow MOS at -40 C and low VDDD pushes the overlap past 0.6 ns, and both slow-MOS crossings put the perr threshold at 420 ps, as at the slow CI corner. Both are listed in `signoff/pending`. The spur bench stopped at t = 0 at `fast_hot_low` and `mos_fast_passive_slow`, with "trouble with xcore.xqap", in the core of the main line, which also stops at the hot CI corners. At `slow_cold` that core tunes by only 4.1 MHz/V at the lock point, so the spur figures there are not representative of a working loop.

The oscillator and DAC benches were not run on the core of the main line. They were run on the drawn common-mode-controlled core of the `cmfb-core` branch (see below).
