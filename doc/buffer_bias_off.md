# Output buffer with its bias off

The output buffer (`cml_buf`) runs from a local rail `va` instead of VDDA. Every load resistor, follower collector, the collector of QH and every PMOS mirror source of the block returns to `va`, which a thick-oxide header feeds from VDDA. The header is held off and `va` is held at ground while the block's own bias current on `ib` is absent, and that current releases it. No logic level takes part, so the rail also stays down with VDDD absent.

| Device | Size (um) | Connection | Purpose |
|---|---|---|---|
| MH | hv pmos 1400/0.5, 70 fingers | VDDA to `va`, gate `hg` | header |
| MPU | hv pmos 0.3/20 | `off` to VDDA, gate vss | 0.5 to 1.2 uA, holds `off` at VDDA with no bias |
| MREL | hv nmos 2/1 | `off` to vss, gate `ib` | pulls `off` low once the bias flows |
| MI1P, MI1N | hv pmos 1/0.5, hv nmos 1/0.5 | `off` to `on` | inverter |
| MI2P | hv pmos 4/0.5 | `hg` to VDDA, gate `on` | turns the header off quickly |
| MI2N | hv nmos 0.3/10 | `hg` to vss, gate `on` | turns the header on slowly |
| MRD | hv nmos 1/1 | `va` to vss, gate `off` | rail to ground while the bias is absent |
| CVA | cap_cmim 40 x 40 | `va` to vss | 2.4 pF, 21 Ohm at 3.2 GHz |

Every device on `off`, `on`, `hg` and `va` is thick oxide, because each of these nodes swings over the whole supply.

## Normal operation

With the bias present, `ib` sits at 1.12 to 1.19 V, `off` and `hg` are within 10 mV of ground, and the rail is 25.7 mV below VDDA at 3.26 mA (slow 125 C, 2.375 V). The sense path then draws only MPU's 0.5 to 1.2 uA from VDDA. The rail drop lowers the block's current at slow by 1.6%, because MP1 runs close to the edge of saturation and loses some current with 26 mV less across it. The duty cycle does not move.

You can compare the `buffer` bench before and after the change with `signoff sim signoff/dulgyro.toml buffer --corner C -j 1` (runs `build/hb_before_C` and `build/hb_final_C`, schematic, 30 mismatch samples).

| Corner | duty_cycle (%) | duty_cycle_mismatch, 30 samples (%) | supply_ma |
|---|---|---|---|
| typical, before | 49.974 | 48.977 to 51.063 | 2.974 |
| typical, after | 49.974 | 48.982 to 51.112 | 2.968 |
| slow, before | 49.943 | 48.468 to 51.634 | 3.343 |
| slow, after | 49.943 | 48.485 to 51.657 | 3.288 |
| fast, before | 49.968 | 49.127 to 50.861 | 2.598 |
| fast, after | 49.968 | 49.131 to 50.926 | 2.599 |

Both rows are met at every corner. The mismatch samples keep their draws (correlation 0.98 to 0.997 sample by sample), and no sample moves by more than 0.21%.

The partial-bias clamps (section "Shutdown") were compared in the same way (runs `build/buf_before` and `build/buf_after`, schematic, 30 mismatch samples).

| Corner | duty_cycle (%) | duty_cycle_mismatch, 30 samples (%) | supply_ma |
|---|---|---|---|
| typical, before | 49.974 | 49.110 to 50.820 | 2.968 |
| typical, after | 49.974 | 49.079 to 50.770 | 2.967 |
| slow, before | 49.943 | 48.585 to 51.271 | 3.287 |
| slow, after | 49.943 | 48.563 to 51.235 | 3.286 |
| fast, before | 49.968 | 49.269 to 50.735 | 2.599 |
| fast, after | 49.968 | 49.232 to 50.673 | 2.598 |

Both rows stay met. The samples correlate by 0.990 to 0.999 with their earlier values, and no sample moves by more than 0.12%, because the three added devices take part in the mismatch draw. The input bias `bp` moves by 40 uV and the tail currents by 0.01%, so the load on the tank does not change. The `osc` bench at typical 25 C confirms it: the control voltage that reaches 3.2 GHz moves from 52.064 to 52.059% of the window, and the bottom band margin from 601.03 to 601.01 MHz (runs `build/osc_before` and `build/osc_after`, schematic).

## Bias off

The block alone was swept from 0 to 2.625 V of VDDA with no current into `ib`, the AC-coupled inputs at 0.27 VDDA and `.options rshunt=1e12`. Every device was read by the rule of the project's stress model (scratch script `build/hb_work/offsweep.py`, runs `build/hb_work/before_C` and `build/hb_work/final_off_C`).

| Corner | Worst HBT before | Worst HBT after | Worst MOS after | VDDA current before | VDDA current after |
|---|---|---|---|---|---|
| typical 25 C | 163.8% XQB1 | 20.3% XQH | 72.3% | 5.80 uA | 0.13 nA |
| slow 125 C | 163.4% XQB1 | 20.7% XQB1 | 72.3% | 5.65 uA | 20 nA |
| fast -40 C | 163.9% XQB1 | 26.6% XQH | 72.3% | 6.88 uA | 0.29 nA |

The remaining HBT figures come from the bottom of the sweep, where VDDA is below 0.43 V and MRD cannot yet hold the rail. The MOS figure is VDDA across a thick-oxide device.

## Start-up

MREL sets `off` against MPU, so the release threshold is a small share of the bias. These figures come from a DC sweep of the `ib` current at 2.625 V (runs `build/hb_work/thr_C_T`).

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| typical | 0.25 uA (0.73 V) | 0.75 uA (0.68 V) | 1.5 uA (0.57 V) |
| slow | 0.75 uA (0.77 V) | 1.25 uA (0.71 V) | 2.25 uA (0.61 V) |
| fast | 0.25 uA (0.73 V) | 0.25 uA (0.63 V) | 1.0 uA (0.53 V) |

The sweep step is 0.25 uA. MI2N is kept weak so that the header comes on 0.11 to 0.19 us after the release. By then the bias has reached 79% or more of its final value in every run below, and the rail rises over 0.13 to 0.35 us while the bias mirrors follow it. Note that the threshold must stay well below 0.9 V at slow 125 C. While the rail is still down, QB2 saturates and takes base current from `ib`, which then rests near 0.9 V until the rail comes up.

The transients hold VDDA at 2.625 V and drive the block's inputs from the `buffer` bench's tank stand-in and its load (scratch scripts `startup.py` and `enable.py`, with every run below in `build/hb_work`). Either a current source steps `ib` from 0 to 20 uA between 50 and 150 ns, or the bias cell's enable rises at 200 ns.

| Run | Corner | Worst HBT | Rail 10 to 90% | Result |
|---|---|---|---|---|
| `before_start_fast`, old block, current step | fast -40 C | 164.0% XQB1 while the bias is off, 91.6% from 300 ns | none | runs |
| `final_start_fast`, current step | fast -40 C | 96.6% XQB3 at 220 ns | 177 to 303 ns | runs, 2.93 mA |
| `before_start_slow`, old block, current step | slow 125 C | 163.8% XQB1 while the bias is off, 96.3% from 800 ns | none | runs |
| `final_start_slow`, current step | slow 125 C | 93.4% XQH in steady operation | 271 to 598 ns | runs, 2.99 mA |
| `final_en_fast`, bias cell enable | fast -40 C | 96.6% XQB3 at 469 ns | 426 to 550 ns | runs |
| `final_en_slow`, bias cell enable | slow 125 C | 88.6% XQH in steady operation | 552 to 897 ns | runs |

Every run finished without a time step too small, and no thick-oxide device exceeded 72.7%. The 96.6% peak at fast -40 C is QB3 while the rail rises ahead of `nt`.

With the partial-bias clamps, the same current step peaks at 97.4% on QB3 at 221 ns at fast -40 C and at 84.8% at slow 125 C, and QH no longer sets the steady figure (runs `build/pb/tran_b_fast` and `tran_b_slow`, section "Shutdown").

## Shutdown

When the bias goes away with VDDA up, the rail stays up until `ib` falls through the release threshold, and the block meanwhile runs on a partial bias. At fast -40 C `ib` decays slowly near 0.67 V, just below the threshold, so `off` takes about 100 ns to reach the inverter's threshold. MI2P then turns the header off within 20 ns and MRD takes the rail down in about 50 ns.

At a small bias the load resistors drop almost nothing, so the collectors of the tails and of QB1 sit at or within one Vbe of the rail, while their emitters fall toward ground with the current in the degeneration resistors. The collector of QB2 likewise follows the rail less one gate-source voltage of MP0. Without clamps the block therefore passed through states far above its rating at every shutdown.

| Run | Corner | Time above 100% | Peak |
|---|---|---|---|
| `final_tof_fast`, current falling over 100 ns | fast -40 C | 179 ns | 163.8% XQB1 |
| `final_turnoff_slow`, current falling over 100 ns | slow 125 C | 158 ns | 159.5% XQB1 |
| `final_disable_fast`, bias cell disabled | fast -40 C | 148 ns | 163.7% XQB1 |
| `final_disable_slow`, bias cell disabled | slow 125 C | 116 ns | 159.1% XQB1 |

A rail with the release transistor on the header gate and no inverters takes 12.2 us to come down at slow 125 C, because a microampere pull-up must then charge the header's gate (run `off_slow`, trial netlist kept in `off_slow/cells.spice`). That form is therefore not used. A stronger rail pull-down (8/0.5) or a sense path four times as strong changed the window by 20 ns at most, because the slow decay of `ib` sets it (runs `try_mrd8_disable_*` and `try_x4_disable_*`).

Three diode-connected HBTs (one emitter each) now limit the collectors that rose with the rail. At the full bias QCL and QPC are reverse biased, or forward biased by less than 0.4 V at fast -40 C, so they carry no current in normal operation. QHD carries the helper's own current and lowers its collector by one Vbe.

| Device | Connection | Purpose |
|---|---|---|
| QHD | `va` to `hc`, the collector of QH | takes one Vbe off the helper's Vce |
| QCL | `nbc` to `nt` | holds the collector of QB1 one Vbe above `nt` |
| QPC | `pd` to `nt` | holds the collector of QB2 one Vbe above `nt` |

At a partial bias QCL and QPC pass current into `nt`. QH then turns off and `nt` stays near 0.86 to 0.93 V instead of falling with the bias, which keeps some current in the tails and lifts their emitters. The shutdown transients below hold VDDA at 2.625 V, drive the inputs from the `buffer` bench's tank stand-in and its load, step `ib` from 0 to its full value between 50 and 150 ns and let it fall to zero between 1.0 and 1.1 us (scratch script `build/pb/tran.py`, schematic). Both blocks were run with the same deck.

| Run | Corner | Shutdown peak | Time above 100% | Start-up peak |
|---|---|---|---|---|
| `build/pb/tran_orig_fast`, without clamps | fast -40 C, 17.7 uA | 163.7% QB1 | 186 ns | 96.6% QB3 at 221 ns |
| `build/pb/tran_b_fast`, with clamps | fast -40 C, 17.7 uA | 106.4% QTP, QTN | 133 ns | 97.4% QB3 at 221 ns |
| `build/pb/tran_orig_slow`, without clamps | slow 125 C, 24.5 uA | 157.5% QB1 | 134 ns | 87.2% |
| `build/pb/tran_b_slow`, with clamps | slow 125 C, 24.5 uA | 108.3% QTP, QTN | 74 ns | 84.8% |

Without clamps QH, QB2 and every tail also passed 118% in these runs. With the clamps, QB1 stays at 99.3% or less, QH and QT1 below 98%, and QB2 reaches 106.0% at fast -40 C.

## Limits

The block stays within its rating with no bias and with its full bias, but not yet at every bias in between. You can see the window with a ramp of the `ib` current from 22 uA down to zero over 20 us at 2.625 V, slow enough to act as a DC sweep that follows the shutdown branch (scratch script `build/pb/sweep.py`, schematic). The slow 125 C runs stop at 2.4 uA, just above the release threshold. The table gives each HBT that passes 1.6 V of Vce while the rail is up, with its peak and the bias below which it is over its rating.

| HBT | fast -40 C | typical 25 C | slow 125 C |
|---|---|---|---|
| without clamps (runs `build/pb/orig_C`) | | | |
| QB1 | 163.6%, below 12.4 uA | 158.4%, below 10.7 uA | 142.1%, below 9.0 uA |
| QH | 120.1%, below 11.3 uA | 121.2%, below 13.0 uA | 123.1%, below 15.6 uA |
| QTP, QTN | 117.9%, below 7.6 uA | 119.4%, below 8.8 uA | 119.2%, below 10.5 uA |
| QT2 | 119.1%, below 6.5 uA | 119.8%, below 7.5 uA | 119.8%, below 9.1 uA |
| QT1 | 118.9%, below 4.7 uA | 118.4%, below 5.4 uA | 115.2%, below 6.3 uA |
| QB2 | 124.8%, below 3.5 uA | 116.0%, below 3.0 uA | 103.3%, below 3.0 uA |
| with clamps (runs `build/pb/b_C`) | | | |
| QTP, QTN | 103.4%, below 7.6 uA | 104.4%, below 8.8 uA | 104.9%, below 10.5 uA |
| QT2 | 101.6%, below 6.5 uA | 102.1%, below 7.5 uA | 101.8%, below 8.6 uA |
| QB2 | 106.8%, below 3.1 uA | within | within |

The tails of the second pair and of the followers remain 2 to 5% over, because their collectors sit one Vbe below the rail while `nt` is held only near 0.9 V. The bias cell gives 17.7 uA at fast -40 C, so no release threshold can separate the two states at every corner, and the rail cannot remove this last window. Two further changes are recorded in the failure note "cml_buf: partial bias above the Vce limit". A fix has to hold `nt` near 1 V at every corner while the rail is up, or let the rail follow the bias.

The top level with its bias off (`make biasoff`) has not been run again with this rail.
