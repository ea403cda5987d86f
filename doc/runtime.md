# Run time of the loop bench

The closed transistor loop has about 720 kit devices (354 thin-oxide and 262 thick-oxide MOS, 103 npn13G2, 144 rppd) and 5,400 circuit equations. The `loop` bench runs it with trap integration, KLU, a 6.25 ps largest step (50 points a 3.2 GHz cycle) and one ngspice thread. Larger steps stop with "timestep too small" in the HBT model with self-heating on, so the step is kept.

## Measured CPU time

| Run | Corner | Simulated time | Time points | CPU time | Source |
|---|---|---|---|---|---|
| 20 ns slice of the loop deck | typical | 20 ns | 3,232 | 153 s | schematic, loop deck with the pump off, 8-core machine with other runs |
| 20 ns slice of the loop deck | slow | 20 ns | 3,221 | 125 s | same |
| 20 ns slice of the loop deck | fast | 20 ns | 3,229 | 185 s | same |
| Whole lock run | typical | 600 ns | 96,736 | 4,068 s (68 minutes) | schematic, `loop` bench run on its own |
| Whole lock run | typical | 600 ns | 96,733 | 4,086 s (68 minutes) | schematic, `loop` bench inside `signoff run` |
| Whole lock run, final pump | typical | 600 ns | 96,733 | 4,031 s (67 minutes) | schematic, `loop` bench run on its own |
| Whole lock run, five-bit pump | typical | 600 ns | 96,733 | 3,343 s (56 minutes) | schematic, `loop` bench inside the clean-clone `signoff run` of commit e231879 |
| Whole lock run, clamped pump | typical | 600 ns | 96,733 | 4,136 s (69 minutes) | schematic, `loop` bench inside the clean-clone `signoff run` of commit 6dc54b1, with up to four design simulations sharing the machine |
| Whole lock run, two-stage dummy-node buffer | typical | 600 ns | 96,733 | 4,705 s (78 minutes) | schematic, `loop` bench inside the clean-clone `signoff run` of commit cbd00c0, alone on the machine for most of the run |

Extrapolated from the slices, a 600 ns lock run takes about 76 minutes at typical, 62 at slow and 92 at fast, and the search, operating point and pre-run add about 10 minutes. The whole run at typical took 68 minutes of CPU time, close to the extrapolation.

A whole `signoff run` on a clean clone took 101 minutes on 8 cores: 78 minutes for the rows, bound by the typical loop run, and 19 minutes for the planted divider fault, which reruns the divider bench at every corner after the rows are done.

## Method at each corner

Every corner is over the 30 minutes that a whole-loop run may take, so the two-run method is the one that judges the corners: a settling run with behavioural oscillator and dividers fitted to their benches at that corner, and ten reference cycles on transistors alone, started in lock. That method needs the loop model, which is not built yet, so `lock_corners`, `lock_from_step`, `stress_loop` and `model_agreement` stand in `signoff/pending`.

The typical corner also keeps the whole transistor run as its own figure for `lock_typical` and `power`, with the bench's `minutes` set to cover it. At slow and fast the bench finds the lock point, places the phase step and times a 20 ns slice of the same deck, and prints `slice_cpu_s` and `whole_run_minutes` in place of lock figures.

The lock run is 600 ns. In the behavioural loop (`benches/loop_behavioural.spice`, typical values) the error from a 0.7 ns step falls under 50 ps by the 24th reference cycle and under 20 ps by the 40th, so the last 20 cycles of a 60-cycle run measure a settled loop.

## Other benches and CI

The last clean-clone run of `.ci/run`, on commit cbd00c0 (8 cores, empty HOME), took 97 minutes from start to verdict: exit 0, SIGNOFF OPEN, the fault passed in 13 seconds. The rows took 96.4 minutes (5,782 s), bound by the typical loop run, whose lock transient took 78 CPU-minutes with the pump's two-stage dummy-node buffer. Other design simulations shared the machine for its first 35 minutes. The new `hold` bench took 9 to 11 CPU-minutes at each corner in its own runs, and the pump bench, now on KLU, takes under 2 minutes a corner.

The run before it, on commit 6dc54b1, took 89 minutes from start to verdict: exit 0, SIGNOFF OPEN, the fault passed. The rows took 88.2 minutes (5,294 s), bound by the typical loop run, whose lock transient took 69 CPU-minutes (56 in the run before) while up to four other design simulations shared the machine. The crossed-latch fault on the one-stage `div2` bench took 12 seconds. That is inside the 120-minute hard limit but over the 60-minute target, and the typical lock run alone is over the 30 CPU-minutes that one CI bench may take at its corner. The two-run lock method with the loop model replaces it in CI.

The run before that, on commit e231879, took 75 minutes with other simulations sharing the machine for its first 45 minutes, and 74.7 minutes for the rows.

| Bench | CPU time at one corner or point | Source |
|---|---|---|
| `osc` | 307 to 395 s where the core runs | the run on commit 6dc54b1 |
| `spur` | 569 s at typical and 716 s at fast | the run on commit 6dc54b1 |
| `dac` | 4 to 19 s | the run on commit 6dc54b1 |
| `div2` | about 15 s | `signoff sim` at typical |
