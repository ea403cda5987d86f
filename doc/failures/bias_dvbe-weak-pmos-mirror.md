# bias_dvbe: thick-oxide mirror too weak

With the first mirror unit (sg13_hv_pmos, 2 um by 4 um) the mirror gate sat 1.9 V below VDDA at 10 uA. Q2 was driven into saturation (collector at 0.23 V) and the ZTAT output came out near 14 uA.

The thick-oxide pmos needs a W/L near 2 for 10 uA at 1.2 V of gate drive. The unit became 4 um by 2 um (two fingers), and the collector resistor of Q2 was halved to 20 kOhm. Q2 now has 1.0 V of Vce at typical and 1.28 V at the fast corner.
