# Pump bench: the run at fast outlasts its 30 minutes

Once the two-stage dummy-node buffer let the pump bench find its operating point at fast, the bench still gave no figures there on a loaded machine: "ngspice had not finished after 30 minutes" (`pump_main`, fast, schematic). The operating point took about 4.5 minutes of dynamic gmin stepping, and the 53 ns transient the rest.

## Cause

ngspice's default sparse solver spent its time factoring the matrix. An 8 ns copy of the fast deck reported 399 CPU-s in all, 343 s of them in matrix factorisation, for 187 time points and 828 iterations.

## Fix

The bench now solves with KLU. KLU alone reported a singular matrix at `xb.db0s` and failed gmin stepping, because the inner nodes of the pump's switches have no DC path while both switches of a pair are off. A 10 GOhm shunt on every node (`rshunt`) gives them one and draws about 0.1 nA from each node, against pump currents of 150 uA and more. The same 8 ns copy then took 19 CPU-s, and its waveforms matched the sparse solver's within 0.2 mV on `vdum` and `vctrl` of the pumps.

Each corner now takes under 2 minutes (`pump_main2`, on a tree identical to commit 802a77c, schematic). Its figures match those of the sparse solver on the same circuit (`pump_main` at typical and slow, the buffer's run7 at fast) within 0.05 uA, 0.01% and 0.005 ns, except the typical overlap (0.441 against 0.432 ns):

| Corner | icp_ua | mismatch_pct | overlap_ns | perr_threshold_ps |
|---|---|---|---|---|
| typical (25 C) | 265.36 | 0.609 | 0.441 | 300 |
| slow (125 C) | 258.45 | 1.265 | 0.588 | 420 |
| fast (-40 C) | 271.85 | 0.593 | 0.333 | 220 |
