# cml_buf: partial bias above the Vce limit

At 2.625 V with the rail up and the bias below 9 to 15.6 uA, QB1 reached 142 to 164% and QH, QB2 and every tail 103 to 125% (document "Output buffer with its bias off", section "Limits"). Three changes were tried on the same ramp of the `ib` current from 22 uA to zero over 20 us (scratch netlists, runs `build/pb/b_C`, `c_C` and `f_C`, schematic). The first was kept.

| Attempt | Change | fast -40 C | typical 25 C | slow 125 C |
|---|---|---|---|---|
| 1, kept | diode-connected HBTs QHD, QCL and QPC | 106.8% QB2, 103.4% QTP | 104.4% QTP | 104.9% QTP |
| 2 | attempt 1 with RH doubled to 922.6 um | not run | 101.3% QB2, 100.1% QTP | not run |
| 3 | attempt 1 with QCL and QPC replaced by hv NMOS cascodes on QB1 and QB2, hv NMOS cascodes on QT1, QT2, QTP and QTN, every gate on `x` | 96.4% QB3 | 86.5% QB3 | 86.0% QH |

Attempt 1 holds `nt` near 0.9 V at a partial bias, which is not high enough for the tails of the second pair and of the followers. Without QPC, QB2 reached 124.4% at fast -40 C.

Attempt 2 lifts `nt` further by taking less current from it. It halves the current that RH draws through QH in normal operation and still leaves QB2 and the follower tails at 100 to 101%.

Attempt 3 clears the ramp at every corner, and the `buffer` bench's duty cycle stays within 0.02% at typical and fast (runs `build/pb/bench_f_C`). At slow 125 C and 2.375 V, however, the thick-oxide cascodes need about 1.45 V of gate-source voltage, and `x` is only 1.85 V. The tails saturate and the supply falls from 3.29 to 2.76 mA. The cascode on QB2 also sits inside the loop that sets `x`, so it needs a diode-connected HBT from `pd` to its source to start. Without it the bench settled with the block off at slow (run `build/pb/bench_e_slow`).
