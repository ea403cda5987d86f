v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=code0}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=code1}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=code2}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=code3}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=code4}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=code5}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=ib_ref}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=fast}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=gyr}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF l=2e-6 w=16e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode, 16 units at 20 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MOFS l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=gyr_raw}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib_ref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {offset 10 uA sets gyr at code 0} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS0 l=8e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sink0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ib_ref}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {bit 0 sink, 0.3125 uA} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MW0 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=sink0}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=code0}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=gyr_raw}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdda}
T {conducts while the bit is low} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MS1 l=4e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=sink1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib_ref}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {bit 1 sink, 0.625 uA} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MW1 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=sink1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=code1}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=gyr_raw}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdda}
T {conducts while the bit is low} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MS2 l=2e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=sink2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ib_ref}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {bit 2 sink, 1.25 uA} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MW2 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=sink2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=code2}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=gyr_raw}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdda}
T {conducts while the bit is low} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MS3 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=sink3}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=ib_ref}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
T {bit 3 sink, 2.5 uA} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MW3 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l37 lab=sink3}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=code3}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=gyr_raw}
C {lab_pin.sym} 320 260 0 1 {name=l40 lab=vdda}
T {conducts while the bit is low} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MS4 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=sink4}
C {lab_pin.sym} 580 260 0 0 {name=l42 lab=ib_ref}
C {lab_pin.sym} 620 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l44 lab=vss}
T {bit 4 sink, 5 uA} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MW4 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l45 lab=sink4}
C {lab_pin.sym} 880 260 0 0 {name=l46 lab=code4}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=gyr_raw}
C {lab_pin.sym} 920 260 0 1 {name=l48 lab=vdda}
T {conducts while the bit is low} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MS5 l=2e-6 w=8e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l49 lab=sink5}
C {lab_pin.sym} 1180 260 0 0 {name=l50 lab=ib_ref}
C {lab_pin.sym} 1220 290 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l52 lab=vss}
T {bit 5 sink, 10 uA} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=MW5 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l53 lab=sink5}
C {lab_pin.sym} 1480 260 0 0 {name=l54 lab=code5}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=gyr_raw}
C {lab_pin.sym} 1520 260 0 1 {name=l56 lab=vdda}
T {conducts while the bit is low} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=RDAC w=0.5e-6 l=58.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1800 290 0 0 {name=l58 lab=gyr_raw}
T {9.5 mV per LSB from 0.3125 uA} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=RF w=0.5e-6 l=133.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 0 {name=l59 lab=gyr_raw}
C {lab_pin.sym} 2100 290 0 0 {name=l60 lab=gyr}
T {filter, 0.5 us with RDAC and CF} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CF model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 0 550 0 0 {name=l62 lab=gyr}
T {filter, referred to vdda like the tank} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=MFI l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l63 lab=fast_b}
C {lab_pin.sym} 280 520 0 0 {name=l64 lab=fast}
C {lab_pin.sym} 320 490 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 320 520 0 1 {name=l66 lab=vdda}
T {inverter for the bypass} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MFN l=0.45e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l67 lab=fast_b}
C {lab_pin.sym} 580 520 0 0 {name=l68 lab=fast}
C {lab_pin.sym} 620 550 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l70 lab=vss}
T {inverter for the bypass} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MBY l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l71 lab=gyr}
C {lab_pin.sym} 880 520 0 0 {name=l72 lab=fast_b}
C {lab_pin.sym} 920 490 0 1 {name=l73 lab=gyr_raw}
C {lab_pin.sym} 920 520 0 1 {name=l74 lab=vdda}
T {shorts RF while fast is high} 840 570 0 0 0.2 0.2 {}
