# model: tuning curve from short runs is not warm

The first tuning curve of the model bench came from 3 ns runs at 13 vctrl values, each started from the lock band's settled snapshot at 0.5 VDDA and read from 1.2 to 3 ns. At fast (band 15, run `tun_dev/run2`, schematic) the same points read from 2 to 8 ns and from 4 to 8 ns moved from 3.3614 to 3.3486 and 3.3451 GHz at 0.65 VDDA, and from 3.1283 to 3.1316 and 3.1324 GHz at 0.35 VDDA. The local slopes from the short runs also scattered by 1 to 2 MHz rms about a smooth curve, so the bandwidth's extremes over the calibration window followed the scatter (3.73 MHz at fast in run `model_t2`).

The cause is self-heating. When vctrl moves, the swing and the HBTs' power change, and the frequency settles over tens of nanoseconds, while the loop's bandwidth sees the thermally settled slope.

The model bench now reads the curve from one slow ramp a band (0.30 to 0.70 VDDA and back, 350 ns a share of VDDA), averages the up and down passes and fits a local quadratic over 0.03 VDDA. Against 40 ns runs read from 30 to 40 ns at fast the ramp is within -5.5, +1.4 and +3.5 MHz at 0.35, 0.5 and 0.65 VDDA (run `ramp_dev/check_fast`), and the bandwidth at fast became 4.08 to 4.97 MHz (run `model_t5`). The loop bench keeps the 3 ns curve, whose error near the lock point is small, because the ramp would take it past 30 CPU-minutes at fast.
