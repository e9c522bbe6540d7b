v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swcap: one acq bank unit, a switched cmim on each side of the tank.
Ports: tp, tn (tank), on (1 adds the capacitance), vdd (not used in the unit), vss.} -620 -200 0 0 0.3 0.3 {}
N -460 -60 -120 -60 {lab=tp}
N -120 -60 -120 -30 {lab=tp}
N 460 -60 120 -60 {lab=tn}
N 120 -60 120 -30 {lab=tn}
N -120 30 -120 70 {lab=xp}
N -280 50 -280 40 {lab=xp}
N -280 40 -120 40 {lab=xp}
N 120 30 120 70 {lab=xn}
N 280 50 280 40 {lab=xn}
N 280 40 120 40 {lab=xn}
N -80 100 0 100 {lab=on}
N 80 100 0 100 {lab=on}
N 0 100 0 160 {lab=on}
N 0 160 -40 160 {lab=on}
N -120 130 -120 220 {lab=vss}
N -120 100 -200 100 {lab=vss}
N -200 100 -200 220 {lab=vss}
N -280 110 -280 220 {lab=vss}
N 120 130 120 220 {lab=vss}
N 120 100 200 100 {lab=vss}
N 200 100 200 220 {lab=vss}
N 280 110 280 220 {lab=vss}
N -460 220 280 220 {lab=vss}
C {ipin.sym} -460 -60 0 0 {name=p0 lab=tp}
C {ipin.sym} 460 -60 2 0 {name=p1 lab=tn}
C {ipin.sym} -40 160 0 0 {name=p2 lab=on}
C {iopin.sym} 380 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -460 220 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 1 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {least cmim, 2.1 fF: the off ratio (2.1+3.4)/3.4 = 1.6
is set by the kit least cap (first cut; deck not kept)} -620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {same on tn} 220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 1 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.6 um: 1.6 fF off (+1.8 fF of the rppd)
so on-off = 0.82 fF a side = 2.5 MHz;
370 ohm on, branch Q 25
(first cut; deck not kept)} -420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same on tn} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 80 0 1 {name=R1 w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 k to vss: off node at 0 V DC, swings +-0.2 V;
longer costs 0.09 fF a kohm at the node
(a 50 k one halved the step; first cut; deck not kept)} -620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 80 0 0 {name=R2 w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same on tn} 380 40 0 0 0.2 0.2 {}
