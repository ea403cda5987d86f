# aivco_core: common-mode loops ring with the rail regulator

The core drawn again in the main line first had the arrangement of the earlier drawing: a rail regulator (an NMOS-input amplifier against a reference 0.55 V above `vcm`, driving the 1200 um pass device) and two common-mode amplifiers, one for the tank loads and one for the y loads, each compensated by 1 pF to ground.

## What was seen

In scratch transients of the netlist (typical 25 C, band 8, code 32, 0.5 VDDA, the `osc` bench's loads) the tank common mode, the y common mode, the rail and even `vbg` swung with a period of 40 to 60 ns and did not settle in 100 ns, and at fast -40 C the oscillation stopped after 60 ns. An AC current into the tank common mode showed a peak of 4.1 kOhm at 15.9 MHz. The Brokaw cell alone settled, and neither self-heating (selft=0), a larger `vbt` capacitor nor a larger rail capacitor moved the peak. With the rail held by an ideal source the peak fell to 0.7 kOhm. Slowing the tank loop (3 pF) made the ringing slower and larger.

## Cause

The rail loop and the tank common-mode loop act on the same loads, and each crossed unity gain near 15 to 25 MHz, so they pulled against each other. The tank common-mode node also carries the bank and varactor branches (a cap_cmim with 50 kOhm to a bias), which add a pole-zero pair near 10 to 50 MHz inside that loop.

## Fix

The two loops are merged. The tank loads have a fixed gate (`pbx`, 0.4 V under `vcm` on the reference string), and one amplifier compares the tank common mode with `vcm` and drives the pass device, so the rail itself sets the tank common mode. The rail stays independent of VDDA, because `pbx` and `vcm` are referred to ground. Its Miller capacitor (1 pF) has a 3 kOhm series resistor, which took the common-mode peak from 1.3 kOhm to 0.7 kOhm, and the y loop is faster (0.5 pF). The scratch transient then settled within 40 ns at typical 25 C, slow 125 C and fast -40 C, with the frequency steady to 0.01% from 40 ns on.
