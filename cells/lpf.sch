v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=94.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {12.2 kOhm zero resistor, 2 um wide for matching} -80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=vss}
T {15.0 pF integrating capacitor} 420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=14.8e-6 l=14.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=vss}
T {0.33 pF drawn, 0.48 pF with the 0.15 pF already on vctrl} 920 70 0 0 0.2 0.2 {}
