# dulgyro

dulgyro is an integer-N charge-pump clock multiplier in IHP SG13G2. It multiplies a 100 MHz reference by 32 to make the 3.2 GHz forwarded clock of a die-to-die transmitter. Its oscillator has no coil. The tank inductance is a gyrator of two emitter-degenerated HBT transconductors loaded by a cap_cmim, so a PHY with many lanes spends no coil area on its clocks. Because the gyrator's inductance follows its transconductance, and that drifts with temperature, the tank bias is set by a 6-bit DAC that a drift calibration can step while the loop stays locked.

```
 ref_in 100 MHz                                          clk_outp/n 3.2 GHz
   |                                                           ^
 [pfd]--up/dn--[cp]--vctrl--+--[aivco_core]--tank--+----[cml_buf]--> forwarded-clock driver
   ^  perr       ^   |      |   ^       ^          |
   |        icp[4:0] [lpf] [vctrl_win] band[3:0]   +--[cml_div2]x3--[cml2cmos]--400 MHz--+
   |                         | win_hi/lo   ^                                            |
   |                         |        [gyro_dac]<--dac[5:0]                    [cmos_div4]
   +----------------- fb 100 MHz, state[1:0] ---------------------------------------+
 [bias_dvbe] --> every block's bias
```

## Results

Every figure below is from the schematic: the xschem netlists simulated in ngspice with the kit's models, the kit's junction areas and estimated wire loads. The layout is not built yet, so no figure comes from an extracted layout; the rows of the `model` bench are estimates of the loop model, fed by the block benches at each corner. Every figure comes from one run, `signoff run signoff/dulgyro.toml` (through `.ci/run`) on a clean clone of commit 6dbe933 with an empty HOME, except the whole transistor lock run, which comes from `make lock` (run `lock`, on the working tree that became commit 70bd921; it has not been rerun since, and both the core, which now has its bias-off clamp and the gyrator's wire loads, and the bench code that it shares with the oscillator and model benches have changed since). The DAC's start kick and bypass hold came after that run: the rows `start_frequency`, `cold_start` and `dac_monotonic` come from the clean-clone CI run of commit 7f4ea6c (exit 0, SIGNOFF OPEN; the run-time record, section "Clean-clone run of commit 7f4ea6c"), and the other rows keep the figures of the run of 6dbe933. The lock rows at every corner come from the two-run method: `lock_error_ps` from the settling run (behavioural oscillator and dividers fitted at the corner, every other block on transistors), and the other loop figures from ten reference cycles of the whole transistor deck. Where a cell of an oscillator or DAC row lists three figures they are at -40, 25 and 125 C.

| Row | Specification | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Lock, whole transistor loop from a 0.7 ns step (`lock_typical`, `make lock`) | at most 50 ps | 42.9 ps | | | `loop` whole run, 500 ns, schematic |
| Lock, settling run (`lock_typical`, `lock_corners`) | at most 50 ps | 17.7 ps | 27.6 ps | 20.3 ps | `loop`, settling run |
| Phase step at the first edge (`lock_from_step`) | at least 400 ps | 702.1 ps | 698.1 ps | 699.9 ps | `loop`, ten transistor cycles |
| Model against transistors (`model_agreement`) | at most 20% of the step | 12.3% | 19.8% | 15.4% | `loop`, ten transistor cycles and the model |
| Power, both supplies (`power`) | at most 40 mW | 33.9 mW | | | `loop`, ten transistor cycles |
| Device stress in the loop (`stress_loop`) | at most 100% | 118.2% (not met) | 105.2% (not met) | 125.1% (not met) | `loop`, ten transistor cycles |
| Loop bandwidth (`bandwidth_low`, `bandwidth_high`) | 4 to 6 MHz | 4.43 to 5.43 MHz | 4.90 to 5.98 MHz | 3.87 (not met) to 4.73 MHz | `model`, model from block benches, over the calibration window, pump code by the logic's own rule |
| Phase margin (`phase_margin`) | at least 55 deg | 66.7 deg | 65.2 deg | 65.5 deg | `model`; the short `loop_gain` bench gives 66.2, 65.0 and 65.1 deg from the 3 ns tuning runs (`loop_gain_phase_margin`, a row of the project's own) |
| Jitter, 100 kHz to 50 MHz, estimate with each device's flicker (`jitter`) | at most 5 ps rms | 5.72 ps (not met) | 7.03 ps (not met) | 6.77 ps (not met) | `model`, estimate |
| Tank frequency over the band search's first count, from `bias_en` with VDDA up (`start_frequency`, a row of the project's own) | within 0.39% of settled (one count) | -0.066% | -0.291% | -0.099% (band 15) | `model`'s start transient at its lock point (clean-clone CI run of commit 7f4ea6c: band 7 at 0.512 VDDA, band 1 and band 15); +0.010% at fast in band 14 (`make startup`, run `nd_fast14`, commit e70df0e), schematic |
| Cold start to lock (`cold_start`) | at most 20 us | 17.83 us | 18.90 us | 18.31 us | `model`, the controller's Python reference around the cycle-level plant, the oscillator at the share of its settled frequency that the start transient reads over the first count; clean-clone CI run of commit 7f4ea6c (fast's lock point in band 15, its cold start locked in band 14) |
| Lock lost over the -40 to 125 C ramp (`temp_ramp`) | none | 0 | 0 | 0 | `model`, ramp at 100 C/s and back |
| Drift calibration steps over the ramp (`temp_ramp_calibrates`) | at least 1 | 5 | 11 | 6 | `model` |
| 3.2 GHz within the window (`reach_3g2`) | 25 to 75% | 56.3, 52.0, 57.9% | 61.2, 41.8, 49.5% | 56.6, 48.3, 53.2% | `osc` |
| Band overlap (`band_overlap`) | at least 33.34% | 125.0, 111.4, 99.5% | 84.7, 76.1, 66.4% | 154.4, 139.9, 127.0% | `osc` |
| Oscillator stress (`stress_oscillator`) | at most 100% | 80.8, 81.5, 83.6% | 82.3, 82.6, 84.1% | 84.1, 80.1, 82.5% | `osc`, vctrl at 0 and VDDA, and the bias off at 2.625 V (72.3% at every point) |
| DAC range (`dac_range`) | at least 19.2% | 29.2, 29.0, 27.0% | 30.2, 30.3, 28.5% | 28.1, 27.8, 25.6% | `osc`, codes 0 and 63 |
| Tail sensitivity (`tail_sensitivity`) | at most 3% | 1.00, 0.74, 0.12% | 1.07, 0.72, 0.13% | 1.02, 0.74, 0.36% | `osc`, cross-pair tail at 80 and 120% |
| Supply pushing (`supply_pushing`) | at most 100 MHz/V | 64.2, 49.7, 56.2 MHz/V | 67.1, 47.8, 40.7 MHz/V | 59.9, 48.9, 71.2 MHz/V | `osc`, VDDA at 95 and 105% |
| KVCO at 3.2 GHz (`kvco_at_target`) | 220 to 550 MHz/V | 344, 316, 294 MHz/V | 363, 307, 253 MHz/V | 327, 285, 272 MHz/V | `osc` |
| Band plan margin for a further 5% extraction loss (printed by `osc`, no row) | top band at 0.65 VDDA at slow 125 C at least 3.37 GHz; bottom band at 0.35 VDDA at fast -40 C under 3.2 GHz by half a step | | 3.4368 GHz (2.03% over) | 104.6 MHz beyond the half step | `osc` |
| DAC step error (`dac_monotonic`) | at most 0.5 LSB | 0.0031, 0.0026, 0.0032 LSB | 0.0037, 0.0032, 0.0047 LSB | 0.0026, 0.0022, 0.0262 LSB | `dac`, 64-code DC sweep (clean-clone CI run of commit 7f4ea6c) |
| Static phase offset (`static_offset`) | at most 25 ps | 3.0 ps | 7.4 ps | 12.3 ps | `spur`, icp codes 0 and 31 |
| Reference spur (`ref_spur`) | at most -35 dBc | -55.9 dBc | -50.8 dBc | -59.6 dBc | `spur`, icp codes 0 and 31 |
| Output duty cycle (`duty_cycle`) | 47 to 53% | 49.97% | 49.94% | 49.97% | `buffer` |
| Duty cycle with mismatch (`duty_cycle_mismatch`) | 47 to 53% | 49.08 to 50.77% | | | `buffer`, 30 seeds |
| Divider count (`divider_count`) | exactly 32 | 32 | 32 | 32 | `divider` |
| First divider stage (`div2_count`) | exactly 32 | 32 | 32 | 32 | `div2`, 0.16 V tank swing at 3.2 GHz |
| First divider stage, highest band (`div2_count_fast`) | exactly 32 | 32 | 32 | 32 | `div2`, 0.16 V at 5.2 GHz |
| Whole divider, highest band (`divider_count_fast`) | exactly 32 | 32 | 32 | 32 | `divider_fast`, 0.16 V at 5.2 GHz |
| Bias start-up (`bias_startup`) | at most 12 us | 6.58 us | 7.06 us | 6.29 us | `bias`, 10 us supply ramp |
| Pump current, code 14 (`pump_current`) | 240 to 270 uA | 257.0 uA | 249.1 uA | 253.9 uA | `pump`, fed from `bias_dvbe` |
| Pump mismatch (`pump_mismatch`) | at most 2% | 0.46% | 1.54% | 0.62% | `pump` |
| PFD reset overlap (`pfd_overlap`) | at most 0.6 ns | 0.43 ns | 0.59 ns | 0.33 ns | `pump` |
| perr threshold (`perr_threshold`) | 250 to 400 ps | 300 ps | 420 ps (not met) | 220 ps (not met) | `pump` |
| Disabled pump holds vctrl (`pump_hold`) | at most 1 mV | 0.021 mV | 0.076 mV | 0.005 mV | `hold`, 1 us with the pump disabled |
| Controller bench (`logic_bench`) | no failed case | 2 of 14 fail (not met) | | | `logic`, cocotb in Icarus around the model's plant at every corner's parameters, the plant sets written by `make plant` on commit c781ef3 with the oscillator's start from the start transient (run `v7_logic`) |
| Calibration that cannot succeed (`logic_cal_fail`) | alarm raised | 1 | | | `logic` |
| Unknown outputs after reset (`logic_reset`) | none | 0 | | | `logic`, Icarus |

The same run took 71.9 minutes on 8 cores and 478 CPU-minutes, against the 45 minutes that CI must keep to and the 200 CPU-minutes that a 2-core machine needs (the run-time record, section "Clean-clone run of commit 6dbe933"). It ended SIGNOFF OPEN, with its three planted faults caught: every row that is not met stands, with its cause and best figure, in `signoff/pending`. The model picks the pump code by the logic's own rule, from counts at presets that are shares of VDDA, which the logic cannot know; that puts the bandwidth at 5.975 MHz at slow, just within its 6 MHz, and 3.87 MHz at fast, under its 4 MHz (design review, finding L4; the presets from a copy of `ib_cp` through an rppd string, finding V5, are the planned fix). The jitter estimate, 5.72, 7.03 and 6.77 ps, takes each device's flicker through its own effective ISF (finding V3), and bias-network flicker sets it at every corner. The planted C1 fault is judged on the short `loop_gain` bench, which gives the model bench's phase margin within 0.5 deg from its lock-point search and 3 ns tuning runs, without the warm ramp, the noise and the temperature runs.

The oscillator is the common-mode-controlled core (design review, sections "Review of the common-mode-controlled core" and "Review of the drawn core"). One loop sets the core's rail from the tank's common mode against a reference that tracks Vbe, the gyrator's tails and the cross pair carry PTAT currents, and the 6-bit DAC of unit devices adds its code times a step to a replica of the gyrator's emitter common mode (`gref`), which the core provides. While `dac_fast` is high, a start kick in the DAC pulls the units' mirror gate down and lifts `gref` and `gyr` until the units carry about 90% of their current, and the DAC keeps its filter bypassed for 0.9 to 1.3 us after `dac_fast` falls, through the band search's first count. The `model` bench checks this with a transient from `bias_en` at its lock point: the first 1.25 us run with the tank damped, the dividers replaced by the loads on their bias outputs, and a 100 ps step, then the tank starts undamped from that state, with its HBTs' thermal nodes from a settled run, and is read over the first count (`start_frequency`). The HBTs heat themselves, and the core's frequency settles for tens of nanoseconds after the oscillation starts. Every bench that reads the core's frequency or swing (`osc`, the `spur` bench's lock-point search and `loop`; the `dac` bench's row comes from a DC sweep) therefore starts each short deck from a snapshot of every node, electrical and thermal, taken at the end of a settled run in the same script (60 ns from a supply sweep, or 30 ns from the target band's settled run for the `osc` bench's end codes and tails), and the `osc` and `dac` benches take their bias from `bias_dvbe`, as the loop does. The core clamps itself whenever its own bias current is absent: two current comparators hold the rail at ground and the pass device off until `ib_neg` flows, so no logic level and no VDDD is needed for it. The output buffer, the dividers and the CML-to-CMOS converter run from local rails that their own bias current switches on in the same way, and the bias cell from a rail that `en` ramps up (the record "Oscillator core with its bias off", which also gives the top level with `bias_en` low from `make biasoff`). The gyrator's internal nodes `yp`/`yn` and its emitter nodes carry wire loads sized from the planned layout (8 fF and 2.5 fF a node), and the `osc` bench prints the band plan's margins for a further 5% loss of frequency in extraction (`top_margin_pct` at slow 125 C, `bottom_margin_mhz` at fast -40 C). The trials behind the core, the DAC and the pump are recorded in the failure notes under `doc/failures/`.

The kit's logic cells exceed the thin-oxide rating between their own inner nodes. The `kit_cells` bench runs them bare (`signoff sim signoff/dulgyro.toml kit_cells --corner typical`, no row uses it, so `signoff run` leaves it out). It gives 110.3, 103.2 and 116.9% for nand2_1 and 120.1, 113.6 and 124.9% for dfrbp_1 with a toggling reset at typical, slow and fast (schematic).

![Lock transient](doc/lock_transient.png)

The plot is drawn by `doc/plot_lock.py` from the lock record of `make lock` (typical corner, whole transistor loop, schematic).

![Phase noise by source](doc/phase_noise.png)

The phase-noise estimate at typical is drawn by `doc/plot_phase_noise.py` from the `model` bench's tables of the clean-clone CI run of commit 321a570 (model from block benches, an estimate): the closed loop by source on the left, and on the right the free-running oscillator, whose devices' flicker through their own effective ISF gives the 1/f^3 part, beside the coherent bound.

The controller `dulgyro_ctrl` (SystemVerilog under `rtl/`) starts the loop, searches the band, calibrates the loop gain, declares lock and steps the gyrator-bias DAC while locked. Its ports, sequence and registers are in [the controller description](doc/logic.md).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys with read_slang, Python 3 with numpy, scipy, matplotlib, pytest and cocotb, and the sign-off command `signoff`. The project's own checks are judged by `signoff`, whose last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | Netlists every leaf, runs the unit tests, runs `signoff run signoff/dulgyro.toml` over every corner, and prints `signoff/pending` |
| `make lock` | Runs the whole transistor loop from a 0.7 ns phase step at the typical corner for 500 ns (about 30 CPU-minutes, outside CI) and writes `doc/lock_transient.png` |
| `make noiseplot` | Draws `doc/phase_noise.png` from the `model` bench's noise-by-source table of the last `signoff run` (typical corner) |
| `make netlists` | Netlists the xschem leaves into `build/xschem` |
| `make warmcheck` | Compares the `osc` bench's warm-started figures with 100 ns runs of the same settings at typical 25 C and slow 125 C (outside CI) |
| `make loopslices` | Times a 20 ns slice of the whole transistor lock deck at slow and fast (outside CI) |
| `make biasoff` | Ramps the whole top level with `bias_en` low at slow 125 C and 2.625 V, and at fast -40 C with `bias_en` rising after the ramp and with VDDA rising while VDDD is 0, and writes each block's worst device stress into `build/biasoff` (outside CI; the enable run reads 1 us after the edge with a 6.25 ps step and takes over two hours, see `signoff/pending`) |
| `make startup` | Runs the `model` bench's start transient alone at typical, slow and fast, at lock points given by `DULGYRO_START_BAND` and `DULGYRO_START_SHARE` or found by its own search (outside CI) |
| `make plant` | Runs the `model` bench at typical, slow and fast and rewrites the logic bench's plant sets `tests/cases/plant_*.json` from it, each naming the command and commit (outside CI) |
| `make crossings` | Runs each block's shortest bench at the range crossings of the specification (outside CI) into `build/crossings` |

`.ci/run` installs what the checks need and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One xschem schematic a leaf, and the hand-written top level `dulgyro.spice` |
| `rtl/` | The controller `dulgyro_ctrl` in SystemVerilog, one module a file |
| `benches/` | ngspice decks and the Python bench scripts that the sign-off configuration runs |
| `model/` | The loop model: the sampled loop gain with its unity-gain frequency and phase margin, the gain calibration, the cycle-level event simulator, the phase noise by source and its jitter integral; and the measurement code of the benches (edges, frequency, duty, power, device stress) |
| `signoff/` | The sign-off configuration, the specification's limits and the pending list |
| `tests/` | Unit tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Design review, run times, design failures and plots |

## Top-level ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda, vddd, vss | supply | 2.5 V, 1.2 V, 0 | Analog and logic supplies |
| ref_in | in | 1.2 V | 100 MHz reference |
| clk_outp, clk_outn | out | CML | 3.2 GHz forwarded clock to the driver |
| fb, state0, state1 | out | 1.2 V | Divided clock and the Gray state of the last divide-by-4 |
| up, dn, perr | out | 1.2 V | PFD outputs and phase-error flag |
| win_hi, win_lo | out | 1.2 V | Control voltage above 0.6 or below 0.4 VDDA |
| band[3:0] | in | 1.2 V | Capacitor bank code (15 is the lowest frequency) |
| dac[5:0] | in | 1.2 V | Gyrator-bias code, preset 32 |
| icp[4:0] | in | 1.2 V | Pump current, 150 uA + 7.5 uA a step (code 14 is 255 uA) |
| pre[1:0] | in | 1.2 V | Preset of vctrl: 00 released, 01 0.4, 10 0.5, 11 0.6 VDDA |
| cp_en, bias_en, dac_fast, win_en, div_rst_n | in | 1.2 V | Pump enable, bias enable, DAC filter bypass, window comparator enable, divider reset |
