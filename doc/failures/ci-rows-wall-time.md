# CI: a row's bench ran past its wall-clock time-out

## What failed
The clean-clone `.ci/run` of commit 775ceb1, run at landing, failed after 6,423 s with exit 2 and `SIGNOFF FAIL` on `spec`; only the end of its output is on record. The clean-clone run of commit 1ac543f (the same circuits and benches, 8 cores, empty HOME, under `/usr/bin/time -v`) failed the same way after 95.1 minutes: `ERROR spec`, because the `osc` bench at fast 125 C had not finished after its 45 minutes, so seven oscillator rows had no value there. Every other row had its figure. The same run showed `bandwidth_high` met at slow (5.978 MHz against 6 MHz), so its row in `signoff/pending` stood over nothing that failed, which signoff also fails.

## Cause
Wall time, not the point's own CPU time. Run alone on a lightly loaded machine the fast 125 C point took 1,739 CPU-s and 30 minutes (run `osc_f125`, `signoff sim ... osc --corner fast --at temp=125`, schematic). In CI it started 18 minutes into the rows, when the `model` bench (four streams of ngspice runs at each of three corners) and the `spur` bench (two at a time) had joined the oscillator points, and the machine ran up to 17 ngspice threads on 8 cores (load average 17.2). About half of this point's runs also stop in the kit's HBT code at 0.3 to 4.7 ns ("timestep too small", "trouble with xfcd.xqn", in the bench's forwarded-clock load) and rerun at 5 ps; runs of `band6` and `band8` with the fixture's HBTs at `selft=0` stopped at the same instants, so it is not their self-heating. The other benches' wall times in that run were near their own time-outs as well: `model` 25 of 30 minutes at fast, `spur` 18 of 20 at slow.

## Fix
The `bandwidth_high` row leaves `signoff/pending`. The oscillator, model and spur benches' wall-clock time-outs are 60, 40 and 30 minutes, each with its reason beside it in `signoff/dulgyro.toml`; their CPU times are unchanged, and the `model` bench stays over the 30 CPU-minutes that a CI bench may take at its corner (1,937, 2,360 and 2,717 CPU-s in the run of 1ac543f), which `ci_runtime` in `signoff/pending` carries. Benches that run decks side by side now size their workers to the cores in their CPU affinity (`benches/cores.py`), which keeps a 2-core machine at two runs a bench but does not lower the load on 8 cores, where signoff gives every bench the whole machine. The planted C1 fault now reruns the short `loop_gain` bench instead of the whole `model` bench (753 CPU-s at typical under the fault, against about 2,000). The lever that removes the cause is less CPU in the `osc` and `model` benches (the run-time record, section "Budget for two cores").

## Run that shows it
The clean-clone `.ci/run` of commit bfbedce: exit 0, SIGNOFF OPEN, 84.1 minutes; the `osc` point at fast 125 C took 42 minutes of wall time and 1,937 CPU-s, and the planted faults 983 s (the run-time record, section "Clean-clone run of commit bfbedce"). The time-outs mend the symptom; the point's CPU time is still over 30 CPU-minutes in CI.
