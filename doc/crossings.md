# Range crossings

The CI corners pair slow silicon with heat and fast silicon with cold. The specification's ranges also allow the crossings below, and `make crossings` runs each block's shortest bench at them through `benches/crossings.toml`, outside CI.

| Crossing | Process | Resistors and capacitors | HBT | VDDA / VDDD | Temperature |
|---|---|---|---|---|---|
| `slow_cold` | ss | wcs | wcs | 2.375 / 1.14 V | -40 C |
| `fast_hot_low` | ff | bcs | bcs | 2.375 / 1.14 V | 125 C |
| `mos_slow_passive_fast` | ss | bcs | typical | 2.5 / 1.2 V | 25 C |
| `mos_fast_passive_slow` | ff | wcs | typical | 2.5 / 1.2 V | 25 C |

## Results

The core in the cells is now the redrawn common-mode-controlled core (design review, section "Review of the drawn core"). The figures below that name "the core of the main line" are of the previous core, and those of the `cmfb-core` branch are of the first drawing of the common-mode-controlled core. Neither is the core in the cells, and the `osc`, `dac` and `spur` benches have not been run at the crossings on it; the pending list carries that.

The blocks whose circuits are final were run on commit 26f5202 with `signoff sim benches/crossings.toml bias div2 divider buffer` at the four crossings (schematic, no mismatch samples).

| Row | slow_cold | fast_hot_low | mos_slow_passive_fast | mos_fast_passive_slow |
|---|---|---|---|---|
| `bias_startup` (at most 12 us) | 8.75 us | 7.41 us | 8.21 us | 7.40 us |
| `duty_cycle` (47 to 53%) | 49.95% | 49.98% | 49.98% | 49.95% |
| `div2_count` (exactly 32) | 32 | 32 | 32 | 32 |
| `divider_count` (exactly 32) | 32 | 32 | 32 | 32 |

The divider bench at `slow_cold` first ran past its 20-minute limit. Its transient had finished, and the time went into `.meas` lines over every time point (see "divider bench: the measures outlast the simulation at slow and cold" in the failure notes). With those measures moved into the control block, the same bench gave 32 at `slow_cold` in 8.6 CPU-minutes (`signoff sim benches/crossings.toml divider --corner slow_cold`, schematic, on the commit that made the change).

The pump and spur benches were run on a tree identical to commit 802a77c (its commit message was reworded after the run) with `signoff sim benches/crossings.toml pump spur` at the four crossings (run `cross_main`, schematic, no mismatch samples). The pump has its two-stage dummy-node buffer, and the spur bench uses the core of the main line.

| Row | slow_cold | fast_hot_low | mos_slow_passive_fast | mos_fast_passive_slow |
|---|---|---|---|---|
| `pump_current` (240 to 270 uA) | 268.97 uA | 261.15 uA | 264.36 uA | 266.00 uA |
| `pump_mismatch` (at most 2%) | 0.38% | 0.92% | 0.40% | 0.40% |
| `pfd_overlap` (at most 0.6 ns) | 0.624 ns (missed) | 0.406 ns | 0.497 ns | 0.356 ns |
| `perr_threshold` (250 to 400 ps) | 420 ps (missed) | 260 ps | 420 ps (missed) | 260 ps |
| `static_offset` (at most 25 ps) | 6.1 ps | no figure | 0.05 ps | no figure |
| `ref_spur` (at most -35 dBc) | -77.5 dBc | no figure | -48.0 dBc | no figure |

The PFD's reset overlap and perr delay follow gate delay, so slow MOS at -40 C and low VDDD pushes the overlap past 0.6 ns, and both slow-MOS crossings put the perr threshold at 420 ps, as at the slow CI corner. Both are listed in `signoff/pending`. The spur bench stopped at t = 0 at `fast_hot_low` and `mos_fast_passive_slow`, with "trouble with xcore.xqap", in the core of the main line, which also stops at the hot CI corners. At `slow_cold` that core tunes by only 4.1 MHz/V at the lock point, so the spur figures there are not representative of a working loop.

The pump bench was run again at the four crossings after the pump's reference was centred (`ib_cp` with its Vbe/rhigh share, design review, section "Review of the drawn core", T7), on the working tree of commit 8411de3 with `signoff sim benches/crossings.toml pump` (runs `a2_crossings_1` and `a2_crossings_2`, schematic, no mismatch samples). Those figures replace the pump rows above; the spur bench was not rerun at the crossings.

| Row | slow_cold | fast_hot_low | mos_slow_passive_fast | mos_fast_passive_slow |
|---|---|---|---|---|
| `pump_current` (240 to 270 uA) | 249.58 uA | 252.52 uA | 250.54 uA | 251.19 uA |
| `pump_mismatch` (at most 2%) | 0.55% | 0.84% | 0.64% | 0.42% |
| `pfd_overlap` (at most 0.6 ns) | 0.614 ns (missed) | 0.406 ns | 0.490 ns | 0.356 ns |
| `perr_threshold` (250 to 400 ps) | 420 ps (missed) | 260 ps | 420 ps (missed) | 260 ps |

The oscillator and DAC benches were not run on the core of the main line. They were run on the drawn common-mode-controlled core of the `cmfb-core` branch (see below).

The oscillator and DAC benches were run at the four crossings on the drawn common-mode-controlled core and its unit-device DAC, on commit acd1564 of the `cmfb-core` branch (runs `cross_core`, `cross_core2` and `cross_dac_*`, `signoff sim benches/crossings.toml osc` and `dac` with `--at` at each crossing's temperature, schematic, no mismatch samples). That core is not in the main line (see the design review, section "Review of the common-mode-controlled core").

| Row | slow_cold | fast_hot_low | mos_slow_passive_fast | mos_fast_passive_slow |
|---|---|---|---|---|
| `reach_3g2` (25 to 75%) | 44.6% | 44.2% | 51.0% | 55.7% |
| `band_overlap` (at least 33.34%) | 59.5% | 67.7% | 93.3% | 88.7% |
| `stress_oscillator` (at most 100%) | 84.9% | 66.3% | 80.5% | 81.7% |
| `dac_range` (at least 19.2%) | 26.2% | 20.3% | 23.0% | 28.0% |
| `tail_sensitivity` (at most 3%) | 0.60% | 1.35% | 0.26% | 0.15% |
| `supply_pushing` (at most 100 MHz/V) | 46.9 MHz/V | 46.4 MHz/V | 18.8 MHz/V | 26.8 MHz/V |
| `kvco_at_target` (220 to 550 MHz/V) | 325 MHz/V | 284 MHz/V | 237 MHz/V | 326 MHz/V |
| `dac_monotonic` (at most 0.5 LSB) | 0.004 LSB | 0.004 LSB | 0.003 LSB | 0.003 LSB |

Every row is met at every crossing. `slow_cold` is the same corner as the slow CI corner at -40 C, and its figures equal those of that point. The first of these runs was started without `--at` and also ran the oscillator bench at the other two temperatures of each crossing, which the specification's ranges do not pair with it. It was stopped after the crossing points had finished, and its other figures are not used.

## The core with its clamp and gyrator wire loads

The `osc`, `dac` and `spur` benches were run at the four crossings on the core in the cells, with its bias-off clamp and the gyrator's wire loads (design review, section "Review after the model and the controller", V1 and V2), on the core and benches of commit f42d187 (the working trees of commits da60d9e and 321a570, whose changes after it are in the model and the documents) with `signoff sim benches/crossings.toml osc dac spur --corner C --at temp=T --samples 0`, at each crossing's own temperature (runs `cross_slow_cold`, `cross_fast_hot_low`, `cross_mos_slow_passive_fast` and `cross_mos_fast_passive_slow`, schematic, no mismatch samples). These runs shared the machine with a clean-clone CI run at a lower priority. The `dac` bench at `slow_cold` ran past its 15-minute limit there and the `spur` and `dac` benches at `fast_hot_low` were stopped, so those three were run again once the machine was free (runs `cross2_slow_cold` and `cross2_fast_hot_low`, same tree and command).

| Row | slow_cold | fast_hot_low | mos_slow_passive_fast | mos_fast_passive_slow |
|---|---|---|---|---|
| `reach_3g2` (25 to 75%) | 61.1% | 47.5% | 46.7% | 60.0% |
| `band_overlap` (at least 33.34%) | 84.7% | 112.0% | 117.7% | 109.3% |
| `stress_oscillator` (at most 100%) | 82.3% | 82.1% | 86.2% | 76.5% |
| `dac_range` (at least 19.2%) | 30.2% | 25.9% | 24.3% | 34.0% |
| `tail_sensitivity` (at most 3%) | 1.07% | 0.31% | 0.96% | 0.65% |
| `supply_pushing` (at most 100 MHz/V) | 65.6 MHz/V | 61.3 MHz/V | 45.9 MHz/V | 65.2 MHz/V |
| `kvco_at_target` (220 to 550 MHz/V) | 363 MHz/V | 228 MHz/V | 234 MHz/V | 378 MHz/V |
| `dac_monotonic` (at most 0.5 LSB) | 0.0037 LSB | 0.0035 LSB | 0.0025 LSB | 0.0027 LSB |
| `static_offset` (at most 25 ps) | 19.7 ps | 8.5 ps | 3.0 ps | 20.1 ps |
| `ref_spur` (at most -35 dBc) | -47.3 dBc | -55.7 dBc | -52.7 dBc | -57.3 dBc |
| top margin after a further 5% loss (printed) | 9.0% | 32.5% | 35.3% | 12.5% |
| bottom margin beyond the half step (printed) | 974 MHz | 225 MHz | 240 MHz | 895 MHz |

Every row is met at every crossing. `slow_cold` is the slow CI corner at -40 C, and its oscillator and DAC figures equal that point's. The narrowest margins are KVCO at `fast_hot_low` (228 MHz/V against 220, at the lock point in band 12 at 1.15 V) and the static offset at `mos_fast_passive_slow` and `slow_cold` (20.1 and 19.7 ps against 25), where the pump's charge at zero offset follows the lock point's vctrl (failure note "Spur bench: static offset set by the pump's switch drivers").
