v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swcap: one acq bank unit, a differential switched cmim: one switch across the two bottom plates,
two small switches to vss for the plates' DC on the bit delayed by two inverters (no bias resistor).
Ports: tp, tn (tank), on (1 adds the capacitance), vdd (the inverters), vss.} -620 -200 0 0 0.3 0.3 {}
N -460 -60 -120 -60 {lab=tp}
N -120 -60 -120 -30 {lab=tp}
N 460 -60 120 -60 {lab=tn}
N 120 -60 120 -30 {lab=tn}
N -120 30 -120 70 {lab=xp}
N -120 40 -30 40 {lab=xp}
N 120 30 120 70 {lab=xn}
N 120 40 30 40 {lab=xn}
N 0 0 0 -20 {lab=on}
N 0 40 0 70 {lab=vss}
N -80 100 0 100 {lab=g}
N 80 100 0 100 {lab=g}
N 0 100 0 320 {lab=g}
N -180 320 0 320 {lab=g}
N -120 130 -120 160 {lab=vss}
N -120 100 -160 100 {lab=vss}
N 120 130 120 160 {lab=vss}
N 120 100 160 100 {lab=vss}
N -460 320 -360 320 {lab=on}
N -360 280 -360 360 {lab=on}
N -320 310 -320 330 {lab=ob}
N -320 320 -220 320 {lab=ob}
N -220 280 -220 360 {lab=ob}
N -180 310 -180 330 {lab=g}
N -460 230 -160 230 {lab=vdd}
N -320 250 -320 230 {lab=vdd}
N -180 250 -180 230 {lab=vdd}
N -320 280 -300 280 {lab=vdd}
N -300 280 -300 230 {lab=vdd}
N -180 280 -160 280 {lab=vdd}
N -160 280 -160 230 {lab=vdd}
N -460 410 -160 410 {lab=vss}
N -320 390 -320 410 {lab=vss}
N -180 390 -180 410 {lab=vss}
N -320 360 -300 360 {lab=vss}
N -300 360 -300 410 {lab=vss}
N -180 360 -160 360 {lab=vss}
N -160 360 -160 410 {lab=vss}
C {ipin.sym} -460 -60 0 0 {name=p0 lab=tp}
C {ipin.sym} 460 -60 2 0 {name=p1 lab=tn}
C {ipin.sym} -460 320 0 0 {name=p2 lab=on}
C {iopin.sym} -460 230 0 1 {name=p3 lab=vdd}
C {iopin.sym} -460 410 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 1 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {least cmim, 2.1 fF a side: 2.13 fF on, 1.37 off,
a 0.76 fF step a side, as the single-ended unit's
(bank_units deck, row 1 against row 2)} -620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {same on tn} 220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 1 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 160 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -160 100 0 0 {name=l3 lab=vss}
T {0.6 um to vss on g, the bit delayed: holds the plate
at 0 V when on (kohms, far above the main switch
differentially), and lets go after the main switch, so
its channel charge goes to vss, not onto the plate
(on the bit itself the floating plate sat at -0.36 V:
osc bench, tt, at 72a4f92)} 200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 160 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 160 100 2 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 1 0 {name=M3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -20 1 0 {name=l1 lab=on}
C {lab_pin.sym} 0 70 3 0 {name=l6 lab=vss}
T {3.2 um across the plates, one finger (each plate
sees one equal strip): on, branch Q 101 at 8 GHz
(single-ended 1.6 um pair and rppd: 23); off, Q 9000
(9.7) (bank_units deck, row 1 against row 2)} 200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 280 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 360 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 280 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 360 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two least inverters: g falls 71 ps after the bit, once the
main switch is off; the plate sits at -0.04 V after a turn-off
(bank_units deck, turn-off line)} -620 440 0 0 0.2 0.2 {}
