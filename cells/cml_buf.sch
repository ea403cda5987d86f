v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=outp sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=outn sim_pinnumber=6}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib sim_pinnumber=7}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QB0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=eb0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode at 20 uA} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RB0 w=1.0e-6 l=76.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=eb0}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
T {0.4 V degeneration} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=pd}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=eb2}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vss}
T {copies the reference to the local mirror} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RB2 w=1.0e-6 l=76.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=eb2}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=vss}
T {same degeneration as the reference} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP0 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l13 lab=pd}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=va}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=va}
T {diode at 20 uA} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MP1 model=sg13_hv_pmos w=10u l=2u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 2480 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 2520 -30 0 1 {name=l19 lab=va}
C {lab_pin.sym} 2520 0 0 1 {name=l20 lab=va}
T {50 uA local reference} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=xc}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=nt}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=eb3}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
T {local reference diode at 50 uA} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RX w=1.0e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l25 lab=x}
C {lab_pin.sym} 500 330 0 0 {name=l26 lab=xc}
T {takes 0.5 V so the diode Vce stays under 1.6 V} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RB3 w=1.0e-6 l=30.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l27 lab=eb3}
C {lab_pin.sym} 1000 330 0 0 {name=l28 lab=vss}
T {0.4 V degeneration sets the tail ratios} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=hc}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=nt}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=vss}
T {supplies the tail base currents so beta does not set the ratios} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RH w=1.0e-6 l=461.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l33 lab=nt}
C {lab_pin.sym} 2000 330 0 0 {name=l34 lab=vss}
T {keeps the helper biased near 10 uA} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 300 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 270 0 1 {name=l35 lab=nbc}
C {lab_pin.sym} 2480 300 0 0 {name=l36 lab=nt}
C {lab_pin.sym} 2520 330 0 1 {name=l37 lab=eb1}
C {lab_pin.sym} 2520 300 0 1 {name=l38 lab=vss}
T {20 uA sink for the input bias} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB1C w=1.0e-6 l=172.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=nbc}
T {takes 0.9 V so the sink Vce stays under 1.6 V} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RB1 w=1.0e-6 l=81.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l41 lab=eb1}
C {lab_pin.sym} 500 630 0 0 {name=l42 lab=vss}
T {20 uA} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RB w=1.0e-6 l=95.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l43 lab=va}
C {lab_pin.sym} 1000 630 0 0 {name=l44 lab=nb}
T {input bias 0.5 V below VDDA keeps the first pair out of saturation} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 1500 630 0 0 {name=l46 lab=bp}
T {150 fF in series keeps the tank load near 15 fF} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CCN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 2000 630 0 0 {name=l48 lab=bn}
T {150 fF in series keeps the tank load near 15 fF} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 600 0 0 {name=RIP w=1.0e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 570 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 2500 630 0 0 {name=l50 lab=bp}
T {high-pass corner near 90 MHz} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RIN w=1.0e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 0 930 0 0 {name=l52 lab=bn}
T {high-pass corner near 90 MHz} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 900 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 870 0 1 {name=l53 lab=c1n}
C {lab_pin.sym} 480 900 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 520 930 0 1 {name=l55 lab=e1}
C {lab_pin.sym} 520 900 0 1 {name=l56 lab=vss}
T {one emitter for a small input capacitance} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 900 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 870 0 1 {name=l57 lab=c1p}
C {lab_pin.sym} 980 900 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 1020 930 0 1 {name=l59 lab=e1}
C {lab_pin.sym} 1020 900 0 1 {name=l60 lab=vss}
T {one emitter for a small input capacitance} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=R1P w=4e-6 l=8.346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l61 lab=t1}
C {lab_pin.sym} 1500 930 0 0 {name=l62 lab=c1p}
T {0.34 V swing at 0.6 mA} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R1N w=4e-6 l=8.346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l63 lab=t1}
C {lab_pin.sym} 2000 930 0 0 {name=l64 lab=c1n}
T {0.34 V swing at 0.6 mA} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 900 0 0 {name=R1C w=4e-6 l=3.577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 870 0 0 {name=l65 lab=va}
C {lab_pin.sym} 2500 930 0 0 {name=l66 lab=t1}
T {0.15 V common drop keeps the second pair out of saturation} 2420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=e1}
C {lab_pin.sym} -20 1200 0 0 {name=l68 lab=nt}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=et1}
C {lab_pin.sym} 20 1200 0 1 {name=l70 lab=vss}
T {0.6 mA tail} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=RT1 w=2e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l71 lab=et1}
C {lab_pin.sym} 500 1230 0 0 {name=l72 lab=vss}
T {tail degeneration, 0.6 mA} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=CW1P model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l73 lab=c1p}
C {lab_pin.sym} 1000 1230 0 0 {name=l74 lab=vss}
T {estimated wire load} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW1N model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l75 lab=c1n}
C {lab_pin.sym} 1500 1230 0 0 {name=l76 lab=vss}
T {estimated wire load} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2020 1170 0 1 {name=l77 lab=c2n}
C {lab_pin.sym} 1980 1200 0 0 {name=l78 lab=c1p}
C {lab_pin.sym} 2020 1230 0 1 {name=l79 lab=e2}
C {lab_pin.sym} 2020 1200 0 1 {name=l80 lab=vss}
T {two emitters for 1.2 mA peaks} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 1200 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2520 1170 0 1 {name=l81 lab=c2p}
C {lab_pin.sym} 2480 1200 0 0 {name=l82 lab=c1n}
C {lab_pin.sym} 2520 1230 0 1 {name=l83 lab=e2}
C {lab_pin.sym} 2520 1200 0 1 {name=l84 lab=vss}
T {two emitters for 1.2 mA peaks} 2420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R2P w=4e-6 l=4.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l85 lab=va}
C {lab_pin.sym} 0 1530 0 0 {name=l86 lab=c2p}
T {0.38 V swing at 1.2 mA} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=R2N w=4e-6 l=4.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 0 {name=l87 lab=va}
C {lab_pin.sym} 500 1530 0 0 {name=l88 lab=c2n}
T {0.38 V swing at 1.2 mA} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1020 1470 0 1 {name=l89 lab=e2}
C {lab_pin.sym} 980 1500 0 0 {name=l90 lab=nt}
C {lab_pin.sym} 1020 1530 0 1 {name=l91 lab=et2}
C {lab_pin.sym} 1020 1500 0 1 {name=l92 lab=vss}
T {1.2 mA tail} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=RT2 w=2e-6 l=2.115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l93 lab=et2}
C {lab_pin.sym} 1500 1530 0 0 {name=l94 lab=vss}
T {tail degeneration, 1.2 mA} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=CW2P model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l95 lab=c2p}
C {lab_pin.sym} 2000 1530 0 0 {name=l96 lab=vss}
T {estimated wire load} 1920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1500 0 0 {name=CW2N model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 1470 0 0 {name=l97 lab=c2n}
C {lab_pin.sym} 2500 1530 0 0 {name=l98 lab=vss}
T {estimated wire load} 2420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QEP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 1770 0 1 {name=l99 lab=va}
C {lab_pin.sym} -20 1800 0 0 {name=l100 lab=c2p}
C {lab_pin.sym} 20 1830 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 20 1800 0 1 {name=l102 lab=vss}
T {follower shifts the output into the CML range} -80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 1800 0 0 {name=QEN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 1770 0 1 {name=l103 lab=va}
C {lab_pin.sym} 480 1800 0 0 {name=l104 lab=c2n}
C {lab_pin.sym} 520 1830 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 520 1800 0 1 {name=l106 lab=vss}
T {follower shifts the output into the CML range} 420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1800 0 0 {name=QTP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 1770 0 1 {name=l107 lab=outp}
C {lab_pin.sym} 980 1800 0 0 {name=l108 lab=nt}
C {lab_pin.sym} 1020 1830 0 1 {name=l109 lab=etp}
C {lab_pin.sym} 1020 1800 0 1 {name=l110 lab=vss}
T {0.55 mA slews the 40 fF load} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RTP w=2e-6 l=4.962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l111 lab=etp}
C {lab_pin.sym} 1500 1830 0 0 {name=l112 lab=vss}
T {follower degeneration, 0.55 mA} 1420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1800 0 0 {name=QTN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 1770 0 1 {name=l113 lab=outn}
C {lab_pin.sym} 1980 1800 0 0 {name=l114 lab=nt}
C {lab_pin.sym} 2020 1830 0 1 {name=l115 lab=etn}
C {lab_pin.sym} 2020 1800 0 1 {name=l116 lab=vss}
T {0.55 mA slews the 40 fF load} 1920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1800 0 0 {name=RTN w=2e-6 l=4.962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1770 0 0 {name=l117 lab=etn}
C {lab_pin.sym} 2500 1830 0 0 {name=l118 lab=vss}
T {follower degeneration, 0.55 mA} 2420 1870 0 0 0.2 0.2 {}
T {local rail va, held at ground while ib carries no current} 0 1980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MH model=sg13_hv_pmos w=1400u l=0.5u ng=70 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l119 lab=va}
C {lab_pin.sym} -20 2100 0 0 {name=l120 lab=hg}
C {lab_pin.sym} 20 2070 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 20 2100 0 1 {name=l122 lab=vdda}
T {header, 26 mV drop at 3.3 mA, slow 125 C and 2.375 V} -80 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2100 0 0 {name=MPU model=sg13_hv_pmos w=0.3u l=20u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l123 lab=off}
C {lab_pin.sym} 480 2100 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 520 2070 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 520 2100 0 1 {name=l126 lab=vdda}
T {weak pull-up, 0.5 to 1.2 uA, holds off at VDDA with no bias} 420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2100 0 0 {name=MREL model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l127 lab=off}
C {lab_pin.sym} 980 2100 0 0 {name=l128 lab=ib}
C {lab_pin.sym} 1020 2130 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1020 2100 0 1 {name=l130 lab=vss}
T {pulls off low once ib passes 0.53 to 0.77 V (0.25 to 2.3 uA); ib sits at 1.1 V or more with the bias on} 920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2100 0 0 {name=MRD model=sg13_hv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l131 lab=va}
C {lab_pin.sym} 1480 2100 0 0 {name=l132 lab=off}
C {lab_pin.sym} 1520 2130 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1520 2100 0 1 {name=l134 lab=vss}
T {rail to ground while the bias is absent} 1420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 2100 0 0 {name=MI1P model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2130 0 1 {name=l137 lab=on}
C {lab_pin.sym} 2480 2100 0 0 {name=l138 lab=off}
C {lab_pin.sym} 2520 2070 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 2520 2100 0 1 {name=l140 lab=vdda}
T {inverter, small so off stays a light node} 2420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MI1N model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l141 lab=on}
C {lab_pin.sym} -20 2400 0 0 {name=l142 lab=off}
C {lab_pin.sym} 20 2430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l144 lab=vss}
T {inverter, small so off stays a light node} -80 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2400 0 0 {name=MI2P model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2430 0 1 {name=l145 lab=hg}
C {lab_pin.sym} 480 2400 0 0 {name=l146 lab=on}
C {lab_pin.sym} 520 2370 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 520 2400 0 1 {name=l148 lab=vdda}
T {turns the header off within 20 ns once off rises} 420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2400 0 0 {name=MI2N model=sg13_hv_nmos w=0.3u l=10u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l149 lab=hg}
C {lab_pin.sym} 980 2400 0 0 {name=l150 lab=on}
C {lab_pin.sym} 1020 2430 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1020 2400 0 1 {name=l152 lab=vss}
T {weak, so the rail rises over 0.13 to 0.35 us and the bias mirrors keep up} 920 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2100 0 0 {name=CVA model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l135 lab=va}
C {lab_pin.sym} 2000 2130 0 0 {name=l136 lab=vss}
T {2.4 pF, 21 ohm at 3.2 GHz beside the header} 1920 2170 0 0 0.2 0.2 {}
T {clamps for a partial bias} 0 2580 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 2700 0 0 {name=QHD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2670 0 1 {name=l153 lab=va}
C {lab_pin.sym} -20 2700 0 0 {name=l154 lab=va}
C {lab_pin.sym} 20 2730 0 1 {name=l155 lab=hc}
C {lab_pin.sym} 20 2700 0 1 {name=l156 lab=vss}
T {one Vbe off the helper collector keeps its Vce under 1.6 V while nt is low} -80 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 2700 0 0 {name=QCL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 2670 0 1 {name=l157 lab=nbc}
C {lab_pin.sym} 480 2700 0 0 {name=l158 lab=nbc}
C {lab_pin.sym} 520 2730 0 1 {name=l159 lab=nt}
C {lab_pin.sym} 520 2700 0 1 {name=l160 lab=vss}
T {holds nbc one Vbe above nt, and its current props nt up} 420 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 2700 0 0 {name=QPC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 2670 0 1 {name=l161 lab=pd}
C {lab_pin.sym} 980 2700 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 1020 2730 0 1 {name=l163 lab=nt}
C {lab_pin.sym} 1020 2700 0 1 {name=l164 lab=vss}
T {holds pd one Vbe above nt} 920 2770 0 0 0.2 0.2 {}
