# aivco_core: frequency follows the swing

The `osc` bench at typical (band 8, code 32, vctrl 0.5 VDDA, stand-in loads) gave 3.13 GHz at 435 mV peak, 3.57 GHz with the cross-pair tail at 80% (309 mV) and 2.60 GHz at 120% (576 mV), a 17% change. The gyrator transconductors compress at these swings. With the gyr MOS conducting at code 32 the effective degeneration is about 300 Ohm a side, so the degeneration voltage (about 0.24 V) is no larger than the half swing on each base, and the 5% linearity rule is not met. This is not fixed yet. The cause must be removed by a larger degeneration voltage for each Gm (more tail voltage or a smaller share of conductance in the MOS), which lowers Gm and needs less tank and Cg capacitance to hold the band plan.
