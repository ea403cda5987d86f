# CI: the start transient stopped at fast, and the model bench with it

In the clean-clone CI run of commit 6772150 the `model` bench's lock point at fast fell in band 15. There, every damped run of the start transient stopped with "timestep too small" in the bias cell's Q1, 0.33 to 0.43 us after `bias_en`. It stopped at 100 ps with gear, 100 ps with trap, 25 ps with gear and 10 ps with trap. The bench exited with an error, so every `model` row at fast had no figure, and the run ended SIGNOFF FAIL (run-time record, section "Clean-clone run of commit 6772150").

## Cause

The kit's HBT model stops in its temperature limiter while the bias cell's current comes up, as in the loop bench's enable run and the bias-off bench. The same damped run had passed at fast in band 14 (run fin_fast), so which lock band CI finds decides it. The same deck with rshunt=1e9, with gmin=1e-10, or with reltol=1e-4 also stopped (runs fx_a, fx_b, fx_c). fx_b reached only 0.54 us and wrote NaN into its snapshot.

## Fix

The bench goes on when the start transient cannot run. `start_frequency` then has no figure at that corner, and the log says that the cold start takes the oscillator at its settled frequency. A run with values that are not finite counts as failed. `start_frequency` at fast stands in `signoff/pending`. Run alone on commit 9072692 at fast, the bench gave every other `model` row, with the start transient failed in band 15 again (run model_fast). The damped run itself is not mended.
