v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vctrl sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=band0 sim_pinnumber=6}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=band1 sim_pinnumber=7}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=band2 sim_pinnumber=8}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=band3 sim_pinnumber=9}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=gyr sim_pinnumber=10}
C {iopin.sym} -400 0 0 0 {name=p11 lab=ib_neg sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 model=sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_neg}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_neg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode, 20 uA at 0.3 V overdrive} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN1 model=sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=pref}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ib_neg}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {copies ib_neg 1:1} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP0 model=sg13_hv_pmos w=4e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=pref}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdda}
T {pmos diode for the 1:5 copy} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP1 model=sg13_hv_pmos w=20e-6 l=0.5e-6 ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=qref}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdda}
T {sources 100 uA into the npn reference} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=qrc}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vbt}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=eref}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {reference at 100 uA per emitter} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=RQ w=0.5e-6 l=9.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l21 lab=qref}
C {lab_pin.sym} 2500 30 0 0 {name=l22 lab=qrc}
T {drops 0.5 V so QR stays below 1.6 V Vce when cold} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RR w=1e-6 l=11.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=eref}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=vss}
T {0.3 V degeneration, like the tails} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 270 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=qref}
C {lab_pin.sym} 520 330 0 1 {name=l27 lab=vbt}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
T {beta helper for the tail bases} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RH w=0.5e-6 l=38.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l29 lab=vbt}
C {lab_pin.sym} 1000 330 0 0 {name=l30 lab=vss}
T {helper pull-down, 55 uA} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=QAP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 270 0 1 {name=l31 lab=yn}
C {lab_pin.sym} 1480 300 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 1520 330 0 1 {name=l33 lab=eap}
C {lab_pin.sym} 1520 300 0 1 {name=l34 lab=vss}
T {Gm1 device, 0.8 mA} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QTAP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2020 270 0 1 {name=l35 lab=eap}
C {lab_pin.sym} 1980 300 0 0 {name=l36 lab=vbt}
C {lab_pin.sym} 2020 330 0 1 {name=l37 lab=tap}
C {lab_pin.sym} 2020 300 0 1 {name=l38 lab=vss}
T {Gm1 tail, 8x reference density} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 300 0 0 {name=RTAP w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 270 0 0 {name=l39 lab=tap}
C {lab_pin.sym} 2500 330 0 0 {name=l40 lab=vss}
T {tail degeneration 0.3 V} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QAN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=yp}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=ean}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
T {Gm1 device, 0.8 mA} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 600 0 0 {name=QTAN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 520 570 0 1 {name=l45 lab=ean}
C {lab_pin.sym} 480 600 0 0 {name=l46 lab=vbt}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=tan}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=vss}
T {Gm1 tail, 8x reference density} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RTAN w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l49 lab=tan}
C {lab_pin.sym} 1000 630 0 0 {name=l50 lab=vss}
T {tail degeneration 0.3 V} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=REA w=2e-6 l=6.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l51 lab=eap}
C {lab_pin.sym} 1500 630 0 0 {name=l52 lab=ean}
T {degeneration keeps Gm1 within 5% at 0.5 V peak} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MGA model=sg13_hv_nmos w=1.5e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l53 lab=eap}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=gyr}
C {lab_pin.sym} 2020 630 0 1 {name=l55 lab=ean}
C {lab_pin.sym} 2020 600 0 1 {name=l56 lab=vss}
T {gyr trims the degeneration} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 600 0 0 {name=QBP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 570 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 2480 600 0 0 {name=l58 lab=yp}
C {lab_pin.sym} 2520 630 0 1 {name=l59 lab=ebp}
C {lab_pin.sym} 2520 600 0 1 {name=l60 lab=vss}
T {Gm2 device, 0.8 mA} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QTBP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=ebp}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=vbt}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=tbp}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=vss}
T {Gm2 tail} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RTBP w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l65 lab=tbp}
C {lab_pin.sym} 500 930 0 0 {name=l66 lab=vss}
T {tail degeneration 0.3 V} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 900 0 0 {name=QBN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 870 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 980 900 0 0 {name=l68 lab=yn}
C {lab_pin.sym} 1020 930 0 1 {name=l69 lab=ebn}
C {lab_pin.sym} 1020 900 0 1 {name=l70 lab=vss}
T {Gm2 device, 0.8 mA} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 900 0 0 {name=QTBN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1520 870 0 1 {name=l71 lab=ebn}
C {lab_pin.sym} 1480 900 0 0 {name=l72 lab=vbt}
C {lab_pin.sym} 1520 930 0 1 {name=l73 lab=tbn}
C {lab_pin.sym} 1520 900 0 1 {name=l74 lab=vss}
T {Gm2 tail} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RTBN w=4e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l75 lab=tbn}
C {lab_pin.sym} 2000 930 0 0 {name=l76 lab=vss}
T {tail degeneration 0.3 V} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 900 0 0 {name=REB w=2e-6 l=6.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 870 0 0 {name=l77 lab=ebp}
C {lab_pin.sym} 2500 930 0 0 {name=l78 lab=ebn}
T {degeneration keeps Gm2 within 5%} 2420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MGB model=sg13_hv_nmos w=1.5e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=ebp}
C {lab_pin.sym} -20 1200 0 0 {name=l80 lab=gyr}
C {lab_pin.sym} 20 1230 0 1 {name=l81 lab=ebn}
C {lab_pin.sym} 20 1200 0 1 {name=l82 lab=vss}
T {gyr trims the degeneration} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 1200 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1170 0 1 {name=l83 lab=outp}
C {lab_pin.sym} 480 1200 0 0 {name=l84 lab=cbp}
C {lab_pin.sym} 520 1230 0 1 {name=l85 lab=ecp}
C {lab_pin.sym} 520 1200 0 1 {name=l86 lab=vss}
T {loss cancelling pair} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1170 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 980 1200 0 0 {name=l88 lab=cbn}
C {lab_pin.sym} 1020 1230 0 1 {name=l89 lab=ecn}
C {lab_pin.sym} 1020 1200 0 1 {name=l90 lab=vss}
T {loss cancelling pair} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=REC w=2e-6 l=0.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l91 lab=ecp}
C {lab_pin.sym} 1500 1230 0 0 {name=l92 lab=ecn}
T {limits the negative conductance below the dc inductor conductance} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CKP model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 2000 1230 0 0 {name=l94 lab=cbp}
T {ac coupling, no dc latch} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1200 0 0 {name=CKN model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 2500 1230 0 0 {name=l96 lab=cbn}
T {ac coupling, no dc latch} 2420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RKP w=0.5e-6 l=38.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l97 lab=vbc}
C {lab_pin.sym} 0 1530 0 0 {name=l98 lab=cbp}
T {base bias feed} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=RKN w=0.5e-6 l=38.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 0 {name=l99 lab=vbc}
C {lab_pin.sym} 500 1530 0 0 {name=l100 lab=cbn}
T {base bias feed} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=QTCP model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1020 1470 0 1 {name=l101 lab=ecp}
C {lab_pin.sym} 980 1500 0 0 {name=l102 lab=vbt}
C {lab_pin.sym} 1020 1530 0 1 {name=l103 lab=tcp}
C {lab_pin.sym} 1020 1500 0 1 {name=l104 lab=vss}
T {current limit sets the swing} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=RTCP w=4e-6 l=6.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l105 lab=tcp}
C {lab_pin.sym} 1500 1530 0 0 {name=l106 lab=vss}
T {tail degeneration 0.3 V} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1500 0 0 {name=QTCN model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 2020 1470 0 1 {name=l107 lab=ecn}
C {lab_pin.sym} 1980 1500 0 0 {name=l108 lab=vbt}
C {lab_pin.sym} 2020 1530 0 1 {name=l109 lab=tcn}
C {lab_pin.sym} 2020 1500 0 1 {name=l110 lab=vss}
T {current limit sets the swing} 1920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1500 0 0 {name=RTCN w=4e-6 l=6.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1470 0 0 {name=l111 lab=tcn}
C {lab_pin.sym} 2500 1530 0 0 {name=l112 lab=vss}
T {tail degeneration 0.3 V} 2420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RLXP w=4e-6 l=10.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 0 1830 0 0 {name=l114 lab=outp}
T {sets tank common mode near 1.65 V} -80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1800 0 0 {name=RLYP w=2e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1770 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 500 1830 0 0 {name=l116 lab=yp}
T {sets internal common mode, high for gyrator Q} 420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1800 0 0 {name=MPYP model=sg13_hv_pmos w=48e-6 l=0.5e-6 ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l117 lab=yp}
C {lab_pin.sym} 980 1800 0 0 {name=l118 lab=pref}
C {lab_pin.sym} 1020 1770 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 1020 1800 0 1 {name=l120 lab=vdda}
T {carries 60% of the Gm1 current} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CWP model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l121 lab=outp}
C {lab_pin.sym} 1500 1830 0 0 {name=l122 lab=vss}
T {wire load estimate} 1420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=CYP model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l123 lab=yp}
C {lab_pin.sym} 2000 1830 0 0 {name=l124 lab=vss}
T {gyrator capacitor Cg} 1920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1800 0 0 {name=RLXN w=4e-6 l=10.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1770 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 2500 1830 0 0 {name=l126 lab=outn}
T {sets tank common mode near 1.65 V} 2420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RLYN w=2e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l127 lab=vdda}
C {lab_pin.sym} 0 2130 0 0 {name=l128 lab=yn}
T {sets internal common mode, high for gyrator Q} -80 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2100 0 0 {name=MPYN model=sg13_hv_pmos w=48e-6 l=0.5e-6 ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l129 lab=yn}
C {lab_pin.sym} 480 2100 0 0 {name=l130 lab=pref}
C {lab_pin.sym} 520 2070 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 520 2100 0 1 {name=l132 lab=vdda}
T {carries 60% of the Gm1 current} 420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2100 0 0 {name=CWN model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 1000 2130 0 0 {name=l134 lab=vss}
T {wire load estimate} 920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2100 0 0 {name=CYN model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 0 {name=l135 lab=yn}
C {lab_pin.sym} 1500 2130 0 0 {name=l136 lab=vss}
T {gyrator capacitor Cg} 1420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2100 0 0 {name=CBOUT0P model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 2000 2130 0 0 {name=l138 lab=bout0p}
T {band bit 0, above binary for the fixed switch-node parasitic} 1920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2100 0 0 {name=CBOUT0N model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2070 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 2500 2130 0 0 {name=l140 lab=bout0n}
T {band bit 0, above binary for the fixed switch-node parasitic} 2420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MBOUT0 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l141 lab=bout0p}
C {lab_pin.sym} -20 2400 0 0 {name=l142 lab=band0}
C {lab_pin.sym} 20 2430 0 1 {name=l143 lab=bout0n}
C {lab_pin.sym} 20 2400 0 1 {name=l144 lab=vss}
T {Ron well below the cap reactance} -80 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2400 0 0 {name=RBOUT0P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2370 0 0 {name=l145 lab=bout0p}
C {lab_pin.sym} 500 2430 0 0 {name=l146 lab=vss}
T {dc path when off} 420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2400 0 0 {name=RBOUT0N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2370 0 0 {name=l147 lab=bout0n}
C {lab_pin.sym} 1000 2430 0 0 {name=l148 lab=vss}
T {dc path when off} 920 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=CBOUT1P model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l149 lab=outp}
C {lab_pin.sym} 1500 2430 0 0 {name=l150 lab=bout1p}
T {band bit 1, above binary for the fixed switch-node parasitic} 1420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2400 0 0 {name=CBOUT1N model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 0 {name=l151 lab=outn}
C {lab_pin.sym} 2000 2430 0 0 {name=l152 lab=bout1n}
T {band bit 1, above binary for the fixed switch-node parasitic} 1920 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2400 0 0 {name=MBOUT1 model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 1 {name=l153 lab=bout1p}
C {lab_pin.sym} 2480 2400 0 0 {name=l154 lab=band1}
C {lab_pin.sym} 2520 2430 0 1 {name=l155 lab=bout1n}
C {lab_pin.sym} 2520 2400 0 1 {name=l156 lab=vss}
T {Ron well below the cap reactance} 2420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RBOUT1P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l157 lab=bout1p}
C {lab_pin.sym} 0 2730 0 0 {name=l158 lab=vss}
T {dc path when off} -80 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2700 0 0 {name=RBOUT1N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2670 0 0 {name=l159 lab=bout1n}
C {lab_pin.sym} 500 2730 0 0 {name=l160 lab=vss}
T {dc path when off} 420 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2700 0 0 {name=CBOUT2P model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2670 0 0 {name=l161 lab=outp}
C {lab_pin.sym} 1000 2730 0 0 {name=l162 lab=bout2p}
T {band bit 2, above binary for the fixed switch-node parasitic} 920 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2700 0 0 {name=CBOUT2N model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 1500 2730 0 0 {name=l164 lab=bout2n}
T {band bit 2, above binary for the fixed switch-node parasitic} 1420 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2700 0 0 {name=MBOUT2 model=sg13_hv_nmos w=8e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l165 lab=bout2p}
C {lab_pin.sym} 1980 2700 0 0 {name=l166 lab=band2}
C {lab_pin.sym} 2020 2730 0 1 {name=l167 lab=bout2n}
C {lab_pin.sym} 2020 2700 0 1 {name=l168 lab=vss}
T {Ron well below the cap reactance} 1920 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 2700 0 0 {name=RBOUT2P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 2670 0 0 {name=l169 lab=bout2p}
C {lab_pin.sym} 2500 2730 0 0 {name=l170 lab=vss}
T {dc path when off} 2420 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RBOUT2N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l171 lab=bout2n}
C {lab_pin.sym} 0 3030 0 0 {name=l172 lab=vss}
T {dc path when off} -80 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3000 0 0 {name=CBOUT3P model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l173 lab=outp}
C {lab_pin.sym} 500 3030 0 0 {name=l174 lab=bout3p}
T {band bit 3} 420 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3000 0 0 {name=CBOUT3N model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2970 0 0 {name=l175 lab=outn}
C {lab_pin.sym} 1000 3030 0 0 {name=l176 lab=bout3n}
T {band bit 3} 920 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3000 0 0 {name=MBOUT3 model=sg13_hv_nmos w=16e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l177 lab=bout3p}
C {lab_pin.sym} 1480 3000 0 0 {name=l178 lab=band3}
C {lab_pin.sym} 1520 3030 0 1 {name=l179 lab=bout3n}
C {lab_pin.sym} 1520 3000 0 1 {name=l180 lab=vss}
T {Ron well below the cap reactance} 1420 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 3000 0 0 {name=RBOUT3P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2970 0 0 {name=l181 lab=bout3p}
C {lab_pin.sym} 2000 3030 0 0 {name=l182 lab=vss}
T {dc path when off} 1920 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 3000 0 0 {name=RBOUT3N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 2970 0 0 {name=l183 lab=bout3n}
C {lab_pin.sym} 2500 3030 0 0 {name=l184 lab=vss}
T {dc path when off} 2420 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CBY0P model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l185 lab=yp}
C {lab_pin.sym} 0 3330 0 0 {name=l186 lab=by0p}
T {band bit 0, above binary for the fixed switch-node parasitic} -80 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3300 0 0 {name=CBY0N model=cap_cmim w=1.98e-6 l=1.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 3270 0 0 {name=l187 lab=yn}
C {lab_pin.sym} 500 3330 0 0 {name=l188 lab=by0n}
T {band bit 0, above binary for the fixed switch-node parasitic} 420 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3300 0 0 {name=MBY0 model=sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3270 0 1 {name=l189 lab=by0p}
C {lab_pin.sym} 980 3300 0 0 {name=l190 lab=band0}
C {lab_pin.sym} 1020 3330 0 1 {name=l191 lab=by0n}
C {lab_pin.sym} 1020 3300 0 1 {name=l192 lab=vss}
T {Ron well below the cap reactance} 920 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 3300 0 0 {name=RBY0P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3270 0 0 {name=l193 lab=by0p}
C {lab_pin.sym} 1500 3330 0 0 {name=l194 lab=vss}
T {dc path when off} 1420 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 3300 0 0 {name=RBY0N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 3270 0 0 {name=l195 lab=by0n}
C {lab_pin.sym} 2000 3330 0 0 {name=l196 lab=vss}
T {dc path when off} 1920 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 3300 0 0 {name=CBY1P model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 3270 0 0 {name=l197 lab=yp}
C {lab_pin.sym} 2500 3330 0 0 {name=l198 lab=by1p}
T {band bit 1, above binary for the fixed switch-node parasitic} 2420 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CBY1N model=cap_cmim w=2.61e-6 l=2.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l199 lab=yn}
C {lab_pin.sym} 0 3630 0 0 {name=l200 lab=by1n}
T {band bit 1, above binary for the fixed switch-node parasitic} -80 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3600 0 0 {name=MBY1 model=sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3570 0 1 {name=l201 lab=by1p}
C {lab_pin.sym} 480 3600 0 0 {name=l202 lab=band1}
C {lab_pin.sym} 520 3630 0 1 {name=l203 lab=by1n}
C {lab_pin.sym} 520 3600 0 1 {name=l204 lab=vss}
T {Ron well below the cap reactance} 420 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3600 0 0 {name=RBY1P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3570 0 0 {name=l205 lab=by1p}
C {lab_pin.sym} 1000 3630 0 0 {name=l206 lab=vss}
T {dc path when off} 920 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 3600 0 0 {name=RBY1N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3570 0 0 {name=l207 lab=by1n}
C {lab_pin.sym} 1500 3630 0 0 {name=l208 lab=vss}
T {dc path when off} 1420 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3600 0 0 {name=CBY2P model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 0 {name=l209 lab=yp}
C {lab_pin.sym} 2000 3630 0 0 {name=l210 lab=by2p}
T {band bit 2, above binary for the fixed switch-node parasitic} 1920 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 3600 0 0 {name=CBY2N model=cap_cmim w=3.53e-6 l=3.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 3570 0 0 {name=l211 lab=yn}
C {lab_pin.sym} 2500 3630 0 0 {name=l212 lab=by2n}
T {band bit 2, above binary for the fixed switch-node parasitic} 2420 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=MBY2 model=sg13_hv_nmos w=8e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l213 lab=by2p}
C {lab_pin.sym} -20 3900 0 0 {name=l214 lab=band2}
C {lab_pin.sym} 20 3930 0 1 {name=l215 lab=by2n}
C {lab_pin.sym} 20 3900 0 1 {name=l216 lab=vss}
T {Ron well below the cap reactance} -80 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 3900 0 0 {name=RBY2P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 3870 0 0 {name=l217 lab=by2p}
C {lab_pin.sym} 500 3930 0 0 {name=l218 lab=vss}
T {dc path when off} 420 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3900 0 0 {name=RBY2N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3870 0 0 {name=l219 lab=by2n}
C {lab_pin.sym} 1000 3930 0 0 {name=l220 lab=vss}
T {dc path when off} 920 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3900 0 0 {name=CBY3P model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3870 0 0 {name=l221 lab=yp}
C {lab_pin.sym} 1500 3930 0 0 {name=l222 lab=by3p}
T {band bit 3} 1420 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3900 0 0 {name=CBY3N model=cap_cmim w=4.9e-6 l=4.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3870 0 0 {name=l223 lab=yn}
C {lab_pin.sym} 2000 3930 0 0 {name=l224 lab=by3n}
T {band bit 3} 1920 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 3900 0 0 {name=MBY3 model=sg13_hv_nmos w=16e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 3870 0 1 {name=l225 lab=by3p}
C {lab_pin.sym} 2480 3900 0 0 {name=l226 lab=band3}
C {lab_pin.sym} 2520 3930 0 1 {name=l227 lab=by3n}
C {lab_pin.sym} 2520 3900 0 1 {name=l228 lab=vss}
T {Ron well below the cap reactance} 2420 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=RBY3P w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l229 lab=by3p}
C {lab_pin.sym} 0 4230 0 0 {name=l230 lab=vss}
T {dc path when off} -80 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 4200 0 0 {name=RBY3N w=0.5e-6 l=95.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 4170 0 0 {name=l231 lab=by3n}
C {lab_pin.sym} 500 4230 0 0 {name=l232 lab=vss}
T {dc path when off} 420 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4200 0 0 {name=RV0 w=0.5e-6 l=17.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4170 0 0 {name=l233 lab=vdda}
C {lab_pin.sym} 1000 4230 0 0 {name=l234 lab=vb2}
T {ratiometric varactor bias} 920 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 4200 0 0 {name=RV1 w=0.5e-6 l=22.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 4170 0 0 {name=l235 lab=vb2}
C {lab_pin.sym} 1500 4230 0 0 {name=l236 lab=vb1}
T {ratiometric varactor bias} 1420 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 4200 0 0 {name=RV2 w=0.5e-6 l=22.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 4170 0 0 {name=l237 lab=vb1}
C {lab_pin.sym} 2000 4230 0 0 {name=l238 lab=vb0}
T {ratiometric varactor bias} 1920 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 4200 0 0 {name=RV3 w=0.5e-6 l=45.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 4170 0 0 {name=l239 lab=vb0}
C {lab_pin.sym} 2500 4230 0 0 {name=l240 lab=vbc}
T {ratiometric varactor bias} 2420 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=RV4 w=0.5e-6 l=177.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4470 0 0 {name=l241 lab=vbc}
C {lab_pin.sym} 0 4530 0 0 {name=l242 lab=vss}
T {ratiometric varactor bias} -80 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 4500 0 0 {name=CV0P model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 4470 0 0 {name=l243 lab=outp}
C {lab_pin.sym} 500 4530 0 0 {name=l244 lab=vg0p}
T {coupling, about 4x the varactor} 420 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4500 0 0 {name=RV0P w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4470 0 0 {name=l245 lab=vb0}
C {lab_pin.sym} 1000 4530 0 0 {name=l246 lab=vg0p}
T {bias feed, far above the tank impedance} 920 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4500 0 0 {name=MV0P model="sg13_hv_nmos rfmode=1" w=5e-6 l=1.0e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 4470 0 1 {name=l247 lab=vctrl}
C {lab_pin.sym} 1480 4500 0 0 {name=l248 lab=vg0p}
C {lab_pin.sym} 1520 4530 0 1 {name=l249 lab=vctrl}
C {lab_pin.sym} 1520 4500 0 1 {name=l250 lab=vss}
T {varactor group 0} 1420 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 4500 0 0 {name=CV0N model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 4470 0 0 {name=l251 lab=outn}
C {lab_pin.sym} 2000 4530 0 0 {name=l252 lab=vg0n}
T {coupling, about 4x the varactor} 1920 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 4500 0 0 {name=RV0N w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 4470 0 0 {name=l253 lab=vb0}
C {lab_pin.sym} 2500 4530 0 0 {name=l254 lab=vg0n}
T {bias feed, far above the tank impedance} 2420 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MV0N model="sg13_hv_nmos rfmode=1" w=5e-6 l=1.0e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l255 lab=vctrl}
C {lab_pin.sym} -20 4800 0 0 {name=l256 lab=vg0n}
C {lab_pin.sym} 20 4830 0 1 {name=l257 lab=vctrl}
C {lab_pin.sym} 20 4800 0 1 {name=l258 lab=vss}
T {varactor group 0} -80 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 4800 0 0 {name=CV1P model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 4770 0 0 {name=l259 lab=outp}
C {lab_pin.sym} 500 4830 0 0 {name=l260 lab=vg1p}
T {coupling, about 4x the varactor} 420 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4800 0 0 {name=RV1P w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4770 0 0 {name=l261 lab=vb1}
C {lab_pin.sym} 1000 4830 0 0 {name=l262 lab=vg1p}
T {bias feed, far above the tank impedance} 920 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4800 0 0 {name=MV1P model="sg13_hv_nmos rfmode=1" w=5e-6 l=1.0e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 4770 0 1 {name=l263 lab=vctrl}
C {lab_pin.sym} 1480 4800 0 0 {name=l264 lab=vg1p}
C {lab_pin.sym} 1520 4830 0 1 {name=l265 lab=vctrl}
C {lab_pin.sym} 1520 4800 0 1 {name=l266 lab=vss}
T {varactor group 1} 1420 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 4800 0 0 {name=CV1N model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 4770 0 0 {name=l267 lab=outn}
C {lab_pin.sym} 2000 4830 0 0 {name=l268 lab=vg1n}
T {coupling, about 4x the varactor} 1920 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 4800 0 0 {name=RV1N w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 4770 0 0 {name=l269 lab=vb1}
C {lab_pin.sym} 2500 4830 0 0 {name=l270 lab=vg1n}
T {bias feed, far above the tank impedance} 2420 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5100 0 0 {name=MV1N model="sg13_hv_nmos rfmode=1" w=5e-6 l=1.0e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l271 lab=vctrl}
C {lab_pin.sym} -20 5100 0 0 {name=l272 lab=vg1n}
C {lab_pin.sym} 20 5130 0 1 {name=l273 lab=vctrl}
C {lab_pin.sym} 20 5100 0 1 {name=l274 lab=vss}
T {varactor group 1} -80 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 5100 0 0 {name=CV2P model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 5070 0 0 {name=l275 lab=outp}
C {lab_pin.sym} 500 5130 0 0 {name=l276 lab=vg2p}
T {coupling, about 4x the varactor} 420 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 5100 0 0 {name=RV2P w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5070 0 0 {name=l277 lab=vb2}
C {lab_pin.sym} 1000 5130 0 0 {name=l278 lab=vg2p}
T {bias feed, far above the tank impedance} 920 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5100 0 0 {name=MV2P model="sg13_hv_nmos rfmode=1" w=5e-6 l=1.0e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 5070 0 1 {name=l279 lab=vctrl}
C {lab_pin.sym} 1480 5100 0 0 {name=l280 lab=vg2p}
C {lab_pin.sym} 1520 5130 0 1 {name=l281 lab=vctrl}
C {lab_pin.sym} 1520 5100 0 1 {name=l282 lab=vss}
T {varactor group 2} 1420 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 5100 0 0 {name=CV2N model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 5070 0 0 {name=l283 lab=outn}
C {lab_pin.sym} 2000 5130 0 0 {name=l284 lab=vg2n}
T {coupling, about 4x the varactor} 1920 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 5100 0 0 {name=RV2N w=0.5e-6 l=57.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 5070 0 0 {name=l285 lab=vb2}
C {lab_pin.sym} 2500 5130 0 0 {name=l286 lab=vg2n}
T {bias feed, far above the tank impedance} 2420 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5400 0 0 {name=MV2N model="sg13_hv_nmos rfmode=1" w=5e-6 l=1.0e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l287 lab=vctrl}
C {lab_pin.sym} -20 5400 0 0 {name=l288 lab=vg2n}
C {lab_pin.sym} 20 5430 0 1 {name=l289 lab=vctrl}
C {lab_pin.sym} 20 5400 0 1 {name=l290 lab=vss}
T {varactor group 2} -80 5470 0 0 0.2 0.2 {}
