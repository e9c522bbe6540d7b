v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varpair: one fine-bank unit, pmos varactors A (d) and B (db) on each gate node,
gate to the tank side, drain and source to the control, n-well at vdd.
Ports: gp, gn (tank side), d, db (control), vdd.} -700 -320 0 0 0.3 0.3 {}
N -400 20 -240 20 {lab=gp}
N -240 -60 -240 100 {lab=gp}
N -240 -60 -220 -60 {lab=gp}
N -240 100 -220 100 {lab=gp}
N 400 20 240 20 {lab=gn}
N 240 -60 240 100 {lab=gn}
N 240 -60 220 -60 {lab=gn}
N 240 100 220 100 {lab=gn}
N -180 -90 -180 -110 {lab=d}
N -180 -110 180 -110 {lab=d}
N 180 -90 180 -110 {lab=d}
N -180 -30 -180 -10 {lab=d}
N -180 -10 180 -10 {lab=d}
N 180 -30 180 -10 {lab=d}
N 0 -110 0 -10 {lab=d}
N 0 -110 0 -180 {lab=d}
N 0 -180 -400 -180 {lab=d}
N -180 70 -180 50 {lab=db}
N -180 50 180 50 {lab=db}
N 180 70 180 50 {lab=db}
N -180 130 -180 150 {lab=db}
N -180 150 180 150 {lab=db}
N 180 130 180 150 {lab=db}
N 0 50 0 150 {lab=db}
N 0 150 0 220 {lab=db}
N 0 220 -400 220 {lab=db}
N -180 -60 -100 -60 {lab=vdd}
N 180 -60 100 -60 {lab=vdd}
N -180 100 -100 100 {lab=vdd}
N 180 100 100 100 {lab=vdd}
C {ipin.sym} -400 20 0 0 {name=p0 lab=gp}
C {ipin.sym} 400 20 2 0 {name=p1 lab=gn}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=d}
C {ipin.sym} -400 220 0 0 {name=p3 lab=db}
C {iopin.sym} 400 -220 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} -100 -60 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -100 100 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MA1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {A 0.40 um: 0.65 fF inverted (d=1.2 V),
0.40 fF off (d=0) (first cut; deck not kept)} -700 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {B least 0.15 um: 0.23 / 0.14 fF;
A-B step 0.16 fF at the gate node
(first cut; deck not kept)} -700 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 1 {name=MA2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same on gn} 280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 1 {name=MB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same on gn} 280 110 0 0 0.2 0.2 {}
