# dulgyro: HBTs at VDDA while the bias is off

With `bias_en` low (controller reset codes, supplies ramped over 1 us to 2.625 V and 1.26 V, then held), the top level puts more than the 1.6 V Vce rating on HBTs of four blocks. They carry no current, and their collectors rise to VDDA through loads that then drop nothing.

| Block | Device | Cause | dc, slow 125 C | supply, fast -40 C |
|---|---|---|---|---|
| bias_dvbe | XQ2 | RC returns to `pg`, which ME1 pulls to VDDA | 163.5% | 164.0% |
| cml_buf | XQB1 | reference collector fed from VDDA with no bias | 163.4% | 164.1% |
| cml2cmos | XQBIAS | the same, in the tail reference | 141.3% | 124.2% |
| cml_div2 | XQBIAS | the same, in the tail reference | 138.2% | 123.6% |

Runs: `build/biasoff/slow_hot_high/spec/bias_off/slow_hot_high` and `build/biasoff/fast/spec/bias_off/fast` (schematic, `make biasoff`). Those runs report only the worst device of each block.

## Every device, each block alone

Each block was then run alone in a DC sweep of VDDA from 0 to 2.625 V with its bias current at zero (bias_dvbe with `en` at 0), AC-coupled inputs at 0.27 VDDA and `.options rshunt=1e12` (scratch runs `build/ha_work/before/*`, schematic). Figures are typical 25 C, slow 125 C and fast -40 C.

| Block | Devices | Bias off |
|---|---|---|
| bias_dvbe | Q2, Q7, Q8 | 164, 164, 154% at worst |
| cml_buf | QB1, QB2, QH | 164, 154, 136% |
| cml_buf | tails QT1, QT2, QTP, QTN | 121 to 134% |
| cml2cmos | QBIAS, QT | 151, 136% |
| cml_div2 | QBIAS, followers' sinks QSP/QSN, tails QTS/QTM | 140, 138, 115% |

The thick-oxide devices stay at 72.3% or below. The tails and follower sinks are the larger part: with no bias, the pair and follower bases sit at VDDA through their resistor loads, their emitters a leakage Vbe below, and the HBT underneath takes the rest of VDDA.

## Attempt: source-follower clamps released by the block's bias

A thick-oxide PMOS from the floating collector to ground with its gate on the block's `ib` node holds the collector near |Vtp| while `ib` is at 0 V, and is cut off by the Vbe on `ib` once the bias flows. In cml_buf (2/0.5 um on `nbc`) QB1 fell to 87, 74 and 86% and QT1 to 99, 102 and 93%. In cml2cmos (4/0.5 um on `cbias`) QBIAS fell to 101, 96 and 98% and QT to 79, 82 and 67%, while the input pair rose to 85, 82 and 97%, because `cbias` also biases that pair and the two Vce add to about 3 V. In cml_div2 a 1/1 um follower leaked 1.1% of its 40 uA branch with the bias on and brought QBIAS only to 114 to 123%. With the bias on, every bench that judges these cells (bias, divider, div2, divider_fast, buffer at typical, slow and fast, runs `build/ha_before` and `build/ha_after`) moved by under 0.1%, and the clamps added 18 to 26 uA a block with the bias off. The clamps are not kept, because no block came within its rating with them and the tails would still need the fix below.

## Attempt: switched collectors in bias_dvbe

An inverter of `en` drove series hv PMOS switches into the collectors of Q2, Q7 and Q8, with pull-downs on the collectors (trial netlist `build/ha_work/try/bias_dvbe.spice`). With the bias off every HBT of the cell stayed under 27%, with no added current, and the enabled outputs moved by under 0.05%. The start-up on the 10 us ramp slowed from 6.4 to 8.8 us at typical, and at slow 125 C the start-up transient stopped with "timestep too small" in XQ1 at every supply from 2.375 to 2.625 V (runs `build/ha_work/on`). It is not kept.

## Fix: switched rails

A clamp on one node cannot hold a CML block, because pulling the bases or emitters of its pairs down would take milliamperes through 0.3 to 0.8 kOhm loads. Each of `cml_buf`, `cml_div2` and `cml2cmos` therefore runs from a local rail behind a thick-oxide header, which is off, with its rail at ground, while the block's own bias current is absent, and which that current releases. `bias_dvbe` runs from a rail that `en` switches through a slewed header, with a stronger start-up so that no HBT exceeds its enabled Vce while the rail rises (doc "Oscillator core with its bias off", sections "Bias cell with a switched rail" and "CML blocks with switched rails").

With them, each block alone stays at 27% or less on any HBT with its bias off, and in `make biasoff` (runs `build/biasoff/slow_hot_high` and `build/biasoff/fast`, schematic) every block but the core stays at or below 72.3%, the kit logic cells at 95.5%. The core's QB2 on a 1 us supply ramp is a separate failure (failure note "aivco_core: tap reference held off by CB during a fast supply ramp").
