v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vddd sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=up sim_pinnumber=4}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=dn sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vctrl sim_pinnumber=6}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=icp0 sim_pinnumber=7}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=icp1 sim_pinnumber=8}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=icp2 sim_pinnumber=9}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=icp3 sim_pinnumber=10}
C {ipin.sym} -400 0 0 0 {name=p11 lab=pre0 sim_pinnumber=12}
C {ipin.sym} -400 40 0 0 {name=p12 lab=pre1 sim_pinnumber=13}
C {ipin.sym} -400 80 0 0 {name=p13 lab=en sim_pinnumber=14}
C {iopin.sym} -400 120 0 0 {name=p14 lab=ib sim_pinnumber=15}
C {ipin.sym} -400 160 0 0 {name=p15 lab=icp4 sim_pinnumber=11}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RN w=1e-6 l=47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
T {12 kOhm x 20 uA lifts the cascode gate 0.24 V above vbn} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=MNC model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l901 lab=ib}
C {lab_pin.sym} 230 0 0 0 {name=l902 lab=ib}
C {lab_pin.sym} 270 30 0 1 {name=l903 lab=vbn}
C {lab_pin.sym} 270 0 0 1 {name=l904 lab=vss}
T {off at the 0.24 V across RN, keeps ib out of the rppd model's range before MN1 conducts} 170 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN1 model=sg13_hv_nmos w=4u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 480 0 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l6 lab=vss}
T {20 uA at the unit density of 15 uA per 3 um, in 0.5 um fingers like every unit so the narrow-width shift cancels in the ratios} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN2 model=sg13_hv_nmos w=4u l=0.5u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=sn}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vss}
T {cascode, short for headroom} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MEN1 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l11 lab=enb}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=en}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=vdda}
T {inverter for en, drives MEL1 and MEL2} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MEN2 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=enb}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=en}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=vss}
T {inverter for en} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MDbase1 model=sg13_hv_nmos w=3u l=1u ng=6 m=10 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l27 lab=dbases}
C {lab_pin.sym} 480 300 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 520 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l30 lab=vss}
T {10 x 15 uA unit, the 150 uA base} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MDbase2 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=10 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l31 lab=dbasec}
C {lab_pin.sym} 980 300 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 1020 330 0 1 {name=l33 lab=dbases}
C {lab_pin.sym} 1020 300 0 1 {name=l34 lab=vss}
T {cascode, same density as MN2} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MDbase3 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l35 lab=ndn}
C {lab_pin.sym} 1480 300 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 1520 330 0 1 {name=l37 lab=dbasec}
C {lab_pin.sym} 1520 300 0 1 {name=l38 lab=vss}
T {always on, matches the code switches} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MDb01 model=sg13_hv_nmos w=1.5u l=1u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l39 lab=db0s}
C {lab_pin.sym} 1980 300 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 2020 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l42 lab=vss}
T {half unit, three of the 0.5 um fingers: the LSB of 7.5 uA} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=MDb02 model=sg13_hv_nmos w=1.5u l=0.5u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l43 lab=db0c}
C {lab_pin.sym} 2480 300 0 0 {name=l44 lab=ib}
C {lab_pin.sym} 2520 330 0 1 {name=l45 lab=db0s}
C {lab_pin.sym} 2520 300 0 1 {name=l46 lab=vss}
T {cascode, same density as MN2} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MDb03 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=ndn}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=icp0}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=db0c}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MDb11 model=sg13_hv_nmos w=3u l=1u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l51 lab=db1s}
C {lab_pin.sym} 480 600 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 520 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l54 lab=vss}
T {one 15 uA unit (3 um in six fingers)} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MDb12 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l55 lab=db1c}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=db1s}
C {lab_pin.sym} 1020 600 0 1 {name=l58 lab=vss}
T {cascode, same density as MN2} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MDb13 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l59 lab=ndn}
C {lab_pin.sym} 1480 600 0 0 {name=l60 lab=icp1}
C {lab_pin.sym} 1520 630 0 1 {name=l61 lab=db1c}
C {lab_pin.sym} 1520 600 0 1 {name=l62 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MDb21 model=sg13_hv_nmos w=3u l=1u ng=6 m=2 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l63 lab=db2s}
C {lab_pin.sym} 1980 600 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 2020 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l66 lab=vss}
T {2 x 15 uA unit} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MDb22 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=2 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l67 lab=db2c}
C {lab_pin.sym} 2480 600 0 0 {name=l68 lab=ib}
C {lab_pin.sym} 2520 630 0 1 {name=l69 lab=db2s}
C {lab_pin.sym} 2520 600 0 1 {name=l70 lab=vss}
T {cascode, same density as MN2} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MDb23 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l71 lab=ndn}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=icp2}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=db2c}
C {lab_pin.sym} 20 900 0 1 {name=l74 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=MDb31 model=sg13_hv_nmos w=3u l=1u ng=6 m=4 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l75 lab=db3s}
C {lab_pin.sym} 480 900 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 520 930 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l78 lab=vss}
T {4 x 15 uA unit} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MDb32 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=4 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l79 lab=db3c}
C {lab_pin.sym} 980 900 0 0 {name=l80 lab=ib}
C {lab_pin.sym} 1020 930 0 1 {name=l81 lab=db3s}
C {lab_pin.sym} 1020 900 0 1 {name=l82 lab=vss}
T {cascode, same density as MN2} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=MDb33 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l83 lab=ndn}
C {lab_pin.sym} 1480 900 0 0 {name=l84 lab=icp3}
C {lab_pin.sym} 1520 930 0 1 {name=l85 lab=db3c}
C {lab_pin.sym} 1520 900 0 1 {name=l86 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MRbase1 model=sg13_hv_nmos w=3u l=1u ng=6 m=10 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l87 lab=rbases}
C {lab_pin.sym} 1980 900 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 2020 930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l90 lab=vss}
T {10 x 15 uA unit, the 150 uA base} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=MRbase2 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=10 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l91 lab=rbasec}
C {lab_pin.sym} 2480 900 0 0 {name=l92 lab=ib}
C {lab_pin.sym} 2520 930 0 1 {name=l93 lab=rbases}
C {lab_pin.sym} 2520 900 0 1 {name=l94 lab=vss}
T {cascode, same density as MN2} 2420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MRbase3 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=10 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l95 lab=vcp}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=vdda}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=rbasec}
C {lab_pin.sym} 20 1200 0 1 {name=l98 lab=vss}
T {always on, matches the code switches} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1200 0 0 {name=MRb01 model=sg13_hv_nmos w=1.5u l=1u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l99 lab=rb0s}
C {lab_pin.sym} 480 1200 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 520 1230 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l102 lab=vss}
T {half unit, three of the 0.5 um fingers: the LSB of 7.5 uA} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MRb02 model=sg13_hv_nmos w=1.5u l=0.5u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l103 lab=rb0c}
C {lab_pin.sym} 980 1200 0 0 {name=l104 lab=ib}
C {lab_pin.sym} 1020 1230 0 1 {name=l105 lab=rb0s}
C {lab_pin.sym} 1020 1200 0 1 {name=l106 lab=vss}
T {cascode, same density as MN2} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MRb03 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l107 lab=vcp}
C {lab_pin.sym} 1480 1200 0 0 {name=l108 lab=icp0}
C {lab_pin.sym} 1520 1230 0 1 {name=l109 lab=rb0c}
C {lab_pin.sym} 1520 1200 0 1 {name=l110 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MRb11 model=sg13_hv_nmos w=3u l=1u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l111 lab=rb1s}
C {lab_pin.sym} 1980 1200 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 2020 1230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l114 lab=vss}
T {one 15 uA unit (3 um in six fingers)} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1200 0 0 {name=MRb12 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l115 lab=rb1c}
C {lab_pin.sym} 2480 1200 0 0 {name=l116 lab=ib}
C {lab_pin.sym} 2520 1230 0 1 {name=l117 lab=rb1s}
C {lab_pin.sym} 2520 1200 0 1 {name=l118 lab=vss}
T {cascode, same density as MN2} 2420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MRb13 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l119 lab=vcp}
C {lab_pin.sym} -20 1500 0 0 {name=l120 lab=icp1}
C {lab_pin.sym} 20 1530 0 1 {name=l121 lab=rb1c}
C {lab_pin.sym} 20 1500 0 1 {name=l122 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1500 0 0 {name=MRb21 model=sg13_hv_nmos w=3u l=1u ng=6 m=2 spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l123 lab=rb2s}
C {lab_pin.sym} 480 1500 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 520 1530 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 520 1500 0 1 {name=l126 lab=vss}
T {2 x 15 uA unit} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=MRb22 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=2 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l127 lab=rb2c}
C {lab_pin.sym} 980 1500 0 0 {name=l128 lab=ib}
C {lab_pin.sym} 1020 1530 0 1 {name=l129 lab=rb2s}
C {lab_pin.sym} 1020 1500 0 1 {name=l130 lab=vss}
T {cascode, same density as MN2} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=MRb23 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l131 lab=vcp}
C {lab_pin.sym} 1480 1500 0 0 {name=l132 lab=icp2}
C {lab_pin.sym} 1520 1530 0 1 {name=l133 lab=rb2c}
C {lab_pin.sym} 1520 1500 0 1 {name=l134 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MRb31 model=sg13_hv_nmos w=3u l=1u ng=6 m=4 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l135 lab=rb3s}
C {lab_pin.sym} 1980 1500 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 2020 1530 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l138 lab=vss}
T {4 x 15 uA unit} 1920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1500 0 0 {name=MRb32 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=4 spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l139 lab=rb3c}
C {lab_pin.sym} 2480 1500 0 0 {name=l140 lab=ib}
C {lab_pin.sym} 2520 1530 0 1 {name=l141 lab=rb3s}
C {lab_pin.sym} 2520 1500 0 1 {name=l142 lab=vss}
T {cascode, same density as MN2} 2420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MRb33 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l143 lab=vcp}
C {lab_pin.sym} -20 1800 0 0 {name=l144 lab=icp3}
C {lab_pin.sym} 20 1830 0 1 {name=l145 lab=rb3c}
C {lab_pin.sym} 20 1800 0 1 {name=l146 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} -80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1800 0 0 {name=MP1 model=sg13_hv_pmos w=100u l=1u ng=10 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1830 0 1 {name=l147 lab=sp}
C {lab_pin.sym} 480 1800 0 0 {name=l148 lab=vbp}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=vdda}
C {lab_pin.sym} 520 1800 0 1 {name=l150 lab=vdda}
T {UP source copy, 1:1 with MU1} 420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1800 0 0 {name=MP2 model=sg13_hv_pmos w=60u l=0.5u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l151 lab=vbp}
C {lab_pin.sym} 980 1800 0 0 {name=l152 lab=vcp}
C {lab_pin.sym} 1020 1770 0 1 {name=l153 lab=sp}
C {lab_pin.sym} 1020 1800 0 1 {name=l154 lab=vdda}
T {cascode copy of MU2} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RP w=2e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l155 lab=vbp}
C {lab_pin.sym} 1500 1830 0 0 {name=l156 lab=vcp}
T {1.5 kOhm: 0.22 to 0.56 V over the code range, inside Vth} 1420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MU1 model=sg13_hv_pmos w=100u l=1u ng=10 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l157 lab=su}
C {lab_pin.sym} 1980 1800 0 0 {name=l158 lab=vbp}
C {lab_pin.sym} 2020 1770 0 1 {name=l159 lab=vdda}
C {lab_pin.sym} 2020 1800 0 1 {name=l160 lab=vdda}
T {375 uA at about 0.4 V overdrive} 1920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1800 0 0 {name=MU2 model=sg13_hv_pmos w=60u l=0.5u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1830 0 1 {name=l161 lab=nup}
C {lab_pin.sym} 2480 1800 0 0 {name=l162 lab=vcp}
C {lab_pin.sym} 2520 1770 0 1 {name=l163 lab=su}
C {lab_pin.sym} 2520 1800 0 1 {name=l164 lab=vdda}
T {cascode keeps Vds of MU1 equal to MP1} 2420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MS1 model=sg13_hv_pmos w=20u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l165 lab=vctrl}
C {lab_pin.sym} -20 2100 0 0 {name=l166 lab=upon}
C {lab_pin.sym} 20 2070 0 1 {name=l167 lab=nup}
C {lab_pin.sym} 20 2100 0 1 {name=l168 lab=vdda}
T {UP to vctrl} -80 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2100 0 0 {name=MS2 model=sg13_hv_pmos w=20u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l169 lab=vdum}
C {lab_pin.sym} 480 2100 0 0 {name=l170 lab=upoff}
C {lab_pin.sym} 520 2070 0 1 {name=l171 lab=nup}
C {lab_pin.sym} 520 2100 0 1 {name=l172 lab=vdda}
T {UP to the dummy node} 420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2100 0 0 {name=MS3 model=sg13_hv_nmos w=10u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l173 lab=vctrl}
C {lab_pin.sym} 980 2100 0 0 {name=l174 lab=dnon}
C {lab_pin.sym} 1020 2130 0 1 {name=l175 lab=ndn}
C {lab_pin.sym} 1020 2100 0 1 {name=l176 lab=vss}
T {DN from vctrl} 920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2100 0 0 {name=MS4 model=sg13_hv_nmos w=10u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l177 lab=vdum}
C {lab_pin.sym} 1480 2100 0 0 {name=l178 lab=dnoff}
C {lab_pin.sym} 1520 2130 0 1 {name=l179 lab=ndn}
C {lab_pin.sym} 1520 2100 0 1 {name=l180 lab=vss}
T {DN from the dummy node} 1420 2170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 2100 0 0 {name=xup1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 2080 0 0 {name=l181 lab=up}
C {lab_pin.sym} 1940 2120 0 0 {name=l409 lab=enl}
C {lab_pin.sym} 2060 2100 0 1 {name=l182 lab=upa}
T {holds UP off while disabled, same gate as xdn1} 1920 2170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2500 2100 0 0 {name=xup2 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 2100 0 0 {name=l183 lab=upa}
C {lab_pin.sym} 2540 2100 0 1 {name=l184 lab=upb}
T {true copy for the second pull-down} 2420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MLup1 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l185 lab=upx1}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=upb}
C {lab_pin.sym} 20 2430 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l188 lab=vss}
T {pull-down strong at 1.14 V} -80 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2400 0 0 {name=MLup2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l189 lab=upx2}
C {lab_pin.sym} 480 2400 0 0 {name=l190 lab=upa}
C {lab_pin.sym} 520 2430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 520 2400 0 1 {name=l192 lab=vss}
T {pull-down strong at 1.14 V} 420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2400 0 0 {name=MLup3 model=sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 1 {name=l193 lab=upx1}
C {lab_pin.sym} 980 2400 0 0 {name=l194 lab=upx2}
C {lab_pin.sym} 1020 2370 0 1 {name=l195 lab=vdda}
C {lab_pin.sym} 1020 2400 0 1 {name=l196 lab=vdda}
T {weak latch pmos} 920 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2400 0 0 {name=MLup4 model=sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 1 {name=l197 lab=upx2}
C {lab_pin.sym} 1480 2400 0 0 {name=l198 lab=upx1}
C {lab_pin.sym} 1520 2370 0 1 {name=l199 lab=vdda}
C {lab_pin.sym} 1520 2400 0 1 {name=l200 lab=vdda}
T {weak latch pmos} 1420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MKup11 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l201 lab=upy1}
C {lab_pin.sym} 1980 2400 0 0 {name=l202 lab=upx1}
C {lab_pin.sym} 2020 2370 0 1 {name=l203 lab=vdda}
C {lab_pin.sym} 2020 2400 0 1 {name=l204 lab=vdda}
T {small first stage, light latch load} 1920 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2400 0 0 {name=MKup12 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 1 {name=l205 lab=upy1}
C {lab_pin.sym} 2480 2400 0 0 {name=l206 lab=upx1}
C {lab_pin.sym} 2520 2430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2520 2400 0 1 {name=l208 lab=vss}
T {small first stage, light latch load} 2420 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MLup5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l209 lab=upon}
C {lab_pin.sym} -20 2700 0 0 {name=l210 lab=upy1}
C {lab_pin.sym} 20 2670 0 1 {name=l211 lab=vdda}
C {lab_pin.sym} 20 2700 0 1 {name=l212 lab=vdda}
T {drives the switch gate} -80 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2700 0 0 {name=MLup6 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l213 lab=upon}
C {lab_pin.sym} 480 2700 0 0 {name=l214 lab=upy1}
C {lab_pin.sym} 520 2730 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 520 2700 0 1 {name=l216 lab=vss}
T {drives the switch gate} 420 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2700 0 0 {name=MKup21 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2730 0 1 {name=l217 lab=upy2}
C {lab_pin.sym} 980 2700 0 0 {name=l218 lab=upx2}
C {lab_pin.sym} 1020 2670 0 1 {name=l219 lab=vdda}
C {lab_pin.sym} 1020 2700 0 1 {name=l220 lab=vdda}
T {small first stage, light latch load} 920 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2700 0 0 {name=MKup22 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 1 {name=l221 lab=upy2}
C {lab_pin.sym} 1480 2700 0 0 {name=l222 lab=upx2}
C {lab_pin.sym} 1520 2730 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1520 2700 0 1 {name=l224 lab=vss}
T {small first stage, light latch load} 1420 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2700 0 0 {name=MLup7 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 2730 0 1 {name=l225 lab=upoff}
C {lab_pin.sym} 1980 2700 0 0 {name=l226 lab=upy2}
C {lab_pin.sym} 2020 2670 0 1 {name=l227 lab=vdda}
C {lab_pin.sym} 2020 2700 0 1 {name=l228 lab=vdda}
T {drives the switch gate} 1920 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2700 0 0 {name=MLup8 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 2670 0 1 {name=l229 lab=upoff}
C {lab_pin.sym} 2480 2700 0 0 {name=l230 lab=upy2}
C {lab_pin.sym} 2520 2730 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2520 2700 0 1 {name=l232 lab=vss}
T {drives the switch gate} 2420 2770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 3000 0 0 {name=xdn1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 2980 0 0 {name=l233 lab=dn}
C {lab_pin.sym} -60 3020 0 0 {name=l410 lab=enl}
C {lab_pin.sym} 60 3000 0 1 {name=l234 lab=dna}
T {holds DN off while disabled, same gate as xup1} -80 3070 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 3000 0 0 {name=xdn2 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 3000 0 0 {name=l235 lab=dna}
C {lab_pin.sym} 540 3000 0 1 {name=l236 lab=dnb}
T {true copy for the second pull-down} 420 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3000 0 0 {name=MLdn1 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 1 {name=l237 lab=dnx1}
C {lab_pin.sym} 980 3000 0 0 {name=l238 lab=dnb}
C {lab_pin.sym} 1020 3030 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1020 3000 0 1 {name=l240 lab=vss}
T {pull-down strong at 1.14 V} 920 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3000 0 0 {name=MLdn2 model=sg13_hv_nmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l241 lab=dnx2}
C {lab_pin.sym} 1480 3000 0 0 {name=l242 lab=dna}
C {lab_pin.sym} 1520 3030 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1520 3000 0 1 {name=l244 lab=vss}
T {pull-down strong at 1.14 V} 1420 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3000 0 0 {name=MLdn3 model=sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 3030 0 1 {name=l245 lab=dnx1}
C {lab_pin.sym} 1980 3000 0 0 {name=l246 lab=dnx2}
C {lab_pin.sym} 2020 2970 0 1 {name=l247 lab=vdda}
C {lab_pin.sym} 2020 3000 0 1 {name=l248 lab=vdda}
T {weak latch pmos} 1920 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 3000 0 0 {name=MLdn4 model=sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 3030 0 1 {name=l249 lab=dnx2}
C {lab_pin.sym} 2480 3000 0 0 {name=l250 lab=dnx1}
C {lab_pin.sym} 2520 2970 0 1 {name=l251 lab=vdda}
C {lab_pin.sym} 2520 3000 0 1 {name=l252 lab=vdda}
T {weak latch pmos} 2420 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MKdn11 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l253 lab=dny1}
C {lab_pin.sym} -20 3300 0 0 {name=l254 lab=dnx1}
C {lab_pin.sym} 20 3270 0 1 {name=l255 lab=vdda}
C {lab_pin.sym} 20 3300 0 1 {name=l256 lab=vdda}
T {small first stage, light latch load} -80 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3300 0 0 {name=MKdn12 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3270 0 1 {name=l257 lab=dny1}
C {lab_pin.sym} 480 3300 0 0 {name=l258 lab=dnx1}
C {lab_pin.sym} 520 3330 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 520 3300 0 1 {name=l260 lab=vss}
T {small first stage, light latch load} 420 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3300 0 0 {name=MKdn13 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3330 0 1 {name=l261 lab=dnz1}
C {lab_pin.sym} 980 3300 0 0 {name=l262 lab=dny1}
C {lab_pin.sym} 1020 3270 0 1 {name=l263 lab=vdda}
C {lab_pin.sym} 1020 3300 0 1 {name=l264 lab=vdda}
T {third inversion, wide so the DN off edge matches UP (spur bench)} 920 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3300 0 0 {name=MKdn14 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 1 {name=l265 lab=dnz1}
C {lab_pin.sym} 1480 3300 0 0 {name=l266 lab=dny1}
C {lab_pin.sym} 1520 3330 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1520 3300 0 1 {name=l268 lab=vss}
T {third inversion for the nmos switches} 1420 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3300 0 0 {name=MLdn5 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 3330 0 1 {name=l269 lab=dnon}
C {lab_pin.sym} 1980 3300 0 0 {name=l270 lab=dnz1}
C {lab_pin.sym} 2020 3270 0 1 {name=l271 lab=vdda}
C {lab_pin.sym} 2020 3300 0 1 {name=l272 lab=vdda}
T {drives the switch gate} 1920 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 3300 0 0 {name=MLdn6 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 3270 0 1 {name=l273 lab=dnon}
C {lab_pin.sym} 2480 3300 0 0 {name=l274 lab=dnz1}
C {lab_pin.sym} 2520 3330 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2520 3300 0 1 {name=l276 lab=vss}
T {drives the switch gate} 2420 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MKdn21 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l277 lab=dny2}
C {lab_pin.sym} -20 3600 0 0 {name=l278 lab=dnx2}
C {lab_pin.sym} 20 3570 0 1 {name=l279 lab=vdda}
C {lab_pin.sym} 20 3600 0 1 {name=l280 lab=vdda}
T {small first stage, light latch load} -80 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3600 0 0 {name=MKdn22 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3570 0 1 {name=l281 lab=dny2}
C {lab_pin.sym} 480 3600 0 0 {name=l282 lab=dnx2}
C {lab_pin.sym} 520 3630 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 520 3600 0 1 {name=l284 lab=vss}
T {small first stage, light latch load} 420 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3600 0 0 {name=MKdn23 model=sg13_hv_pmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3630 0 1 {name=l285 lab=dnz2}
C {lab_pin.sym} 980 3600 0 0 {name=l286 lab=dny2}
C {lab_pin.sym} 1020 3570 0 1 {name=l287 lab=vdda}
C {lab_pin.sym} 1020 3600 0 1 {name=l288 lab=vdda}
T {third inversion for the nmos switches} 920 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3600 0 0 {name=MKdn24 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 1 {name=l289 lab=dnz2}
C {lab_pin.sym} 1480 3600 0 0 {name=l290 lab=dny2}
C {lab_pin.sym} 1520 3630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1520 3600 0 1 {name=l292 lab=vss}
T {third inversion for the nmos switches} 1420 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3600 0 0 {name=MLdn7 model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 3630 0 1 {name=l293 lab=dnoff}
C {lab_pin.sym} 1980 3600 0 0 {name=l294 lab=dnz2}
C {lab_pin.sym} 2020 3570 0 1 {name=l295 lab=vdda}
C {lab_pin.sym} 2020 3600 0 1 {name=l296 lab=vdda}
T {drives the switch gate} 1920 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 3600 0 0 {name=MLdn8 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 3570 0 1 {name=l297 lab=dnoff}
C {lab_pin.sym} 2480 3600 0 0 {name=l298 lab=dnz2}
C {lab_pin.sym} 2520 3630 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2520 3600 0 1 {name=l300 lab=vss}
T {drives the switch gate} 2420 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MA1 model=sg13_hv_pmos w=20u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3930 0 1 {name=l301 lab=ao}
C {lab_pin.sym} -20 3900 0 0 {name=l302 lab=vdum}
C {lab_pin.sym} 20 3870 0 1 {name=l303 lab=at}
C {lab_pin.sym} 20 3900 0 1 {name=l304 lab=vdda}
T {pmos pair, so the tail keeps its headroom at 0.35 VDDA and -40 C, where an nmos pair left it 0.14 V} -80 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3900 0 0 {name=MA2 model=sg13_hv_pmos w=20u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3930 0 1 {name=l305 lab=bo}
C {lab_pin.sym} 480 3900 0 0 {name=l306 lab=vctrl}
C {lab_pin.sym} 520 3870 0 1 {name=l307 lab=at}
C {lab_pin.sym} 520 3900 0 1 {name=l308 lab=vdda}
T {matches MA1, takes vctrl} 420 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3900 0 0 {name=MA3 model=sg13_hv_nmos w=3u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3870 0 1 {name=l309 lab=ao}
C {lab_pin.sym} 980 3900 0 0 {name=l310 lab=ao}
C {lab_pin.sym} 1020 3930 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1020 3900 0 1 {name=l312 lab=vss}
T {mirror load, one 15 uA unit} 920 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3900 0 0 {name=MA4 model=sg13_hv_nmos w=3u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 3870 0 1 {name=l313 lab=bo}
C {lab_pin.sym} 1480 3900 0 0 {name=l314 lab=ao}
C {lab_pin.sym} 1520 3930 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1520 3900 0 1 {name=l316 lab=vss}
T {mirror load, drives MO1} 1420 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3900 0 0 {name=MA5 model=sg13_hv_pmos w=16u l=1u ng=2 m=2 spiceprefix=X}
C {lab_pin.sym} 2020 3930 0 1 {name=l317 lab=at}
C {lab_pin.sym} 1980 3900 0 0 {name=l318 lab=bp}
C {lab_pin.sym} 2020 3870 0 1 {name=l319 lab=vdda}
C {lab_pin.sym} 2020 3900 0 1 {name=l320 lab=vdda}
T {30 uA tail, twice MB3, wide for headroom at 0.65 VDDA and slow} 1920 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 3900 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 3870 0 0 {name=l321 lab=vdum}
C {lab_pin.sym} 2500 3930 0 0 {name=l322 lab=vss}
T {1 pF holds vdum through a pulse} 2420 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 6000 0 0 {name=MEL1 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 6030 0 1 {name=l437 lab=enl}
C {lab_pin.sym} 480 6000 0 0 {name=l438 lab=enb}
C {lab_pin.sym} 520 5970 0 1 {name=l439 lab=vddd}
C {lab_pin.sym} 520 6000 0 1 {name=l440 lab=vddd}
T {en at the 1.2 V level for xup1 and xdn1} 420 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 6000 0 0 {name=MEL2 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5970 0 1 {name=l441 lab=enl}
C {lab_pin.sym} 980 6000 0 0 {name=l442 lab=enb}
C {lab_pin.sym} 1020 6030 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 1020 6000 0 1 {name=l444 lab=vss}
T {en at the 1.2 V level for xup1 and xdn1} 920 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 6000 0 0 {name=MDb41 model=sg13_hv_nmos w=3u l=1u ng=6 m=8 spiceprefix=X}
C {lab_pin.sym} 1520 5970 0 1 {name=l445 lab=db4s}
C {lab_pin.sym} 1480 6000 0 0 {name=l446 lab=vbn}
C {lab_pin.sym} 1520 6030 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1520 6000 0 1 {name=l448 lab=vss}
T {8 x 15 uA unit} 1420 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 6000 0 0 {name=MDb42 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=8 spiceprefix=X}
C {lab_pin.sym} 2020 5970 0 1 {name=l449 lab=db4c}
C {lab_pin.sym} 1980 6000 0 0 {name=l450 lab=ib}
C {lab_pin.sym} 2020 6030 0 1 {name=l451 lab=db4s}
C {lab_pin.sym} 2020 6000 0 1 {name=l452 lab=vss}
T {cascode, same density as MN2} 1920 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 6000 0 0 {name=MDb43 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=8 spiceprefix=X}
C {lab_pin.sym} 2520 5970 0 1 {name=l453 lab=ndn}
C {lab_pin.sym} 2480 6000 0 0 {name=l454 lab=icp4}
C {lab_pin.sym} 2520 6030 0 1 {name=l455 lab=db4c}
C {lab_pin.sym} 2520 6000 0 1 {name=l456 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} 2420 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6300 0 0 {name=MRb41 model=sg13_hv_nmos w=3u l=1u ng=6 m=8 spiceprefix=X}
C {lab_pin.sym} 20 6270 0 1 {name=l457 lab=rb4s}
C {lab_pin.sym} -20 6300 0 0 {name=l458 lab=vbn}
C {lab_pin.sym} 20 6330 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 20 6300 0 1 {name=l460 lab=vss}
T {8 x 15 uA unit} -80 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 6300 0 0 {name=MRb42 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=8 spiceprefix=X}
C {lab_pin.sym} 520 6270 0 1 {name=l461 lab=rb4c}
C {lab_pin.sym} 480 6300 0 0 {name=l462 lab=ib}
C {lab_pin.sym} 520 6330 0 1 {name=l463 lab=rb4s}
C {lab_pin.sym} 520 6300 0 1 {name=l464 lab=vss}
T {cascode, same density as MN2} 420 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 6300 0 0 {name=MRb43 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=8 spiceprefix=X}
C {lab_pin.sym} 1020 6270 0 1 {name=l465 lab=vcp}
C {lab_pin.sym} 980 6300 0 0 {name=l466 lab=icp4}
C {lab_pin.sym} 1020 6330 0 1 {name=l467 lab=rb4c}
C {lab_pin.sym} 1020 6300 0 1 {name=l468 lab=vss}
T {code switch, under 50 mV at 15 uA per 2 um} 920 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=RL0 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l323 lab=l1}
C {lab_pin.sym} 0 4230 0 0 {name=l324 lab=vss}
T {ten equal 10 kOhm units, 25 uA} -80 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 4200 0 0 {name=RL1 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 4170 0 0 {name=l325 lab=l2}
C {lab_pin.sym} 500 4230 0 0 {name=l326 lab=l1}
T {ten equal 10 kOhm units, 25 uA} 420 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4200 0 0 {name=RL2 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4170 0 0 {name=l327 lab=l3}
C {lab_pin.sym} 1000 4230 0 0 {name=l328 lab=l2}
T {ten equal 10 kOhm units, 25 uA} 920 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 4200 0 0 {name=RL3 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 4170 0 0 {name=l329 lab=p4}
C {lab_pin.sym} 1500 4230 0 0 {name=l330 lab=l3}
T {ten equal 10 kOhm units, 25 uA} 1420 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 4200 0 0 {name=RL4 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 4170 0 0 {name=l331 lab=p5}
C {lab_pin.sym} 2000 4230 0 0 {name=l332 lab=p4}
T {ten equal 10 kOhm units, 25 uA} 1920 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 4200 0 0 {name=RL5 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 4170 0 0 {name=l333 lab=p6}
C {lab_pin.sym} 2500 4230 0 0 {name=l334 lab=p5}
T {ten equal 10 kOhm units, 25 uA} 2420 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=RL6 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4470 0 0 {name=l335 lab=l7}
C {lab_pin.sym} 0 4530 0 0 {name=l336 lab=p6}
T {ten equal 10 kOhm units, 25 uA} -80 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 4500 0 0 {name=RL7 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 4470 0 0 {name=l337 lab=l8}
C {lab_pin.sym} 500 4530 0 0 {name=l338 lab=l7}
T {ten equal 10 kOhm units, 25 uA} 420 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 4500 0 0 {name=RL8 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 4470 0 0 {name=l339 lab=l9}
C {lab_pin.sym} 1000 4530 0 0 {name=l340 lab=l8}
T {ten equal 10 kOhm units, 25 uA} 920 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 4500 0 0 {name=RL9 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 4470 0 0 {name=l341 lab=vdda}
C {lab_pin.sym} 1500 4530 0 0 {name=l342 lab=l9}
T {ten equal 10 kOhm units, 25 uA} 1420 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4500 0 0 {name=MQ1 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 4530 0 1 {name=l343 lab=pre0b}
C {lab_pin.sym} 1980 4500 0 0 {name=l344 lab=pre0}
C {lab_pin.sym} 2020 4470 0 1 {name=l345 lab=vdda}
C {lab_pin.sym} 2020 4500 0 1 {name=l346 lab=vdda}
T {complement of pre0} 1920 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 4500 0 0 {name=MQ2 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 4470 0 1 {name=l347 lab=pre0b}
C {lab_pin.sym} 2480 4500 0 0 {name=l348 lab=pre0}
C {lab_pin.sym} 2520 4530 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 2520 4500 0 1 {name=l350 lab=vss}
T {complement of pre0} 2420 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4800 0 0 {name=MQ3 model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 4830 0 1 {name=l351 lab=pre1b}
C {lab_pin.sym} -20 4800 0 0 {name=l352 lab=pre1}
C {lab_pin.sym} 20 4770 0 1 {name=l353 lab=vdda}
C {lab_pin.sym} 20 4800 0 1 {name=l354 lab=vdda}
T {complement of pre1} -80 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4800 0 0 {name=MQ4 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 4770 0 1 {name=l355 lab=pre1b}
C {lab_pin.sym} 480 4800 0 0 {name=l356 lab=pre1}
C {lab_pin.sym} 520 4830 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 520 4800 0 1 {name=l358 lab=vss}
T {complement of pre1} 420 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4800 0 0 {name=MTp4a model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 4770 0 1 {name=l359 lab=p4n}
C {lab_pin.sym} 980 4800 0 0 {name=l360 lab=pre0}
C {lab_pin.sym} 1020 4830 0 1 {name=l361 lab=p4}
C {lab_pin.sym} 1020 4800 0 1 {name=l362 lab=vss}
T {series pair decodes pre} 920 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4800 0 0 {name=MTp4b model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 4770 0 1 {name=l363 lab=vctrl}
C {lab_pin.sym} 1480 4800 0 0 {name=l364 lab=pre1b}
C {lab_pin.sym} 1520 4830 0 1 {name=l365 lab=p4n}
C {lab_pin.sym} 1520 4800 0 1 {name=l366 lab=vss}
T {series pair decodes pre} 1420 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4800 0 0 {name=MTp4c model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 4830 0 1 {name=l367 lab=p4p}
C {lab_pin.sym} 1980 4800 0 0 {name=l368 lab=pre0b}
C {lab_pin.sym} 2020 4770 0 1 {name=l369 lab=p4}
C {lab_pin.sym} 2020 4800 0 1 {name=l370 lab=vdda}
T {pmos half passes the upper taps} 1920 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 4800 0 0 {name=MTp4d model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 4830 0 1 {name=l371 lab=vctrl}
C {lab_pin.sym} 2480 4800 0 0 {name=l372 lab=pre1}
C {lab_pin.sym} 2520 4770 0 1 {name=l373 lab=p4p}
C {lab_pin.sym} 2520 4800 0 1 {name=l374 lab=vdda}
T {pmos half passes the upper taps} 2420 4870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5100 0 0 {name=MTp5a model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l375 lab=p5n}
C {lab_pin.sym} -20 5100 0 0 {name=l376 lab=pre1}
C {lab_pin.sym} 20 5130 0 1 {name=l377 lab=p5}
C {lab_pin.sym} 20 5100 0 1 {name=l378 lab=vss}
T {series pair decodes pre} -80 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 5100 0 0 {name=MTp5b model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 5070 0 1 {name=l379 lab=vctrl}
C {lab_pin.sym} 480 5100 0 0 {name=l380 lab=pre0b}
C {lab_pin.sym} 520 5130 0 1 {name=l381 lab=p5n}
C {lab_pin.sym} 520 5100 0 1 {name=l382 lab=vss}
T {series pair decodes pre} 420 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 5100 0 0 {name=MTp5c model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5130 0 1 {name=l383 lab=p5p}
C {lab_pin.sym} 980 5100 0 0 {name=l384 lab=pre1b}
C {lab_pin.sym} 1020 5070 0 1 {name=l385 lab=p5}
C {lab_pin.sym} 1020 5100 0 1 {name=l386 lab=vdda}
T {pmos half passes the upper taps} 920 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 5100 0 0 {name=MTp5d model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 5130 0 1 {name=l387 lab=vctrl}
C {lab_pin.sym} 1480 5100 0 0 {name=l388 lab=pre0}
C {lab_pin.sym} 1520 5070 0 1 {name=l389 lab=p5p}
C {lab_pin.sym} 1520 5100 0 1 {name=l390 lab=vdda}
T {pmos half passes the upper taps} 1420 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 5100 0 0 {name=MTp6a model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 5070 0 1 {name=l391 lab=p6n}
C {lab_pin.sym} 1980 5100 0 0 {name=l392 lab=pre1}
C {lab_pin.sym} 2020 5130 0 1 {name=l393 lab=p6}
C {lab_pin.sym} 2020 5100 0 1 {name=l394 lab=vss}
T {series pair decodes pre} 1920 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 5100 0 0 {name=MTp6b model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 5070 0 1 {name=l395 lab=vctrl}
C {lab_pin.sym} 2480 5100 0 0 {name=l396 lab=pre0}
C {lab_pin.sym} 2520 5130 0 1 {name=l397 lab=p6n}
C {lab_pin.sym} 2520 5100 0 1 {name=l398 lab=vss}
T {series pair decodes pre} 2420 5170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5400 0 0 {name=MTp6c model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l399 lab=p6p}
C {lab_pin.sym} -20 5400 0 0 {name=l400 lab=pre1b}
C {lab_pin.sym} 20 5370 0 1 {name=l401 lab=p6}
C {lab_pin.sym} 20 5400 0 1 {name=l402 lab=vdda}
T {pmos half passes the upper taps} -80 5470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 5400 0 0 {name=MTp6d model=sg13_hv_pmos w=4u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 5430 0 1 {name=l403 lab=vctrl}
C {lab_pin.sym} 480 5400 0 0 {name=l404 lab=pre0b}
C {lab_pin.sym} 520 5370 0 1 {name=l405 lab=p6p}
C {lab_pin.sym} 520 5400 0 1 {name=l406 lab=vdda}
T {pmos half passes the upper taps} 420 5470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 5400 0 0 {name=CW model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 5370 0 0 {name=l407 lab=vctrl}
C {lab_pin.sym} 1000 5430 0 0 {name=l408 lab=vss}
T {estimated vctrl wiring} 920 5470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5400 0 0 {name=MKp6n model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 5370 0 1 {name=l911 lab=p6n}
C {lab_pin.sym} 1480 5400 0 0 {name=l912 lab=pre1b}
C {lab_pin.sym} 1520 5430 0 1 {name=l913 lab=vctrl}
C {lab_pin.sym} 1520 5400 0 1 {name=l914 lab=vss}
T {small, carries no current: holds p6n at vctrl while MTp6a is off, because with pre at 00 both series switches are off and p6n has no DC path at -40 C} 1420 5470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 5400 0 0 {name=MKp6p model=sg13_hv_pmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 5430 0 1 {name=l915 lab=p6p}
C {lab_pin.sym} 1980 5400 0 0 {name=l916 lab=pre1}
C {lab_pin.sym} 2020 5370 0 1 {name=l917 lab=vctrl}
C {lab_pin.sym} 2020 5400 0 1 {name=l918 lab=vdda}
T {small, carries no current: holds p6p at vctrl while MTp6c is off, as MKp6n does for p6n} 1920 5470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6600 0 0 {name=MB1 model=sg13_hv_nmos w=3u l=1u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 6570 0 1 {name=l921 lab=bs}
C {lab_pin.sym} -20 6600 0 0 {name=l922 lab=vbn}
C {lab_pin.sym} 20 6630 0 1 {name=l923 lab=vss}
C {lab_pin.sym} 20 6600 0 1 {name=l924 lab=vss}
T {one 15 uA unit for the buffer bias, drain held by MB3 so vctrl steps stay off vbn} -80 6670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 6600 0 0 {name=MB2 model=sg13_hv_nmos w=3u l=0.5u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 6570 0 1 {name=l925 lab=bp}
C {lab_pin.sym} 480 6600 0 0 {name=l926 lab=ib}
C {lab_pin.sym} 520 6630 0 1 {name=l927 lab=bs}
C {lab_pin.sym} 520 6600 0 1 {name=l928 lab=vss}
T {cascode, same density as MN2} 420 6670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 6600 0 0 {name=MB3 model=sg13_hv_pmos w=16u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 6630 0 1 {name=l929 lab=bp}
C {lab_pin.sym} 980 6600 0 0 {name=l930 lab=bp}
C {lab_pin.sym} 1020 6570 0 1 {name=l931 lab=vdda}
C {lab_pin.sym} 1020 6600 0 1 {name=l932 lab=vdda}
T {diode for the tail, same density as MA5} 920 6670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 6600 0 0 {name=MO1 model=sg13_hv_nmos w=45u l=0.5u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 6570 0 1 {name=l933 lab=vdum}
C {lab_pin.sym} 1480 6600 0 0 {name=l934 lab=bo}
C {lab_pin.sym} 1520 6630 0 1 {name=l935 lab=vss}
C {lab_pin.sym} 1520 6600 0 1 {name=l936 lab=vss}
T {output sink, up to 1.6 mA at fast: RO current plus the UP current at code 31} 1420 6670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 6600 0 0 {name=RO w=4e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 6570 0 0 {name=l937 lab=vdda}
C {lab_pin.sym} 2000 6630 0 0 {name=l938 lab=vdum}
T {1.7 kOhm source, 435 uA at 0.65 VDDA and slow, above the DN current at code 31. A resistor, because a 450 uA pmos on a bias diode stopped the fast operating point} 1920 6670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 6600 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 6570 0 0 {name=l939 lab=bo}
C {lab_pin.sym} 2500 6630 0 0 {name=l940 lab=vdum}
T {0.3 pF Miller capacitor, with 0.5 pF vdum lagged a vctrl step by 74 mV after 14 ns} 2420 6670 0 0 0.2 0.2 {}
