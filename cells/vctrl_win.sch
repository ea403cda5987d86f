v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vddd sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vctrl sim_pinnumber=4}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=en sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib sim_pinnumber=6}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=win_hi sim_pinnumber=7}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=win_lo sim_pinnumber=8}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL1 w=1.0e-6 l=152.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=hb}
T {0.397 of VDDA, 25 uA ladder} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RL2 w=1.0e-6 l=1.808e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=hb}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=ha}
T {hysteresis step 0.006 of VDDA} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RL3 w=1.0e-6 l=74.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=ha}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=lb}
T {0.194 of VDDA between the windows} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RL4 w=1.0e-6 l=1.808e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l7 lab=lb}
C {lab_pin.sym} 1500 30 0 0 {name=l8 lab=la}
T {hysteresis step 0.006 of VDDA} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RL5 w=1.0e-6 l=152.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l9 lab=la}
C {lab_pin.sym} 2000 30 0 0 {name=l10 lab=vss}
T {0.397 of VDDA} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MB0 model=sg13_hv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l11 lab=ib}
C {lab_pin.sym} 2480 0 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 2520 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l14 lab=vss}
T {diode for the 10 uA input} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB1 model=sg13_hv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=th}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
T {10 uA tail of the upper comparator} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MB2 model=sg13_hv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 480 300 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 520 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l22 lab=vss}
T {10 uA into the pmos tail diode} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MB3 model=sg13_hv_pmos w=8u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 980 300 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1020 300 0 1 {name=l26 lab=vdda}
T {pmos tail diode} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MB4 model=sg13_hv_pmos w=8u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l27 lab=tl}
C {lab_pin.sym} 1480 300 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 1520 300 0 1 {name=l30 lab=vdda}
T {10 uA tail of the lower comparator} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MEIN model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l31 lab=enb}
C {lab_pin.sym} 1980 300 0 0 {name=l32 lab=en}
C {lab_pin.sym} 2020 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l34 lab=vss}
T {enable inverter} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 300 0 0 {name=MEIP model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 330 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 2480 300 0 0 {name=l36 lab=en}
C {lab_pin.sym} 2520 270 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 2520 300 0 1 {name=l38 lab=vdda}
T {enable inverter} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=ME1 model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=ib}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=vss}
T {parks the bias diode while disabled} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=ME2 model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 480 600 0 0 {name=l44 lab=en}
C {lab_pin.sym} 520 570 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 520 600 0 1 {name=l46 lab=vdda}
T {turns the pmos tail off while disabled} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=ME3 model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l47 lab=oh}
C {lab_pin.sym} 980 600 0 0 {name=l48 lab=en}
C {lab_pin.sym} 1020 570 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 1020 600 0 1 {name=l50 lab=vdda}
T {holds win_hi low while disabled} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=ME4 model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l51 lab=ol}
C {lab_pin.sym} 1480 600 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1520 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l54 lab=vss}
T {holds win_lo low while disabled} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MH1 model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l55 lab=oh}
C {lab_pin.sym} 1980 600 0 0 {name=l56 lab=vctrl}
C {lab_pin.sym} 2020 630 0 1 {name=l57 lab=th}
C {lab_pin.sym} 2020 600 0 1 {name=l58 lab=vss}
T {0.5 um2 of gate on the loop filter} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MH2 model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l59 lab=dh}
C {lab_pin.sym} 2480 600 0 0 {name=l60 lab=refh}
C {lab_pin.sym} 2520 630 0 1 {name=l61 lab=th}
C {lab_pin.sym} 2520 600 0 1 {name=l62 lab=vss}
T {matches MH1} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MH3 model=sg13_hv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=dh}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=dh}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 20 900 0 1 {name=l66 lab=vdda}
T {long mirror load for gain} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=MH4 model=sg13_hv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l67 lab=oh}
C {lab_pin.sym} 480 900 0 0 {name=l68 lab=dh}
C {lab_pin.sym} 520 870 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 520 900 0 1 {name=l70 lab=vdda}
T {long mirror load for gain} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MH5N model=sg13_hv_nmos w=0.6u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l71 lab=ohb}
C {lab_pin.sym} 980 900 0 0 {name=l72 lab=oh}
C {lab_pin.sym} 1020 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l74 lab=vss}
T {long channel limits crowbar current on slow edges} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MH5P model=sg13_hv_pmos w=1.2u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l75 lab=ohb}
C {lab_pin.sym} 1480 900 0 0 {name=l76 lab=oh}
C {lab_pin.sym} 1520 870 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1520 900 0 1 {name=l78 lab=vdda}
T {long channel limits crowbar current on slow edges} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MH6N model=sg13_hv_nmos w=0.6u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l79 lab=oh2}
C {lab_pin.sym} 1980 900 0 0 {name=l80 lab=ohb}
C {lab_pin.sym} 2020 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l82 lab=vss}
T {drives the hysteresis switches} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 900 0 0 {name=MH6P model=sg13_hv_pmos w=1.2u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 930 0 1 {name=l83 lab=oh2}
C {lab_pin.sym} 2480 900 0 0 {name=l84 lab=ohb}
C {lab_pin.sym} 2520 870 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 2520 900 0 1 {name=l86 lab=vdda}
T {drives the hysteresis switches} 2420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MH7 model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l87 lab=refh}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=oh2}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=hb}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=vss}
T {upper tap while win_hi is low} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=MH8 model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l91 lab=refh}
C {lab_pin.sym} 480 1200 0 0 {name=l92 lab=ohb}
C {lab_pin.sym} 520 1170 0 1 {name=l93 lab=hb}
C {lab_pin.sym} 520 1200 0 1 {name=l94 lab=vdda}
T {upper tap while win_hi is low} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MH9 model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l95 lab=refh}
C {lab_pin.sym} 980 1200 0 0 {name=l96 lab=ohb}
C {lab_pin.sym} 1020 1230 0 1 {name=l97 lab=ha}
C {lab_pin.sym} 1020 1200 0 1 {name=l98 lab=vss}
T {lower tap while win_hi is high} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MH10 model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l99 lab=refh}
C {lab_pin.sym} 1480 1200 0 0 {name=l100 lab=oh2}
C {lab_pin.sym} 1520 1170 0 1 {name=l101 lab=ha}
C {lab_pin.sym} 1520 1200 0 1 {name=l102 lab=vdda}
T {lower tap while win_hi is high} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MH11N model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l103 lab=yh}
C {lab_pin.sym} 1980 1200 0 0 {name=l104 lab=oh2}
C {lab_pin.sym} 2020 1230 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l106 lab=vss}
T {thick oxide takes the 2.5 V gate, VDDD output} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1200 0 0 {name=MH11P model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 1 {name=l107 lab=yh}
C {lab_pin.sym} 2480 1200 0 0 {name=l108 lab=oh2}
C {lab_pin.sym} 2520 1170 0 1 {name=l109 lab=vddd}
C {lab_pin.sym} 2520 1200 0 1 {name=l110 lab=vddd}
T {thick oxide takes the 2.5 V gate, VDDD output} 2420 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1500 0 0 {name=XH12 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1500 0 0 {name=l111 lab=yh}
C {lab_pin.sym} 40 1500 0 1 {name=l112 lab=win_hi}
T {kit buffer drives the logic} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1500 0 0 {name=ML1 model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l113 lab=ol}
C {lab_pin.sym} 480 1500 0 0 {name=l114 lab=vctrl}
C {lab_pin.sym} 520 1470 0 1 {name=l115 lab=tl}
C {lab_pin.sym} 520 1500 0 1 {name=l116 lab=vdda}
T {W/L 8 keeps the tail in saturation at 2.375 V, 2 um2 of gate} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=ML2 model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l117 lab=dl}
C {lab_pin.sym} 980 1500 0 0 {name=l118 lab=refl}
C {lab_pin.sym} 1020 1470 0 1 {name=l119 lab=tl}
C {lab_pin.sym} 1020 1500 0 1 {name=l120 lab=vdda}
T {matches ML1} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=ML3 model=sg13_hv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l121 lab=dl}
C {lab_pin.sym} 1480 1500 0 0 {name=l122 lab=dl}
C {lab_pin.sym} 1520 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l124 lab=vss}
T {long mirror load for gain} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=ML4 model=sg13_hv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l125 lab=ol}
C {lab_pin.sym} 1980 1500 0 0 {name=l126 lab=dl}
C {lab_pin.sym} 2020 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l128 lab=vss}
T {long mirror load for gain} 1920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1500 0 0 {name=ML5N model=sg13_hv_nmos w=0.6u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l129 lab=olb}
C {lab_pin.sym} 2480 1500 0 0 {name=l130 lab=ol}
C {lab_pin.sym} 2520 1530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2520 1500 0 1 {name=l132 lab=vss}
T {long channel limits crowbar current on slow edges} 2420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=ML5P model=sg13_hv_pmos w=1.2u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l133 lab=olb}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=ol}
C {lab_pin.sym} 20 1770 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 20 1800 0 1 {name=l136 lab=vdda}
T {long channel limits crowbar current on slow edges} -80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1800 0 0 {name=ML6N model=sg13_hv_nmos w=0.6u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l137 lab=ol2}
C {lab_pin.sym} 480 1800 0 0 {name=l138 lab=olb}
C {lab_pin.sym} 520 1830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l140 lab=vss}
T {drives the hysteresis switches} 420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1800 0 0 {name=ML6P model=sg13_hv_pmos w=1.2u l=1.0u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l141 lab=ol2}
C {lab_pin.sym} 980 1800 0 0 {name=l142 lab=olb}
C {lab_pin.sym} 1020 1770 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 1020 1800 0 1 {name=l144 lab=vdda}
T {drives the hysteresis switches} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=ML7 model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l145 lab=refl}
C {lab_pin.sym} 1480 1800 0 0 {name=l146 lab=olb}
C {lab_pin.sym} 1520 1830 0 1 {name=l147 lab=la}
C {lab_pin.sym} 1520 1800 0 1 {name=l148 lab=vss}
T {lower tap while win_lo is low} 1420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=ML8 model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l149 lab=refl}
C {lab_pin.sym} 1980 1800 0 0 {name=l150 lab=ol2}
C {lab_pin.sym} 2020 1770 0 1 {name=l151 lab=la}
C {lab_pin.sym} 2020 1800 0 1 {name=l152 lab=vdda}
T {lower tap while win_lo is low} 1920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1800 0 0 {name=ML9 model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l153 lab=refl}
C {lab_pin.sym} 2480 1800 0 0 {name=l154 lab=ol2}
C {lab_pin.sym} 2520 1830 0 1 {name=l155 lab=lb}
C {lab_pin.sym} 2520 1800 0 1 {name=l156 lab=vss}
T {upper tap while win_lo is high} 2420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=ML10 model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l157 lab=refl}
C {lab_pin.sym} -20 2100 0 0 {name=l158 lab=olb}
C {lab_pin.sym} 20 2070 0 1 {name=l159 lab=lb}
C {lab_pin.sym} 20 2100 0 1 {name=l160 lab=vdda}
T {upper tap while win_lo is high} -80 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2100 0 0 {name=ML11N model=sg13_hv_nmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l161 lab=yl}
C {lab_pin.sym} 480 2100 0 0 {name=l162 lab=olb}
C {lab_pin.sym} 520 2130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 520 2100 0 1 {name=l164 lab=vss}
T {thick oxide takes the 2.5 V gate, VDDD output} 420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2100 0 0 {name=ML11P model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 1 {name=l165 lab=yl}
C {lab_pin.sym} 980 2100 0 0 {name=l166 lab=olb}
C {lab_pin.sym} 1020 2070 0 1 {name=l167 lab=vddd}
C {lab_pin.sym} 1020 2100 0 1 {name=l168 lab=vddd}
T {thick oxide takes the 2.5 V gate, VDDD output} 920 2170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 2100 0 0 {name=XL12 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 2100 0 0 {name=l169 lab=yl}
C {lab_pin.sym} 1540 2100 0 1 {name=l170 lab=win_lo}
T {kit buffer drives the logic} 1420 2170 0 0 0.2 0.2 {}
