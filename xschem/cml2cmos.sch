v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: 2 GHz CML (to 2.35 GHz) to a 1.2 V CMOS square wave. ip is AC-coupled into an inverter biased} -600 -200 0 0 0.25 0.25 {}
T {at the trip point of a self-shorted replica inverter (same ratio), so the duty is set by the crossing,} -600 -180 0 0 0.25 0.25 {}
T {not by the CML common mode; two more inverters drive the divide-by-8 (10 fF). in carries a matching} -600 -160 0 0 0.25 0.25 {}
T {cmim to vss. ib: terminated in a diode; this cut needs no bias current from it.} -600 -140 0 0 0.25 0.25 {}
T {Run: chain bench (tank-level sine -> dco_buf -> qdiv -> div2 -> cml2cmos) at tt, ss_hot, ff_cold, 6.9/8/9.4 GHz, trims at mid code; duty and skew steps at tt only. Not run: full trim sweeps, mismatch, noise, layout.} -600 -120 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p0 lab=ip}
C {ipin.sym} -800 40 0 0 {name=p1 lab=in}
C {opin.sym} -800 80 0 0 {name=p2 lab=o}
C {ipin.sym} -800 120 0 0 {name=p3 lab=ib}
C {iopin.sym} -800 160 0 0 {name=p4 lab=vcc}
C {iopin.sym} -800 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l100 lab=ip}
C {lab_pin.sym} 0 430 0 0 {name=l101 lab=a}
T {coupling into about 3 fF of gate} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l102 lab=in}
C {lab_pin.sym} 400 430 0 0 {name=l103 lab=vss}
T {in sees the load of ip} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l104 lab=vt}
C {lab_pin.sym} 800 430 0 0 {name=l105 lab=a}
T {bias from the replica; corner well below 2 GHz} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l107 lab=vt}
C {lab_pin.sym} 1220 430 0 0 {name=l108 lab=vt}
C {lab_pin.sym} 1220 400 0 0 {name=l109 lab=vdd}
T {replica: vt = trip point of M1/M2} 1240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l110 lab=vt}
C {lab_pin.sym} 1580 400 0 0 {name=l111 lab=vt}
C {lab_pin.sym} 1620 430 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l115 lab=a}
C {lab_pin.sym} 2020 430 0 0 {name=l116 lab=x}
C {lab_pin.sym} 2020 400 0 0 {name=l117 lab=vdd}
T {first inverter, open loop} 2040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l118 lab=x}
C {lab_pin.sym} -20 700 0 0 {name=l119 lab=a}
C {lab_pin.sym} 20 730 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l123 lab=x}
C {lab_pin.sym} 420 730 0 0 {name=l124 lab=y}
C {lab_pin.sym} 420 700 0 0 {name=l125 lab=vdd}
T {second inverter: squares x} 440 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l126 lab=y}
C {lab_pin.sym} 780 700 0 0 {name=l127 lab=x}
C {lab_pin.sym} 820 730 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=l131 lab=y}
C {lab_pin.sym} 1220 730 0 0 {name=l132 lab=o}
C {lab_pin.sym} 1220 700 0 0 {name=l133 lab=vdd}
T {output inverter: 10 fF in about 15 ps} 1240 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l134 lab=o}
C {lab_pin.sym} 1580 700 0 0 {name=l135 lab=y}
C {lab_pin.sym} 1620 730 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 1980 700 0 0 {name=l139 lab=ib}
C {lab_pin.sym} 2020 730 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l141 lab=vss}
T {ib termination} 2040 620 0 0 0.2 0.2 {}
