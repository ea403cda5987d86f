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

Every figure below is from the schematic: the xschem netlists simulated in ngspice with the kit's models, the kit's junction areas and estimated wire loads. The loop model and the layout are not built yet, so no figure comes from the model or from an extracted layout. Two runs are named. The block benches come from `signoff run signoff/dulgyro.toml` on a clean clone of the design before the last pump change (the change touches only the pump's switch drivers, and the pump bench was rerun after it at typical and slow with the same deck). The closed loop comes from the `loop` bench script run at the typical corner on the final netlists, with the same header and cells that `signoff run` gives it. Its lock error is still creeping up by about 0.3 ps a cycle at the end of the run, towards a static phase offset near 50 ps, so the 50 ps row holds with little margin.

| Row | Specification | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lock on transistors (`lock_typical`) | at most 50 ps | 46.0 ps | two-run method, not built | two-run method, not built | `loop` bench, whole transistor loop, 600 ns |
| Phase step at the first edge (`lock_from_step`) | at least 400 ps | 699.8 ps | not run | not run | `loop` bench |
| Power, both supplies (`power`) | at most 40 mW | 30.7 mW | | | `loop` bench, last 200 ns of the lock run |
| Device stress in the loop (`stress_loop`) | at most 100% | 117.4% (not met) | not run | not run | `loop` bench |
| 3.2 GHz within the window (`reach_3g2`) | 25 to 75% | 47.9, 56.1% and no figure at 125 C | 61.6% at -40 C, no figure at 25 and 125 C | 50.1, 46.0% and no figure at 125 C | `osc` bench at -40, 25 and 125 C |
| Band overlap (`band_overlap`) | at least 33.34% | 133.6, 88.7% | 97.9% at -40 C | 163.2, 153.2% | `osc` bench |
| Oscillator stress (`stress_oscillator`) | at most 100% | 88.7, 98.2% | 92.5% at -40 C | 97.7, 97.6% | `osc` bench, vctrl at 0 and VDDA |
| DAC range (`dac_range`) | at least 19.2% | 23.6, 16.5% | 22.7% at -40 C | 18.3, 13.9% | `osc` bench, codes 0 and 63 |
| Output duty cycle (`duty_cycle`) | 47 to 53% | 49.97% | 49.94% | 49.97% | `buffer` bench |
| Duty cycle with mismatch (`duty_cycle_mismatch`) | 47 to 53% | 49.13 to 51.72% | | | `buffer` bench, 30 seeds |
| Divider count (`divider_count`) | exactly 32 | 32 | 32 | 32 | `divider` bench |
| Bias start-up (`bias_startup`) | at most 12 us | 7.79 us | 7.74 us | 7.57 us | `bias` bench, 10 us supply ramp |
| Pump current, code 7 (`pump_current`) | 240 to 270 uA | 262.9 uA | 257.1 uA | no operating point | `pump` bench |
| Pump mismatch (`pump_mismatch`) | at most 2% | 0.50% | 1.65% | no operating point | `pump` bench |
| PFD reset overlap (`pfd_overlap`) | at most 0.6 ns | 0.44 ns | 0.58 ns | no operating point | `pump` bench |
| perr threshold (`perr_threshold`) | 250 to 400 ps | 300 ps | 420 ps | no operating point | `pump` bench |

Where a cell lists two figures for the oscillator rows they are at -40 and 25 C. At typical 125 C, slow 25 and 125 C and fast 125 C the core's gyrator transistors saturate at their operating point and the oscillator does not run. That and every other unmet row is recorded, with its cause, in `signoff/pending`.

![Lock transient](doc/lock_transient.png)

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. The project's own checks are judged by `signoff`, whose last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | Netlists every leaf, runs the unit tests, runs `signoff run signoff/dulgyro.toml` over every corner, and prints `signoff/pending` |
| `make lock` | Runs the closed transistor loop at the typical corner and writes `doc/lock_transient.png` |
| `make netlists` | Netlists the xschem leaves into `build/xschem` |
| `make crossings` | Runs each block's shortest bench at the range crossings of the specification (outside CI) into `build/crossings` |

`.ci/run` installs what the checks need and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One xschem schematic a leaf, and the hand-written top level `dulgyro.spice` |
| `benches/` | ngspice decks and the Python bench scripts that the sign-off configuration runs |
| `model/` | Measurement code (edges, frequency, duty, power, device stress) |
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
