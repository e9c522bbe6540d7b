v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swcap: one acq bank unit, a differential switched cmim: one switch across the two bottom plates,
two small switches to vss for the plates' DC, all three on the bit (no bias resistor).
Ports: tp, tn (tank), on (1 adds the capacitance), vdd (not used in the unit), vss.} -620 -200 0 0 0.3 0.3 {}
N -460 -60 -120 -60 {lab=tp}
N -120 -60 -120 -30 {lab=tp}
N 460 -60 120 -60 {lab=tn}
N 120 -60 120 -30 {lab=tn}
N -120 30 -120 70 {lab=xp}
N -120 40 -30 40 {lab=xp}
N 120 30 120 70 {lab=xn}
N 120 40 30 40 {lab=xn}
N 0 80 0 100 {lab=on}
N 0 40 0 10 {lab=vss}
N -80 100 0 100 {lab=on}
N 80 100 0 100 {lab=on}
N 0 100 0 160 {lab=on}
N 0 160 -40 160 {lab=on}
N -120 130 -120 220 {lab=vss}
N -120 100 -200 100 {lab=vss}
N -200 100 -200 220 {lab=vss}
N 120 130 120 220 {lab=vss}
N 120 100 200 100 {lab=vss}
N 200 100 200 220 {lab=vss}
N -460 220 200 220 {lab=vss}
C {ipin.sym} -460 -60 0 0 {name=p0 lab=tp}
C {ipin.sym} 460 -60 2 0 {name=p1 lab=tn}
C {ipin.sym} -40 160 0 0 {name=p2 lab=on}
C {iopin.sym} 380 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -460 220 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 1 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {least cmim, 2.1 fF a side: with the switches' 3.4 fF
off a side it gives 2.13 on, 1.33 off, a 0.80 fF step
(bank_units deck, unit acq)} -620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {same on tn} 220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 1 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 um to vss: holds the plate at 0 V when on
(a few kohm, 20x the main switch differentially);
off, its leakage and its junction keep the plate at 0 V} -620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same on tn} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 3 0 {name=M3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 10 3 0 {name=l1 lab=vss}
T {3.2 um across the plates, one finger (each plate sees
one equal strip): on, branch Q 97 at 8 GHz; off, Q 14800
and 0.665 fF differential, the old unit's step kept
(bank_units deck, unit acq)} -200 -200 0 0 0.2 0.2 {}
