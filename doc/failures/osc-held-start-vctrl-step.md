# osc: a held warm start stopped at its first time point after a vctrl step

With the switched rails in the bias cell, the buffer and the dividers, the `model` bench at fast stopped in its drift run at 125 C: "Timestep too small; time = 5e-14" in the core's QAN, in the first of the three fixed runs (vctrl 0.35 VDDA, altered from the lock point's 0.54 VDDA of the settled anchor), and again with the 5 ps retry (run `v1r_model_fast`, schematic). The same run had stopped once before, on a trial of the core's tap reference start.

## Cause

Each fixed run starts from the anchor's snapshot with every node held by `.ic` while the operating point is solved, and is released at time zero. After a vctrl step the held levels no longer fit the circuit, and at fast 125 C the release was too violent for the HBT model at any step. Putting the blocks of the bias, buffer and divider back to their earlier netlists one at a time, and all three at once, under the same snapshot still failed, and so did gear, `reltol=1e-4`, larger `itl1`/`itl4`, `rshunt=1e12` and `uic` (scratch decks from `v1r_model_fast/spec/model/fast/drift_125c/drift.sp`). The snapshot of the new circuit tipped a start that was already close to its limit.

## Fix

When the finer-step retry also stops, `run_transient` in the `osc` bench runs the deck once more with the electrical nodes as `.nodeset` guesses and the thermal nodes still held, so the operating point is solved afresh at the new vctrl and the run stays warm. On the failing deck it ran, at 2.99363 GHz against 2.99357 GHz with every node only a guess. Every deck that starts cleanly is unchanged, and the bench prints the third attempt when it is taken.
