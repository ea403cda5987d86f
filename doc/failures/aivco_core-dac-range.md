# aivco_core: bias DAC range lost to emitter degeneration

## Case
With each gyrator Gm held within 5% of its small-signal value at 0.5 V peak, the degeneration voltage is several times 2VT, so Gm is set by the emitter resistor and hardly by the tail current. A DAC that trims the gyrator tail current then moves the frequency by only a few percent over its whole range, far short of the 0.3% per LSB and +-9.6% that the drift calibration needs.

## Simulation
The core was run at typical, band code 3, vctrl 1.25 V, with the gyrator tails fixed and a thick-oxide NMOS across each inter-emitter degeneration resistor, its gate swept from 1.3 V to 2.2 V. The frequency went from 3.08 GHz (MOS off) to 3.44, 3.91 and 4.30 GHz, so a gate voltage on a parallel MOS resistance has ample authority where a tail-current DAC would not.

## Fix
The gyrator tails are constant (mirrored from ib_neg, PTAT, which also keeps re = VT/I constant over temperature). Each transconductor has its tail split in two with the degeneration resistor between the emitters, and an sg13_hv_nmos in parallel with that resistor. Its gate is `gyr`, a filtered voltage from gyro_dac referred to VDDA, between 1.59 V (code 0) and 2.19 V (code 63) in steps of about 9.5 mV. Because both source and drain of the MOS move differentially about a fixed common mode, its triode conductance stays nearly linear over the swing.
