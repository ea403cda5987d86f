# PFD: perr threshold detector

The first detector ran the UP/DN XOR through an inverter, an rppd and cap_cmim line (10 kOhm, 54 fF) and an AND gate whose output clocked a flag flop. perr never asserted for differences up to 500 ps, because the line's time constant of about 0.56 ns kept its output above the inverter threshold. With a smaller capacitor the detector asserted only above 450 ps, because the AND output past the threshold was a pulse too narrow to clock a kit flip-flop.

The flag flop is now clocked by the delayed edge itself and samples the undelayed XOR on D, so there is no narrow pulse to lose. The line is driven by an inv_4, so the rppd (about 8 kOhm) and the cap_cmim (2.5 um square) set most of the delay rather than gate strength.

The threshold still follows the gate delays. Its spread between the slow and the fast corner is about 1.9 to 1, wider than the 1.6 to 1 that a 250 to 400 ps window allows. It is near 320 ps at typical, 420 to 460 ps at slow and 230 to 250 ps at fast. An RC line with a larger share of the delay, or a bias-tracked delay cell, is needed to keep it inside the window at every corner.
