# aivco_core: rail at VDDA while the bias is off

With `bias_en` low and VDDA up, the rail regulator's amplifier has no tail current, because MRAT copies `ib_neg`. Nothing then drives `pgate`, and in a DC sweep of VDDA to 2.625 V with the bias cell disabled the solver left it at 1.3 to 1.6 V. MPASS was fully on and the rail sat at VDDA. The cross pair then saw 2.62 V of Vce (164% of 1.6 V), MLXP/MLXN 1.66 V from gate to source (126% of 1.32 V) and QF 1.96 V of Vce (123%). The `osc` bench did not see it, because it runs the enabled core only.

| Run (schematic, bias cell disabled, 2.625 V) | Worst device |
|---|---|
| `build/v1_scratch/off_x`, operating point, typical 25 C | XQCP 164.0%, XMLXP 126.0%, XQF 122.7% |
| `build/v1_scratch/osc_before_newcheck`, osc bench with the bias-off case, typical 25 C | XQCP 164.0% |
| `offchk_b_fast`, `offchk_b_slow`, the bench's DC sweep | XQCP 164.0% at fast -40 C, 161.9% at slow 125 C |

A clamp from `bias_en` was not used, because it is released 0.3 to 0.5 us before the bias reaches 90%, which is the same state again, and with VDDD absent a level shifter's output is undefined.

## Fix

The clamp in the core (MCLN, MCLH, MCLR, MCLY, MCLB, MCLP, MCLL and MCLG, thick oxide) pulls the rail and `pcy` to ground and `pgate` to VDDA whenever `ib_neg` is below about 1 to 3 uA, and starts the tap reference so that QB1 and QB2 do not sit at VDDA. Two points came up on the way. With the rail at ground, MCY4 leaked `pcy` to VDDA and MLYP/MLYN saw 2.3 V from gate to source, so `pcy` is clamped with the rail. In a supply ramp the tap reference stayed in its state without current, with QB1 at 155% of its Vce rating at typical 25 C (scratch run `tr_vd3_t`), so MCLB starts it.

With the clamp the bench's bias-off case gives 72.3% (XMF, VDDA across a thick-oxide device) at typical 25 C, fast -40 C and slow 125 C (`offchk_a5_*`), and the enabled figures move by at most 0.6% (`osc_before` against `osc_after`). Two parts stay open and are listed in the document on the oscillator core with its bias off. In the top level's 1 us supply ramps QB2 still reaches 129 to 155% before the reference starts, and after `bias_en` rises the rail comes up ahead of the tank, so that QAP and QAN reach 117.7% of their Vce rating at 1.68 us, where the transient stopped (`build/v1_biasoff_fast_gear`, fast -40 C).
