# aivco_core: threshold-tracked varactor bias runs out of headroom

The thick-oxide NMOS varactors (sg13_hv_nmos, rfmode=1, source and drain on vctrl, bulk at vss) change capacitance where the gate-to-vctrl voltage crosses the threshold, which includes the body effect of vctrl. A replica bias (a diode-connected hv NMOS whose source sits on a ground-referenced tap V_k, gate voltage vb_k) places that crossing at vctrl = V_k at every corner. In device runs with V_k = 1.25 V, 5/1 um devices and a 1 uA replica, the capacitance fell from about 25 fF to 11 fF between vctrl 1.0 and 1.4 V at typical, slow and fast, at -40, 25 and 125 C alike.

The replica gate sits at V_k plus a threshold of 0.93 V (typical) to 1.02 V (slow -40 C). A group that must switch at 0.6 VDDA (1.5 V) needs 2.4 to 2.5 V, above VDDA at 2.375 V, so the top group was moved to 1.26 V. In a trial core at typical 25 C with groups at 0.86, 1.07 and 1.26 V, the tuning slope was 496 MHz/V from 0.35 to 0.45 VDDA and 444 MHz/V from 0.45 to 0.55 VDDA, but only 60 MHz/V from 0.55 to 0.65 VDDA. KVCO at the 3.2 GHz point would fall below 220 MHz/V whenever the target band crosses 3.2 GHz above mid window.

Two remedies were tried. A PMOS in accumulation (source, drain and n-well on vctrl) needs no threshold bias, but a 4/1 um device only moves from 13 to 9 fF over 0.5 to 1.5 V, so the slope it adds costs too much fixed tank capacitance. The groups above 1.3 V were then put on vctrl shifted down by an hv NMOS source follower, with the same follower as a replica in their bias, which brings their gates down to 1.26 and 1.46 V. That version is not yet verified, because of the operating-point failures recorded in "aivco_core: no operating point for the common-mode-controlled core".
