v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vddd sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp sim_pinnumber=4}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn sim_pinnumber=5}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out sim_pinnumber=6}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib sim_pinnumber=7}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=eref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 1 unit} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RREF w=1.00e-6 l=28.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=eref}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
T {0.15 V degeneration at 20 uA} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RBT w=0.50e-6 l=52.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=top}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=cbias}
T {bases 0.56 V below top, so the off side keeps near one Vbe plus 0.56 V at any tail current, also while the bias or va moves} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RBB w=0.50e-6 l=144.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l9 lab=cbias}
C {lab_pin.sym} 1500 30 0 0 {name=l10 lab=vss}
T {20 uA divider, cbias at 0.73 of top} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CCP model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=bp}
T {AC coupling 100 fF, any input common mode} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CCN model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 500 330 0 0 {name=l22 lab=bn}
T {AC coupling 100 fF} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RBP w=0.50e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l23 lab=cbias}
C {lab_pin.sym} 1000 330 0 0 {name=l24 lab=bp}
T {base bias, corner 80 MHz} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RBN w=0.50e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l25 lab=cbias}
C {lab_pin.sym} 1500 330 0 0 {name=l26 lab=bn}
T {base bias} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 270 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1980 300 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 2020 330 0 1 {name=l29 lab=et}
C {lab_pin.sym} 2020 300 0 1 {name=l30 lab=vss}
T {tail 12.5 units, 0.25 mA} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 300 0 0 {name=RT w=1.00e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 270 0 0 {name=l31 lab=et}
C {lab_pin.sym} 2500 330 0 0 {name=l32 lab=vss}
T {RREF/12.5} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=an}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {input pair} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 600 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 570 0 1 {name=l37 lab=ap}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=bn}
C {lab_pin.sym} 520 630 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 520 600 0 1 {name=l40 lab=vss}
T {input pair} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RC w=1.00e-6 l=7.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l41 lab=va}
C {lab_pin.sym} 1000 630 0 0 {name=l42 lab=top}
T {common drop of 0.55 V at 0.27 mA sets the tail's headroom} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RLP w=1.00e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l43 lab=top}
C {lab_pin.sym} 1500 630 0 0 {name=l44 lab=ap}
T {0.5 V swing drives the inverters hard} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RLN w=1.00e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l45 lab=top}
C {lab_pin.sym} 2000 630 0 0 {name=l46 lab=an}
T {load} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=CXP model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l47 lab=ap}
C {lab_pin.sym} 2500 630 0 0 {name=l48 lab=xp}
T {300 fF, corner far below 400 MHz} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CXN model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=an}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=xn}
T {300 fF} -80 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 900 0 0 {name=XIP VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 900 0 0 {name=l51 lab=xp}
C {lab_pin.sym} 540 900 0 1 {name=l52 lab=yp}
T {self-biased at its own threshold} 420 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 900 0 0 {name=XIN VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 900 0 0 {name=l53 lab=xn}
C {lab_pin.sym} 1040 900 0 1 {name=l54 lab=yn}
T {self-biased} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RFP w=0.50e-6 l=192.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l55 lab=yp}
C {lab_pin.sym} 1500 930 0 0 {name=l56 lab=xp}
T {100 k feedback sets the threshold bias} 1420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RFN w=0.50e-6 l=192.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l57 lab=yn}
C {lab_pin.sym} 2000 930 0 0 {name=l58 lab=xn}
T {feedback} 1920 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 900 0 0 {name=XZP VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 900 0 0 {name=l59 lab=yp}
C {lab_pin.sym} 2540 900 0 1 {name=l60 lab=zp}
T {gain stage} 2420 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1200 0 0 {name=XZN VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1200 0 0 {name=l61 lab=yn}
C {lab_pin.sym} 40 1200 0 1 {name=l62 lab=zn}
T {gain stage} -80 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 1200 0 0 {name=XKP VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1200 0 0 {name=l63 lab=zp}
C {lab_pin.sym} 540 1200 0 1 {name=l64 lab=zn}
T {cross-coupled pair pulls the two edges together} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1200 0 0 {name=XKN VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 1200 0 0 {name=l65 lab=zn}
C {lab_pin.sym} 1040 1200 0 1 {name=l66 lab=zp}
T {cross-coupled} 920 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1500 1200 0 0 {name=XO1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 1200 0 0 {name=l67 lab=zn}
C {lab_pin.sym} 1540 1200 0 1 {name=l68 lab=ob}
T {buffer} 1420 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2000 1200 0 0 {name=XO2 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 1200 0 0 {name=l69 lab=ob}
C {lab_pin.sym} 2040 1200 0 1 {name=l70 lab=out}
T {drives both counter clocks} 1920 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1200 0 0 {name=CWO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 0 {name=l71 lab=out}
C {lab_pin.sym} 2500 1230 0 0 {name=l72 lab=vss}
T {wire load estimate} 2420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MH model=sg13_hv_pmos w=120e-6 l=0.5e-6 ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l73 lab=va}
C {lab_pin.sym} -20 1500 0 0 {name=l74 lab=hg}
C {lab_pin.sym} 20 1470 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 20 1500 0 1 {name=l76 lab=vdda}
T {rail header, 23 mV at 0.25 mA at slow 125 C} -80 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1500 0 0 {name=MU model=sg13_hv_pmos w=0.3e-6 l=4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l77 lab=hg}
C {lab_pin.sym} 480 1500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 520 1470 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 520 1500 0 1 {name=l80 lab=vdda}
T {weak pull-up, 2.4 to 6.2 uA, holds the header off with no bias and turns it off within 1 us of the bias going} 420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=MR model=sg13_hv_nmos w=5e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l81 lab=hg}
C {lab_pin.sym} 980 1500 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 1020 1530 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l84 lab=vss}
T {releases the header at 0.4 to 7.8 uA of bias, leaks 15 pA/um with ib at 0 V at fast 125 C} 920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=MD model=sg13_hv_nmos w=1e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l85 lab=va}
C {lab_pin.sym} 1480 1500 0 0 {name=l86 lab=hg}
C {lab_pin.sym} 1520 1530 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l88 lab=vss}
T {rail to ground while the bias is absent} 1420 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=CVA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l89 lab=va}
C {lab_pin.sym} 2000 1530 0 0 {name=l90 lab=vss}
T {1 pF, va ripples about 3 mV peak to peak at 400 MHz} 1920 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1500 0 0 {name=CMH model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1470 0 0 {name=l91 lab=va}
C {lab_pin.sym} 2500 1530 0 0 {name=l92 lab=hg}
T {0.5 pF Miller cap, va rises in 50 to 420 ns, slow enough for bp/bn and xp/xn to follow} 2420 1570 0 0 0.2 0.2 {}
