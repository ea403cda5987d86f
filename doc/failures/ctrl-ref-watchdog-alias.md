# Controller: a toggle cannot show reference edges to a slow fb

The feedback-domain watchdog first took a flop that toggles on every reference edge, synchronised it to `fb`, and took a change between two `fb` edges as a reference edge. When two reference edges fall in one `fb` period the toggle returns to its old value, so the watchdog sees no edge. With `fb` near 50 MHz (below about 53 MHz) nearly every period holds two reference edges, eight such periods in a row set `ref_lost` with the reference running, and the lock is lost on the next reference-domain read.

## Cause

A one-bit count of reference edges aliases at two edges a sample. This was found by working through the sampling, not in a run: the sequence testbench's `fb` stays between 75 and 135 MHz outside lock, where the toggle still works.

## Fix

`ctrl_watchdog` now counts reference edges in a two-bit Gray code (00, 01, 11, 10), which the `fb` domain reads through two flops. It aliases only at four reference edges in one `fb` period, an `fb` near 25 MHz, far below the lowest band. `FeedbackDomain` in the reference model samples the same count, and `test_rtl_matches_reference` compares the two over 52,275 feedback edges with no mismatch.
