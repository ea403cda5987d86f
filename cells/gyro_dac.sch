v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=code0 sim_pinnumber=3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code1 sim_pinnumber=4}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=code2 sim_pinnumber=5}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=code3 sim_pinnumber=6}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=code4 sim_pinnumber=7}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=code5 sim_pinnumber=8}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=ib_ref sim_pinnumber=9}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=fast sim_pinnumber=10}
C {opin.sym} -400 0 0 0 {name=p11 lab=gyr sim_pinnumber=11}
C {iopin.sym} -400 40 0 0 {name=p12 lab=gref sim_pinnumber=12}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI model=sg13_hv_nmos w=2u l=8u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 units take the 20 uA of ib_ref} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNO model=sg13_hv_nmos w=2u l=8u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ib_ref}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {two units, 4 uA, 8 um long to hold 5:1 with 1 V more drain} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPR model=sg13_hv_pmos w=8u l=5u ng=2 m=20 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdda}
T {twenty DAC units at 0.2 uA each, twice the gm of ten, so pb settles within 0.1 us once the kick stops} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RD w=1e-6 l=108.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 lab=gyr_raw}
C {lab_pin.sym} 1500 30 0 0 {name=l14 lab=gref}
T {28.0 kOhm alone sets the step, 5.75 mV at 25 C from the 0.205 uA unit (about dVbe x RD/R1 / 50), as wide as R1 in bias_dvbe so the ratio tracks} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RF w=0.5e-6 l=567e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=gyr_raw}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=gyr}
T {288 kOhm, 0.43 us with CF} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CF model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l17 lab=gyr}
C {lab_pin.sym} 2500 30 0 0 {name=l18 lab=vss}
T {1.5 pF, 0.43 us with RF} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CR model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=gref}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=vss}
T {1 pF holds gref against the switch charge} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MFP model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l21 lab=fast_b}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=fast}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=vdda}
T {inverter of dac_fast, minimum} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MFN model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=fast_b}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=fast}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=vss}
T {inverter of dac_fast, minimum} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MTN model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=gyr_raw}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=gyr}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=vss}
T {bypass of RF while dac_fast is high and for the hold after it, a few kOhm against RD} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MTP model=sg13_hv_pmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l33 lab=gyr}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=hold_b}
C {lab_pin.sym} 2020 270 0 1 {name=l35 lab=gyr_raw}
C {lab_pin.sym} 2020 300 0 1 {name=l36 lab=vdda}
T {bypass of RF, carries gyr near 2 V} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MU0 model=sg13_hv_pmos w=8u l=5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=u0}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdda}
T {unit, W/L 1.6 stays saturated with 0.2 V across, two fingers share the drain to cut the switch charge} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MG0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l41 lab=gyr_raw}
C {lab_pin.sym} 480 600 0 0 {name=l42 lab=code0_b}
C {lab_pin.sym} 520 570 0 1 {name=l43 lab=u0}
C {lab_pin.sym} 520 600 0 1 {name=l44 lab=vdda}
T {to gyr_raw, wide to drop little at bit 5} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MR0 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l45 lab=gref}
C {lab_pin.sym} 980 600 0 0 {name=l46 lab=code0}
C {lab_pin.sym} 1020 570 0 1 {name=l47 lab=u0}
C {lab_pin.sym} 1020 600 0 1 {name=l48 lab=vdda}
T {to gref, matches MG0} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MIP0 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l49 lab=code0_b}
C {lab_pin.sym} 1480 600 0 0 {name=l50 lab=code0}
C {lab_pin.sym} 1520 570 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 1520 600 0 1 {name=l52 lab=vdda}
T {bit inverter, minimum} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MIN0 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l53 lab=code0_b}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=code0}
C {lab_pin.sym} 2020 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l56 lab=vss}
T {bit inverter, minimum} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MU1 model=sg13_hv_pmos w=8u l=5u ng=2 m=2 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=u1}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 20 870 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=vdda}
T {bit 1, two units} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=MG1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l61 lab=gyr_raw}
C {lab_pin.sym} 480 900 0 0 {name=l62 lab=code1_b}
C {lab_pin.sym} 520 870 0 1 {name=l63 lab=u1}
C {lab_pin.sym} 520 900 0 1 {name=l64 lab=vdda}
T {to gyr_raw, as MG0} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MR1 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l65 lab=gref}
C {lab_pin.sym} 980 900 0 0 {name=l66 lab=code1}
C {lab_pin.sym} 1020 870 0 1 {name=l67 lab=u1}
C {lab_pin.sym} 1020 900 0 1 {name=l68 lab=vdda}
T {to gref, as MR0} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MIP1 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l69 lab=code1_b}
C {lab_pin.sym} 1480 900 0 0 {name=l70 lab=code1}
C {lab_pin.sym} 1520 870 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 1520 900 0 1 {name=l72 lab=vdda}
T {bit inverter, minimum} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MIN1 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l73 lab=code1_b}
C {lab_pin.sym} 1980 900 0 0 {name=l74 lab=code1}
C {lab_pin.sym} 2020 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l76 lab=vss}
T {bit inverter, minimum} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MU2 model=sg13_hv_pmos w=8u l=5u ng=2 m=4 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l77 lab=u2}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=vdda}
T {bit 2, four units} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=MG2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l81 lab=gyr_raw}
C {lab_pin.sym} 480 1200 0 0 {name=l82 lab=code2_b}
C {lab_pin.sym} 520 1170 0 1 {name=l83 lab=u2}
C {lab_pin.sym} 520 1200 0 1 {name=l84 lab=vdda}
T {to gyr_raw, as MG0} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MR2 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l85 lab=gref}
C {lab_pin.sym} 980 1200 0 0 {name=l86 lab=code2}
C {lab_pin.sym} 1020 1170 0 1 {name=l87 lab=u2}
C {lab_pin.sym} 1020 1200 0 1 {name=l88 lab=vdda}
T {to gref, as MR0} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MIP2 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l89 lab=code2_b}
C {lab_pin.sym} 1480 1200 0 0 {name=l90 lab=code2}
C {lab_pin.sym} 1520 1170 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 1520 1200 0 1 {name=l92 lab=vdda}
T {bit inverter, minimum} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MIN2 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l93 lab=code2_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l94 lab=code2}
C {lab_pin.sym} 2020 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l96 lab=vss}
T {bit inverter, minimum} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MU3 model=sg13_hv_pmos w=8u l=5u ng=2 m=8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=u3}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 20 1470 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=vdda}
T {bit 3, eight units} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1500 0 0 {name=MG3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l101 lab=gyr_raw}
C {lab_pin.sym} 480 1500 0 0 {name=l102 lab=code3_b}
C {lab_pin.sym} 520 1470 0 1 {name=l103 lab=u3}
C {lab_pin.sym} 520 1500 0 1 {name=l104 lab=vdda}
T {to gyr_raw, as MG0} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MR3 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l105 lab=gref}
C {lab_pin.sym} 980 1500 0 0 {name=l106 lab=code3}
C {lab_pin.sym} 1020 1470 0 1 {name=l107 lab=u3}
C {lab_pin.sym} 1020 1500 0 1 {name=l108 lab=vdda}
T {to gref, as MR0} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1500 0 0 {name=MIP3 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l109 lab=code3_b}
C {lab_pin.sym} 1480 1500 0 0 {name=l110 lab=code3}
C {lab_pin.sym} 1520 1470 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1520 1500 0 1 {name=l112 lab=vdda}
T {bit inverter, minimum} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MIN3 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l113 lab=code3_b}
C {lab_pin.sym} 1980 1500 0 0 {name=l114 lab=code3}
C {lab_pin.sym} 2020 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l116 lab=vss}
T {bit inverter, minimum} 1920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MU4 model=sg13_hv_pmos w=8u l=5u ng=2 m=16 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l117 lab=u4}
C {lab_pin.sym} -20 1800 0 0 {name=l118 lab=pb}
C {lab_pin.sym} 20 1770 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 20 1800 0 1 {name=l120 lab=vdda}
T {bit 4, 16 units} -80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1800 0 0 {name=MG4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1830 0 1 {name=l121 lab=gyr_raw}
C {lab_pin.sym} 480 1800 0 0 {name=l122 lab=code4_b}
C {lab_pin.sym} 520 1770 0 1 {name=l123 lab=u4}
C {lab_pin.sym} 520 1800 0 1 {name=l124 lab=vdda}
T {to gyr_raw, as MG0} 420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1800 0 0 {name=MR4 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l125 lab=gref}
C {lab_pin.sym} 980 1800 0 0 {name=l126 lab=code4}
C {lab_pin.sym} 1020 1770 0 1 {name=l127 lab=u4}
C {lab_pin.sym} 1020 1800 0 1 {name=l128 lab=vdda}
T {to gref, as MR0} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=MIP4 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l129 lab=code4_b}
C {lab_pin.sym} 1480 1800 0 0 {name=l130 lab=code4}
C {lab_pin.sym} 1520 1770 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 1520 1800 0 1 {name=l132 lab=vdda}
T {bit inverter, minimum} 1420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MIN4 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l133 lab=code4_b}
C {lab_pin.sym} 1980 1800 0 0 {name=l134 lab=code4}
C {lab_pin.sym} 2020 1830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l136 lab=vss}
T {bit inverter, minimum} 1920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MU5 model=sg13_hv_pmos w=8u l=5u ng=2 m=32 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l137 lab=u5}
C {lab_pin.sym} -20 2100 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 20 2070 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 20 2100 0 1 {name=l140 lab=vdda}
T {bit 5, 32 units} -80 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2100 0 0 {name=MG5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l141 lab=gyr_raw}
C {lab_pin.sym} 480 2100 0 0 {name=l142 lab=code5_b}
C {lab_pin.sym} 520 2070 0 1 {name=l143 lab=u5}
C {lab_pin.sym} 520 2100 0 1 {name=l144 lab=vdda}
T {to gyr_raw, as MG0} 420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2100 0 0 {name=MR5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 1 {name=l145 lab=gref}
C {lab_pin.sym} 980 2100 0 0 {name=l146 lab=code5}
C {lab_pin.sym} 1020 2070 0 1 {name=l147 lab=u5}
C {lab_pin.sym} 1020 2100 0 1 {name=l148 lab=vdda}
T {to gref, as MR0} 920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2100 0 0 {name=MIP5 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2130 0 1 {name=l149 lab=code5_b}
C {lab_pin.sym} 1480 2100 0 0 {name=l150 lab=code5}
C {lab_pin.sym} 1520 2070 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 1520 2100 0 1 {name=l152 lab=vdda}
T {bit inverter, minimum} 1420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=MIN5 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l153 lab=code5_b}
C {lab_pin.sym} 1980 2100 0 0 {name=l154 lab=code5}
C {lab_pin.sym} 2020 2130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=l156 lab=vss}
T {bit inverter, minimum} 1920 2170 0 0 0.2 0.2 {}
T {start kick, on only while dac_fast is high} 0 2380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MSS model=sg13_hv_pmos w=64u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l157 lab=ks}
C {lab_pin.sym} -20 2500 0 0 {name=l158 lab=pb}
C {lab_pin.sym} 20 2470 0 1 {name=l159 lab=vdda}
C {lab_pin.sym} 20 2500 0 1 {name=l160 lab=vdda}
T {senses the units, 1.07 to 1.16 times MST's 4 uA at the working pb (W/L of 20 units, 2 um long)} -80 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2500 0 0 {name=MSF model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2470 0 1 {name=l161 lab=ks}
C {lab_pin.sym} 480 2500 0 0 {name=l162 lab=fast}
C {lab_pin.sym} 520 2530 0 1 {name=l163 lab=kt}
C {lab_pin.sym} 520 2500 0 1 {name=l164 lab=vss}
T {threshold only while dac_fast is high} 420 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2500 0 0 {name=MST model=sg13_hv_nmos w=2u l=8u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 1 {name=l165 lab=kt}
C {lab_pin.sym} 980 2500 0 0 {name=l166 lab=ib_ref}
C {lab_pin.sym} 1020 2530 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1020 2500 0 1 {name=l168 lab=vss}
T {threshold, two units, 4 uA, so the kick ends near 90% of the unit current} 920 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2500 0 0 {name=MKP model=sg13_hv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2530 0 1 {name=l169 lab=ks}
C {lab_pin.sym} 1480 2500 0 0 {name=l170 lab=ks}
C {lab_pin.sym} 1520 2470 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 1520 2500 0 1 {name=l172 lab=vdda}
T {carries the sense's shortfall} 1420 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2500 0 0 {name=MKM model=sg13_hv_pmos w=4u l=1u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 2020 2530 0 1 {name=l173 lab=kn}
C {lab_pin.sym} 1980 2500 0 0 {name=l174 lab=ks}
C {lab_pin.sym} 2020 2470 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 2020 2500 0 1 {name=l176 lab=vdda}
T {ten times the shortfall, up to 40 uA} 1920 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2500 0 0 {name=MKN model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2470 0 1 {name=l177 lab=kn}
C {lab_pin.sym} 2480 2500 0 0 {name=l178 lab=kn}
C {lab_pin.sym} 2520 2530 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2520 2500 0 1 {name=l180 lab=vss}
T {diode of the kick} 2420 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=MKO model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l181 lab=pb}
C {lab_pin.sym} -20 2800 0 0 {name=l182 lab=kn}
C {lab_pin.sym} 20 2830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l184 lab=vss}
T {kick, pulls pb down ten times faster than MNO alone until the units conduct} -80 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2800 0 0 {name=MKB model=sg13_hv_pmos w=4u l=1u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 520 2830 0 1 {name=l185 lab=bf}
C {lab_pin.sym} 480 2800 0 0 {name=l186 lab=ks}
C {lab_pin.sym} 520 2770 0 1 {name=l187 lab=vdda}
C {lab_pin.sym} 520 2800 0 1 {name=l188 lab=vdda}
T {precharge of gref and gyr_raw, ten times the shortfall} 420 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2800 0 0 {name=MCL model=sg13_hv_nmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l189 lab=bf}
C {lab_pin.sym} 980 2800 0 0 {name=l190 lab=pb}
C {lab_pin.sym} 1020 2830 0 1 {name=l191 lab=gref}
C {lab_pin.sym} 1020 2800 0 1 {name=l192 lab=vss}
T {follower, lifts gref no higher than pb less a Vgs, 0.2 to 0.4 V under its working level} 920 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2800 0 0 {name=MCG model=sg13_hv_nmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l193 lab=bf}
C {lab_pin.sym} 1480 2800 0 0 {name=l194 lab=pb}
C {lab_pin.sym} 1520 2830 0 1 {name=l195 lab=gyr_raw}
C {lab_pin.sym} 1520 2800 0 1 {name=l196 lab=vss}
T {follower, the same for gyr_raw and through the bypass CF} 1420 2870 0 0 0.2 0.2 {}
T {bypass hold, 0.9 to 1.3 us after dac_fast falls} 0 3080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MHP model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l197 lab=hs}
C {lab_pin.sym} -20 3200 0 0 {name=l198 lab=fast_b}
C {lab_pin.sym} 20 3170 0 1 {name=l199 lab=vdda}
C {lab_pin.sym} 20 3200 0 1 {name=l200 lab=vdda}
T {charges CH while dac_fast is high} -80 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3200 0 0 {name=MHN model=sg13_hv_nmos w=1u l=8u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3170 0 1 {name=l201 lab=hs}
C {lab_pin.sym} 480 3200 0 0 {name=l202 lab=ib_ref}
C {lab_pin.sym} 520 3230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 520 3200 0 1 {name=l204 lab=vss}
T {half a unit, about 1 uA, ramps CH down after dac_fast falls} 420 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3200 0 0 {name=CH model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3170 0 0 {name=l205 lab=hs}
C {lab_pin.sym} 1000 3230 0 0 {name=l206 lab=vss}
T {0.8 pF, holds the bypass through the first band count, while gyr_raw still follows the bias cell at slow} 920 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3200 0 0 {name=MHIP model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 3230 0 1 {name=l207 lab=hold_b}
C {lab_pin.sym} 1480 3200 0 0 {name=l208 lab=hs}
C {lab_pin.sym} 1520 3170 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 1520 3200 0 1 {name=l210 lab=vdda}
T {inverter of the hold, minimum} 1420 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3200 0 0 {name=MHIN model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 1 {name=l211 lab=hold_b}
C {lab_pin.sym} 1980 3200 0 0 {name=l212 lab=hs}
C {lab_pin.sym} 2020 3230 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2020 3200 0 1 {name=l214 lab=vss}
T {inverter of the hold, minimum} 1920 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=MHOP model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l215 lab=hold}
C {lab_pin.sym} -20 3500 0 0 {name=l216 lab=hold_b}
C {lab_pin.sym} 20 3470 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 20 3500 0 1 {name=l218 lab=vdda}
T {second inverter, minimum} -80 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3500 0 0 {name=MHON model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3470 0 1 {name=l219 lab=hold}
C {lab_pin.sym} 480 3500 0 0 {name=l220 lab=hold_b}
C {lab_pin.sym} 520 3530 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 520 3500 0 1 {name=l222 lab=vss}
T {second inverter, minimum} 420 3570 0 0 0.2 0.2 {}
