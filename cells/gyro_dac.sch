v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=code0 sim_pinnumber=3}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=code1 sim_pinnumber=4}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=code2 sim_pinnumber=5}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=code3 sim_pinnumber=6}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=code4 sim_pinnumber=7}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=code5 sim_pinnumber=8}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=ib_ref sim_pinnumber=9}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=fast sim_pinnumber=10}
C {iopin.sym} -400 0 0 0 {name=p11 lab=gyr sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF model=sg13_hv_nmos w=16e-6 l=2e-6 ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode, 16 units at 20 uA} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MOFS model=sg13_hv_nmos w=8e-6 l=2e-6 ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=gyr_raw}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ib_ref}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {offset 10 uA sets gyr at code 0} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MS0 model=sg13_hv_nmos w=1e-6 l=8e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=sink0}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ib_ref}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {bit 0 sink, 0.3125 uA} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MW0 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=sink0}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=code0}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=gyr_raw}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdda}
T {conducts while the bit is low} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MS1 model=sg13_hv_nmos w=1e-6 l=4e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=sink1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ib_ref}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {bit 1 sink, 0.625 uA} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MW1 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l21 lab=sink1}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=code1}
C {lab_pin.sym} 2520 -30 0 1 {name=l23 lab=gyr_raw}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vdda}
T {conducts while the bit is low} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS2 model=sg13_hv_nmos w=1e-6 l=2e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=sink2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ib_ref}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {bit 2 sink, 1.25 uA} -80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MW2 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l29 lab=sink2}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=code2}
C {lab_pin.sym} 520 270 0 1 {name=l31 lab=gyr_raw}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vdda}
T {conducts while the bit is low} 420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MS3 model=sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=sink3}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=ib_ref}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vss}
T {bit 3 sink, 2.5 uA} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MW3 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l37 lab=sink3}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=code3}
C {lab_pin.sym} 1520 270 0 1 {name=l39 lab=gyr_raw}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=vdda}
T {conducts while the bit is low} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MS4 model=sg13_hv_nmos w=4e-6 l=2e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=sink4}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=ib_ref}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=vss}
T {bit 4 sink, 5 uA} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 300 0 0 {name=MW4 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 330 0 1 {name=l45 lab=sink4}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=code4}
C {lab_pin.sym} 2520 270 0 1 {name=l47 lab=gyr_raw}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=vdda}
T {conducts while the bit is low} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS5 model=sg13_hv_nmos w=8e-6 l=2e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=sink5}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ib_ref}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {bit 5 sink, 10 uA} -80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MW5 model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l53 lab=sink5}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=code5}
C {lab_pin.sym} 520 570 0 1 {name=l55 lab=gyr_raw}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vdda}
T {conducts while the bit is low} 420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RDAC w=0.5e-6 l=58.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1000 630 0 0 {name=l58 lab=gyr_raw}
T {9.5 mV per LSB from 0.3125 uA} 920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RF w=0.5e-6 l=133.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l59 lab=gyr_raw}
C {lab_pin.sym} 1500 630 0 0 {name=l60 lab=gyr}
T {filter, 0.5 us with RDAC and CF} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CF model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 2000 630 0 0 {name=l62 lab=gyr}
T {filter, referred to vdda like the tank} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 600 0 0 {name=MFI model=sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l63 lab=fast_b}
C {lab_pin.sym} 2480 600 0 0 {name=l64 lab=fast}
C {lab_pin.sym} 2520 570 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 2520 600 0 1 {name=l66 lab=vdda}
T {inverter for the bypass} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MFN model=sg13_hv_nmos w=0.5e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l67 lab=fast_b}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=fast}
C {lab_pin.sym} 20 930 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l70 lab=vss}
T {inverter for the bypass} -80 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=MBY model=sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l71 lab=gyr}
C {lab_pin.sym} 480 900 0 0 {name=l72 lab=fast_b}
C {lab_pin.sym} 520 870 0 1 {name=l73 lab=gyr_raw}
C {lab_pin.sym} 520 900 0 1 {name=l74 lab=vdda}
T {shorts RF while fast is high} 420 970 0 0 0.2 0.2 {}
