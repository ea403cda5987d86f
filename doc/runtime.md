# Run time of the benches

Every time below is CPU time of one ngspice thread a run, on the schematic. Where a figure comes from a run made outside the CI run, the run is named; those runs were made on the working tree of commit 8411de3 with the drawn core, on an 8-core machine that other simulations shared.

## The loop bench

The closed transistor loop with the drawn core has 826 rated devices, and its lock deck runs with trap integration, KLU, a 6.25 ps largest step (50 points a 3.2 GHz cycle) and one ngspice thread. Larger steps stop with "timestep too small" in the HBT model with self-heating on, so the step is kept.

| Run | Corner | Simulated time | Time points | CPU time | Source |
|---|---|---|---|---|---|
| Warm search, settled core runs, settled pre-run and edge run | typical | 60 ns pre-run, 28 ns edge run | | 405 s (pre-run 220 s, edge run 108 s) | run `loop_t2`, `signoff sim` of the `loop` bench |
| Whole lock run | typical | 500 ns | 80,611 | 1,545 s (26 minutes) | run `loop_t2` |
| 20 ns slice of the lock deck | slow (125 C) | 20 ns | 3,243 | 74 s, so 31 minutes for 500 ns | run `loopslices` (`make loopslices`) |
| 20 ns slice of the lock deck | fast (-40 C) | 20 ns | 3,247 | 84 s, so 35 minutes for 500 ns | run `loopslices` |

The lock run is 500 ns, which the 0.7 ns phase step allows because the warm loop's error over its last 20 reference cycles is 42.76 ps, within 50 ps (run `loop_t2`), and 42.86 ps in the clean-clone run of commit c82023a. The error falls under 50 ps at the 29th reference cycle and under 10 ps at the 39th.

At slow and fast a whole lock run would pass the 30 CPU-minutes that a CI bench may take at its corner, so those corners are judged by the two-run method, which needs the loop model (not built yet). The slices are a timing run only, outside CI: `make loopslices` sets `DULGYRO_SLICE_NS=20`, and the bench then finds the lock point warm, makes the settled pre-run and times 20 ns of the lock deck from its snapshot. At slow and fast in CI the bench stops after saying that the two-run method judges that corner.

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

The clean-clone run of `.ci/run` on commit c82023a (8 cores, empty HOME, nothing else running) took 42 minutes (2,518 s) from start to verdict: exit 0, SIGNOFF OPEN, the rows 2,496 s, bound by the typical `loop` bench, and the planted divider fault passed in 10 seconds.

## A smaller machine

On 2 cores the 212 CPU-minutes take at least 106 minutes of wall time, inside the 120-minute hard limit but over the 100 that CI may take, and over the 200 CPU-minutes that CI's runs together may take once the two-run method replaces the whole typical lock run. That method takes most of the lock run's 20 CPU-minutes out of the sum, and the `osc` bench's settled runs are the next part to shorten. It stands in the pending list.
