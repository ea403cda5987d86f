v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=band0}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=band1}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=band2}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=band3}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=gyr}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ib_neg}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_neg}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_neg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode, 20 uA at 0.3 V overdrive} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pref}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib_neg}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {copies ib_neg 1:1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP0 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=pref}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdda}
T {pmos diode for the 1:5 copy} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=0.5e-6 w=20e-6 ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=qref}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {sources 100 uA into the npn reference} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=qrc}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbt}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=eref}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {reference at 100 uA per emitter} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RQ w=0.5e-6 l=9.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=qref}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=qrc}
T {drops 0.5 V so QR stays below 1.6 V Vce when cold} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RR w=1e-6 l=11.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 lab=eref}
C {lab_pin.sym} 1800 30 0 0 {name=l24 lab=vss}
T {0.3 V degeneration, like the tails} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=qref}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=vbt}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=vss}
T {beta helper for the tail bases} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RH w=0.5e-6 l=38.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l29 lab=vbt}
C {lab_pin.sym} 0 290 0 0 {name=l30 lab=vss}
T {helper pull-down, 55 uA} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=QAP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=yn}
C {lab_pin.sym} 280 260 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 320 290 0 1 {name=l33 lab=eap}
C {lab_pin.sym} 320 260 0 1 {name=l34 lab=vss}
T {Gm1 device, 0.8 mA} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=QTAP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=eap}
C {lab_pin.sym} 580 260 0 0 {name=l36 lab=vbt}
C {lab_pin.sym} 620 290 0 1 {name=l37 lab=tap}
C {lab_pin.sym} 620 260 0 1 {name=l38 lab=vss}
T {Gm1 tail, 8x reference density} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=RTAP w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 0 {name=l39 lab=tap}
C {lab_pin.sym} 900 290 0 0 {name=l40 lab=vss}
T {tail degeneration 0.3 V} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QAN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=yp}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=ean}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=vss}
T {Gm1 device, 0.8 mA} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=QTAN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=ean}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=vbt}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=tan}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=vss}
T {Gm1 tail, 8x reference density} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=RTAN w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l49 lab=tan}
C {lab_pin.sym} 1800 290 0 0 {name=l50 lab=vss}
T {tail degeneration 0.3 V} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=REA w=2e-6 l=6.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 0 {name=l51 lab=eap}
C {lab_pin.sym} 2100 290 0 0 {name=l52 lab=ean}
T {degeneration keeps Gm1 within 5% at 0.5 V peak} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MGA l=0.45e-6 w=1.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l53 lab=eap}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=gyr}
C {lab_pin.sym} 20 550 0 1 {name=l55 lab=ean}
C {lab_pin.sym} 20 520 0 1 {name=l56 lab=vss}
T {gyr trims the degeneration} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 520 0 0 {name=QBP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 490 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 280 520 0 0 {name=l58 lab=yp}
C {lab_pin.sym} 320 550 0 1 {name=l59 lab=ebp}
C {lab_pin.sym} 320 520 0 1 {name=l60 lab=vss}
T {Gm2 device, 0.8 mA} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 520 0 0 {name=QTBP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 490 0 1 {name=l61 lab=ebp}
C {lab_pin.sym} 580 520 0 0 {name=l62 lab=vbt}
C {lab_pin.sym} 620 550 0 1 {name=l63 lab=tbp}
C {lab_pin.sym} 620 520 0 1 {name=l64 lab=vss}
T {Gm2 tail} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=RTBP w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=l65 lab=tbp}
C {lab_pin.sym} 900 550 0 0 {name=l66 lab=vss}
T {tail degeneration 0.3 V} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=QBN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 490 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 1180 520 0 0 {name=l68 lab=yn}
C {lab_pin.sym} 1220 550 0 1 {name=l69 lab=ebn}
C {lab_pin.sym} 1220 520 0 1 {name=l70 lab=vss}
T {Gm2 device, 0.8 mA} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=QTBN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1520 490 0 1 {name=l71 lab=ebn}
C {lab_pin.sym} 1480 520 0 0 {name=l72 lab=vbt}
C {lab_pin.sym} 1520 550 0 1 {name=l73 lab=tbn}
C {lab_pin.sym} 1520 520 0 1 {name=l74 lab=vss}
T {Gm2 tail} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=RTBN w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 0 {name=l75 lab=tbn}
C {lab_pin.sym} 1800 550 0 0 {name=l76 lab=vss}
T {tail degeneration 0.3 V} 1740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=REB w=2e-6 l=6.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l77 lab=ebp}
C {lab_pin.sym} 2100 550 0 0 {name=l78 lab=ebn}
T {degeneration keeps Gm2 within 5%} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MGB l=0.45e-6 w=1.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l79 lab=ebp}
C {lab_pin.sym} -20 780 0 0 {name=l80 lab=gyr}
C {lab_pin.sym} 20 810 0 1 {name=l81 lab=ebn}
C {lab_pin.sym} 20 780 0 1 {name=l82 lab=vss}
T {gyr trims the degeneration} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 780 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 750 0 1 {name=l83 lab=outp}
C {lab_pin.sym} 280 780 0 0 {name=l84 lab=cbp}
C {lab_pin.sym} 320 810 0 1 {name=l85 lab=ecp}
C {lab_pin.sym} 320 780 0 1 {name=l86 lab=vss}
T {loss cancelling pair} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 780 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 750 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 580 780 0 0 {name=l88 lab=cbn}
C {lab_pin.sym} 620 810 0 1 {name=l89 lab=ecn}
C {lab_pin.sym} 620 780 0 1 {name=l90 lab=vss}
T {loss cancelling pair} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=REC w=2e-6 l=0.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 0 {name=l91 lab=ecp}
C {lab_pin.sym} 900 810 0 0 {name=l92 lab=ecn}
T {limits the negative conductance below the dc inductor conductance} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CKP model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1200 810 0 0 {name=l94 lab=cbp}
T {ac coupling, no dc latch} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 780 0 0 {name=CKN model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 1500 810 0 0 {name=l96 lab=cbn}
T {ac coupling, no dc latch} 1440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 780 0 0 {name=RKP w=0.5e-6 l=38.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 750 0 0 {name=l97 lab=vbc}
C {lab_pin.sym} 1800 810 0 0 {name=l98 lab=cbp}
T {base bias feed} 1740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=RKN w=0.5e-6 l=38.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 750 0 0 {name=l99 lab=vbc}
C {lab_pin.sym} 2100 810 0 0 {name=l100 lab=cbn}
T {base bias feed} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QTCP model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 1010 0 1 {name=l101 lab=ecp}
C {lab_pin.sym} -20 1040 0 0 {name=l102 lab=vbt}
C {lab_pin.sym} 20 1070 0 1 {name=l103 lab=tcp}
C {lab_pin.sym} 20 1040 0 1 {name=l104 lab=vss}
T {current limit sets the swing} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=RTCP w=4e-6 l=6.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1010 0 0 {name=l105 lab=tcp}
C {lab_pin.sym} 300 1070 0 0 {name=l106 lab=vss}
T {tail degeneration 0.3 V} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1040 0 0 {name=QTCN model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 1010 0 1 {name=l107 lab=ecn}
C {lab_pin.sym} 580 1040 0 0 {name=l108 lab=vbt}
C {lab_pin.sym} 620 1070 0 1 {name=l109 lab=tcn}
C {lab_pin.sym} 620 1040 0 1 {name=l110 lab=vss}
T {current limit sets the swing} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=RTCN w=4e-6 l=6.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1010 0 0 {name=l111 lab=tcn}
C {lab_pin.sym} 900 1070 0 0 {name=l112 lab=vss}
T {tail degeneration 0.3 V} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RLXP w=4e-6 l=10.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 1200 1070 0 0 {name=l114 lab=outp}
T {sets tank common mode near 1.65 V} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=RLYP w=2e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1010 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1500 1070 0 0 {name=l116 lab=yp}
T {sets internal common mode, high for gyrator Q} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1040 0 0 {name=MPYP l=0.5e-6 w=48e-6 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l117 lab=yp}
C {lab_pin.sym} 1780 1040 0 0 {name=l118 lab=pref}
C {lab_pin.sym} 1820 1010 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 1820 1040 0 1 {name=l120 lab=vdda}
T {carries 60% of the Gm1 current} 1740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1040 0 0 {name=CWP model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 0 {name=l121 lab=outp}
C {lab_pin.sym} 2100 1070 0 0 {name=l122 lab=vss}
T {wire load estimate} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CYP model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l123 lab=yp}
C {lab_pin.sym} 0 1330 0 0 {name=l124 lab=vss}
T {gyrator capacitor Cg} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=RLXN w=4e-6 l=10.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 300 1330 0 0 {name=l126 lab=outn}
T {sets tank common mode near 1.65 V} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=RLYN w=2e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l127 lab=vdda}
C {lab_pin.sym} 600 1330 0 0 {name=l128 lab=yn}
T {sets internal common mode, high for gyrator Q} 540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=MPYN l=0.5e-6 w=48e-6 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l129 lab=yn}
C {lab_pin.sym} 880 1300 0 0 {name=l130 lab=pref}
C {lab_pin.sym} 920 1270 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 920 1300 0 1 {name=l132 lab=vdda}
T {carries 60% of the Gm1 current} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CWN model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 1200 1330 0 0 {name=l134 lab=vss}
T {wire load estimate} 1140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1300 0 0 {name=CYN model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l135 lab=yn}
C {lab_pin.sym} 1500 1330 0 0 {name=l136 lab=vss}
T {gyrator capacitor Cg} 1440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=CBOUT0P model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 1800 1330 0 0 {name=l138 lab=bout0p}
T {band bit 0, above binary for the fixed switch-node parasitic} 1740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1300 0 0 {name=CBOUT0N model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 2100 1330 0 0 {name=l140 lab=bout0n}
T {band bit 0, above binary for the fixed switch-node parasitic} 2040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MBOUT0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l141 lab=bout0p}
C {lab_pin.sym} -20 1560 0 0 {name=l142 lab=band0}
C {lab_pin.sym} 20 1590 0 1 {name=l143 lab=bout0n}
C {lab_pin.sym} 20 1560 0 1 {name=l144 lab=vss}
T {Ron well below the cap reactance} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1560 0 0 {name=RBOUT0P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1530 0 0 {name=l145 lab=bout0p}
C {lab_pin.sym} 300 1590 0 0 {name=l146 lab=vss}
T {dc path when off} 240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=RBOUT0N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1530 0 0 {name=l147 lab=bout0n}
C {lab_pin.sym} 600 1590 0 0 {name=l148 lab=vss}
T {dc path when off} 540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1560 0 0 {name=CBOUT1P model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l149 lab=outp}
C {lab_pin.sym} 900 1590 0 0 {name=l150 lab=bout1p}
T {band bit 1, above binary for the fixed switch-node parasitic} 840 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1560 0 0 {name=CBOUT1N model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 0 {name=l151 lab=outn}
C {lab_pin.sym} 1200 1590 0 0 {name=l152 lab=bout1n}
T {band bit 1, above binary for the fixed switch-node parasitic} 1140 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1560 0 0 {name=MBOUT1 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l153 lab=bout1p}
C {lab_pin.sym} 1480 1560 0 0 {name=l154 lab=band1}
C {lab_pin.sym} 1520 1590 0 1 {name=l155 lab=bout1n}
C {lab_pin.sym} 1520 1560 0 1 {name=l156 lab=vss}
T {Ron well below the cap reactance} 1440 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1560 0 0 {name=RBOUT1P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1530 0 0 {name=l157 lab=bout1p}
C {lab_pin.sym} 1800 1590 0 0 {name=l158 lab=vss}
T {dc path when off} 1740 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1560 0 0 {name=RBOUT1N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1530 0 0 {name=l159 lab=bout1n}
C {lab_pin.sym} 2100 1590 0 0 {name=l160 lab=vss}
T {dc path when off} 2040 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CBOUT2P model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l161 lab=outp}
C {lab_pin.sym} 0 1850 0 0 {name=l162 lab=bout2p}
T {band bit 2, above binary for the fixed switch-node parasitic} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1820 0 0 {name=CBOUT2N model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1790 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 300 1850 0 0 {name=l164 lab=bout2n}
T {band bit 2, above binary for the fixed switch-node parasitic} 240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1820 0 0 {name=MBOUT2 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l165 lab=bout2p}
C {lab_pin.sym} 580 1820 0 0 {name=l166 lab=band2}
C {lab_pin.sym} 620 1850 0 1 {name=l167 lab=bout2n}
C {lab_pin.sym} 620 1820 0 1 {name=l168 lab=vss}
T {Ron well below the cap reactance} 540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1820 0 0 {name=RBOUT2P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1790 0 0 {name=l169 lab=bout2p}
C {lab_pin.sym} 900 1850 0 0 {name=l170 lab=vss}
T {dc path when off} 840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=RBOUT2N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1790 0 0 {name=l171 lab=bout2n}
C {lab_pin.sym} 1200 1850 0 0 {name=l172 lab=vss}
T {dc path when off} 1140 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1820 0 0 {name=CBOUT3P model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1790 0 0 {name=l173 lab=outp}
C {lab_pin.sym} 1500 1850 0 0 {name=l174 lab=bout3p}
T {band bit 3} 1440 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1820 0 0 {name=CBOUT3N model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1790 0 0 {name=l175 lab=outn}
C {lab_pin.sym} 1800 1850 0 0 {name=l176 lab=bout3n}
T {band bit 3} 1740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1820 0 0 {name=MBOUT3 l=0.45e-6 w=16e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l177 lab=bout3p}
C {lab_pin.sym} 2080 1820 0 0 {name=l178 lab=band3}
C {lab_pin.sym} 2120 1850 0 1 {name=l179 lab=bout3n}
C {lab_pin.sym} 2120 1820 0 1 {name=l180 lab=vss}
T {Ron well below the cap reactance} 2040 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RBOUT3P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l181 lab=bout3p}
C {lab_pin.sym} 0 2110 0 0 {name=l182 lab=vss}
T {dc path when off} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2080 0 0 {name=RBOUT3N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2050 0 0 {name=l183 lab=bout3n}
C {lab_pin.sym} 300 2110 0 0 {name=l184 lab=vss}
T {dc path when off} 240 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2080 0 0 {name=CBY0P model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2050 0 0 {name=l185 lab=yp}
C {lab_pin.sym} 600 2110 0 0 {name=l186 lab=by0p}
T {band bit 0, above binary for the fixed switch-node parasitic} 540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2080 0 0 {name=CBY0N model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2050 0 0 {name=l187 lab=yn}
C {lab_pin.sym} 900 2110 0 0 {name=l188 lab=by0n}
T {band bit 0, above binary for the fixed switch-node parasitic} 840 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=MBY0 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l189 lab=by0p}
C {lab_pin.sym} 1180 2080 0 0 {name=l190 lab=band0}
C {lab_pin.sym} 1220 2110 0 1 {name=l191 lab=by0n}
C {lab_pin.sym} 1220 2080 0 1 {name=l192 lab=vss}
T {Ron well below the cap reactance} 1140 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2080 0 0 {name=RBY0P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2050 0 0 {name=l193 lab=by0p}
C {lab_pin.sym} 1500 2110 0 0 {name=l194 lab=vss}
T {dc path when off} 1440 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 2080 0 0 {name=RBY0N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2050 0 0 {name=l195 lab=by0n}
C {lab_pin.sym} 1800 2110 0 0 {name=l196 lab=vss}
T {dc path when off} 1740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2080 0 0 {name=CBY1P model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 0 {name=l197 lab=yp}
C {lab_pin.sym} 2100 2110 0 0 {name=l198 lab=by1p}
T {band bit 1, above binary for the fixed switch-node parasitic} 2040 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CBY1N model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l199 lab=yn}
C {lab_pin.sym} 0 2370 0 0 {name=l200 lab=by1n}
T {band bit 1, above binary for the fixed switch-node parasitic} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2340 0 0 {name=MBY1 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 1 {name=l201 lab=by1p}
C {lab_pin.sym} 280 2340 0 0 {name=l202 lab=band1}
C {lab_pin.sym} 320 2370 0 1 {name=l203 lab=by1n}
C {lab_pin.sym} 320 2340 0 1 {name=l204 lab=vss}
T {Ron well below the cap reactance} 240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2340 0 0 {name=RBY1P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2310 0 0 {name=l205 lab=by1p}
C {lab_pin.sym} 600 2370 0 0 {name=l206 lab=vss}
T {dc path when off} 540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2340 0 0 {name=RBY1N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2310 0 0 {name=l207 lab=by1n}
C {lab_pin.sym} 900 2370 0 0 {name=l208 lab=vss}
T {dc path when off} 840 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2340 0 0 {name=CBY2P model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 0 {name=l209 lab=yp}
C {lab_pin.sym} 1200 2370 0 0 {name=l210 lab=by2p}
T {band bit 2, above binary for the fixed switch-node parasitic} 1140 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2340 0 0 {name=CBY2N model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2310 0 0 {name=l211 lab=yn}
C {lab_pin.sym} 1500 2370 0 0 {name=l212 lab=by2n}
T {band bit 2, above binary for the fixed switch-node parasitic} 1440 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2340 0 0 {name=MBY2 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 1 {name=l213 lab=by2p}
C {lab_pin.sym} 1780 2340 0 0 {name=l214 lab=band2}
C {lab_pin.sym} 1820 2370 0 1 {name=l215 lab=by2n}
C {lab_pin.sym} 1820 2340 0 1 {name=l216 lab=vss}
T {Ron well below the cap reactance} 1740 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2340 0 0 {name=RBY2P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2310 0 0 {name=l217 lab=by2p}
C {lab_pin.sym} 2100 2370 0 0 {name=l218 lab=vss}
T {dc path when off} 2040 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RBY2N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l219 lab=by2n}
C {lab_pin.sym} 0 2630 0 0 {name=l220 lab=vss}
T {dc path when off} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=CBY3P model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l221 lab=yp}
C {lab_pin.sym} 300 2630 0 0 {name=l222 lab=by3p}
T {band bit 3} 240 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2600 0 0 {name=CBY3N model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l223 lab=yn}
C {lab_pin.sym} 600 2630 0 0 {name=l224 lab=by3n}
T {band bit 3} 540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2600 0 0 {name=MBY3 l=0.45e-6 w=16e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l225 lab=by3p}
C {lab_pin.sym} 880 2600 0 0 {name=l226 lab=band3}
C {lab_pin.sym} 920 2630 0 1 {name=l227 lab=by3n}
C {lab_pin.sym} 920 2600 0 1 {name=l228 lab=vss}
T {Ron well below the cap reactance} 840 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2600 0 0 {name=RBY3P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2570 0 0 {name=l229 lab=by3p}
C {lab_pin.sym} 1200 2630 0 0 {name=l230 lab=vss}
T {dc path when off} 1140 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2600 0 0 {name=RBY3N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2570 0 0 {name=l231 lab=by3n}
C {lab_pin.sym} 1500 2630 0 0 {name=l232 lab=vss}
T {dc path when off} 1440 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 2600 0 0 {name=RV0 w=0.5e-6 l=17.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2570 0 0 {name=l233 lab=vdda}
C {lab_pin.sym} 1800 2630 0 0 {name=l234 lab=vb2}
T {ratiometric varactor bias} 1740 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2600 0 0 {name=RV1 w=0.5e-6 l=22.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l235 lab=vb2}
C {lab_pin.sym} 2100 2630 0 0 {name=l236 lab=vb1}
T {ratiometric varactor bias} 2040 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RV2 w=0.5e-6 l=22.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l237 lab=vb1}
C {lab_pin.sym} 0 2890 0 0 {name=l238 lab=vb0}
T {ratiometric varactor bias} -60 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2860 0 0 {name=RV3 w=0.5e-6 l=45.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2830 0 0 {name=l239 lab=vb0}
C {lab_pin.sym} 300 2890 0 0 {name=l240 lab=vbc}
T {ratiometric varactor bias} 240 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2860 0 0 {name=RV4 w=0.5e-6 l=177.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2830 0 0 {name=l241 lab=vbc}
C {lab_pin.sym} 600 2890 0 0 {name=l242 lab=vss}
T {ratiometric varactor bias} 540 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2860 0 0 {name=CV0P model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2830 0 0 {name=l243 lab=outp}
C {lab_pin.sym} 900 2890 0 0 {name=l244 lab=vg0p}
T {coupling, about 4x the varactor} 840 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2860 0 0 {name=RV0P w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2830 0 0 {name=l245 lab=vb0}
C {lab_pin.sym} 1200 2890 0 0 {name=l246 lab=vg0p}
T {bias feed, far above the tank impedance} 1140 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2860 0 0 {name=MV0P l=1.0e-6 w=5e-6 ng=1 m=1 model="sg13_hv_nmos rfmode=1" spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l247 lab=vctrl}
C {lab_pin.sym} 1480 2860 0 0 {name=l248 lab=vg0p}
C {lab_pin.sym} 1520 2890 0 1 {name=l249 lab=vctrl}
C {lab_pin.sym} 1520 2860 0 1 {name=l250 lab=vss}
T {varactor group 0} 1440 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2860 0 0 {name=CV0N model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2830 0 0 {name=l251 lab=outn}
C {lab_pin.sym} 1800 2890 0 0 {name=l252 lab=vg0n}
T {coupling, about 4x the varactor} 1740 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2860 0 0 {name=RV0N w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2830 0 0 {name=l253 lab=vb0}
C {lab_pin.sym} 2100 2890 0 0 {name=l254 lab=vg0n}
T {bias feed, far above the tank impedance} 2040 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MV0N l=1.0e-6 w=5e-6 ng=1 m=1 model="sg13_hv_nmos rfmode=1" spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l255 lab=vctrl}
C {lab_pin.sym} -20 3120 0 0 {name=l256 lab=vg0n}
C {lab_pin.sym} 20 3150 0 1 {name=l257 lab=vctrl}
C {lab_pin.sym} 20 3120 0 1 {name=l258 lab=vss}
T {varactor group 0} -60 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3120 0 0 {name=CV1P model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3090 0 0 {name=l259 lab=outp}
C {lab_pin.sym} 300 3150 0 0 {name=l260 lab=vg1p}
T {coupling, about 4x the varactor} 240 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3120 0 0 {name=RV1P w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3090 0 0 {name=l261 lab=vb1}
C {lab_pin.sym} 600 3150 0 0 {name=l262 lab=vg1p}
T {bias feed, far above the tank impedance} 540 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3120 0 0 {name=MV1P l=1.0e-6 w=5e-6 ng=1 m=1 model="sg13_hv_nmos rfmode=1" spiceprefix=X}
C {lab_pin.sym} 920 3090 0 1 {name=l263 lab=vctrl}
C {lab_pin.sym} 880 3120 0 0 {name=l264 lab=vg1p}
C {lab_pin.sym} 920 3150 0 1 {name=l265 lab=vctrl}
C {lab_pin.sym} 920 3120 0 1 {name=l266 lab=vss}
T {varactor group 1} 840 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3120 0 0 {name=CV1N model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3090 0 0 {name=l267 lab=outn}
C {lab_pin.sym} 1200 3150 0 0 {name=l268 lab=vg1n}
T {coupling, about 4x the varactor} 1140 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 3120 0 0 {name=RV1N w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3090 0 0 {name=l269 lab=vb1}
C {lab_pin.sym} 1500 3150 0 0 {name=l270 lab=vg1n}
T {bias feed, far above the tank impedance} 1440 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3120 0 0 {name=MV1N l=1.0e-6 w=5e-6 ng=1 m=1 model="sg13_hv_nmos rfmode=1" spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 1 {name=l271 lab=vctrl}
C {lab_pin.sym} 1780 3120 0 0 {name=l272 lab=vg1n}
C {lab_pin.sym} 1820 3150 0 1 {name=l273 lab=vctrl}
C {lab_pin.sym} 1820 3120 0 1 {name=l274 lab=vss}
T {varactor group 1} 1740 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3120 0 0 {name=CV2P model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3090 0 0 {name=l275 lab=outp}
C {lab_pin.sym} 2100 3150 0 0 {name=l276 lab=vg2p}
T {coupling, about 4x the varactor} 2040 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=RV2P w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l277 lab=vb2}
C {lab_pin.sym} 0 3410 0 0 {name=l278 lab=vg2p}
T {bias feed, far above the tank impedance} -60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3380 0 0 {name=MV2P l=1.0e-6 w=5e-6 ng=1 m=1 model="sg13_hv_nmos rfmode=1" spiceprefix=X}
C {lab_pin.sym} 320 3350 0 1 {name=l279 lab=vctrl}
C {lab_pin.sym} 280 3380 0 0 {name=l280 lab=vg2p}
C {lab_pin.sym} 320 3410 0 1 {name=l281 lab=vctrl}
C {lab_pin.sym} 320 3380 0 1 {name=l282 lab=vss}
T {varactor group 2} 240 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3380 0 0 {name=CV2N model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 3350 0 0 {name=l283 lab=outn}
C {lab_pin.sym} 600 3410 0 0 {name=l284 lab=vg2n}
T {coupling, about 4x the varactor} 540 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3380 0 0 {name=RV2N w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3350 0 0 {name=l285 lab=vb2}
C {lab_pin.sym} 900 3410 0 0 {name=l286 lab=vg2n}
T {bias feed, far above the tank impedance} 840 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3380 0 0 {name=MV2N l=1.0e-6 w=5e-6 ng=1 m=1 model="sg13_hv_nmos rfmode=1" spiceprefix=X}
C {lab_pin.sym} 1220 3350 0 1 {name=l287 lab=vctrl}
C {lab_pin.sym} 1180 3380 0 0 {name=l288 lab=vg2n}
C {lab_pin.sym} 1220 3410 0 1 {name=l289 lab=vctrl}
C {lab_pin.sym} 1220 3380 0 1 {name=l290 lab=vss}
T {varactor group 2} 1140 3430 0 0 0.2 0.2 {}
