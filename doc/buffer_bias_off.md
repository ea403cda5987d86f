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

## Shutdown

When the bias goes away with VDDA up, the rail stays up until `ib` falls through the release threshold, and the block meanwhile runs on a partial bias. At fast -40 C `ib` decays slowly near 0.67 V, just below the threshold, so `off` takes about 100 ns to reach the inverter's threshold. MI2P then turns the header off within 20 ns and MRD takes the rail down in about 50 ns.

| Run | Corner | Time above 100% | Peak |
|---|---|---|---|
| `final_tof_fast`, current falling over 100 ns | fast -40 C | 179 ns | 163.8% XQB1 |
| `final_turnoff_slow`, current falling over 100 ns | slow 125 C | 158 ns | 159.5% XQB1 |
| `final_disable_fast`, bias cell disabled | fast -40 C | 148 ns | 163.7% XQB1 |
| `final_disable_slow`, bias cell disabled | slow 125 C | 116 ns | 159.1% XQB1 |

A rail with the release transistor on the header gate and no inverters takes 12.2 us to come down at slow 125 C, because a microampere pull-up must then charge the header's gate (run `off_slow`, trial netlist kept in `off_slow/cells.spice`). That form is therefore not used. A stronger rail pull-down (8/0.5) or a sense path four times as strong changed the window by 20 ns at most, because the slow decay of `ib` sets it (runs `try_mrd8_disable_*` and `try_x4_disable_*`).

## Limits

The block stays within its rating with no bias and with its full bias, but not in between. At 2.625 V and with the rail up, an HBT exceeds 1.6 V of Vce while the bias lies between the release threshold and 10 to 19.5 uA, depending on the corner. QB1 reaches 143 to 161% at the low end of that range, and QH sets the high end at 25 and 125 C (QB1 at -40 C). The bias cell gives 17.7 uA at fast -40 C, so no release threshold can separate the two states at every corner. The rail therefore cannot remove the 0.12 to 0.18 us of overstress at each shutdown. A fix needs a bias network in the block whose node voltages do not collapse at partial bias, mainly the collectors of QB1 and QH.

The top level with its bias off (`make biasoff`) has not been run again with this rail.
