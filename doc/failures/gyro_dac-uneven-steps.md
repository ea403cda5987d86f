# gyro_dac: code steps uneven in the 64-code sweep

The `dac` bench sweeps all 64 codes at DC with the DAC loaded by the core's `gyr` input and reports the largest deviation of a step from the mean step. With the present DAC (binary sinks of different lengths and widths, 0.31 to 10 uA, into a 30 kOhm rppd load from VDDA) it gave, at typical, 1.14 LSB at -40 C (smallest step -0.14 LSB, largest 1.93 LSB), 0.59 LSB at 25 C and 0.28 LSB at 125 C, against 0.5 LSB.

The bits are unlike devices, and the small ones run in weak inversion, where their currents follow their own threshold and subthreshold slope rather than the ratio of their sizes. The error grows when cold and is largest at the major carry (code 31 to 32).

The fix is to build every bit from one unit cell (bit k as 2^k identical unit current sources, here planned as hv PMOS sources from VDDA steered by hv PMOS switches either into the rppd load or straight into its return, so the return node carries a constant current), with the load returned to a replica of the trim MOS's threshold instead of VDDA. That DAC is now drawn, and its figures are given below. It is kept with the common-mode-controlled core on the `cmfb-core` branch, because it needs the core's `gref`, and neither is in the main line until the whole loop locks with the core.

## Unit current

The unit current also sets the DAC range over temperature. On the trial core, with `gyr` an ideal source at `gref` plus code times a PTAT step, a 5 mV step at 25 C gave 17.2% at slow 125 C and 17.4% at fast 125 C, short of the specification's 19.2%, and 5.75 mV at 25 C gave 19.7 to 23.8% at typical 25 C, slow 125 C, fast -40 C and fast 125 C (see "aivco_core: DAC range falls short at 125 C"). Size the unit cell so that 63 units into the rppd load give 63 x 5.75 mV at 25 C with a PTAT unit current, which is about 0.36 V full scale at 25 C, 0.28 V at -40 C and 0.48 V at 125 C. The rppd load then tracks the resistor corner, so derive the unit current from a voltage across the same rppd if the step must not follow the sheet resistance.

## Drawn unit-device DAC

Bit k is 2^k hv PMOS units of 2/10 um (one symbol with m = 2^k), each carrying 0.2 uA x T/298.15 K. The units mirror ten PMOS units fed from `ib_ref` through a 10:1 NMOS mirror. A pair of hv PMOS switches sends each bit either into `gyr_raw` or straight into `gref`, so `gref` always carries all 63 units. RD (rppd, 1 um wide, 28.75 kOhm) returns `gyr_raw` to `gref`, and RF (288 kOhm) with CF (1.5 pF to vss) filters `gyr`. A transmission gate shorts RF while `fast` is high, and CR (1 pF to vss) holds `gref` against the switch charge (see "gyro_dac: switch charge kicks gref at the major carry").

The figures below come from the schematic in a scratch deck. The core's replica is stood in by two diode-connected 5/0.6 um hv NMOS on 0.35 V, `gyr` is loaded by two gates of that device and 10 fF, and `ib_ref` is an ideal 20 uA x T/298.15 K. The steps are those of `gyr - gref` over the 64 codes at DC, at each corner's own VDDA (runs udac_sweep).

| Corner | Temp | Mean step | Smallest, largest step |
|---|---|---|---|
| typical | -40 C | 4.460 mV | 0.998, 1.001 LSB |
| typical | 25 C | 5.748 mV | 0.998, 1.001 LSB |
| typical | 125 C | 7.822 mV | 0.997, 1.001 LSB |
| slow | -40 C | 4.890 mV | 0.998, 1.001 LSB |
| slow | 25 C | 6.304 mV | 0.998, 1.001 LSB |
| slow | 125 C | 8.580 mV | 0.997, 1.002 LSB |
| fast | -40 C | 4.028 mV | 0.998, 1.000 LSB |
| fast | 25 C | 5.189 mV | 0.998, 1.001 LSB |
| fast | 125 C | 7.058 mV | 0.997, 1.001 LSB |

With VDDA at 2.375 and 2.625 V instead, every step stays between 0.997 and 1.002 LSB. The step follows the rppd corner in this deck (8.58 mV at slow 125 C against 7.68 mV for an exact PTAT step) because the ideal reference does not. On the chip `ib_ref` is dVbe over a 1 um wide rppd in the bias cell, so only the ratio of RD to that resistor sets the step.

With the kit's mismatch models the worst steps fall at the major carries (31 to 32, 47 to 48, 15 to 16):

| Corner | Temp, VDDA | Samples (seeds from 1) | Smallest step | Largest step | Spread of the mean step | Runs |
|---|---|---|---|---|---|---|
| typical | 25 C, 2.5 V | 100 | 0.794 LSB | 1.144 LSB | 0.93% | udac_mc_tt25 |
| slow | 125 C, 2.375 V | 40 | 0.836 LSB | 1.123 LSB | 0.68% | udac_mc_ss125 |
| fast | -40 C, 2.625 V | 40 | 0.744 LSB | 1.166 LSB | 1.11% | udac_mc_ff-40 |

The units stay saturated with `gref` lifted to 1.34 V at slow 125 C and 2.375 V, where `gyr` reaches 1.88 V at code 63 and the steps stay between 0.997 and 1.002 LSB. A step leaves 0.5 to 1.5 LSB only once `gyr` passes about 2.1 V (runs udac_headroom).

After a code step from 32 to 0, `gyr` settles to 1 LSB in 191, 243 and 154 ns with `fast` high, and in 1.75, 2.15 and 1.41 us with it low, at typical 25 C, slow 125 C and fast -40 C (runs udac_settle). The filter time constant is therefore at most about 0.62 us, and 256 reference cycles cover four of them.

The noise on `gyr` at code 32 is about 26 nV/rtHz at 1 MHz at all three points, mostly the thermal noise of RF. Through a continuous-time loop at 4.93 MHz and a `gyr` gain of 3.2 GHz/V (the trial core at fast -40 C), it gives 1.04, 1.07 and 1.02 ps from 100 kHz to 50 MHz (runs udac_noise). That is an estimate, and it leaves out the noise of the bias cell on `ib_ref`.

The DAC draws 11.5, 14.7 and 19.6 uA from VDDA at -40, 25 and 125 C, besides `ib_ref`. The project's `dac` bench joins `gref` to the core, so it has no figure until the core provides `gref`.
