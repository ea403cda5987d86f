# gyro_dac: code steps uneven in the 64-code sweep

The `dac` bench sweeps all 64 codes at DC with the DAC loaded by the core's `gyr` input and reports the largest deviation of a step from the mean step. With the present DAC (binary sinks of different lengths and widths, 0.31 to 10 uA, into a 30 kOhm rppd load from VDDA) it gave, at typical, 1.14 LSB at -40 C (smallest step -0.14 LSB, largest 1.93 LSB), 0.59 LSB at 25 C and 0.28 LSB at 125 C, against 0.5 LSB.

The bits are unlike devices, and the small ones run in weak inversion, where their currents follow their own threshold and subthreshold slope rather than the ratio of their sizes. The error grows when cold and is largest at the major carry (code 31 to 32).

The fix is to build every bit from one unit cell (bit k as 2^k identical unit current sources, here planned as hv PMOS sources from VDDA steered by hv PMOS switches either into the rppd load or straight into its return, so the return node carries a constant current), with the load returned to a replica of the trim MOS's threshold instead of VDDA. That DAC is not drawn yet.

## Unit current

The unit current also sets the DAC range over temperature. On the trial core, with `gyr` an ideal source at `gref` plus code times a PTAT step, a 5 mV step at 25 C gave 17.2% at slow 125 C and 17.4% at fast 125 C, short of the specification's 19.2%, and 5.75 mV at 25 C gave 19.7 to 23.8% at typical 25 C, slow 125 C, fast -40 C and fast 125 C (see "aivco_core: DAC range falls short at 125 C"). Size the unit cell so that 63 units into the rppd load give 63 x 5.75 mV at 25 C with a PTAT unit current, which is about 0.36 V full scale at 25 C, 0.28 V at -40 C and 0.48 V at 125 C. The rppd load then tracks the resistor corner, so derive the unit current from a voltage across the same rppd if the step must not follow the sheet resistance.
