# aivco_core: gyrator saturated at DC, transient aborts when hot

The `osc` bench ran at -40 C at every corner and at 25 C at typical and fast, but at typical 125 C, fast 125 C, slow 25 C and slow 125 C the first run stopped at its first time steps ("temperature limiting function received NaN", then "timestep too small" on XQAP or a tail HBT), also when repeated with a 5 ps step. Setting selft=0 on XQAP and XQAN, and then on every npn13G2, did not change this, so self-heating is not the cause.

The operating point shows the cause. The internal gyrator node `y` sits at 0.93 to 1.15 V, far below the tank (1.54 to 1.84 V). The sizes give the PMOS sources MPYP and MPYN 240 uA (12 times the 20 uA mirror), not the intended 60% of the 0.8 mA Gm1 current, so RLY drops about 1.4 V. Depending on the solver's path, either the Gm1 devices (QAP, QAN, Vce 0.1 V) or the Gm2 tails (QTBP, QTBN, Vce 0.01 V) are saturated, at every corner. The cross-pair tails (QTCP, QTCN) also fall to a Vce of 0.03 to 0.16 V when hot, because the PTAT tail currents raise every resistive drop by about 35% at 125 C.

Two trial sizings were checked at the operating point (band 7, code 32, vctrl 0.5 VDDA):

| Trial | y common mode | Tank common mode | Lowest Vce |
|---|---|---|---|
| MPY 120 um (75% of Gm1), RLY 3.25 kOhm | 1.84 to 2.15 V | 1.16 V (slow 125 C) to 1.87 V (fast -40 C) | 0.02 V, QTAP at slow 125 C |
| as above, RLX 560 Ohm, tail and cross-pair degeneration halved, RKP/RKN 5 kOhm | 1.57 to 2.16 V | 1.16 V (slow 125 C) to 2.01 V (fast -40 C) | 0.10 V, QTCP at slow 125 C |

The y node is then fixed, but the tank common mode still spans 0.85 V over corners, because it is a PTAT current times a resistor from VDDA. That cannot stay inside the 1.4 to 1.9 V CML window with VDDA at +-5%. The fix needs common-mode control of the tank and of the y node (PMOS sources carrying almost all of the tail current, with the load resistors returned to a regulated common-mode node or a CMFB loop), after which the band plan must be re-centred. That redesign is open, and the schematic is unchanged.

With the second trial sizing the transients ran through at fast 125 C and slow 125 C, which confirms that the aborts come from the saturated operating point. The trial is not adopted, because it moves the band plan. At slow 125 C its band 0 reached only 2.51 GHz at 0.65 VDDA (3.79 GHz at fast 125 C), and the differential swing rose to 560 to 630 mV peak, above the 0.5 V CML limit. The Cg, band capacitors and cross-pair current must be re-sized with the new bias.
