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

## Top level

`make biasoff` runs the whole top level (`cells/dulgyro.spice` as the loop bench builds it, with the controller's reset codes: band 8, DAC 32, icp 14, every enable low, divider in reset, reference low) through `benches/bias_off.py`, and writes into `build/biasoff`. The operating-point search of the disabled top level fails (singular matrix and a NaN in an HBT's temperature limiter, at slow 125 C), so every run starts from zero supplies with `uic`:

| Run | Corner | Deck |
|---|---|---|
| dc | slow 125 C, VDDA 2.625 V, VDDD 1.26 V | both supplies ramped over 1 us with `bias_en` low, held to 2 us |
| enable | fast -40 C, 2.625 V, 1.26 V | the same ramp, then `bias_en` rising at 1.2 us, read to 3.2 us |
| supply | fast -40 C, 2.625 V | VDDA ramped over 1 us with VDDD at 0, read to 2 us |

The stress is the largest voltage of every watched pair over the whole run, by the loop bench's rule (`model/stress.py`), with the worst device of each block written to `stress_RUN.csv`. The largest step is 100 ps, and the truncation error sets the step while anything switches. The dc and supply runs took 255 and 287 CPU-s for about 20,000 time points each.

| Block | dc, slow 125 C | supply, fast -40 C | enable to 1.679 us (gear), fast -40 C |
|---|---|---|---|
| bias_dvbe | 163.5% xbias.xq2 c-e | 164.0% xq2 | 164.4% xq2 |
| cml_buf | 163.4% xbuf.xqb1 c-e | 164.1% xqb1 | 164.1% xqb1 |
| aivco_core | 154.6% xcore.xqb2 c-e | 129.0% xqb2 | 129.0% xqb2 |
| cml2cmos | 141.3% xc2c.xqbias c-e | 124.2% xqbias | 123.2% xqbias |
| cml_div2 | 138.2% xdiv3.xqbias c-e | 123.6% xdiv3.xqbias | 122.8% xdiv2.xqbias |
| pfd | 95.5% kit cell d-g | 1.2% | 100.5% kit cell d-s |
| cp | 95.5% kit cell d-g | 72.3% xmldn5 d-s | 100.3% kit cell d-s |
| lvl_up | 95.5% kit cell d-g | 72.3% xm2 d-s | 97.6% kit cell d-s |
| cmos_div4 | 95.5% kit cell d-g | 0.1% | 95.5% kit cell d-g |
| vctrl_win | 95.5% kit cell d-g | 72.3% xmeip d-s | 95.5% kit cell d-g |
| gyro_dac | 72.3% xdac.xmr3 g-b | 72.3% xmg3 | 72.3% xmr4 |

These are schematic figures from `build/biasoff/slow_hot_high/spec/bias_off/slow_hot_high`, `build/biasoff/fast/spec/bias_off/fast` and, for the enable run, `build/v1_biasoff_fast_gear/spec/bias_off/fast`. The enable run did not finish (see below), so its column holds the maxima of each pair up to the stop, which ngspice still printed. `DULGYRO_BIASOFF_METHOD` (trap or gear) and `DULGYRO_BIASOFF_STEP_PS` set the integration method and the largest step. The kit's logic cells reach 95 to 100.5% between their inner nodes at 1.26 V, which is known from every other use of them (110 to 125% in the lock run) and is not mended here.

In every run the core's own clamp holds: at the end of the dc run the rail is at 51 mV, `pgate` at 2.62 V, `clamp` at 2.62 V and `release` at 0 V, and the supply run ends with the rail at 73 mV. Note that the tank still sits at 0.71 V, held by the divider and buffer inputs, and that VDDA draws 1.6 mA with the bias off at fast -40 C.

### Open items

- HBTs whose collectors float to VDDA when their bias is off exceed 1.6 V of Vce in four blocks: bias_dvbe Q2 (its collector resistor returns to `pg`, which ME1 pulls to VDDA), the reference devices XQB1 of cml_buf and XQBIAS of cml_div2 and cml2cmos. They carry no current then, but the project's rule counts them. Each block needs its own hold-off, for example a collector clamp released by its own bias current like the core's. They are not mended.
- In the core, QB2 and QB1 exceed 1.6 V during the 1 us supply ramps (129% at fast -40 C, 154.6% at slow 125 C), before the tap reference has started. CB (3 pF from `bc1` to VDDA) lifts `bc1` with the supply at about 7.5 uA of displacement current against a few microamperes from MCLB, so the reference starts only near 2.0 to 2.2 V. In the DC sweep of the `osc` bench they stay under 72.3%. A slower ramp, or a stronger start once the clamp is up, is still to be checked.
- The enable run stopped at 1.356 us, 156 ns after the edge, with a time step too small in the driver fixture's HBT (xfcd.xqn), just as `clamp` released. A repeat with gear integration (`DULGYRO_BIASOFF_METHOD=gear`, run `build/v1_biasoff_fast_gear`) got to 1.679 us and stopped in XQTAN, as the oscillation began. Transients of the oscillator bench's circuit through the same release also stopped with a time step too small in a core HBT (typical 25 C at 269 ns and 1.417 us, slow 125 C at 423 ns, scratch runs `build/v1_scratch/tr_*`), with selft=0 as well. A repeat with trap and a 20 ps largest step stopped at 1.351 us on the bias cell's XQ1 (`build/v1_biasoff_fast_step20`). Until the enable run finishes, `make biasoff` fails.
- In the gear run the bias current rises about 110 ns after the edge, the rail clamp lets go 60 ns later with `ib_cp` at 0.89 V of its final 1.06 V, and the pass gate 60 ns after that. The rail then rises under the regulator from 0.27 V to 1.93 V in 250 ns. While it rises, the tank lags the y nodes, QAP and QAN reach 1.88 V of Vce (117.7%) and the buffer's output tails 118.6%. The start-up of the enabled core therefore still needs a rail that rises with the tank, and is not mended here.

## Bias cell at fast -40 C

The bias cell alone, disabled at fast -40 C and 2.625 V, has no operating point with ngspice's default settings: gmin stepping and source stepping fail after "the temperature limiting function received NaN" (scratch run `build/v1_scratch/b_fast_-40`). Typical 25 C, slow 125 C, typical -40 C and fast 25 C solve. Every node of the disabled cell is then held only by junction and subthreshold leakage, which is fA at -40 C. Tying MS2's gate to VDDA, so that `sdet` is held, and shunting every inner node and output with 1 TOhm did not help. With `rshunt=1e12` or `gmin=1e-10` the operating point converges, and the cell then starts from `en` to 0.98 V on `ib_neg`. The fault lies in the solver's start, not in the circuit, so the cell is unchanged. Decks that hold the disabled cell need a shunt or a start from zero supplies.
