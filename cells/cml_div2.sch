v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outp sim_pinnumber=5}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn sim_pinnumber=6}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib sim_pinnumber=7}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=eref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 1 unit} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RREF w=1.00e-6 l=14.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=eref}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
T {0.15 V degeneration at 40 uA} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RA w=0.50e-6 l=14.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=va}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=rep}
T {replica drop 0.3 V, sets clock bias below the data emitters} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QREP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l9 lab=rep}
C {lab_pin.sym} 1480 0 0 0 {name=l10 lab=rep}
C {lab_pin.sym} 1520 30 0 1 {name=l11 lab=cbias}
C {lab_pin.sym} 1520 0 0 1 {name=l12 lab=vss}
T {replica of a data-pair Vbe} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QBIAS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 lab=col}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=ebias}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=vss}
T {replica sink, 1 unit} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=RBIAS w=1.00e-6 l=14.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l17 lab=ebias}
C {lab_pin.sym} 2500 30 0 0 {name=l18 lab=vss}
T {same as RREF} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CCP model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=ckp}
T {AC coupling 100 fF, frees the input common mode} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CCN model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 500 330 0 0 {name=l22 lab=ckn}
T {AC coupling 100 fF} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RBP w=0.50e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l23 lab=cbias}
C {lab_pin.sym} 1000 330 0 0 {name=l24 lab=ckp}
T {20 k, light load on the tank, corner 80 MHz} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RBN w=0.50e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l25 lab=cbias}
C {lab_pin.sym} 1500 330 0 0 {name=l26 lab=ckn}
T {20 k} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 2000 330 0 0 {name=l28 lab=vss}
T {wire load estimate} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 300 0 0 {name=CWN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 270 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 2500 330 0 0 {name=l30 lab=vss}
T {wire load estimate} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=tm}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=etm}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=vss}
T {tail 12.5 units} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RTM w=2.00e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l35 lab=etm}
C {lab_pin.sym} 500 630 0 0 {name=l36 lab=vss}
T {RREF/12.5} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QCM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 570 0 1 {name=l37 lab=dm}
C {lab_pin.sym} 980 600 0 0 {name=l38 lab=ckp}
C {lab_pin.sym} 1020 630 0 1 {name=l39 lab=tm}
C {lab_pin.sym} 1020 600 0 1 {name=l40 lab=vss}
T {clock pair, smallest device for low tank load} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QCM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 570 0 1 {name=l41 lab=hm}
C {lab_pin.sym} 1480 600 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 1520 630 0 1 {name=l43 lab=tm}
C {lab_pin.sym} 1520 600 0 1 {name=l44 lab=vss}
T {clock pair} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QDM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 1 {name=l45 lab=mp}
C {lab_pin.sym} 1980 600 0 0 {name=l46 lab=sp}
C {lab_pin.sym} 2020 630 0 1 {name=l47 lab=dm}
C {lab_pin.sym} 2020 600 0 1 {name=l48 lab=vss}
T {data pair, inverting from slave} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 600 0 0 {name=QDM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 570 0 1 {name=l49 lab=mn}
C {lab_pin.sym} 2480 600 0 0 {name=l50 lab=sn}
C {lab_pin.sym} 2520 630 0 1 {name=l51 lab=dm}
C {lab_pin.sym} 2520 600 0 1 {name=l52 lab=vss}
T {data pair} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QHM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l53 lab=mn}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=mp}
C {lab_pin.sym} 20 930 0 1 {name=l55 lab=hm}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vss}
T {hold pair} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 900 0 0 {name=QHM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 870 0 1 {name=l57 lab=mp}
C {lab_pin.sym} 480 900 0 0 {name=l58 lab=mn}
C {lab_pin.sym} 520 930 0 1 {name=l59 lab=hm}
C {lab_pin.sym} 520 900 0 1 {name=l60 lab=vss}
T {hold pair} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RLMP w=2.00e-6 l=6.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l61 lab=va}
C {lab_pin.sym} 1000 930 0 0 {name=l62 lab=mp}
T {load, 0.45 V swing at 0.5 mA} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RLMN w=2.00e-6 l=6.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l63 lab=va}
C {lab_pin.sym} 1500 930 0 0 {name=l64 lab=mn}
T {load} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 870 0 1 {name=l65 lab=ts}
C {lab_pin.sym} 1980 900 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 2020 930 0 1 {name=l67 lab=ets}
C {lab_pin.sym} 2020 900 0 1 {name=l68 lab=vss}
T {tail 12.5 units} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 900 0 0 {name=RTS w=2.00e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 870 0 0 {name=l69 lab=ets}
C {lab_pin.sym} 2500 930 0 0 {name=l70 lab=vss}
T {RREF/12.5} 2420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QCS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l71 lab=ds}
C {lab_pin.sym} -20 1200 0 0 {name=l72 lab=ckn}
C {lab_pin.sym} 20 1230 0 1 {name=l73 lab=ts}
C {lab_pin.sym} 20 1200 0 1 {name=l74 lab=vss}
T {clock pair} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 1200 0 0 {name=QCS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 1170 0 1 {name=l75 lab=hs}
C {lab_pin.sym} 480 1200 0 0 {name=l76 lab=ckp}
C {lab_pin.sym} 520 1230 0 1 {name=l77 lab=ts}
C {lab_pin.sym} 520 1200 0 1 {name=l78 lab=vss}
T {clock pair} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QDS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1170 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 980 1200 0 0 {name=l80 lab=mp}
C {lab_pin.sym} 1020 1230 0 1 {name=l81 lab=ds}
C {lab_pin.sym} 1020 1200 0 1 {name=l82 lab=vss}
T {data pair, follows master} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=QDS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1170 0 1 {name=l83 lab=sp}
C {lab_pin.sym} 1480 1200 0 0 {name=l84 lab=mn}
C {lab_pin.sym} 1520 1230 0 1 {name=l85 lab=ds}
C {lab_pin.sym} 1520 1200 0 1 {name=l86 lab=vss}
T {data pair} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=QHS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1170 0 1 {name=l87 lab=sn}
C {lab_pin.sym} 1980 1200 0 0 {name=l88 lab=sp}
C {lab_pin.sym} 2020 1230 0 1 {name=l89 lab=hs}
C {lab_pin.sym} 2020 1200 0 1 {name=l90 lab=vss}
T {hold pair} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 1200 0 0 {name=QHS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 1170 0 1 {name=l91 lab=sp}
C {lab_pin.sym} 2480 1200 0 0 {name=l92 lab=sn}
C {lab_pin.sym} 2520 1230 0 1 {name=l93 lab=hs}
C {lab_pin.sym} 2520 1200 0 1 {name=l94 lab=vss}
T {hold pair} 2420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RLSP w=2.00e-6 l=6.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l95 lab=va}
C {lab_pin.sym} 0 1530 0 0 {name=l96 lab=sp}
T {load} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1500 0 0 {name=RLSN w=2.00e-6 l=6.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 0 {name=l97 lab=va}
C {lab_pin.sym} 500 1530 0 0 {name=l98 lab=sn}
T {load} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1470 0 1 {name=l99 lab=va}
C {lab_pin.sym} 980 1500 0 0 {name=l100 lab=sp}
C {lab_pin.sym} 1020 1530 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 1020 1500 0 1 {name=l102 lab=vss}
T {follower, shifts one Vbe into the CML common mode} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1470 0 1 {name=l103 lab=va}
C {lab_pin.sym} 1480 1500 0 0 {name=l104 lab=sn}
C {lab_pin.sym} 1520 1530 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 1520 1500 0 1 {name=l106 lab=vss}
T {follower} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RFP w=1.00e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 2000 1530 0 0 {name=l108 lab=fp}
T {keeps the sink Vce under 1.6 V at the fast corner} 1920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1500 0 0 {name=RFN w=1.00e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1470 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 2500 1530 0 0 {name=l110 lab=fn}
T {same as RFP} 2420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 1770 0 1 {name=l111 lab=fp}
C {lab_pin.sym} -20 1800 0 0 {name=l112 lab=ib}
C {lab_pin.sym} 20 1830 0 1 {name=l113 lab=esp}
C {lab_pin.sym} 20 1800 0 1 {name=l114 lab=vss}
T {follower sink about 6.5 units} -80 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 1800 0 0 {name=QSN model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 520 1770 0 1 {name=l115 lab=fn}
C {lab_pin.sym} 480 1800 0 0 {name=l116 lab=ib}
C {lab_pin.sym} 520 1830 0 1 {name=l117 lab=esn}
C {lab_pin.sym} 520 1800 0 1 {name=l118 lab=vss}
T {follower sink} 420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RSP w=2.00e-6 l=3.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l119 lab=esp}
C {lab_pin.sym} 1000 1830 0 0 {name=l120 lab=vss}
T {trimmed for 40 units in the cell} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RSN w=2.00e-6 l=3.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l121 lab=esn}
C {lab_pin.sym} 1500 1830 0 0 {name=l122 lab=vss}
T {same as RSP} 1420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 2000 1830 0 0 {name=l124 lab=vss}
T {wire load estimate} 1920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1800 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 1770 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 2500 1830 0 0 {name=l126 lab=vss}
T {wire load estimate} 2420 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MHEAD model=sg13_hv_pmos w=480e-6 l=0.4e-6 ng=48 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l127 lab=va}
C {lab_pin.sym} -20 2100 0 0 {name=l128 lab=hg}
C {lab_pin.sym} 20 2070 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 20 2100 0 1 {name=l130 lab=vdda}
T {rail header, 25 mV drop at 1.4 mA, slow 125 C} -80 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2100 0 0 {name=MOFF model=sg13_hv_pmos w=0.3e-6 l=20e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l131 lab=hg}
C {lab_pin.sym} 480 2100 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 520 2070 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 520 2100 0 1 {name=l134 lab=vdda}
T {0.5 to 1.2 uA, holds the header off with no bias} 420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2100 0 0 {name=MREL model=sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l135 lab=hg}
C {lab_pin.sym} 980 2100 0 0 {name=l136 lab=ib}
C {lab_pin.sym} 1020 2130 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1020 2100 0 1 {name=l138 lab=vss}
T {releases at 5 nA to 1.6 uA of bias, small gate on ib} 920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2100 0 0 {name=MRAIL model=sg13_hv_nmos w=1e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l139 lab=va}
C {lab_pin.sym} 1480 2100 0 0 {name=l140 lab=hg}
C {lab_pin.sym} 1520 2130 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1520 2100 0 1 {name=l142 lab=vss}
T {grounds va against header leakage} 1420 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2100 0 0 {name=CRAIL model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l143 lab=va}
C {lab_pin.sym} 2000 2130 0 0 {name=l144 lab=vss}
T {2.4 pF, 1.4 mV ripple at 3.2 GHz} 1920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RCOL w=0.50e-6 l=28.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l145 lab=cbias}
C {lab_pin.sym} 0 2430 0 0 {name=l146 lab=col}
T {14 k collector drop, QBIAS under 1.6 V at 20 uA and 2.625 V, over 0.4 V at 40 uA and 2.375 V} -80 2470 0 0 0.2 0.2 {}
