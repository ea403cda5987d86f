# aivco_core: DAC range falls short at 125 C

The `gyr` input sets the gate of the hv NMOS across each gyrator's emitter degeneration, and the core's replica (`gref`, a diode-connected copy of that device at the degeneration midpoint) takes out its threshold. gyro_dac adds code times a step to `gref`. With a fixed step the range followed the trim device's mobility and fell to 13.4% at fast 125 C. A step proportional to absolute temperature (a PTAT unit current into an rppd load) was tried on the trial core as an ideal source, `gyr` = `gref` + code x 5 mV x T/298.15 K.

## What was seen

Band 7, 0.5 VDDA, diode-connected tail reference, self-heating on. The range is f(63) - f(0) over f(32).

| Runs | Corner | Temp | f at codes 0, 32, 63 (GHz) | Range | Mean step |
|---|---|---|---|---|---|
| sdr_tt25 | typical | 25 C | 2.866, 3.147, 3.475 | 19.4% | 0.31%/LSB |
| sdr_ss125 | slow | 125 C | 2.328, 2.534, 2.764 | 17.2% | 0.27%/LSB |
| sdr_ff-40 | fast | -40 C | 3.374, 3.722, 4.138 | 20.5% | 0.33%/LSB |
| sdr_ff125 | fast | 125 C | 3.128, 3.409, 3.721 | 17.4% | 0.28%/LSB |

The PTAT step recovers most of the loss, but at 125 C the range is still about 10% short of the specification's 19.2%.

## Cause

The conductance added per code is the trim device's mobility times the step. Mobility falls faster than absolute temperature rises, so a PTAT step still loses range when hot. At fast, the range at 125 C is 0.85 of that at -40 C, while absolute temperature rises 1.71 times, so the step must grow as about T^1.3 to hold the range.

## Fix

Raise the PTAT step to 5.75 mV at 25 C (1.15 times), measured with the step scaled as an ideal source (runs sdt_*, code 0 is the same as above because it does not depend on the step):

| Corner | Temp | f at codes 0, 32, 63 (GHz) | Range | Mean step |
|---|---|---|---|---|
| typical | 25 C | 2.866, 3.195, 3.578 | 22.3% | 0.35%/LSB |
| slow | 125 C | 2.328, 2.569, 2.835 | 19.7% | 0.31%/LSB |
| fast | -40 C | 3.374, 3.782, 4.273 | 23.8% | 0.38%/LSB |
| fast | 125 C | 3.128, 3.456, 3.817 | 19.9% | 0.32%/LSB |

The fast -40 C point at code 63 needed the bench's nodesets (see "aivco_core: no operating point for the common-mode-controlled core"). A 5.6 mV step (runs sds_*) left slow 125 C at 19.1% of the mid-range frequency. The alternative is a unit current that grows as about T^1.3 with the 5 mV step, which would hold about 19.4% at every point and keep the step near 0.3%/LSB, but it needs a current with a part that grows faster than T, or a conductance servo that scales the step with 1/(mu Cox). That is an estimate from the first table and is not simulated.

The fixed-code drift from -40 to 125 C is 9.0% at typical and 8.4% at fast (see "aivco_core: frequency spread over corners exceeds the band range"), close to half of the range. Recheck the drift against the range with the drawn core and DAC.

## Drawn unit-device DAC

The drawn DAC (`cmfb-core` branch) makes the step from a 0.2 uA PTAT unit into RD, 28.75 kOhm of rppd, so 5.75 mV a unit at 25 C. In the third round of the `osc` bench it gave 20.3 to 22.0% at typical 25 C and slow -40 and 25 C, but 18.7% at fast -40 C, 18.0% at fast 25 C, 17.5% at typical 125 C and 15.0% at fast 125 C (failure note "aivco_core: drawn core loses its operating point in some runs", section "Figures").

The bench fed the DAC an ideal 20 uA x T/298 K. On the chip `ib_dac` is dVbe over the bias cell's rppd R1, so the step is dVbe times the ratio of RD to R1 and does not follow the resistor corner. An op run of R1 alone gives 1.08 to 1.11 times the ideal current at fast, 0.97 to 1.00 at typical and 0.89 to 0.91 at slow. The `osc` bench now takes `ib_ref` from a copy of R1 with dVbe across it, and RD is 37.4 kOhm (7.5 mV a unit at 25 C), 1.3 times the first value.

With both changes `dac_range` is 20.2 to 26.8% at the eight points where the bench ran through (run `osc9`, commit acd1564, schematic), and 20.2% at fast 125 C is the least. The larger step has two costs:
- The frequency at code 32 rose by about 5%, so band 15 no longer reaches 3.2 GHz inside the window at fast -40 C.
- At slow 125 C, `gyr` reaches 2.16 V at code 63 with VDDA at 2.375 V, and the unit sources run out of headroom above about 2.04 V. The `dac` bench's steps there fall from 1.10 LSB at low codes to 0.52 LSB at code 63, an error of 0.48 LSB against the 0.5 allowed (run `dac_sf`, commit 917929a). That bench still feeds the ideal PTAT current, about 1.1 times what R1 gives at slow, so it overstates the span there.

The next step is to keep `gyr` at code 32 where the 5.75 mV step put it and to spread the larger range around it, for example with a fixed PTAT current drawn from `gyr_raw`, so that code 63 keeps its headroom at slow 125 C.
