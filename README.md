# dulgyro

dulgyro is an integer-N charge-pump clock multiplier in IHP SG13G2. It multiplies a 100 MHz reference by 32 to make the 3.2 GHz forwarded clock of a die-to-die transmitter. Its oscillator has no coil. The tank inductance is a gyrator of two emitter-degenerated HBT transconductors loaded by a cap_cmim, so a PHY with many lanes spends no coil area on its clocks. Because the gyrator's inductance follows its transconductance, and that drifts with temperature, the tank bias is set by a 6-bit DAC that a drift calibration can step while the loop stays locked.

```
 ref_in 100 MHz                                          clk_outp/n 3.2 GHz
   |                                                           ^
 [pfd]--up/dn--[cp]--vctrl--+--[aivco_core]--tank--+----[cml_buf]--> forwarded-clock driver
   ^  perr       ^   |      |   ^       ^          |
   |        icp[3:0] [lpf] [vctrl_win] band[3:0]   +--[cml_div2]x3--[cml2cmos]--400 MHz--+
   |                         | win_hi/lo   ^                                            |
   |                         |        [gyro_dac]<--dac[5:0]                    [cmos_div4]
   +----------------- fb 100 MHz, state[1:0] ---------------------------------------+
 [bias_dvbe] --> every block's bias
```

## Results

RESULTS_TABLE

A figure marked schematic comes from the xschem netlists simulated with the kit's models, junction areas from the kit's defaults and estimated wire loads. No block is drawn yet, so there are no extracted figures. Rows that are not met, and parts that are not built, are listed in `signoff/pending` with their reasons.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. The project's own checks are judged by `signoff`, whose last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | Netlists every leaf, runs the unit tests, runs `signoff run signoff/dulgyro.toml` over every corner, and prints `signoff/pending` |
| `make lock` | Runs the closed transistor loop at the typical corner and writes `doc/lock_transient.png` |
| `make netlists` | Netlists the xschem leaves into `build/xschem` |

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
| icp[3:0] | in | 1.2 V | Pump current, 150 uA + 15 uA a step |
| pre[1:0] | in | 1.2 V | Preset of vctrl: 00 released, 01 0.4, 10 0.5, 11 0.6 VDDA |
| cp_en, bias_en, dac_fast, win_en, div_rst_n | in | 1.2 V | Pump enable, bias enable, DAC filter bypass, window comparator enable, divider reset |
