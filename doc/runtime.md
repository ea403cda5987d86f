# Run time of the benches

Every time below is CPU time of one ngspice thread a run, on the schematic. Commits 775ceb1, 1ac543f, bfbedce and b9d0249, named below, were made on working trees whose commits did not reach main; their work reached main together, as the tree of b9d0249, in the commit that adds this sentence. Where a figure comes from a run made outside the CI run, the run is named; those runs were made on the working tree of commit 8411de3 with the drawn core, on an 8-core machine that other simulations shared.

## The loop bench

In CI the `loop` bench judges every corner by the two-run method. At its corner it finds the lock point and a tuning curve from 3 ns runs (13 vctrl values), measures the divider, PFD, pump and filter, and picks the pump code as the gain calibration does. Then it makes the settling run (behavioural oscillator and dividers fitted to those figures, every other block on transistors, at least 1.2 us with a 30 ps largest step), a pre-run of the whole transistor deck of at most 50 ns with the pump off, and ten reference cycles of the whole deck from the settling run's state with a 0.7 ns step. The cycle-level model then runs the same step. The whole deck runs with trap, KLU, a 6.25 ps largest step and one ngspice thread; larger steps stop with "timestep too small" in the HBT model with self-heating on.

| Run | Typical | Slow | Fast | Source |
|---|---|---|---|---|
| Tuning and block runs | 313 s | 543 s | 339 s | runs `loop_t3` (typical), `loop_t4` (slow), `loop_t5` (fast), `signoff sim` of the `loop` bench |
| Settling run, 1.2 us | 527 s (61,690 points, 20 ps largest step) | 445 s (61,982 points, 20 ps) | 407 s (43,446 points, 30 ps) | same runs |
| Pre-run of the whole deck (pump off) | 173 s, 45.8 ns to the first step edge | 147 s, 44.0 ns | 167 s, 42.8 ns | same runs |
| Ten reference cycles of the whole deck | 461 s (17,231 points) | 406 s (16,945 points) | 464 s (16,763 points) | same runs |
| Whole bench | 1,587 s (26.5 minutes) | 1,643 s (27.4 minutes) | 1,415 s (23.6 minutes) | same runs |

The typical and slow runs above used a 20 ps largest step in the settling run. With it the bench took 1,844 CPU-s (30.7 minutes) at fast (run `loop_t3`), over the 30 CPU-minutes that a CI bench may take at its corner, so the settling run's largest step became 30 ps (the edge errors move by 1.5 ps at 20 ps and by 4 ps at 40 ps against a 10 ps step) and the fb drive's fit makes five short runs instead of eight. Earlier, with the warm ramp's tuning curve and the core held as the settling run's vctrl load, fast took 2,208 CPU-s (run `loop2_fast/run1`); the bench now takes the 3 ns curve and the core's measured capacitance on vctrl instead (failure note "model: tuning curve from short runs is not warm").

### The whole transistor run (`make lock`)

`make lock` keeps the whole transistor loop from the 0.7 ns step at typical, outside CI: the warm search, a settled pre-run of 60 ns, an edge run of 28 ns and the lock run of 500 ns, at icp code 14. It was run once on the working tree that became commit 70bd921 (run `lock`, schematic; the files that the whole run reads were not changed after that run):

| Figure | Value |
|---|---|
| `lock_error_ps` (last 20 reference cycles) | 42.861 ps |
| `initial_error_ps` | 700.106 ps |
| `power_mw` (last 200 ns) | 33.464 mW |
| `stress_pct` | 118.06% (xpfd.x11, a kit dfrbp_1) |
| Lock run | 1,798 CPU-s, 80,611 points |
| Whole bench | 2,352 CPU-s (39 minutes) |

These figures equal those of the whole run in the clean-clone run of commit c82023a. signoff sim exits 1 there because `stress_loop` is missed, and `make lock` draws the plot from the record either way.

## The model bench

The `model` bench measures at its corner the lock point and a warm tuning curve from one slow vctrl ramp (350 ns a share of VDDA, up and down), the DAC step, the pump at codes 0, 14 and 31, the PFD, the divider, the filter, the oscillator's impulse sensitivity (24 differential kicks in one transient) and `.noise` at 12 bias points of its cycle, the pump's noise and the edge noise. In run `model_t5` (`signoff sim`, schematic, three corners at once on a machine shared with other runs) it took 928, 1,054 and 1,146 CPU-s at typical, slow and fast; the ramp is about 370 to 430 CPU-s of it and the oscillator noise runs about 300.

Since commit 6cdbdd2 the bench runs its independent parts side by side, at most three runs beside the lock-point search, each one ngspice thread in a folder of its own: the pump, PFD, preset-drive, perr and DAC-filter runs start at once, and once the lock point is found the warm ramp, the oscillator's noise runs, the two other temperatures and the filter share the three. At typical it took 7.7 minutes from start to end against 13.9 before, with every printed figure the same to the last digit (`signoff sim ... model --corner typical`, runs `model_base` on commit 646fdec and `model_new` on the working tree that became 6cdbdd2, schematic; 949 and 1,104 CPU-s, the second with an oscillator bench and `make warmcheck` running beside it). At fast it took 9.8 minutes and 1,309 CPU-s (run `model_fast`, the same working tree). Since commit 96d6b17 the warm ramp's two passes run as two transients side by side, each with its own run-in of 0.2 VDDA from the anchor (420 ns of simulated time in all against 350, but 210 ns from end to end), and the oscillator noise's frequency-modulation decks run beside the kick run and its twelve bias points three at a time. At typical the bench then took 6.2 minutes and 1,157 CPU-s (run `model_new2`, working tree that became 96d6b17, schematic): the oscillator noise runs printed the same figures as before, and the ramp's curve moved by at most 0.14 MHz (3.24975 against 3.24983 GHz at 1.55 V), KVCO at the lock point from 305.76 to 305.32 MHz/V, the bandwidth to 4.4151 to 5.3907 MHz and the jitter estimate to 3.6727 ps.

The start transient runs beside the others once the lock point is found: 1.25 us with the tank damped at a 100 ps largest step, then the first count with the tank running at 6 ps. Alone it took 900, 745 and 978 CPU-s at typical, slow and fast, most of it in the 710 ns with the tank running (runs `fin_typical`, `fin_slow` and `fin_fast`, `make startup` on the working tree of commit 4f2702b). It is then the bench's last run: the whole bench at typical took 2,777 CPU-s and 20 minutes on the shared machine (run `model_typ`). A transient of the whole 1.55 us with the tank running at 5 ps took about 28 CPU-minutes at typical (run `full_mend_typical`). With the dividers replaced by their bias loads in the damped run (commit e70df0e), the transient took 827, 685 and 941 CPU-s at typical, slow and fast in band 15, and 908 CPU-s at fast in band 14 (runs `nd_typical`, `nd_slow`, `nd_fast15` and `nd_fast14`, `make startup` with the lock points given).

## The oscillator bench's derived settings

Codes 0 and 63 and the cross-pair tails at 80 and 120% settle for 30 ns from the target band's settled run, with `gyr` and the DAC's inner nodes solved afresh, instead of 60 ns from their own supply sweeps; the supplies at 95 and 105% still settle from their own sweeps, because a warm start there came 0.9% off after 30 ns with every node held, or took as long as a sweep with only the temperature nodes held (scratch runs at typical 25 C, schematic). At typical 25 C the point took 581.7 CPU-s against 648.7, and its figures moved by under 0.02 percentage points: `dac_range_pct` 29.6118 against 29.5947, `tail_sensitivity_pct` 0.7704 against 0.7718 (runs `osc_new` and `osc_base`, schematic). `make warmcheck` compares each warm figure with the last 3 ns of a 100 ns run of the same setting (run `warmcheck`, working tree that became 6cdbdd2, schematic; 965 and 1,128 CPU-s):

| Setting | typical 25 C (band 9): warm against 100 ns | slow 125 C (band 2): warm against 100 ns |
|---|---|---|
| code 32 | +0.043% | +0.009% |
| code 0 | +0.052% | +0.028% |
| code 63 | +0.060% | +0.058% |
| tail 80% | +0.073% | +0.111% |
| tail 120% | +0.087% | -0.033% |
| VDDA 95% | +0.053% | +0.038% |
| VDDA 105% | +0.036% | +0.017% |

Every figure lies within 0.111% of its 100 ns run, against the check's 0.3%; with 60 ns runs for the codes and tails the largest was 0.042% (failure note "aivco_core: the drawn core's frequency settles for tens of nanoseconds after start", run `warm_t3`).

## The logic bench

The `logic` bench runs once, with no corner: the reset test, then fourteen cocotb cases of `dulgyro_ctrl` in Icarus around the model's plant. Run by hand on the working tree of commit 5f17b91 (`build/logic`) it took about 65 CPU-s, and with the reversed drift-step fault applied to a copy, 65.3 CPU-s; with the gain calibration's 2 us preset waits it took 84.1 CPU-s (`signoff sim signoff/dulgyro.toml logic`, working tree that became 6cdbdd2). With the three cases of the falling-edge pump stop, and the harness reading both `fb` edges, it took 106.1 and 124.1 CPU-s in two runs of the same tree on a shared machine, against 89.8 CPU-s before (runs `v6_logic` and `v6_logic_before`). The model bench's cold start and temperature ramp add about 10 to 20 CPU-s of Python, and its oscillator runs at the two other temperatures about 200 to 300 CPU-s: the bench took 1,208, 1,127 and 1,504 CPU-s at typical, slow and fast (runs `logic_model_typical`, `plant_t1` and `plant_t3`), and the loop bench 1,425 CPU-s at fast with its PFD and pump decks beside the tuning runs (run `loop_t6`). With the start transient in it, `make plant` on commit c781ef3 ran the `model` bench at the three corners side by side on the 8 cores in 36 minutes, at 3,027, 2,688 and 3,285 CPU-s (fast in band 15), and the `logic` bench on the plant sets that it wrote took 110.7 CPU-s (run `v7_logic`).

## Every bench at every point

CPU time of each command bench at each corner or point in the clean-clone `signoff run` of commit 321a570 (through `.ci/run`, 8 cores, empty HOME), as the bench prints it (`cpu_seconds`, `bench_cpu_s`, `cpu_s`). The deck benches print none; their figures below are still those of the clean-clone run of commit c82023a (ngspice's analysis time for `pump` and `hold`, otherwise the time from the deck's writing to the end of its log).

| Bench | Typical | Slow | Fast | Sum |
|---|---|---|---|---|
| `osc` at -40, 25 and 125 C | 960, 724, 1,185 s | 807, 715, 1,132 s | 1,255, 1,232, 1,297 s | 9,306 s |
| `model` | 1,412 s | 1,581 s | 1,797 s | 4,790 s |
| `loop` (two-run method) | 1,215 s | 1,426 s | 1,582 s | 4,223 s |
| `spur` | 452 s | 529 s | 733 s | 1,713 s |
| `dac` at -40, 25 and 125 C | 204, 238, 143 s | 287, 129, 28 s | 246, 60, 165 s | 1,498 s |
| `pump` (run of c82023a) | 97 s | 83 s | 99 s | 279 s |
| `hold` (run of c82023a) | 76 s | 76 s | 83 s | 235 s |
| `divider` (run of c82023a) | 168 s | 184 s | 192 s | 544 s |
| `divider_fast` (run of c82023a) | 50 s | 57 s | 57 s | 164 s |
| `div2` (run of c82023a) | 9 s | 11 s | 9 s | 29 s |
| `buffer` (run of c82023a, and 30 mismatch samples at typical) | about 1 s a run | about 1 s | about 1 s | about 35 s |
| `bias` (run of c82023a) | under 1 s | 1 s | 1 s | 2 s |
| `logic` (no corner) | 100 s | | | 100 s |

The rows' benches add up to about 22,900 CPU-s (382 CPU-minutes). The `osc` bench rose from 7,714 to 9,306 CPU-s against the run of 96d6b17, with its DC sweep of the core with the bias off and the machine shared (see "CI" below), and the `model` bench from 4,170 to 4,790 CPU-s with the per-device flicker, the CML stages' own noise runs and a longer settled cycle for the noise runs. The fast `model` bench took 1,797 CPU-s, 30 s under the 30 CPU-minutes that a CI bench may take at its corner (1,827 CPU-s, over it, in run `reh` on the same tree with 14 runs on the 8 cores), and the fast `loop` bench 1,582 CPU-s (1,826 CPU-s in run `reh`).

## CI

The clean-clone run of `.ci/run` on commit 321a570 (8 cores, empty HOME, under `/usr/bin/time -v`) took 80.9 minutes (07:14:02 to 08:34:56): exit 0, SIGNOFF OPEN, the rows 3,772 s and the three planted faults 1,042 s, each one caught. `/usr/bin/time` gave 27,525 s of user and 132 s of system time, 461 CPU-minutes for the whole run. For the first 30 minutes four oscillator, DAC and spur runs at the range crossings shared the machine at a lower priority, and a scratch model and oscillator run on two cores for about 45 minutes, so the wall time is longer than the same benches would take alone. It is over the 60 minutes that the project set itself, over the 45 minutes that CI must keep to and within the hard limit of 120, and its CPU sum is over the 200 CPU-minutes that it must come within for a 2-core machine. Both stand in the pending list.

The clean-clone run of `.ci/run` on commit 5eb63d9, whose benches are those of 96d6b17 (it adds documents, a shared lock preamble of three logic cases and the removal of an unused calibration function), took 56.6 minutes (23:04:53 to 00:01:30) on 8 cores with nothing else running: exit 0, SIGNOFF OPEN, the rows 42.5 minutes and the three planted faults 848 s, each one caught, and every row's figure the same as in the run of 96d6b17. The `loop` bench started 20.0 to 24.1 minutes into the run, and the `osc` points took 491 to 1,141 CPU-s. It is within the 60 minutes that CI may take, but the two runs before it, with the same benches or nearly, took 61.4 and 62.3 minutes, so the margin is a few minutes at most and moves by about 5 minutes from run to run.

The clean-clone run of `.ci/run` on commit 96d6b17 (8 cores, empty HOME; a logic bench run by hand beside it for about 3 CPU-minutes) took 61.4 minutes (21:58:55 to 23:00:20): exit 0, SIGNOFF OPEN, the rows 47.1 minutes and the three planted faults 857 s, each one caught. Over the 60 minutes that CI may take, it is the second recorded attempt at that limit after the run of 6cdbdd2 below. The model bench's extra runs shortened the faults (the C1 fault's model bench took 6.5, 7.8 and 7.7 minutes at typical, slow and fast, against 6.8, 9 and 10), but in the rows they put up to 14 runs on the 8 cores, the oscillator points took 549 to 1,264 CPU-s (fast 25 C 28 minutes), and the `loop` bench started 22.6 to 27.1 minutes into the run, no earlier than before. The machine's counters gave about 23,600 CPU-s (393 CPU-minutes) for the whole run.

The clean-clone run of `.ci/run` on commit 6cdbdd2 (8 cores, empty HOME, nothing else running) took 62.3 minutes (20:49:26 to 21:51:43): exit 0, SIGNOFF OPEN, the rows 45 minutes and the three planted faults 1,015 s, each one caught. The `osc` points took 535 to 955 CPU-s, against 872 to 1,699 in the run of 70bd921; the `model` bench took 1,140, 1,225 and 1,420 CPU-s at typical, slow and fast and held one worker each for about 10 minutes; the `loop` bench started 21 to 26 minutes into the run (21:12 to 21:15) and its fast corner ended the rows at 21:34:49. In the faults, signoff ran the C1 fault's `model` bench at typical and slow together and at fast once typical had ended, 17 minutes in all: at fast its lock-point search took 3.3 minutes, the ramp 6 minutes and the kick run 4.5 minutes. The machine's counters gave about 20,800 CPU-s from 4.5 minutes into the run to its end.

The clean-clone run of `.ci/run` on commit 5f17b91, which adds the controller and the `logic` bench, took about 105 minutes on 8 cores that other simulations shared. It ended with exit 0 and SIGNOFF OPEN. The rows took 3,815 s, and the three planted faults took 2,447 s, each one caught. That is over the 60 minutes that CI may take, and over 100.

The clean-clone run of `.ci/run` on commit 70bd921 (8 cores, empty HOME, with other simulations sharing the machine for part of it) took 70 minutes (4,213 s) from start to verdict, over the 60 minutes that CI may take once the two-run method is in: exit 0, SIGNOFF OPEN, the rows 3,238 s and the two planted faults 973 s. The `loop` bench's three corners started only 27 to 29 minutes into the run, when the `osc` bench's nine points (872 to 1,699 CPU-s each, 10,810 CPU-s in all) had freed their workers, and ended at 54 minutes. The planted C1 fault reruns the whole `model` bench at every corner after the rows (16 minutes, bound by fast). The bench CPU times of that run were 951, 1,056 and 1,128 CPU-s for `model`, 1,202, 1,343 and 1,366 CPU-s for `loop`, and 435, 489 and 644 CPU-s for `spur` at typical, slow and fast.

The clean-clone run of `.ci/run` on commit c82023a (8 cores, empty HOME, nothing else running) took 42 minutes (2,518 s) from start to verdict: exit 0, SIGNOFF OPEN, the rows 2,496 s, bound by the typical `loop` bench, and the planted divider fault passed in 10 seconds.

## A smaller machine

The rows' benches of the run of 96d6b17 add up to about 19,500 CPU-s (325 CPU-minutes) and the planted faults to about 3,800 more, so on 2 cores CI would take at least 194 minutes of wall time, over the 120-minute hard limit, and its runs together are over the 200 CPU-minutes that they may take once the two-run method is in. The `osc` bench (7,714 CPU-s), the `model` bench (4,170 CPU-s, and again under the C1 fault) and the `loop` bench (3,532 CPU-s) are most of it. It stands in the pending list.

## Budget for two cores

CI must come within 200 CPU-minutes (12,000 CPU-s) for its runs together, planted faults included, so that a 2-core machine finishes inside the 120 minutes that CI may take. The clean-clone run of commit 321a570 took 27,657 CPU-s. The table gives each bench and fault its share of the 200 minutes, summed over its corners, and the lever that is to bring it there. Figures are from the table "Every bench at every point" above, and the levers' savings are estimates from the same record.

| Bench or fault | Now (CPU-s) | Budget (CPU-s) | Lever |
|---|---|---|---|
| `osc`, nine points | 9,306 | 3,000 | Settle once a point and step band and vctrl within one transient, since the core's heat hardly moves with them (about 1,800 s); the codes, tails and supplies keep their settles. Judge the rows at the points that set them (slow 125 C and fast -40 C for reach and band overlap, every corner at 25 C for the rest) and leave the other temperatures to `make crossings` |
| `model` | 4,790 | 2,400 | The oscillator at the two other temperatures from short settled runs of the lock point alone, instead of each temperature's own ramp, and six bias points for the oscillator's `.noise` instead of twelve |
| `loop` | 4,223 | 2,400 | Seven vctrl values for the 3 ns tuning curve instead of thirteen, and the pump and PFD figures at the chosen code alone |
| `spur` | 1,713 | 900 | One settled run a corner with the pump's leakage and mismatch stepped within it |
| `dac` | 1,498 | 600 | The code sweep at 25 C in one transient, and the other temperatures only for the end codes |
| `pump`, `hold`, `divider`, `divider_fast`, `div2`, `buffer`, `bias` | 1,288 | 1,000 | The divider bench's count window shortened to the cycles that the count needs |
| `logic` | 120 | 150 | none, it is small |
| `loop_gain` (rows) | about 2,600 | 600 | Built: the 3 ns curve in place of the warm ramp, 1,431 CPU-s over three corners (section "The C1 fault's short bench"); the rest is to come from fewer pump codes and a shorter lock-point search |
| C1 fault (`lpf_c1_third`) | about 3,600 (about 7,000 in the run of 1ac543f) | 300 | Built: the short `loop_gain` bench with a row of the project's own, about 2,400 CPU-s over three corners (section "The C1 fault's short bench"); and with the 3 ns curve in place of the warm ramp 1,423 CPU-s |
| crossed-latch fault (`cml_div2_crossed_latch`) | about 30 | 30 | none |
| reversed drift-step fault | about 120 | 150 | none |
| layout fault (not built) | | 450 | the extraction of the core alone, and LVS, with no simulation |
| Sum | 27,657 (with the run's overheads) | 11,980 | |

The first step, to 300 CPU-minutes, is the C1 fault's short bench and the oscillator bench's single settle a point (about 5,400 CPU-s together). No warm start may be shorter than `make warmcheck` shows within 0.3%, so each lever on the oscillator runs is checked there before it lands.

## Clean-clone runs of commits 775ceb1 and 1ac543f

The clean-clone run of commit 775ceb1 started here at 19:19 was stopped with its session before its verdict. The run at landing of the same commit failed after 6,423 s (exit 2, `SIGNOFF FAIL` on `spec`, planted faults passed in 1,739 s); only the end of its output is on record.

The clean-clone `.ci/run` of commit 1ac543f (same circuits and benches as 775ceb1; 8 cores, empty HOME, under `/usr/bin/time -v`; a `make biasoff` enable run at nice 19 and, for its last 30 minutes, a few runs by hand shared the machine) took 95.1 minutes (22:38:51 to 00:13:55) and failed: `ERROR spec`, the rows 4,464 s and the three planted faults 1,202 s, each one caught. `/usr/bin/time` gave 37,580 s of user and 111 s of system time, 628 CPU-minutes. The `osc` bench at fast 125 C had not finished after its 45 minutes, and `bandwidth_high` was met at slow while it stood in the pending list (failure note "CI: a row's bench ran past its wall-clock time-out"). The rows ran up to 17 ngspice threads on the 8 cores. CPU time of each command bench as it printed it:

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| `osc` at -40, 25 and 125 C | 1,380, 1,066, 1,791 s | 1,178, 1,226, 1,580 s | 1,438, 1,779 s, and 1,739 s alone (run `osc_f125`, not finished in CI) |
| `model` | 1,937 s | 2,360 s | 2,717 s |
| `loop` (two-run method) | 1,610 s | 1,836 s | 1,899 s |
| `dac` at -40, 25 and 125 C | 260, 328, 207 s | 342, 160, 39 s | 255, 140, 207 s |
| `logic` (no corner) | 171 s | | |

Wall times in that run, from each run's start to its last line: `osc` points 17 to 44 minutes (fast 125 C stopped at 45), `loop` 29 to 33, `model` 17 to 25, `spur` 16 to 18, every deck bench under 6. The `model` bench is over the 30 CPU-minutes that a CI bench may take at its corner at every corner, and the `osc` points at typical 125 C and fast 25 C are within 10 CPU-s of it.

## Clean-clone run of commit bfbedce

The clean-clone `.ci/run` of commit bfbedce (8 cores, empty HOME, under `/usr/bin/time -v`; the `make biasoff` enable run at nice 19 shared the machine) took 84.1 minutes (00:27:55 to 01:51:58): exit 0, SIGNOFF OPEN, the rows 4,031 s and the three planted faults 983 s, each one caught. `/usr/bin/time` gave 32,899 s of user and 84 s of system time, 550 CPU-minutes. CPU time of each command bench as it printed it:

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| `osc` at -40, 25 and 125 C | 967, 730, 1,326 s | 809, 860, 1,181 s | 1,018, 1,318, 1,937 s |
| `model` | 1,591 s | 1,991 s | 2,415 s |
| `loop` (two-run method) | 1,518 s | 1,739 s | 1,849 s |
| `loop_gain` | 892 s | 1,079 s | 1,154 s |
| `dac` at -40, 25 and 125 C | 213, 276, 172 s | 293, 145, 34 s | 260, 140, 224 s |
| `logic` (no corner) | 148 s | | |

Under the C1 fault the `loop_gain` bench took 700, 814 and 890 CPU-s and gave 49.5, 52.7 and 44.4 deg at typical, slow and fast. The longest wall times were the `osc` point at fast 125 C (42 minutes of its 60), the `loop` bench (27 to 32 of 45), the `model` bench (21 of 40) and `spur` (16 of 30). Over the 30 CPU-minutes that a CI bench may take at its corner are the `osc` point at fast 125 C (1,937 CPU-s, 1,739 alone in run `osc_f125`) and the `model` bench at slow and fast. The same benches took 37,690 CPU-s in the run of 1ac543f on a more loaded machine; the CPU time of a run grows with the load.

## The oscillator bench at fast 125 C

The point that takes the longest, run alone on the tree of commit 406098b (`signoff sim signoff/dulgyro.toml osc --corner fast --at temp=125`, run `osc_f125`, schematic, with three other simulations on the machine), took 1,723 CPU-s. By the wall time of each deck from its writing to the end of its log, the settled runs (anchors of bands 3, 12 and 13, the supplies, tails and end codes) took 680 s, the sixteen band runs 503 s, the short runs at the target, codes, tails and supplies 142 s, the stress runs 39 s and the supply sweeps 13 s. 17 of the 36 transients stopped early in the kit's HBT code and were repeated at 5 ps, and the stopped parts, which those figures leave out, make up most of the other 346 s. The lever on this point is therefore the settled runs and the repeats, not the band runs.

In a copy of one stopped deck (band 6 at 0.35 VDDA, stopped at 4.656 ns, "trouble with xfcd.xqn" as the buffer's outputs crossed), the forwarded-clock fixture's collector loads at half their resistance took the fixture's input pair out of saturation but the run stopped at the same instant, and a 50 Ohm base resistor on each side of the pair let it run through (scratch decks `fcd/probe*`). With those base resistors in the fixture the bench still stopped 4 of its first 13 transients, as many as without them (run `osc_f125_rb`, stopped after band 10), so the fixture was left as it was.

## The C1 fault's short bench

The planted C1 fault (`tests/faults/lpf_c1_third.patch`) is judged on `loop_gain_phase_margin`, a row of the project's own from the `loop_gain` bench (`benches/loop_gain.py`): the model bench's pump, PFD, lock-point search, a tuning curve (the warm ramp until the change below), one settled cycle for the tank's common mode, divider latency and filter, into the same sampled loop gain, without the noise, drift, preset and plant runs. At typical it gave the model bench's figures to the last digit (66.710 deg, 4.434 and 5.437 MHz) in 855 CPU-s (run `lg_typ`, schematic), and under the fault 49.517 deg in 753 CPU-s (run `c1_typ` on a copy with the patch applied), against about 2,000 to 2,700 CPU-s a corner for the whole `model` bench. In the clean-clone run of commit bfbedce it took 3,125 CPU-s in the rows and 2,404 CPU-s under the fault, against about 7,000 CPU-s for the `model` bench under the fault in the run of 1ac543f, and the faults took 983 s of wall time against 1,202 s.

The bench now takes its tuning curve and the gain at the lock point from the 3 ns runs, as the `loop` bench does, in place of the warm ramp's two transients (`benches/loop_gain.py`; runs `lg_slow_3ns` and `lg_tf_3ns`, and `lg_slow_3ns_c1` and `lg_tf_3ns_c1` on a copy with the C1 patch applied, schematic, on a machine that other runs shared):

| Corner | Phase margin, warm ramp (run of bfbedce) | Phase margin, 3 ns curve | Under the C1 fault, 3 ns curve | CPU-s, rows | CPU-s, under the fault |
|---|---|---|---|---|---|
| typical | 66.7 deg | 66.39 deg | 49.07 deg | 374 (892 before) | 378 (700 before) |
| slow | 65.2 deg | 64.99 deg | 52.63 deg | 557 (1,079 before) | 555 (814 before) |
| fast | 65.5 deg | 65.14 deg | 43.55 deg | 499 (1,154 before) | 490 (890 before) |

The 3 ns curve moves the phase margin by at most 0.4 deg and picks icp code 16 at typical against 17 from the ramp, and the fault is still caught at every corner. The bench's bandwidth figures are no row, and the `model` bench still gives the bandwidth rows from the warm ramp.

## Clean-clone run of commit 6dbe933

The clean-clone `.ci/run` of commit 6dbe933 (8 cores, empty HOME, under `/usr/bin/time -v`; the `make biasoff` enable run at nice 19 shared the machine) took 71.9 minutes (07:04:56 to 08:16:46): exit 0, SIGNOFF OPEN, the rows 3,571 s and the three planted faults 714 s, each one caught. `/usr/bin/time` gave 28,581 s of user and 111 s of system time, 478 CPU-minutes. CPU time of each command bench as it printed it:

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| `osc` at -40, 25 and 125 C | 955, 1,196, 1,228 s | 790, 1,188, 1,157 s | 1,012, 1,453, 1,697 s |
| `model` | 2,038 s | 1,910 s | 2,007 s |
| `loop` (two-run method) | 1,329 s | 1,290 s | 1,245 s |
| `loop_gain` | 481 s | 501 s | 356 s |
| `spur` | 596 s | 589 s | 731 s |
| `dac` at -40, 25 and 125 C | 219, 403, 218 s | 262, 213, 27 s | 184, 131, 155 s |
| `logic` (no corner) | 122 s | | |

Under the C1 fault the `loop_gain` bench took 489, 503 and 355 CPU-s and gave 49.3, 52.6 and 43.5 deg at typical, slow and fast. Against the run of bfbedce the `loop_gain` bench took 1,338 CPU-s in the rows against 3,125 and 1,347 under the fault against 2,404, and the whole run 72 CPU-minutes less. Over the 30 CPU-minutes that a CI bench may take at its corner are the `model` bench at every corner (1,910 to 2,038 CPU-s); the `osc` point at fast 125 C took 1,697 CPU-s.


## Clean-clone run of commit 6772150

The clean-clone `.ci/run` of commit 6772150, the first with the DAC's start kick and the `model` bench's start transient (8 cores, empty HOME, under `/usr/bin/time -v`; for its first 12 minutes a `loop` bench at typical, and later a `model` bench at fast at nice 19 and three short damped decks, shared the machine), took 88.0 minutes and 566.6 CPU-minutes (33,868 s user and 126 s system). It ended SIGNOFF FAIL: the rows took 4,332 s, and the `model` bench at fast stopped when every damped start run stopped with "timestep too small" (failure note "CI: the start transient stopped at fast, and the model bench with it"), which left every `model` row at fast without a figure. The three planted faults were caught in 922 s. The `model` bench took 3,029 and 2,825 CPU-s at typical and slow, against 2,038 and 1,910 s in the run of 6dbe933; its start transient took 1,052 and 856 of them. Since commit 9072692 the bench goes on without the start figure when that happens; run alone on that commit at fast, nice 19, it took 2,520 CPU-s and gave every other `model` row (`signoff sim`, run `model_fast`).

## Clean-clone run of commit 7f4ea6c

The clean-clone `.ci/run` of commit 7f4ea6c, whose start transient's damped run has the dividers replaced by their bias loads (8 cores, empty HOME, under `/usr/bin/time -v`, nothing else running), took 95.8 minutes (1:35:46) and 629.7 CPU-minutes (37,648 s user and 136 s system). It ended exit 0, SIGNOFF OPEN: the rows took 4,750 s and the three planted faults were caught in 970 s. The damped start run passed at its first setting at every corner, fast's lock point in band 15 again. The `model` bench took 3,273, 3,265 and 3,923 CPU-s at typical, slow and fast, its start transient 1,128, 960 and 1,226 of them; the `loop` bench 1,858, 1,736 and 2,032 CPU-s.
