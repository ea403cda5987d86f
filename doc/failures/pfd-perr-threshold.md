# PFD: perr threshold detector

The first detector ran the UP/DN XOR through an inverter, an rppd and cap_cmim line (10 kOhm, 54 fF) and an AND gate whose output clocked a flag flop. perr never asserted for differences up to 500 ps, because the line's time constant of about 0.56 ns kept its output above the inverter threshold. With a smaller capacitor the detector asserted only above 450 ps, because the AND output past the threshold was a pulse too narrow to clock a kit flip-flop.

The flag flop was then clocked by the delayed edge itself and sampled the undelayed XOR on D, so there was no narrow pulse to lose. The line was driven by an inv_4, so the rppd (about 8 kOhm) and a 2.5 um cap_cmim set part of the delay.

## Spread over corners

That threshold still followed the gate delays. It was near 320 ps at typical, 420 to 460 ps at slow and 230 to 250 ps at fast, a spread of about 1.9 to 1 against the 1.6 to 1 that a 250 to 400 ps window allows. The 2.5 um capacitor was also below the kit's 7 um minimum for cap_cmim.

A line of rhigh (0.5 um by 1.2 um) and a 7 um cap_cmim, with the same gates, measured 320, 380 and 240 ps at typical, slow and fast. The rhigh's negative temperature coefficient cancels most of its own corner spread (wcs at 125 C and bcs at -40 C both land within 13% of typical), but the cap_cmim still moves by +-10% with the slow and fast corners and the remaining gates add their own spread.

## Tracking detector

- The line started from an OR of UP and DN (x18), so the flag flop x11 was clocked in every comparison and needed no clear.
- D of x11 was the XOR passed through an inv_4 and an inv_1 equal to those of the line (x19, x20), so the gate delays cancelled and the threshold was the RC delay plus the flop's setup time.
- The line's capacitor was the gate of an sg13_lv_nmos (3 um by 2 um). Its thinner oxide at the fast corner slowed the line where the gates speed up.

In a PFD-only deck (real-edged sources through kit inverters, lag stepped 10 ps a cycle, schematic) the threshold was 310 ps at typical, 350 ps at slow and 270 ps at fast. In the pump bench it measured 380 ps at slow, but the same bench then found no operating point at typical, and with the previous detector it solves by dynamic gmin stepping. The line node `anyrc` reaches DC only through the rhigh, whose kit model (r3_cmc, like rppd) failed in the operating-point search. The previous detector is back in the cell, so perr_threshold stays open at slow. The tracking detector needs a line whose inner node also has a transistor path to a rail.

## Tracking detector with the clamped pump

The tracking detector above (x18 to x20, rhigh line and the sg13_lv_nmos gate capacitor `MC1`) was run again in the pump bench, now with the pump's bias clamp `MNC` in a trial copy of the pump (see the fast operating-point note). The bench then solves at typical and slow, so the earlier failure at typical came from the pump's bias input and not from the rhigh at `anyrc`.

| Run, corner | Operating point | perr_threshold_ps | overlap_ns | icp_ua | mismatch_pct |
|---|---|---|---|---|---|
| run4, typical (25 C) | solves | 300 | 0.414 | 263.22 | 1.51 |
| run5, slow (125 C) | solves | 380 | 0.594 | 257.15 | 1.58 |
| run3, slow (125 C), previous detector | solves | 420 | 0.587 | 257.15 | 1.60 |

The bench steps the lag by 40 ps a cycle, so its figure has a resolution of 40 ps. With the tracking detector perr_threshold meets the specification's window at slow. Note that overlap_ns at slow is then 0.594 ns, 6 ps inside its limit of 0.6 ns (0.587 ns with the previous detector). Fast cannot be measured in the pump bench until that bench solves at fast. The PFD-only deck gave 270 ps there.

If the rhigh at `anyrc` is to have a transistor path as well, a trial copy of the PFD places a weak pass gate across R1 (`MT1`, sg13_lv_nmos 0.15 um by 10 um with its gate at `vddd`, and `MT2`, sg13_lv_pmos 0.15 um by 10 um with its gate at `vss`, both between `anyn` and `anyrc`). By hand estimate its resistance is about 100 times that of R1, which would move the delay by about 1%. It has not been simulated, and the runs above show it is not needed at typical and slow.

## Tracking detector in the cell, withdrawn

The tracking detector (x18 to x20, the rhigh line and `MC1`, with x11 clocked in every comparison and no clear) was then placed in the PFD cell, with `MNC` and the preset keepers of the fast operating-point note in the pump. At fast the operating-point deck of this PFD driving one pump solved by dynamic gmin stepping in 9 s. In trial copies of the pump bench it gave:

| Run, corner | Deck | perr_threshold_ps | overlap_ns |
|---|---|---|---|
| run6, typical (25 C) | pump bench cut to its first 53 ns | 300 | 0.414 |
| run2, slow (125 C) | pump bench with a hold pump on the measured PFD | 380 | 0.612 |
| run5, slow (125 C) | pump bench with a hold pump on its own PFD | 380 | 0.594 |

The project's own pump bench, unchanged, then found no operating point at typical ("Transient op failed, timestep too small", `signoff sim` run pump_typical, schematic), while the same pump with the previous detector solved at typical and slow and gave the figures it gave before (263.2 uA, 1.39%, 0.432 ns and 300 ps at typical, and 257.2 uA, 1.60%, 0.587 ns and 420 ps at slow, runs pumpB_typical and pumpB_slow). The previous detector therefore stays in the cell, and perr_threshold stays open at slow. This is the third attempt with the tracking detector. The operating point of the whole bench with it must be found at every corner before it returns, starting from the typical deck that fails.
