v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=iref}
C {opin.sym} -400 40 0 0 {name=p1 lab=ib_core}
C {opin.sym} -400 80 0 0 {name=p2 lab=ib_buf}
C {opin.sym} -400 120 0 0 {name=p3 lab=ib_qdiv}
C {opin.sym} -400 160 0 0 {name=p4 lab=ib_div2}
C {opin.sym} -400 200 0 0 {name=p5 lab=ib_c2c}
C {opin.sym} -400 240 0 0 {name=p6 lab=ib_iq}
C {opin.sym} -400 280 0 0 {name=p7 lab=ib_ddi}
C {opin.sym} -400 320 0 0 {name=p8 lab=ib_ddq}
C {opin.sym} -400 360 0 0 {name=p9 lab=vg}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M0 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vcc}
T {diode: the chip sinks 50 uA, Vsg 1.05 V} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l104 lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l105 lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l106 lab=ib_core}
C {lab_pin.sym} 320 0 0 0 {name=l107 lab=vcc}
T {1:1, 50 uA; L 1 um for output resistance; drain headroom 2.5-1.05-0.9 = 0.55 V} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l108 lab=vcc}
C {lab_pin.sym} 580 0 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l110 lab=ib_buf}
C {lab_pin.sym} 620 0 0 0 {name=l111 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l112 lab=vcc}
C {lab_pin.sym} 880 0 0 0 {name=l113 lab=iref}
C {lab_pin.sym} 920 30 0 0 {name=l114 lab=ib_qdiv}
C {lab_pin.sym} 920 0 0 0 {name=l115 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l116 lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l117 lab=iref}
C {lab_pin.sym} 1220 30 0 0 {name=l118 lab=ib_div2}
C {lab_pin.sym} 1220 0 0 0 {name=l119 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l120 lab=vcc}
C {lab_pin.sym} 1480 0 0 0 {name=l121 lab=iref}
C {lab_pin.sym} 1520 30 0 0 {name=l122 lab=ib_c2c}
C {lab_pin.sym} 1520 0 0 0 {name=l123 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M6 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l124 lab=vcc}
C {lab_pin.sym} -20 300 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 20 330 0 0 {name=l126 lab=ib_iq}
C {lab_pin.sym} 20 300 0 0 {name=l127 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=M7 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l128 lab=vcc}
C {lab_pin.sym} 280 300 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 320 330 0 0 {name=l130 lab=ib_ddi}
C {lab_pin.sym} 320 300 0 0 {name=l131 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M8 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l132 lab=vcc}
C {lab_pin.sym} 580 300 0 0 {name=l133 lab=iref}
C {lab_pin.sym} 620 330 0 0 {name=l134 lab=ib_ddq}
C {lab_pin.sym} 620 300 0 0 {name=l135 lab=vcc}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R1 w=0.5e-6 l=74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l137 lab=vg}
T {38 k over 10 k: vg = 0.25 V, 25 uA} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2 w=0.5e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l138 lab=vg}
C {lab_pin.sym} 1200 330 0 0 {name=l139 lab=vss}
T {vg 0.25 V: gate swing +-0.32 V stays in both flat regions; 1.2-(0.25-0.32) = 1.27 V worst pair} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l140 lab=vg}
C {lab_pin.sym} 1500 330 0 0 {name=l141 lab=vss}
T {2 pF: vg quiet (8 k source, 16 ns)} 1480 350 0 0 0.2 0.2 {}
