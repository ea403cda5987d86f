# Controller: the DAC code reached Start a cycle after dac_fast

On a relock the gyrator-bias DAC must be back at code 32 for the whole time that its filter is bypassed. In the first version of `ctrl_sequencer` the output flops took `dac` from the drift calibration's code, which the calibration reloads to 32 only once it sees the Start step, so `dac` reached 32 one cycle after `dac_fast` rose. The first bypassed cycle therefore drove the code that the drift calibration had left (33 in the test), and `band` lagged in the same way.

## Cause

`dac_fast` is decoded from the step and `dac` from a register loaded by that step, so `dac` passed one more flop than `dac_fast`.

## Fix

During Start the output flops now take band 8 and DAC 32 directly, unless an override or manual mode holds the register's code. The reference model makes the same choice. `pytest tests/test_logic_ref.py::test_every_start_loads_dac_32_with_filter_bypassed` failed before the fix with `dac` 33 in the first of the 100 bypassed cycles and passes after it, and the RTL still matches the reference edge for edge in `test_rtl_matches_reference` (26,028 reference edges, RTL in Icarus against the Python reference).
