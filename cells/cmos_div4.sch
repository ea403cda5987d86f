v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddd sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=rst_n sim_pinnumber=4}
C {opin.sym} -400 -240 0 0 {name=p5 lab=fb sim_pinnumber=5}
C {opin.sym} -400 -200 0 0 {name=p6 lab=state0 sim_pinnumber=6}
C {opin.sym} -400 -160 0 0 {name=p7 lab=state1 sim_pinnumber=7}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XF0 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=q1b}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rst_n}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=q0}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=q0b}
T {Johnson stage 0} -80 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 0 0 0 {name=XF1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -20 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 410 0 0 0 {name=l7 lab=q0}
C {lab_pin.sym} 410 20 0 0 {name=l8 lab=rst_n}
C {lab_pin.sym} 590 -20 0 1 {name=l9 lab=q1}
C {lab_pin.sym} 590 0 0 1 {name=l10 lab=q1b}
T {Johnson stage 1} 420 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1000 0 0 0 {name=XBF VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 0 0 0 {name=l11 lab=q1}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=fb}
T {drives the PFD input buffer} 920 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 0 0 0 {name=XB0 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 0 0 0 {name=l13 lab=q0}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=state0}
T {to the logic} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 0 0 0 {name=XB1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 0 0 0 {name=l15 lab=q1}
C {lab_pin.sym} 2040 0 0 1 {name=l16 lab=state1}
T {to the logic} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CWF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l17 lab=fb}
C {lab_pin.sym} 2500 30 0 0 {name=l18 lab=vss}
T {wire load estimate} 2420 70 0 0 0.2 0.2 {}
