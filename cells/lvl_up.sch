v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vddd sim_pinnumber=2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=in sim_pinnumber=4}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out sim_pinnumber=5}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outb sim_pinnumber=6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=inb}
T {complement for the second pull-down} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M1 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=outb}
C {lab_pin.sym} 480 0 0 0 {name=l4 lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l6 lab=vss}
T {wide: 1.14 V gate must overpower M3} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M2 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=inb}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vss}
T {matches M1} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M3 model=sg13_hv_pmos w=0.3u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l11 lab=outb}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=out}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=vdda}
T {weak latch pmos, long to lose to M1} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M4 model=sg13_hv_pmos w=0.3u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=outb}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=vdda}
T {matches M3} 1920 70 0 0 0.2 0.2 {}
