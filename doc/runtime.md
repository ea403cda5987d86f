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

The lock run is 500 ns, which the 0.7 ns phase step allows because the warm loop's error over its last 20 reference cycles is 42.76 ps, within 50 ps (run `loop_t2`). The error falls under 50 ps at the 29th reference cycle and under 10 ps at the 39th.

At slow and fast a whole lock run would pass the 30 CPU-minutes that a CI bench may take at its corner, so those corners are judged by the two-run method, which needs the loop model (not built yet). The slices are a timing run only, outside CI: `make loopslices` sets `DULGYRO_SLICE_NS=20`, and the bench then finds the lock point warm, makes the settled pre-run and times 20 ns of the lock deck from its snapshot. At slow and fast in CI the bench stops after saying that the two-run method judges that corner.

## Every bench at every point

CPU time of each bench at each corner or point, with the bench's own search and settled runs. The `osc`, `dac`, `spur` and `loop` benches print it themselves; the deck benches were timed one at a time with `/usr/bin/time` around `signoff sim` at each corner; the `pump` figures are ngspice's analysis time.

| Bench | Typical | Slow | Fast | Sum | Source |
|---|---|---|---|---|---|
| `loop` | 1,950 s | stops (two-run method) | stops (two-run method) | 1,950 s | run `loop_t2` |
| `osc` at -40, 25 and 125 C | 1,225, 947, 1,263 s | 1,118, 903, 999 s | 1,270, 1,404, 1,191 s | 10,320 s | runs `osc_t4` (typical, slow -40 and 25 C, fast -40 C), `osc_t11` (slow 125 C), `osc_t9` and `osc_t10` (fast 25 and 125 C) |
| `dac` at -40, 25 and 125 C | 144, 156, 127 s | 174, 91, 24 s | 138, 82, 113 s | 1,049 s | run `dac_t1` |
| `spur` | 362 s | 398 s | 530 s | 1,290 s | run `spur_t1` |
| `pump` | 156 s | 130 s | 187 s | 473 s | runs `a2_pump_typical`, `a2_pump_slow`, `a2_pump_fast` |
| `hold` | 110 s | 103 s | 114 s | 327 s | `/usr/bin/time` |
| `divider` | 163 s | 231 s | 220 s | 614 s | `/usr/bin/time` |
| `divider_fast` | 53 s | 62 s | 61 s | 176 s | `/usr/bin/time` |
| `buffer` | 51 s | 63 s | 66 s | 180 s | `/usr/bin/time` |
| `div2` | 9 s | 10 s | 10 s | 29 s | `/usr/bin/time` |
| `bias` | 2 s | 2 s | 2 s | 6 s | `/usr/bin/time` |
| Planted fault (`div2` on the patched copy) | | | | about 30 s | |

The sum is about 16,440 CPU-s, 274 CPU-minutes. The `osc` bench is most of it: at each point it makes about ten settled runs of 60 ns (the anchors of bands, codes 0 and 63, both tails and both supplies) before its short decks. No CI bench passes 30 CPU-minutes at its corner or point except the whole typical lock run, which may.

## CI

CIRUN

## A smaller machine

On 2 cores the sum above takes at least 137 minutes of wall time, over the 120-minute hard limit, and over the 200 CPU-minutes that CI's runs together may take once the two-run method replaces the whole typical lock run. That method takes about 26 CPU-minutes of lock run out of the sum, and the `osc` bench's settled runs are the next part to shorten. This is not met yet and stands in the pending list.
