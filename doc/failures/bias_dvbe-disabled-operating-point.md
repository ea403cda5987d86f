# bias_dvbe: no operating point while disabled at fast -40 C

A deck with the bias cell disabled (`en` at 0 V, VDDA at 2.625 V) found no operating point at fast -40 C. ngspice reported that the temperature limiting function received NaN, then dynamic gmin, true gmin and source stepping failed. The same deck solves at typical 25 C, typical -40 C, fast 25 C and slow 125 C, and the cell then starts from `en` (scratch runs `build/v1_scratch/b_*`, schematic, the bias cell alone into loads like its own).

While disabled every node of the cell is held only by junction and subthreshold leakage, which is in the fA range at -40 C, so the matrix is nearly singular. Holding `sdet` by tying MS2's gate to VDDA did not help, and neither did 1 TOhm from every inner node and output to ground. A shunt on every node, internal ones included, did: with `rshunt=1e12` or `gmin=1e-10` the operating point converges and `ib_neg` rises to 0.98 V after `en`. The circuit has a defined state (every PMOS gate at VDDA, every HBT off), so the schematic is unchanged.

The whole top level with `bias_en` low also has no operating point at slow 125 C, even with the loop deck's 10 GOhm shunt, so the top-level bias-off bench starts every run from zero supplies (`build/biasoff`).
