v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=gp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=gn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=d}
C {ipin.sym} -400 120 0 0 {name=p3 lab=db}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vdd}
T {A 0.40 um: 0.65 fF inverted (d=1.2 V), 0.40 fF off (d=0)} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l104 lab=db}
C {lab_pin.sym} 280 0 0 0 {name=l105 lab=gp}
C {lab_pin.sym} 320 30 0 0 {name=l106 lab=db}
C {lab_pin.sym} 320 0 0 0 {name=l107 lab=vdd}
T {B least 0.15 um: 0.23 / 0.14 fF; A-B step 0.16 fF at the gate node} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l108 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l109 lab=gn}
C {lab_pin.sym} 620 30 0 0 {name=l110 lab=d}
C {lab_pin.sym} 620 0 0 0 {name=l111 lab=vdd}
T {same on gn} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l112 lab=db}
C {lab_pin.sym} 880 0 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 920 30 0 0 {name=l114 lab=db}
C {lab_pin.sym} 920 0 0 0 {name=l115 lab=vdd}
T {same on gn} 880 50 0 0 0.2 0.2 {}
