# dulgyro: reference HBTs at VDDA while the bias is off

The top level with `bias_en` low (controller reset codes, supplies ramped over 1 us to 2.625 V and 1.26 V, then held) puts more than 1.6 V of Vce on one HBT in four blocks, because each has no current and its collector rises to VDDA through a load that then drops nothing.

| Block | Device | Cause | dc, slow 125 C | supply, fast -40 C |
|---|---|---|---|---|
| bias_dvbe | XQ2 | RC returns to `pg`, which ME1 pulls to VDDA | 163.5% | 164.0% |
| cml_buf | XQB1 | reference collector fed from VDDA with no bias | 163.4% | 164.1% |
| cml2cmos | XQBIAS | the same, in the tail reference | 141.3% | 124.2% |
| cml_div2 | XQBIAS | the same, in the tail reference | 138.2% | 123.6% |

Runs: `build/biasoff/slow_hot_high/spec/bias_off/slow_hot_high` and `build/biasoff/fast/spec/bias_off/fast` (schematic, `make biasoff`). The devices carry no current in that state and their bases are held low, but the project's rule counts Vce alone. The fix, one hold-off in each block released by that block's own bias current, as in the core, has not been made.
