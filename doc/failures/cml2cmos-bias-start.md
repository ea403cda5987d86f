# cml2cmos: HBTs over their rating while the bias starts and stops

With its switched rail and VDDA at 2.625 V, the converter put more than 1.6 V on HBTs while its bias current changed. Block alone, driven by a `cml_div2` at 20 uA and loaded by `cmos_div4` (run `build/c2c/b_fast100`, fast -40 C, schematic), a bias stepped on in 100 ns took QP to 104.7%, and the bias falling over 100 ns took QBIAS to 123.9% for 0.66 us until the rail was down. The `make biasoff` enable run put QN at 101.2% (run `biasoff_enable`, schematic). A DC sweep of the bias current with the rail up put QBIAS at 117.4, 114.9 and 113.0% at fast -40 C, typical 25 C and slow 125 C (runs `build/c2c/dcb_*`, schematic).

## Cause

The bases sat 0.3 V plus one Vbe below `va`, set by a replica that QBIAS sank. RC's 0.55 V drop scales with the pair's current, so while the pair carried less than its full current (tail saturated while `va` rose, or partial bias) the collectors sat near `va` with the emitters two Vbe lower. With little bias, QBIAS's collector rose to a small Vbe below `va`.

## Attempt: a diode in place of RC

A diode-connected HBT for RC, with a 0.6 V replica drop, made the common drop one Vbe at any current. The bases then sat 0.3 V lower, and QT had 0.26 V of Vce left at fast -40 C and 2.625 V (run `build/c2c/dc1_fast`, schematic). It is not kept.

## Fix: bases taken from the collectors' common node

QREP, QBIAS, RA and RBIAS are removed. RBT and RBB (27.5 and 75.5 kOhm) divide `top` down to `cbias`, 0.56 V below `top` at full current and 0.71 V with none. The off side of the pair then sees that drop plus one Vbe at any tail current. RC is 2.04 kOhm, so `top` stays 0.55 V below `va`.

Worst HBT, bias stepped on and then falling over 100 ns at 2.625 V (runs `build/c2c/b_*` before and `a_*` after, schematic):

| Corner | Bias rise | Start, before | Start, after | Stop, before | Stop, after |
|---|---|---|---|---|---|
| fast -40 C | 100 ns | 104.7% (QP) | 86.6% (QN) | 123.9% (QBIAS) | 92.5% (QP) |
| typical 25 C | 100 ns | 98.6% (QN) | 82.4% (QN) | 130.3% (QBIAS) | 87.6% (QP) |
| slow 125 C | 100 ns | not run | 77.1% (QP) | not run | 90.5% (QT) |
| fast -40 C | 1 us | not run | 93.8% (QN) | not run | 92.5% (QN) |
| typical 25 C | 1 us | not run | 86.7% (QP) | not run | 87.6% (QN) |
| slow 125 C | 1 us | not run | 77.6% (QP) | not run | 90.5% (QT) |

QT's 90.5% comes while the rail is still up with no bias (91.3% at fast 125 C, `build/c2c/a_fast125_100`). The DC sweep now gives at most 91.3% (the pair, `build/c2c/dc2_*`). The kit inverters reach 98 to 100.4% between inner nodes at VDDD 1.26 V, also with the bias steady and before the change.

The `divider` and `divider_fast` benches at typical, slow and fast still count 32 (runs `build/div_before` and `build/div_check`, schematic). The duty cycle moved by under 0.02 percentage points, the chain supply by under 0.005 mA, and `vce_c2c` went from 1.287, 1.079 and 1.430 V to 1.291, 1.168 and 1.389 V.
