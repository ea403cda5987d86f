# Oscillator core with its bias off

The core's rail regulator (MRA1 to MRA4, MPASS, CRAIL, CPG and RZ) takes its amplifier tail from `ib_neg`. While the bias cell is disabled (`bias_en` low in reset, or VDDD absent) that tail carries no current, nothing drives `pgate`, and in a supply sweep MPASS turned fully on and took the rail to VDDA. The thin-oxide loads MLXP/MLXN and the HBTs on the tank then saw more than their rating. The core now holds itself off whenever its own bias current is missing, with a clamp of thick-oxide devices that the bias current releases. No logic level takes part, so the clamp works with VDDD absent, and it will also serve a shared bias with no enable for each lane.

## Clamp

Two current comparators sense the bias. Each one sets a copy of the bias current against a weak device that is always on.

| Device | Size (um) | Connection | Purpose |
|---|---|---|---|
| MCLN | hv nmos 5/2 | `clamp` to vss, gate `ib_neg` | copy of MNW, pulls `clamp` low once the bias flows |
| MCLH | hv pmos 0.3/10 | `clamp` to VDDA, gate vss | about 1.5 uA, holds `clamp` high with no bias |
| MCLR | hv nmos 2/0.5 | rail to vss, gate `clamp` | rail to ground |
| MCLY | hv nmos 0.5/0.5 | `pcy` to vss, gate `clamp` | y load gates to ground with the rail |
| MCLB | hv nmos 0.5/5 | `bc1` to vss, gate `clamp` | starts the tap reference with no bias |
| MCLP | hv pmos 10/2 | `release` to VDDA, gate `pw` | copy of MPW, lifts `release` once the bias flows |
| MCLL | hv nmos 0.3/50 | `release` to vss, gate VDDA | about 1 uA, holds `release` low with no bias |
| MCLG | hv pmos 1/0.5 | `pgate` to VDDA, gate `release` | pass device off |

The rail clamp lets go first and the pass gate second, so MPASS never drives into MCLR. With the bias present `clamp` sits within 50 mV of ground and `release` within 50 mV of VDDA, so every clamp device is off and the comparators draw about 2.5 uA from VDDA.

`pcy` must follow the rail down, because MCY4 leaks it up to VDDA when its tail is off and MLYP/MLYN would then see the whole supply from gate to source. The tap reference (QB1, QB2 and their mirror) has a second state with no current, in which both collectors sit within a few hundred millivolts of VDDA. MCLB pulls `bc1` down while the bias is absent, so the reference runs in its working state, and QB1 and QB2 stay at most at 72% of their rating in a DC sweep. With the bias off the oscillator bench's circuit then draws 0.23 to 0.35 mA from VDDA, most of it in the running reference.

The release thresholds below are `ib_neg` currents from a DC sweep of the bias current into the comparators alone (schematic, 2.625 V, scratch deck `build/v1_scratch/thr2.sp`). The bias cell gives 17.7 to 22 uA.

| Corner | Rail clamp released at | Pass gate released at |
|---|---|---|
| typical -40, 25, 125 C | 1.71, 1.35, 1.01 uA | 2.54, 2.07, 1.56 uA |
| slow -40, 25, 125 C | 1.56, 1.24, 0.92 uA | 2.25, 1.87, 1.42 uA |
| fast -40, 25, 125 C | 1.86, 1.46, 1.09 uA | 2.87, 2.32, 1.73 uA |

Both clamps therefore release at 5 to 16% of the bias. At that point the regulator's amplifier has 1 to 3 uA of tail, and the tank common mode is below `vcm`, so it drives `pgate` down from VDDA and the rail rises under its control.

## Normal operation

The `osc` bench at typical 25 C was run on the same netlist without and with the clamp. The core netlist of both runs was frozen at the start of the work, and the clamp lines were added to it, so other changes to the schematic do not enter the comparison (schematic, command `python3 benches/osc.py` with the bench's environment set by hand).

| Figure | Without clamp (`build/v1_scratch/osc_before`) | With clamp (`build/v1_scratch/osc_after5`) |
|---|---|---|
| vctrl_at_target_pct | 52.041 | 52.032 |
| kvco_mhz_per_v | 315.87 | 316.00 |
| supply_pushing_mhz_per_v | 49.65 | 49.44 |
| swing_mv | 297.29 | 297.28 |
| dac_step_pct | 0.4756 | 0.4757 |
| tail_sensitivity_pct | 0.7314 | 0.7319 |
| top_band_ghz | 4.1442 | 4.1442 |
| tank_common_mode_v | 1.3632 | 1.3632 |
| stress_pct | 81.46 | 81.46 |

Every figure moves by less than 0.5% (supply pushing, a difference of about 50 kHz between its two runs at 3.2 GHz) and most by less than 0.05%, which is the bench's noise. An earlier sizing of the clamp (MCLN 1/2, MCLH 0.3/50, MCLB 0.3/50, run `build/v1_scratch/osc_after`) gave the same figures within 0.6%.

## Stress of the core with its bias off

The `osc` bench's `stress_pct` now takes three cases: vctrl at 0 and at VDDA with the bias on, and the bias cell disabled. The third is the end point of a DC sweep of VDDA from 0 to 2.625 V (VDDA +5%) with every other level in proportion and `en` at 0, read for every device of the core and the DAC by the same rule (npn13G2 Vce 1.6 V, thin-oxide MOS 1.32 V and thick-oxide MOS 3.63 V between any two terminals). The bench prints the worst device of each case and the case that sets the figure.

| Run (schematic, bias off, 2.625 V) | Without clamp | With clamp |
|---|---|---|
| typical 25 C (`build/v1_scratch/osc_before_newcheck`, `build/v1_scratch/offchk_a5_typical`) | 164.0% on XQCP (Vce), rail 2.62 V | 72.3% on XMF (VDDA on a thick-oxide device) |
| fast -40 C (`build/v1_scratch/offchk_b_fast`, `offchk_a5_fast`) | 164.0% on XQCP, rail 2.625 V, `pgate` 1.33 V | 72.3% on XMF, rail 0.067 V |
| slow 125 C (`build/v1_scratch/offchk_b_slow`, `offchk_a5_slow`) | 161.9% on XQCP, rail 2.61 V | 72.3% on XMF, rail 0.051 V |

Without the clamp, MLXP/MLXN also reached 126% and QF 123% in a plain operating point at typical (`build/v1_scratch/off_x`).

On the schematic as it stands, with the clamp and the gyrator wire loads, `signoff sim signoff/dulgyro.toml osc --corner fast --at temp=-40 --out build/v1_osc_fast_m40` gives `stress_oscillator` 84.1% (XQB2 with vctrl at 0, bias on) and 72.3% with the bias off (XMCLH, VDDA across a thick-oxide device), and meets every other row it judges. At slow 125 C (`build/v1_osc_slow_125`) the figure is 84.2% (XMLXP with vctrl at VDDA, bias on) and 72.3% with the bias off (XMCLH), with every row met.

## Bias cell with a switched rail

Every device of `bias_dvbe` that drew on VDDA now sits on a local rail, `rail`, which the thick-oxide header MR1 connects to VDDA while `en` is high. While `en` is low, MR3 holds the header's gate `ramp` at VDDA and MR2 holds `rail` at 0 V. Every node of the cell is then at ground, no HBT has any voltage across it, and every output is zero, which the consumers need (the core's clamp, for example, is released only by `ib_neg`). The cell's ports are unchanged.

When `en` rises, MR4 pulls `ramp` down with about 1 uA against CR, a Miller capacitor from `ramp` to `rail`, so the rail rises at 5 to 12 V/us instead of stepping. While the rail rises, the collectors of Q2, Q7 and Q8 follow it until the cell's current flows. Two start-up changes make that current flow early: MS3 is eight times stronger than before, so Q2 holds `pg` down as the rail climbs, and the new MS5 feeds the diode stack, so Q7 and Q8 conduct once the rail is near 1 V. Without MS5, the same ramp took Q7 to 102% at typical 25 C and 118% at fast -40 C (`noms5_en_*`).

ME1 and ME2, which pulled `pg` and `pv` to VDDA, are removed. With the rail at 0 V they have nothing to hold, and on a falling `en` they pulled `pg` up while Q2 still carried current, which took Q2 to 106.5% of its rating at fast -40 C.

| Device | Size (um) | Connection | Purpose |
|---|---|---|---|
| MR1 | hv pmos 100/0.5, 20 fingers | `rail` to VDDA, gate `ramp` | header, 13 to 33 mV drop at full load |
| MR2 | hv nmos 0.5/2 | `rail` to vss, gate `ramp` | rail at 0 V while disabled |
| MR3 | hv pmos 0.5/0.5 | `ramp` to VDDA, gate `en` | header off within nanoseconds of `en` falling |
| MR4 | hv nmos 0.3/50 | `ramp` to vss, gate `en` | 0.7 to 1.5 uA, sets the rail's slope with CR |
| CR | cmim 8 x 8 | `ramp` to `rail` | about 0.1 pF |
| MS3 | hv pmos 2/1, was 0.5/2 | `sx` to `rail`, gate `sdet` | start-up current into Q1 |
| MS5 | hv pmos 0.5/2 | `vs2` to `rail`, gate `sdet` | start-up current into Q5/Q6, off once `sdet` rises |

### Disabled

The figures below come from the cell alone with the `bias` bench's loads, in a DC sweep of VDDA from 0 to 2.625 V with `en` at 0 V and `.options rshunt=1e12` (scratch runs `build/hb_scratch/before_dc_*` and `after_dc_*`, schematic).

| Corner | Q2, Q7, Q8 before | Largest HBT after | VDDA current at 2.625 V, before and after |
|---|---|---|---|
| typical 25 C | 164.1, 132.5, 112.2% | 0.7% (Q7) | 22.05 uA, 0.04 nA |
| slow 125 C | 164.1, 164.1, 154.2% | 1.7% (Q7) | 1.54 nA, 1.50 nA |
| fast -40 C | 164.1, 164.1, 138.6% | 0.0% | 0.33 nA, 0.05 nA |

The largest stress of any device is then MR1 at 72.3%, with VDDA from drain to source. At typical and slow -40 C this sweep stops near 0.3 V with a NaN in Q1's temperature limiter, while every node is held by fA leakage. With `rshunt=1e10` it reaches 2.625 V with every HBT at 0.0% (`after_dc10_*`), and a 100 us supply ramp with `rshunt=1e12` gives at most 29% (`after_dcslow_*`). The operating point of the disabled cell at 2.625 V now converges at fast -40 C without any shunt (`after_op0_fast_m40`).

### Enable

With VDDA held at 2.625 V and `en` rising in 1 ns, `ib_cp` reaches 90% of its value 2 us after the edge in the times below (`before_en_*`, `after_en_*`). Every transient finished. After the change the largest Vce is that of Q2 or Q7 at its enabled operating point, within 0.4 points. Q7 and Q8 rise above their own operating points during the start but stay below that figure.

| Corner | Time to 90%, before and after | Largest HBT Vce, before | After |
|---|---|---|---|
| typical 25 C | 0.32, 0.52 us | 166.6% (Q2) | 69.7% (Q2) |
| slow 125 C | 0.45, 0.74 us | 165.6% (Q2) | 58.3% (Q7) |
| fast -40 C | 0.27, 0.35 us | 166.9% (Q2) | 79.9% (Q2) |

The slowest, 0.74 us, is within the controller's Start step of 100 reference cycles (1 us), but it leaves the core less time to start before the first band count. With `en` rising together with a 1 us VDDA ramp (`*_ramp_*`), `ib_cp` reaches 90% at 0.99, 1.09 and 0.90 us after the ramp starts (0.96, 1.07 and 0.90 us before), and the largest HBT falls from 112.5, 105.8 and 115.5% (Q7) to 69.3, 59.4 and 79.9%. The same checks at typical -40 and 125 C, slow -40 and 25 C and fast 25 and 125 C give at most 82.6%.

When `en` falls, the cell's own current empties the rail within about 20 ns. CPG and CPV carry `pg` and `pv` with it, to 0.4 to 0.7 V below ground, and they stay near there while that charge leaks away (-0.32 and -0.35 V after 50 us at typical, `after_gear_offlong_typical`). The junctions on those nodes then conduct only picoamperes. No HBT exceeds 83.3% on the way down (`after_off_*`), and a 200 ns low pulse on `en` restarts the cell normally (`after_glitch_*`).

### Bias bench

The `bias` bench (10 us supply ramp with `en` tied to VDDA) moves every output by -0.01 to -0.03%, the header's drop. Its start-up is slower by 0.03 to 0.24 us, because MR4 is weak while VDDA is below about 1.5 V, so CR and the header's gate capacitance hold `ramp` up and the rail trails VDDA by up to 0.7 V early in the ramp.

| Run | startup_us before | After | ib_cp_ua before | After |
|---|---|---|---|---|
| typical 25 C | 6.430 | 6.582 | 20.156 | 20.154 |
| slow 25 C | 7.400 | 7.536 | 19.694 | 19.691 |
| fast 25 C | 5.588 | 5.724 | 19.681 | 19.678 |
| slow 125 C | 6.822 | 7.059 | 19.716 | 19.712 |
| fast -40 C | 6.253 | 6.286 | 19.806 | 19.804 |

These are `signoff sim` runs in `build/hb_before_*` and `build/hb_after_*`. The `pump`, `buffer` and `dac` benches at typical move by under 0.03% (`build/hb_after_pump_typical`, `build/hb_after_buffer_typical`, `build/hb_after_dac_typical`). The buffer's mismatch row is the exception, because its random draws shift with the cell's new device list: its worst sample went from 51.06 to 49.10%, within 47 to 53% both times.

## CML blocks with switched rails

The output buffer, the three dividers and the CML-to-CMOS converter each run from a local rail `va` instead of VDDA. Every load resistor, follower collector and replica of the block returns to `va`, which a thick-oxide PMOS header feeds from VDDA. While the block's own bias current is absent, a weak pull-up holds the header off and an NMOS holds `va` at ground, so no HBT of the block has more than a few hundred millivolts across it. The bias current releases the header through an hv NMOS whose gate sits on the block's `ib` diode node, so no logic level takes part and the rails stay down with VDDD absent. The converter's inverters stay on VDDD. The buffer puts two small inverters between the sense node and the header's gate, so that its 1400 um header turns off within 20 ns of the bias going (document "Output buffer with its bias off").

| Block | Header | Release, pull-up | Rail capacitor | Drop at slow 125 C, 2.375 V |
|---|---|---|---|---|
| `cml_buf` | hv pmos 1400/0.5, 70 fingers | hv nmos 2/1 on `ib`, hv pmos 0.3/20 | 40 x 40 um (2.4 pF) | 25.7 mV at 3.26 mA |
| `cml_div2` | hv pmos 480/0.4, 48 fingers | hv nmos 2/1 on `ib`, hv pmos 0.3/20 | 40 x 40 um (2.4 pF) | 25.2 mV at 1.39 mA (40 uA instance) |
| `cml2cmos` | hv pmos 120/0.5, 12 fingers | hv nmos 5/1 on `ib`, hv pmos 0.3/4 | 26 x 26 um, and 18 x 18 um from `va` to the header's gate | 23 mV at 0.25 mA |

Each block alone was swept in VDDA from 0 to 2.625 V with no bias current, AC-coupled inputs at 0.27 VDDA and `.options rshunt=1e12` (scratch runs, schematic). The figures are the worst HBT by the rule of `model/stress.py`. Every thick-oxide device stays at or below 72.3%, which is VDDA across an off header.

| Block | Before, worst of typical 25 C, slow 125 C and fast -40 C | After: typical 25 C | slow 125 C | fast -40 C |
|---|---|---|---|---|
| `cml_buf` | 164% (QB1), tails 121 to 134% | 20.3% | 20.7% | 26.6% |
| `cml_div2` | 140% (QBIAS), follower sinks 138%, tails 115% | 17.1% | 14.8% | 22.8% |
| `cml2cmos` | 151% (QBIAS), tail 136% | 14.1% | 14.7% | under 15% |

The remaining figures occur only while VDDA is below about 0.45 V, before the header's state is defined. With the bias on, the `buffer`, `div2`, `divider`, `divider_fast` and `osc` benches at typical, slow and fast keep every row met, and their figures move by the header's drop or by bench noise (duty cycle within 0.11 percentage points, the divider supply by the pull-ups' 2 to 6 uA, the first stage's output swing by 0.25% from the release device's gate on `ib`). A bias current stepped on in 100 ns at 2.625 V starts every block at fast -40 C and slow 125 C with no HBT above its enabled operating point. Note that the release depends on the `ib` voltage, which the saturated HBTs of a block whose rail is still down hold near 0.85 V. A deck that starts a block from an `ib` level held lower (the loop bench once took the oscillator bench's resistor-terminated `ib_div3` and `ib_c2c` of 0.355 V as initial levels) keeps that block's rail off for microseconds.

## Top level

`make biasoff` runs the whole top level (`cells/dulgyro.spice` as the loop bench builds it, with the controller's reset codes: band 8, DAC 32, icp 14, every enable low, divider in reset, reference low) through `benches/bias_off.py`, and writes into `build/biasoff`. The operating-point search of the disabled top level fails (singular matrix and a NaN in an HBT's temperature limiter, at slow 125 C), so every run starts from zero supplies with `uic`:

| Run | Corner | Deck |
|---|---|---|
| dc | slow 125 C, VDDA 2.625 V, VDDD 1.26 V | both supplies ramped over 1 us with `bias_en` low, held to 2 us |
| enable | fast -40 C, 2.625 V, 1.26 V | the same ramp, then `bias_en` rising at 1.2 us, read for 1 us after the edge with a 6.25 ps largest step |
| supply | fast -40 C, 2.625 V | VDDA ramped over 1 us with VDDD at 0, read to 2 us |

The stress is the largest voltage of every watched pair over the whole run, by the loop bench's rule (`model/stress.py`), with the worst device of each block written to `stress_RUN.csv`. The dc and supply runs take a 100 ps largest step, and the truncation error sets the step while anything switches. The enable run takes the loop bench's 6.25 ps throughout, because larger steps stopped with "timestep too small" in the HBTs once the tank started (at 1.36 us with trap and 100 ps, 1.68 us with gear, and 1.35 us with trap and 20 ps, on the blocks as they were before their switched rails). A restart from the ramp's last state, which would keep 100 ps before the edge, failed at its first time point in the fixture's HBT.

With the switched rails in every block (schematic, runs `build/biasoff/slow_hot_high/spec/bias_off/slow_hot_high` and `build/biasoff/fast/spec/bias_off/fast`, 323 and 338 CPU-s):

| Block | dc, slow 125 C | supply, fast -40 C | Before the switched rails: dc, supply |
|---|---|---|---|
| aivco_core | 154.6% xcore.xqb2 c-e | 129.0% xqb2 | 154.6%, 129.0% |
| bias_dvbe | 72.3% xmr3 g-s | 72.3% xmr1 d-s | 163.5%, 164.0% (xq2) |
| cml_buf | 72.3% xmpu g-s | 72.3% xmh d-s | 163.4%, 164.1% (xqb1) |
| cml_div2 | 72.3% xdiv1.xmoff g-s | 72.3% xmoff g-s | 138.2%, 123.6% (xqbias) |
| cml2cmos | 95.5% kit inverter d-s | 72.3% xmh d-s | 141.3%, 124.2% (xqbias) |
| pfd, cp, lvl_up, cmos_div4, vctrl_win | 95.5% kit cells | 72.3% or less | 95.5%, 72.3% or less |
| gyro_dac | 72.3% xdac.xmr3 g-b | 72.3% xmg3 | 72.3%, 72.3% |

Every block but the core now stays within its rating with the bias off. The kit's logic cells reach 95.5% between their inner nodes at 1.26 V, which is known from every other use of them (110 to 125% in the lock run). The core's QB2 exceeds its rating only during the 1 us supply ramps, before the tap reference has started (see below). In both runs the core's own clamp holds, with its rail at 51 and 73 mV at the end.

The enable run with the 6.25 ps step ran for the bench's whole 120-minute limit, about 104 CPU-minutes on a machine shared with a CI run, and was stopped before it finished (run `build/biasoff/fast` on commit 775ceb1), so it has no figure yet and `make biasoff` failed. The bench's limit is now 240 minutes.

The enable run then finished on commit 1ac543f (`DULGYRO_BIASOFF_RUNS=enable signoff sim benches/biasoff.toml bias_off --corner fast`, run `biasoff_enable`, schematic, at nice 19 beside two CI runs): 6,049 CPU-s, 13,275 s, 352,026 time points. At its end the core's rail stood at 1.9 V with its clamp released and the tank running, and `ib_cp` and `ib_neg` were on. Worst device of each block over the whole run, and before the edge alone:

| Block | Whole run | Before the edge |
|---|---|---|
| aivco_core | 129.0% xqb2 c-e | 129.0% xqb2 c-e |
| cml_div2 | 103.8% xdiv3.xqbias c-e | 72.3% |
| cmos_div4 | 102.2% kit flop xf0.xn5 g-b | 95.5% |
| cml2cmos | 101.2% xqn c-e | 95.5% (kit inverter) |
| pfd | 100.5% kit cell x5.xn0 d-s | 100.5% |
| cp | 100.3% kit cell xup1.xn0 d-s | 100.3% |
| lvl_up | 99.1% | 95.5% |
| cml_buf | 96.6% xqb3 c-e | 72.3% |
| vctrl_win | 95.5% kit buffer | 95.5% |
| bias_dvbe | 80.3% xmr3 g-s | 72.3% |
| gyro_dac | 72.3% | 72.3% |

The core's 129.0% is the supply ramp's QB2 again (it is the same before the edge). After the edge, with the bias coming up and the loop's blocks starting, three figures pass their ratings: `xdiv3`'s QBIAS at 103.8%, the figure of the divider instances fed less than the 40 uA that RA was sized for, now in a transient (see the open items); `cml2cmos`'s QN at 101.2%, its start-up of the open items seen in the whole top level; and the kit logic cells at 100.3 to 102.2% while they first switch, against 110 to 125% in the lock run. The core's clamp released and its rail rose without any device of the core over 100% after the edge.

On the blocks as they were before their switched rails, it stopped with a time step too small at 1.36 us (trap, 100 ps) and 1.68 us (gear), by which point QAP/QAN had reached 117.7% and the buffer's tails 118.6% while the core's rail rose ahead of its tank.

### Open items

- In the core, QB2 exceeds 1.6 V during the 1 us supply ramps (129.0% at fast -40 C, 154.6% at slow 125 C), before the tap reference has started. CB (3 pF from `bc1` to VDDA) lifts `bc1` with the supply, so the reference starts only near 2.0 to 2.2 V. On the 10 us ramp of the bias cell's start-up it stays at 87.2 and 80.1%, and in the DC sweep of the `osc` bench under 72.3%. Three attempts are recorded and none is kept (failure notes "aivco_core: tap reference start-up loses the operating point" and "aivco_core: tap reference held off by CB during a fast supply ramp").
- When the buffer's bias falls while VDDA is up, its own bias network passes through partial-bias states in which QB1 and QH exceed their rating for 0.12 to 0.18 us (about 160% at the peak). A switched rail cannot remove this, because no release threshold separates partial from full bias at every corner (document "Output buffer with its bias off", section "Shutdown").
- In `cml2cmos`, a bias current stepped on in 100 ns at 2.625 V put 116.9% (fast -40 C) and 104.3% (typical 25 C) on the input pair while `va` passed about two Vbe, and with the bias falling over 100 ns its HBTs stayed above their rating for 0.65 to 0.99 us (121.5 to 137.9%) until the rail was down (block alone, schematic). The pair's bases now come from a divider off the collectors' common node instead of a replica hung from `va`, and QBIAS is gone. With the bias stepped on in 100 ns or 1 us and then falling over 100 ns, no HBT of the block passes 93.8% at fast -40 C, typical 25 C and slow 125 C (runs `build/c2c/a_*`, schematic; 104.7% on QP and 123.9% on QBIAS at fast -40 C before, `build/c2c/b_fast100`). The failure note "cml2cmos: HBTs over their rating while the bias starts and stops" gives the figures.
- The enable run at fast -40 C (above) put `xdiv3`'s QBIAS at 103.8% and `cml2cmos`'s QN at 101.2% after `bias_en` rose, and the kit logic cells at up to 102.2%. Repeated on commit 503f2b6, with the divider's collector resistor (below) but the converter and buffer as they were before their changes above, it gave `cml_div2` 95.8% at most (`xdiv3`'s follower sink QSP), and every other block as before: the core 129.0% (QB2, during the supply ramp), `cml2cmos` 101.2% (QN), `cml_buf` 96.6% (QB3) and the kit cells 100.3 to 102.2% (`DULGYRO_BIASOFF_RUNS=enable signoff sim benches/biasoff.toml bias_off --corner fast`, run `biasoff_enable2`, schematic, 6,349 CPU-s, 352,026 time points, at nice 19 beside a CI run). The run has not been repeated on the converter's and the buffer's changes.
- With the bias on at VDDA 2.625 V, QBIAS of the divider instances with less than the 40 uA that RA was sized for exceeded 1.6 V: 100.5% in `xdiv3` (20 uA) at fast -40 C, 108.7% in `xdiv3` and 100.6% in `xdiv2` (30 uA) at slow 125 C (operating point of the block alone, schematic). A 14 kOhm resistor in its collector, RCOL, now takes the excess. At typical 25 C, slow 125 C and fast -40 C the 20 uA instance's QBIAS is at 86.0, 90.8 and 84.5% in the operating point and at 87.3, 91.9 and 85.9% with the stage clocked, and at 91.6% (slow) and 85.8% (fast) with its bias stepped on in 100 ns (block chain alone, schematic, runs `build/qb/after/op_*`, `clock_*` and `startclock_*`; failure note "cml_div2: bias sink over its Vce rating at the highest supply"). The enable run above predates the resistor.

## Bias cell at fast -40 C

Before its switched rail, the bias cell alone, disabled at fast -40 C and 2.625 V, had no operating point with ngspice's default settings: gmin stepping and source stepping failed after "the temperature limiting function received NaN" (scratch run `build/v1_scratch/b_fast_-40`). Typical 25 C, slow 125 C, typical -40 C and fast 25 C solved. Every node of the disabled cell was then held only by junction and subthreshold leakage, which is fA at -40 C. Tying MS2's gate to VDDA, so that `sdet` is held, and shunting every inner node and output with 1 TOhm did not help. With `rshunt=1e12` or `gmin=1e-10` the operating point converged, and the cell then started from `en` to 0.98 V on `ib_neg`. The fault lay in the solver's start, not in the circuit.

With the switched rail every node of the disabled cell sits at ground, and this operating point converges without a shunt. A DC sweep of the disabled cell from 0 V still needs a shunt at -40 C, so decks that hold the disabled cell should keep one or start from zero supplies.
