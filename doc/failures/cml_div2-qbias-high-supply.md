# cml_div2: bias sink over its Vce rating at the highest supply

QBIAS sinks the replica current through RA and QREP, so its collector is `cbias`, the clock pairs' base bias, one Vbe and the RA drop below `va`. RA drops 0.3 V at 40 uA. The instances fed 30 and 20 uA (`xdiv2`, `xdiv3`) drop only 0.22 and 0.15 V there, and at VDDA 2.625 V their QBIAS had more than 1.6 V from collector to emitter. With the stage clocked, the ripple on `cbias` added up to 2 points.

A 14 kOhm rppd (RCOL, 0.5/28.3 um, twice the length of RA) now sits between `cbias` and the collector of QBIAS. It carries the replica current, which QBIAS sets, so it takes 0.26 to 0.29 V of Vce at 20 uA and 0.51 to 0.57 V at 40 uA and leaves `cbias` where it was. At 2.375 V, `cbias` moved by under 1 mV at every corner and instance, and the lowest Vce of QBIAS is 0.45 V (40 uA, slow -40 C, 1.05 V before, runs `build/qb/lowb` and `build/qb/after_low`).

The table gives QBIAS in percent of its rating at 2.625 V for the 40, 30 and 20 uA instances (the three stages chained alone with `cml2cmos` as the last load, schematic). The clocked figure is the largest over 8 ns with a 3.2 GHz drive.

| Corner | Operating point before | After | Clocked before | After |
|---|---|---|---|---|
| typical 25 C | 88.3, 95.7, 103.3 | 53.8, 69.8, 86.0 | 89.7, 98.2, 105.2 | 55.8, 71.9, 87.3 |
| slow 125 C | 92.5, 100.6, 108.7 | 57.3, 74.2, 90.8 | 93.8, 102.8, 110.4 | 58.9, 75.8, 91.9 |
| fast -40 C | 87.0, 93.7, 100.5 | 55.1, 69.7, 84.5 | 88.6, 96.2, 102.2 | 57.3, 71.9, 85.9 |

Runs `build/qb/before/op_*`, `clock_*` and `build/qb/after/op_*`, `clock_*`. At 2.625 V outside these corners, the 20 uA instance went from 111.7 to 95.3% at fast 125 C and from 110.2 to 92.8% at typical 125 C (`build/qb/before_extra`, `build/qb/after_extra`). The largest device of the block is now the 20 uA instance's follower sink QSP at 98.2% clocked at slow 125 C, which the resistor does not change.

With the bias current stepped on in 100 ns at 2.625 V and the 3.2 GHz drive running, read for 1.3 us, the largest QBIAS is 91.6% at slow 125 C and 85.8% at fast -40 C, and the largest device of the block is 98.0% (QSP, slow) and 90.1% (xdiv1's QCM1, fast) (`build/qb/after/startclock_*`). Before the change the fast run gave 102.2% on QBIAS (`build/qb/before/startclock_fast`), close to the 103.8% of the top level's enable run. The rail comes up after the current has settled, so no partial-bias state passes the operating point.

The `divider`, `div2` and `divider_fast` benches at typical, slow and fast keep every count at 32. The divider supply moved by -0.03% (3.7582 to 3.7571 mA at typical) and every other figure by 0.06% or less (runs `build/qb/before_*` and `build/qb/after_*`). The `make biasoff` enable run was not repeated.
