# osc bench: warm starts that carried the wrong state

The `osc` bench reads each figure from a short deck started from the snapshot (`wrnodev`) at the end of a settled run of 60 ns. Three faults in the first form of that start moved the figures by up to 2.8%, each more than the 0.3% that a warm figure may differ from a settled one.

## The supply sweep's node shunts on gyr

At typical -40 C the first run gave 147 MHz/V of supply pushing, and the DAC's output `gyr - gref` moved 11% per volt of VDDA in a DC sweep of the bench's circuit, against 1.1% per volt for the DAC alone with an ideal reference and `gref` held. The settled runs started from the end point of the supply sweep held as `.ic`, and the sweep's node shunts (1e8 Ohm, needed for the bias cell's start-up) pull a few nA from every node. Through the DAC filter (288 kOhm, 432 ns) that moved `gyr` by several mV, and 60 ns cannot undo it. The sweep's end point now only guides the operating point of the settled run (`.nodeset`), which the transient solves without shunts. The pushing at typical -40 C fell to 64 MHz/V (scratch decks on the bench's circuit, working tree of 8411de3, schematic).

## The capacitor on the shifted control voltage

A band read at 0.65 VDDA from the settled run at 0.5 VDDA came out 1.2% low (3.0865 against 3.1231 GHz settled at typical 25 C, band 8). The bench let the short deck solve `vcs` afresh, but the inner node of its cap_cmim (`xcore.xcvs.1`) was still held at the old voltage, and `vcs` then took 5 ns to slew to its new level. The inner node is left out now too, and the error fell to +0.3%.

## Settings whose swing differs

A setting whose swing differs from its settled run's carries that swing for a few nanoseconds, and the frequency follows the swing. Started from the code-32 settled run, code 0 read 2.3% high (2.7334 against 2.6707 GHz) and a band four steps away from its settled band 1.0% high. Codes 0 and 63, both cross-pair tails and both supplies are therefore settled on their own, and the bands, which start from the nearest of bands 0, 8 and 15 and the target band, are read from 5 to 8 ns, once the swing has followed the band.

## A step of vctrl to a rail

The stress deck at typical 125 C (vctrl 0, bands 0101) stopped at its first time step in a Gm1 tail, also at 5 ps, when it started from the settled run at 0.5 VDDA with the varactor gates held (run `osc_t2`, working tree of 8411de3). The stress decks now solve the varactor gates and their capacitors afresh, and the same deck ran through.

## A supply sweep that does not reach the supply

At fast 25 C the settled run for the 80% cross-pair tail stopped: none of its supply sweeps reached the corner's VDDA from the bias cell's start-up, so the run had no operating point to start from (run `osc_t4`, working tree of 8411de3). A setting whose sweep fails now starts its settled run from the snapshot of a neighbouring settled run (the code-32 run for the tails, the supplies and codes 0 and 63), with the nodes that follow the setting (`gyr` and the DAC's inner nodes, the tail nodes) solved afresh. In run `osc_t5` the 105% supply's run then stopped at its first step from that snapshot, and the point ran past the bench's 30-minute time-out while its sweeps failed in turn. A start from a neighbour at another supply now ramps every supply-scaled level from the neighbour's supply over 2 ns, the snapshot only guides the operating point if that run still stops, and the bench's time-out is 45 minutes for a loaded machine. Run `osc_t9` repeats fast 25 C with these starts.

## A band deck that aborts on a stale varactor state

At fast 125 C the deck of band 0 at 0.35 VDDA aborted at its first time step (run `osc_t4`), and in runs `osc_t6` and `osc_t7` every band deck stopped twice before it ran with the varactor gates and their inner nodes solved afresh, which made the bands take 22 minutes and run `osc_t7` pass the bench's 30-minute time-out. Solving those nodes afresh moves a band's figures by under 0.02% at typical 25 C (band 9: 3.0591, 3.1568 and 3.2789 GHz against 3.0587, 3.1566 and 3.2794 GHz held, copies of a `warm_t3` deck), so every fixed-vctrl deck now solves them afresh and holds them only if that fails; an aborted band deck still settles its band itself. Runs `osc_t9` and `osc_t10` repeat fast 25 and 125 C with it.

## A step of vctrl to ground at fast 125 C

With the varactor nodes solved afresh, the stress deck at vctrl 0 (bands 0101) still stopped at its first time step in a Gm1 tail at fast 125 C, also with a 5 ps step (run `osc_t6`). When the step aborts, vctrl now ramps from the anchor's level to its rail over 2 ns and the stress is read over the same 1.8 ns after the ramp; a copy of that deck with the ramp ran through in 12 CPU-seconds. Run `osc_t10` repeats the point with it.
