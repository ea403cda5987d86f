v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vddd sim_pinnumber=1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ref sim_pinnumber=3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=fb sim_pinnumber=4}
C {opin.sym} -400 -240 0 0 {name=p5 lab=up sim_pinnumber=5}
C {opin.sym} -400 -200 0 0 {name=p6 lab=dn sim_pinnumber=6}
C {opin.sym} -400 -160 0 0 {name=p7 lab=perr sim_pinnumber=7}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 0 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=refb}
T {same buffer on both inputs} -80 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 0 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 0 0 0 {name=l3 lab=fb}
C {lab_pin.sym} 540 0 0 1 {name=l4 lab=fbb}
T {matches x1} 420 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 0 0 0 {name=x3 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -20 0 0 {name=l5 lab=refb}
C {lab_pin.sym} 910 0 0 0 {name=l6 lab=vddd}
C {lab_pin.sym} 910 20 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 1090 -20 0 1 {name=l8 lab=qu}
C {lab_pin.sym} 1090 0 0 1 {name=l9 lab=qun}
T {UP flop} 920 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 0 0 0 {name=x4 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 -20 0 0 {name=l10 lab=fbb}
C {lab_pin.sym} 1410 0 0 0 {name=l11 lab=vddd}
C {lab_pin.sym} 1410 20 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 1590 -20 0 1 {name=l13 lab=qd}
C {lab_pin.sym} 1590 0 0 1 {name=l14 lab=qdn}
T {DN flop} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 0 0 0 {name=x5 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 -20 0 0 {name=l15 lab=qu}
C {lab_pin.sym} 1940 20 0 0 {name=l16 lab=qd}
C {lab_pin.sym} 2060 0 0 1 {name=l17 lab=rstb}
T {the gate delay alone holds the reset long enough} 1920 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2500 0 0 0 {name=x6 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 0 0 0 {name=l18 lab=qu}
C {lab_pin.sym} 2540 0 0 1 {name=l19 lab=up}
T {keeps the pump load off the reset loop} 2420 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 300 0 0 {name=x7 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l20 lab=qd}
C {lab_pin.sym} 40 300 0 1 {name=l21 lab=dn}
T {matches x6} -80 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 500 300 0 0 {name=x8 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 280 0 0 {name=l22 lab=qu}
C {lab_pin.sym} 440 320 0 0 {name=l23 lab=qd}
C {lab_pin.sym} 560 300 0 1 {name=l24 lab=diff}
T {UP/DN difference} 420 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 300 0 0 {name=x9 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 300 0 0 {name=l25 lab=diff}
C {lab_pin.sym} 1040 300 0 1 {name=l26 lab=diffn}
T {strong driver, so R and C set the delay} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R1 w=0.5e-6 l=1.5e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l27 lab=diffn}
C {lab_pin.sym} 1500 330 0 0 {name=l28 lab=diffrc}
T {RC sets most of the 300 ps threshold, so it tracks corners less than gates do} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1 model=cap_cmim w=2.5e-06 l=2.5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l29 lab=diffrc}
C {lab_pin.sym} 2000 330 0 0 {name=l30 lab=vss}
T {RC line cap} 1920 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 300 0 0 {name=x10 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 300 0 0 {name=l31 lab=diffrc}
C {lab_pin.sym} 2540 300 0 1 {name=l32 lab=diffd}
T {restores the delayed edge} 2420 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=x11 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 580 0 0 {name=l33 lab=diffd}
C {lab_pin.sym} -90 600 0 0 {name=l34 lab=diff}
C {lab_pin.sym} -90 620 0 0 {name=l35 lab=clrb}
C {lab_pin.sym} 90 580 0 1 {name=l36 lab=seen}
C {lab_pin.sym} 90 600 0 1 {name=l37 lab=seenn}
T {set when the difference outlasts the line} -80 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 600 0 0 {name=x12 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 580 0 0 {name=l38 lab=qu}
C {lab_pin.sym} 440 620 0 0 {name=l39 lab=qd}
C {lab_pin.sym} 560 600 0 1 {name=l40 lab=both}
T {end of every comparison} 420 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1000 600 0 0 {name=x13 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 600 0 0 {name=l41 lab=both}
C {lab_pin.sym} 1040 600 0 1 {name=l42 lab=both1}
T {waits for x11 to settle} 920 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1500 600 0 0 {name=x14 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 600 0 0 {name=l43 lab=both1}
C {lab_pin.sym} 1540 600 0 1 {name=l44 lab=sample}
T {waits for x11 to settle} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2000 600 0 0 {name=x15 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1910 580 0 0 {name=l45 lab=sample}
C {lab_pin.sym} 1910 600 0 0 {name=l46 lab=seen}
C {lab_pin.sym} 1910 620 0 0 {name=l47 lab=vddd}
C {lab_pin.sym} 2090 580 0 1 {name=l48 lab=perr}
C {lab_pin.sym} 2090 600 0 1 {name=l49 lab=perrn}
T {holds perr for one cycle} 1920 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2500 600 0 0 {name=x16 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 600 0 0 {name=l50 lab=sample}
C {lab_pin.sym} 2540 600 0 1 {name=l51 lab=clr}
T {clears x11 after x15 has sampled it} 2420 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=x17 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 900 0 0 {name=l52 lab=clr}
C {lab_pin.sym} 40 900 0 1 {name=l53 lab=clrb}
T {active-low clear} -80 970 0 0 0.2 0.2 {}
