v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=tp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=tn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=on}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=xp}
T {least cmim, 2.1 fF: the off ratio (2.1+3.4)/3.4 = 1.6 is set by the kit least cap} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l102 lab=tn}
C {lab_pin.sym} 300 30 0 0 {name=l103 lab=xn}
T {same on tn} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l104 lab=xp}
C {lab_pin.sym} 580 0 0 0 {name=l105 lab=on}
C {lab_pin.sym} 620 30 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l107 lab=vss}
T {1.6 um: 1.6 fF off (+1.8 fF of the rppd) so on-off = 0.82 fF a side = 2.5 MHz; 370 ohm on, branch Q 25} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l108 lab=xn}
C {lab_pin.sym} 880 0 0 0 {name=l109 lab=on}
C {lab_pin.sym} 920 30 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l111 lab=vss}
T {same on tn} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l112 lab=xp}
C {lab_pin.sym} 1200 30 0 0 {name=l113 lab=vss}
T {20 k to vss: off node at 0 V DC, swings +-0.2 V; longer costs 0.09 fF a kohm at the node (a 50 k one halved the step)} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l114 lab=xn}
C {lab_pin.sym} 1500 30 0 0 {name=l115 lab=vss}
T {same on tn} 1480 50 0 0 0.2 0.2 {}
