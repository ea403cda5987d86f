# aivco_core: frequency spread over corners exceeds the band range

With rppd emitter degeneration and cap_cmim for Cg, the gyrator's frequency follows the resistor and capacitor corners directly. A trial core (common-mode controlled, ZTAT tails, REA 805 Ohm, Cg 70 fF, no band bank, code 32, vctrl 0.5 VDDA) ran at 3.51 GHz at typical 25 C, 3.69 and 3.22 GHz at typical -40 and 125 C, 2.65 GHz at slow 125 C and 4.27 GHz at fast -40 C. The spread is 1.61 to 1, of which about 1.15 comes from temperature alone at fixed codes.

For 3.2 GHz to lie near mid window in some band at both ends, band 0 must reach about 4.2 GHz at typical and band 15 must fall to about 2.7 GHz, a ratio of at least 1.56. A bank of 11, 20, 36 and 68 fF on each tank node and 7, 14, 27 and 50 fF on each internal node gave 4.25 GHz (band 0) and 2.36 GHz (band 15) at typical with REA 700 Ohm and Cg 10 fF. Band 0 is then just short at slow 125 C, because the fixed capacitance (loads 31.5 fF a side, 15 fF of wire, four varactor groups, the PMOS loads and the bank's off-state parasitics) leaves little room, and a higher Gm costs power in proportion under the 40 mW total.

With that bank and selft=0 on every npn (see "aivco_core: no operating point for the common-mode-controlled core"), band 0 ran at 4.26 GHz at typical 25 C, 4.85 GHz at fast 25 C and only 2.74 GHz at slow 25 C, and band 15 at 2.37, 2.79 and 1.74 GHz (vctrl 0.5 VDDA). At the slow corner the differential swing was only 0.11 to 0.13 V in band 0 after 3 ns, so the cross pair has too little start-up margin there, and the slow corner also runs about 36% below typical instead of the 25% seen with the larger Cg.

The band plan is not settled. It must be set from the measured curves of the verified core at all nine points, with the fixed-code temperature drift (about 13% from -40 to 125 C here) counted against the DAC range as well.
