# aivco_core: gyrator too lossy to resonate

With resistor loads alone on the internal gyrator node (1 kOhm carrying all of the Gm1 current) and no explicit gyrator capacitor, an AC sweep of the tank impedance without the cross pair was flat at about 390 Ohm up to 3.5 GHz and showed no resonance. The inductor's quality factor is omega Cg R, which was well below one. An sg13_hv_pmos source now carries most of the Gm1 current, so the load resistor can be 2.5 kOhm, and the PMOS drain capacitance serves as most of Cg. The tank then showed a resonance peak of about 820 Ohm against 230 Ohm at low frequency, which leaves the AC-coupled cross pair room to start without a low-frequency mode.
