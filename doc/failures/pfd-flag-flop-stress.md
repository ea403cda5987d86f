# PFD: thin-oxide stress inside kit cells

The typical lock run reported 117% of the 1.32 V thin-oxide rating (1.56 V) between two inner nodes of the perr flag flop x11, a kit sg13g2_dfrbp_1. A PFD-only deck at typical (real-edged reference and feedback through kit inverters, schematic) shows 1.54 V across XN5 of x11, between `net6` and `net9`.

## Cause

The edge is the asynchronous clear of x11. When `clrb` falls while the flop's clock is low, `RESET_B` and the master node `net4` fall together, and both transistors below `net9` (XN6 on `net4`, XN7 on `RESET_B`) turn off at once. Their gate charge pulls the isolated stack node down to -0.34 V, while `net6` above it is at 1.2 V.

The same mechanism is not particular to x11. Every series stack in a kit cell has an inner node that can be isolated at 0 V and then pulled below ground by its gates. In the same deck the reset NAND x5 (nand2_1) reaches 1.48 V between `rstb` and its stack node, and the PFD flops x3 and x4 reach 1.41 V.

## Bare kit cells

A testbench of bare kit cells (nand2_1 and dfrbp_1, each input driven by a kit inv_1 from a pulse source with 40 ps edges, schematic) gives:

| Cell and use | typical (1.2 V, 25 C) | fast (1.26 V, -40 C) |
|---|---|---|
| nand2_1, inputs toggling at unrelated rates | 116.4% (1.54 V) | 121.1% (1.60 V) |
| dfrbp_1 with a toggling reset | 110.7% (1.46 V) | 116.3% (1.54 V) |
| dfrbp_1 with reset tied high | 107.5% (1.42 V) | 113.4% (1.50 V) |

The project's `kit_cells` bench repeats this with the cells driven through kit buf_1 cells and loaded by one each (`signoff sim signoff/dulgyro.toml kit_cells`, schematic): 110.3, 103.2 and 116.9% for nand2_1, 120.1, 113.6 and 124.9% for dfrbp_1 with a toggling reset, and 107.4, 100.7 and 113.3% with its reset held, at typical, slow and fast.

Every kit cell with a transistor stack therefore exceeds 1.32 V between two of its own inner nodes in ordinary use, whatever drives it. No change around the PFD can bring these devices under the rating. The stress rule can be met at the top level only if it is judged on terminal pairs that the kit rates (gate oxide and the supply-connected junctions), or if kit logic cells are excluded from it.

## Change tried

A flag flop clocked in every comparison, with its reset tied high, removes the clear edge. In the PFD-only deck the worst device of the PFD then became x5 at 111.6% (typical) and 116.3% (fast). That detector was not kept for the operating-point reason given in the perr threshold note, and x11 keeps its clear.
