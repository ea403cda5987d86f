# gyro_dac: the DAC started microseconds after bias_en

The band search counts the oscillator for the first time 1.32 us after `bias_en` rises. In a transient from `bias_en` with VDDA up, no initial condition and the Start step's drive (`dac_fast` high for 1 us), at the lock point of each corner, the tank ran over that first count at 2.1675, 2.1308 and 2.2145 GHz at typical, slow and fast, 32.2, 33.3 and 30.9% under its settled frequency at the same codes and vctrl. `gyr` and `gref` stayed near 0.13 V, so the gyrator's trim devices were off. The search would read about 173 counts against 256 whatever the band (`model` bench's start transient on the DAC as it was, runs base2_typical, base2_slow and base2_fast, schematic).

## Cause

The mirror gate `pb` of the 63 unit sources and MPR, about 2,900 um2 of thick-oxide gate, was pulled down by MNO's 2 uA alone. It took 2 to 3 us to reach the PMOS threshold, and only then did the DAC's 12.6 uA start to charge CF and CR (2.5 pF) from 0.13 V to about 1.5 V. `dac_fast` bypasses RF only, so it could not help. At slow the bias cell itself brings `ib_dac` up 0.6 to 1.1 us after `bias_en`, which leaves the DAC under 0.3 us before `dac_fast` falls.

## Fix

While `dac_fast` is high, a start kick compares a sense device on `pb` (MSS) with two reference units (MST). Ten times the sense's shortfall pulls `pb` down (MKO) and precharges `gref` and `gyr_raw` through followers held a Vgs under `pb` (MKB, MCL, MCG). The kick fades at about 90% of the unit current, and MPR and MNO, now twice as large at the same ratio, take `pb` the rest of the way twice as fast. A hold (MHP, MHN, CH) keeps RF bypassed until about 1.9 to 2.3 us after `bias_en`, so `gyr` follows the DAC and the bias cell through the first count instead of lagging behind the 0.43 us filter. With `dac_fast` low no added device is meant to carry current, and the `dac` bench gives the step errors it gave before at every point but fast 125 C, where it rose from 0.0024 to 0.0262 LSB (clean-clone CI run of commit 6772150); leakage of the precharge path into `gref` and `gyr_raw` is a likely cause and has not been checked.

Over the first count the tank is then 0.062% low at typical, 0.284% low at slow and 0.013% high at fast, against the 0.39% of one count (runs fin_typical, fin_slow and fin_fast, schematic); over the count's first 30 ns it is 0.148, 1.002 and 0.065% low. With the hold ending about 0.5 us sooner the slow figure was 0.443% low (run m2_slow). A transient of the whole 1.55 us with the tank running throughout (5 ps step, about 28 CPU-minutes) gave 3.1953 GHz at typical over 1.32 to 1.35 us, against 3.1952 GHz from the bench's damped run and restart with a 5 ps step (runs full_mend_typical and m2_typical). The damped run and restart also reproduce the figures of the DAC as it was above.

## Attempts not kept

In a reduced deck (bias cell, DAC and the core's `gref` replica, tank absent): a kick that stopped only at the final current overshot `pb` by 20 to 30 mV, and a sense of ten exact units had too much drain capacitance to stop the kick in time. A buffered mirror (MPR's drain apart from `pb`, a follower between them) settled in 0.3 us but left `pb` driven low with the bias off and moved the DAC's static current by 1.6%. MPR at three and four times its size gave -0.85 and -1.12% at slow over 1.32 to 1.35 us, against -0.96% at twice (runs varB_slow and varC_slow).
