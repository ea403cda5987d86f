# Run time of the benches

Every time below is CPU time of one ngspice thread a run, on the schematic. Where a figure comes from a run made outside the CI run, the run is named; those runs were made on the working tree of commit 8411de3 with the drawn core, on an 8-core machine that other simulations shared.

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

Since commit 6cdbdd2 the bench runs its independent parts side by side, at most three runs beside the lock-point search, each one ngspice thread in a folder of its own: the pump, PFD, preset-drive, perr and DAC-filter runs start at once, and once the lock point is found the warm ramp, the oscillator's noise runs, the two other temperatures and the filter share the three. At typical it took 7.7 minutes from start to end against 13.9 before, with every printed figure the same to the last digit (`signoff sim ... model --corner typical`, runs `model_base` on commit 646fdec and `model_new` on the working tree that became 6cdbdd2, schematic; 949 and 1,104 CPU-s, the second with an oscillator bench and `make warmcheck` running beside it). At fast it took 9.8 minutes and 1,309 CPU-s (run `model_fast`, the same working tree).

## The oscillator bench's derived settings

Codes 0 and 63 and the cross-pair tails at 80 and 120% settle for 30 ns from the target band's settled run, with `gyr` and the DAC's inner nodes solved afresh, instead of 60 ns from their own supply sweeps; the supplies at 95 and 105% still settle from their own sweeps, because a warm start there took as long (scratch runs at typical 25 C, schematic). At typical 25 C the point took 581.7 CPU-s against 648.7, and its figures moved by under 0.02 percentage points: `dac_range_pct` 29.6118 against 29.5947, `tail_sensitivity_pct` 0.7704 against 0.7718 (runs `osc_new` and `osc_base`, schematic). `make warmcheck` compares each warm figure with the last 3 ns of a 100 ns run of the same setting (run `warmcheck`, working tree that became 6cdbdd2, schematic; 965 and 1,128 CPU-s):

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

The `logic` bench runs once, with no corner: the reset test, then eleven cocotb cases of `dulgyro_ctrl` in Icarus around the model's plant. Run by hand on the working tree of commit 5f17b91 (`build/logic`) it took about 65 CPU-s, and with the reversed drift-step fault applied to a copy, 65.3 CPU-s; with the gain calibration's 2 us preset waits it took 84.1 CPU-s (`signoff sim signoff/dulgyro.toml logic`, working tree that became 6cdbdd2). The model bench's cold start and temperature ramp add about 10 to 20 CPU-s of Python, and its oscillator runs at the two other temperatures about 200 to 300 CPU-s: the bench took 1,208, 1,127 and 1,504 CPU-s at typical, slow and fast (runs `logic_model_typical`, `plant_t1` and `plant_t3`), and the loop bench 1,425 CPU-s at fast with its PFD and pump decks beside the tuning runs (run `loop_t6`).

## Every bench at every point

CPU time of each bench at each corner or point in the clean-clone `signoff run` of commit c82023a (through `.ci/run`, 8 cores, empty HOME), with the bench's own search and settled runs. The `osc`, `dac`, `spur` and `loop` benches print it themselves (`cpu_seconds`, `cpu_s`, `bench_cpu_s`); the `pump` and `hold` figures are ngspice's analysis time; the other deck benches print none, and their figures are the time from the deck's writing to the end of its log, one ngspice thread on a machine with at most eight runs.

| Bench | Typical | Slow | Fast | Sum |
|---|---|---|---|---|
| `loop` | 1,583 s (lock run 1,223 s for 500 ns, 80,611 points) | stops at once (two-run method) | stops at once (two-run method) | 1,583 s |
| `osc` at -40, 25 and 125 C | 835, 612, 875 s | 755, 584, 850 s | 877, 1,251, 1,024 s | 7,662 s |
| `dac` at -40, 25 and 125 C | 130, 142, 119 s | 165, 87, 20 s | 132, 76, 109 s | 980 s |
| `spur` | 331 s | 362 s | 480 s | 1,173 s |
| `pump` | 97 s | 83 s | 99 s | 279 s |
| `hold` | 76 s | 76 s | 83 s | 235 s |
| `divider` | 168 s | 184 s | 192 s | 544 s |
| `divider_fast` | 50 s | 57 s | 57 s | 164 s |
| `div2` | 9 s | 11 s | 9 s | 29 s |
| `buffer` (and 30 mismatch samples at typical) | about 1 s a run | about 1 s | about 1 s | about 35 s |
| `bias` | under 1 s | 1 s | 1 s | 2 s |
| Planted fault (`div2` on the patched copy) | | | | 10 s |

The sum is about 12,700 CPU-s, 212 CPU-minutes. The `osc` bench is most of it: at each point it makes about ten settled runs of 60 ns (the anchors of bands, codes 0 and 63, both tails and both supplies) before its short decks. No CI bench passes 30 CPU-minutes at its corner or point; the longest are the typical `loop` bench (26 CPU-minutes with its lock run) and the `osc` bench at fast 25 C (21 CPU-minutes).

The same benches run outside CI on the working tree of 8411de3, while other simulations shared the machine, took longer: the lock run 1,545 s (run `loop_t2`), the `osc` bench 903 to 1,404 s a point (runs `osc_t4` and `osc_t9` to `osc_t11`, the first before fixed-vctrl decks solved the varactor nodes afresh), `spur` 362 to 530 s (run `spur_t1`), `pump` 130 to 187 s (runs `a2_pump_*`).

## CI

The clean-clone run of `.ci/run` on commit 5f17b91, which adds the controller and the `logic` bench, took about 105 minutes on 8 cores that other simulations shared. It ended with exit 0 and SIGNOFF OPEN. The rows took 3,815 s, and the three planted faults took 2,447 s, each one caught. That is over the 60 minutes that CI may take, and over 100.

The clean-clone run of `.ci/run` on commit 70bd921 (8 cores, empty HOME, with other simulations sharing the machine for part of it) took 70 minutes (4,213 s) from start to verdict, over the 60 minutes that CI may take once the two-run method is in: exit 0, SIGNOFF OPEN, the rows 3,238 s and the two planted faults 973 s. The `loop` bench's three corners started only 27 to 29 minutes into the run, when the `osc` bench's nine points (872 to 1,699 CPU-s each, 10,810 CPU-s in all) had freed their workers, and ended at 54 minutes. The planted C1 fault reruns the whole `model` bench at every corner after the rows (16 minutes, bound by fast). The bench CPU times of that run were 951, 1,056 and 1,128 CPU-s for `model`, 1,202, 1,343 and 1,366 CPU-s for `loop`, and 435, 489 and 644 CPU-s for `spur` at typical, slow and fast.

The clean-clone run of `.ci/run` on commit c82023a (8 cores, empty HOME, nothing else running) took 42 minutes (2,518 s) from start to verdict: exit 0, SIGNOFF OPEN, the rows 2,496 s, bound by the typical `loop` bench, and the planted divider fault passed in 10 seconds.

## A smaller machine

On 2 cores the 212 CPU-minutes take at least 106 minutes of wall time, inside the 120-minute hard limit but over the 100 that CI may take, and over the 200 CPU-minutes that CI's runs together may take once the two-run method replaces the whole typical lock run. That method takes most of the lock run's 20 CPU-minutes out of the sum, and the `osc` bench's settled runs are the next part to shorten. It stands in the pending list.
