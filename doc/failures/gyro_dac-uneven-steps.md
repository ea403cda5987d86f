# gyro_dac: code steps uneven in the 64-code sweep

The `dac` bench sweeps all 64 codes at DC with the DAC loaded by the core's `gyr` input and reports the largest deviation of a step from the mean step. With the present DAC (binary sinks of different lengths and widths, 0.31 to 10 uA, into a 30 kOhm rppd load from VDDA) it gave, at typical, 1.14 LSB at -40 C (smallest step -0.14 LSB, largest 1.93 LSB), 0.59 LSB at 25 C and 0.28 LSB at 125 C, against 0.5 LSB.

The bits are unlike devices, and the small ones run in weak inversion, where their currents follow their own threshold and subthreshold slope rather than the ratio of their sizes. The error grows when cold and is largest at the major carry (code 31 to 32).

The fix is to build every bit from one unit cell (bit k as 2^k identical unit current sources, here planned as hv PMOS sources from VDDA steered by hv PMOS switches either into the rppd load or straight into its return, so the return node carries a constant current), with the load returned to a replica of the trim MOS's threshold instead of VDDA. That DAC is drawn in `cells/gyro_dac.sch` with the common-mode-controlled core, whose `gref` it needs, and its figures are given below.

## Unit current

The unit current also sets the DAC range over temperature. On the trial core, with `gyr` an ideal source at `gref` plus code times a PTAT step, a 5 mV step at 25 C gave 17.2% at slow 125 C and 17.4% at fast 125 C, short of the specification's 19.2%, and 5.75 mV at 25 C gave 19.7 to 23.8% at typical 25 C, slow 125 C, fast -40 C and fast 125 C (see "aivco_core: DAC range falls short at 125 C"). Size the unit cell so that 63 units into the rppd load give 63 x 5.75 mV at 25 C with a PTAT unit current, which is about 0.36 V full scale at 25 C, 0.28 V at -40 C and 0.48 V at 125 C. The rppd load then tracks the resistor corner, so derive the unit current from a voltage across the same rppd if the step must not follow the sheet resistance.

## Drawn unit-device DAC

Bit k is 2^k hv PMOS units of 8/5 um with two fingers (one symbol with m = 2^k). The units mirror ten such PMOS units, fed from `ib_ref` through a 10:1 hv NMOS mirror of 2/8 um devices; `ib_ref` is the bias cell's PTAT output (20.4 uA at typical 25 C). A pair of 4/0.45 um hv PMOS switches sends each bit either into `gyr_raw` or straight into `gref`, so `gref` always carries all 63 units. RD (rppd, 1 um wide, 28.0 kOhm) returns `gyr_raw` to `gref`, and RF (288 kOhm) with CF (1.5 pF to vss) filters `gyr`. A transmission gate shorts RF while `fast` is high, and CR (1 pF to vss) holds `gref` against the switch charge (see "gyro_dac: switch charge kicks gref at the major carry").

The figures below come from the schematic in scratch decks, with `bias_dvbe` feeding `ib_ref` and the core's trim replica stood in by a diode-connected hv NMOS on 0.5 or 0.6 V, two trim gates and 10 fF on `gyr` (runs gdac_dc, gdac_mc, gdac_tran). Over the nine corner points, and with VDDA at 95 and 105% at slow 125 C and fast -40 C, the mean step is 4.44 mV at -40 C, 5.72 to 5.77 mV at 25 C and 7.71 to 7.82 mV at 125 C (PTAT, and nearly free of the rppd corner because `ib_ref` is dVbe over the same rppd), and every step lies within 0.019 LSB of the mean (worst: slow 125 C, 0.95 VDDA, replica at 0.6 V, step 62 to 63, where `gyr` reaches 2.03 V). In the `dac` bench, with the core itself on `gref`, the typical 25 C sweep gave 0.0026 LSB.

With the kit's mismatch models (seeds from 1) the smallest and largest steps were 0.809 and 1.320 LSB at typical 25 C (100 samples), 0.760 and 1.257 LSB at slow 125 C, 0.95 VDDA (40) and 0.758 and 1.390 LSB at fast -40 C (40), worst at the major carries (step sigma 0.099 LSB at 31 to 32). The mean step spreads by 6.5 to 7.5% with `ib_ref`, that is with the bias cell's Q1 and Q2, while the step against `ib_ref` spreads by only 0.9 to 1.3%.

After a code step from 32 to 0, `gyr` settles to 1 LSB in 206, 287 and 157 ns with `fast` high, and in 1.74, 2.15 and 1.41 us with it low, at typical 25 C, slow 125 C and fast -40 C. The DAC draws 11.7, 15.0 and 19.9 uA from VDDA at -40, 25 and 125 C (typical), besides `ib_ref`.
