v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=en sim_pinnumber=3}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ib_cp sim_pinnumber=4}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=ib_dac sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib_neg sim_pinnumber=6}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib_div1 sim_pinnumber=7}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=ib_div2 sim_pinnumber=8}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=ib_div3 sim_pinnumber=9}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=ib_c2c sim_pinnumber=10}
C {iopin.sym} -400 0 0 0 {name=p11 lab=ib_buf sim_pinnumber=11}
C {iopin.sym} -400 40 0 0 {name=p12 lab=ib_win sim_pinnumber=12}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit emitter of the 1:8 pair} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=q2c}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=ne}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {8 emitters give dVbe = VT ln 8} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=1e-6 l=20.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=ne}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=vss}
T {dVbe / 10 uA} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RC w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=q2c}
T {drops Q2 Vce below 1.6 V at 2.625 V} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP1 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=rail}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=rail}
T {PTAT unit 10 uA, long L for output resistance} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MP2 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l17 lab=vb}
C {lab_pin.sym} 2480 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 2520 -30 0 1 {name=l19 lab=rail}
C {lab_pin.sym} 2520 0 0 1 {name=l20 lab=rail}
T {PTAT unit into Q1} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CPG model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=rail}
T {1 pF filters mirror-gate noise} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MP3 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=vs2}
C {lab_pin.sym} 480 300 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 520 270 0 1 {name=l25 lab=rail}
C {lab_pin.sym} 520 300 0 1 {name=l26 lab=rail}
T {PTAT unit into the diode stack} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 1 {name=l27 lab=vs2}
C {lab_pin.sym} 980 300 0 0 {name=l28 lab=vs2}
C {lab_pin.sym} 1020 330 0 1 {name=l29 lab=vs1}
C {lab_pin.sym} 1020 300 0 1 {name=l30 lab=vss}
T {upper diode of the 2 Vbe stack} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 270 0 1 {name=l31 lab=vs1}
C {lab_pin.sym} 1480 300 0 0 {name=l32 lab=vs1}
C {lab_pin.sym} 1520 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l34 lab=vss}
T {lower diode of the 2 Vbe stack} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 1 {name=l35 lab=pv}
C {lab_pin.sym} 1980 300 0 0 {name=l36 lab=vs2}
C {lab_pin.sym} 2020 330 0 1 {name=l37 lab=nv}
C {lab_pin.sym} 2020 300 0 1 {name=l38 lab=vss}
T {follower puts one Vbe on R2} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 300 0 0 {name=R2 w=0.5e-6 l=68.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 270 0 0 {name=l39 lab=nv}
C {lab_pin.sym} 2500 330 0 0 {name=l40 lab=vss}
T {Vbe / R2, 20 uA, the CTAT part of the ZTAT current before Vbe / R3 is taken off} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MV1 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=pv}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=pv}
C {lab_pin.sym} 20 570 0 1 {name=l43 lab=rail}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=rail}
T {diode of the Vbe/R mirror} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CPV model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l45 lab=pv}
C {lab_pin.sym} 500 630 0 0 {name=l46 lab=rail}
T {1 pF filters mirror-gate noise} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MS1 model=sg13_hv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l47 lab=sdet}
C {lab_pin.sym} 980 600 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 1020 570 0 1 {name=l49 lab=rail}
C {lab_pin.sym} 1020 600 0 1 {name=l50 lab=rail}
T {quarter-unit senses that the core runs} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MS2 model=sg13_hv_nmos w=0.3u l=50u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l51 lab=sdet}
C {lab_pin.sym} 1480 600 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1520 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l54 lab=vss}
T {weak pull-down, far below the sense current} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MR1 model=sg13_hv_pmos w=100u l=0.5u ng=20 m=1 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l125 lab=rail}
C {lab_pin.sym} -20 900 0 0 {name=l126 lab=ramp}
C {lab_pin.sym} 20 870 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 20 900 0 1 {name=l128 lab=vdda}
T {rail header, 13 to 33 mV drop at full load} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=MR2 model=sg13_hv_nmos w=0.5u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l129 lab=rail}
C {lab_pin.sym} 480 900 0 0 {name=l130 lab=ramp}
C {lab_pin.sym} 520 930 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l132 lab=vss}
T {holds the rail at 0 V while disabled, so no HBT sees VDDA. Weak, because it still conducts early in the ramp} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MS3 model=sg13_hv_pmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l55 lab=sx}
C {lab_pin.sym} 1980 600 0 0 {name=l56 lab=sdet}
C {lab_pin.sym} 2020 570 0 1 {name=l57 lab=rail}
C {lab_pin.sym} 2020 600 0 1 {name=l58 lab=rail}
T {injects into Q1 while the core is off, strong enough that Q2 holds pg down while the rail rises} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MS4 model=sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l59 lab=sx}
C {lab_pin.sym} 2480 600 0 0 {name=l60 lab=en}
C {lab_pin.sym} 2520 630 0 1 {name=l61 lab=vb}
C {lab_pin.sym} 2520 600 0 1 {name=l62 lab=vss}
T {blocks the start-up current while disabled} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MO1 model=sg13_hv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l71 lab=ib_neg}
C {lab_pin.sym} 980 900 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 1020 870 0 1 {name=l73 lab=rail}
C {lab_pin.sym} 1020 900 0 1 {name=l74 lab=rail}
T {20 uA PTAT} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MO2 model=sg13_hv_pmos w=16u l=2u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l75 lab=ib_div1}
C {lab_pin.sym} 1480 900 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 1520 870 0 1 {name=l77 lab=rail}
C {lab_pin.sym} 1520 900 0 1 {name=l78 lab=rail}
T {40 uA PTAT} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MO3 model=sg13_hv_pmos w=12u l=2u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l79 lab=ib_div2}
C {lab_pin.sym} 1980 900 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 2020 870 0 1 {name=l81 lab=rail}
C {lab_pin.sym} 2020 900 0 1 {name=l82 lab=rail}
T {30 uA PTAT} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 900 0 0 {name=MO4 model=sg13_hv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 930 0 1 {name=l83 lab=ib_div3}
C {lab_pin.sym} 2480 900 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 2520 870 0 1 {name=l85 lab=rail}
C {lab_pin.sym} 2520 900 0 1 {name=l86 lab=rail}
T {20 uA PTAT} 2420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MO5 model=sg13_hv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=ib_c2c}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=rail}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=rail}
T {20 uA PTAT} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=MO6 model=sg13_hv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l91 lab=ib_buf}
C {lab_pin.sym} 480 1200 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 520 1170 0 1 {name=l93 lab=rail}
C {lab_pin.sym} 520 1200 0 1 {name=l94 lab=rail}
T {20 uA PTAT} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MO7 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l95 lab=ib_win}
C {lab_pin.sym} 980 1200 0 0 {name=l96 lab=pg}
C {lab_pin.sym} 1020 1170 0 1 {name=l97 lab=rail}
C {lab_pin.sym} 1020 1200 0 1 {name=l98 lab=rail}
T {10 uA PTAT} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MZ1 model=sg13_hv_pmos w=5u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l99 lab=ib_cp}
C {lab_pin.sym} 1480 1200 0 0 {name=l100 lab=pg}
C {lab_pin.sym} 1520 1170 0 1 {name=l101 lab=rail}
C {lab_pin.sym} 1520 1200 0 1 {name=l102 lab=rail}
T {PTAT share of the 20 uA ZTAT, 12.5 uA} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MZ2 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l103 lab=ib_cp}
C {lab_pin.sym} 1980 1200 0 0 {name=l104 lab=pv}
C {lab_pin.sym} 2020 1170 0 1 {name=l105 lab=rail}
C {lab_pin.sym} 2020 1200 0 1 {name=l106 lab=rail}
T {Vbe / R2 - Vbe / R3 share of the 20 uA ZTAT, 7.5 uA} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1200 0 0 {name=MO8 model=sg13_hv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 1 {name=l107 lab=ib_dac}
C {lab_pin.sym} 2480 1200 0 0 {name=l108 lab=pg}
C {lab_pin.sym} 2520 1170 0 1 {name=l109 lab=rail}
C {lab_pin.sym} 2520 1200 0 1 {name=l110 lab=rail}
T {20 uA PTAT, so the DAC step follows RD/R1 and not the resistor corner} 2420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 1 {name=l111 lab=ph}
C {lab_pin.sym} -20 1500 0 0 {name=l112 lab=vs2}
C {lab_pin.sym} 20 1530 0 1 {name=l113 lab=nh}
C {lab_pin.sym} 20 1500 0 1 {name=l114 lab=vss}
T {follower puts one Vbe on R3} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 1500 0 0 {name=R3 w=1e-6 l=38e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 0 {name=l115 lab=nh}
C {lab_pin.sym} 500 1530 0 0 {name=l116 lab=vss}
T {rhigh moves 25% at the resistor corners against 10% for rppd, so taking Vbe / R3 (13 uA) off the rppd shares holds ib_cp over them} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MW1 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l117 lab=ph}
C {lab_pin.sym} 980 1500 0 0 {name=l118 lab=ph}
C {lab_pin.sym} 1020 1470 0 1 {name=l119 lab=rail}
C {lab_pin.sym} 1020 1500 0 1 {name=l120 lab=rail}
T {diode of the Vbe / R3 mirror, same as MV1} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1500 0 0 {name=MW2 model=sg13_hv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l121 lab=pv}
C {lab_pin.sym} 1480 1500 0 0 {name=l122 lab=ph}
C {lab_pin.sym} 1520 1470 0 1 {name=l123 lab=rail}
C {lab_pin.sym} 1520 1500 0 1 {name=l124 lab=rail}
T {feeds Vbe / R3 into pv, so MV1 and MZ2 carry Vbe / R2 - Vbe / R3} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MR3 model=sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l133 lab=ramp}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=en}
C {lab_pin.sym} 20 1770 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 20 1800 0 1 {name=l136 lab=vdda}
T {turns the header off within nanoseconds of en falling} -80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1800 0 0 {name=MR4 model=sg13_hv_nmos w=0.3u l=50u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l137 lab=ramp}
C {lab_pin.sym} 480 1800 0 0 {name=l138 lab=en}
C {lab_pin.sym} 520 1830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l140 lab=vss}
T {0.7 to 1.5 uA, slews the header gate down against CR} 420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CR model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l141 lab=ramp}
C {lab_pin.sym} 1000 1830 0 0 {name=l142 lab=rail}
T {0.1 pF Miller capacitor, the rail rises at 5 to 12 V/us after en instead of stepping} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=MS5 model=sg13_hv_pmos w=0.5u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l143 lab=vs2}
C {lab_pin.sym} 1480 1800 0 0 {name=l144 lab=sdet}
C {lab_pin.sym} 1520 1770 0 1 {name=l145 lab=rail}
C {lab_pin.sym} 1520 1800 0 1 {name=l146 lab=rail}
T {lifts vs2 with the rail, so Q7 and Q8 conduct before the PTAT loop is up} 1420 1870 0 0 0.2 0.2 {}
