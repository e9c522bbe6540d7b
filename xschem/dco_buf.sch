v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_buf: tank (vcc, 0.4-0.5 V a side) -> qdiv clock pair. HBT emitter followers, AC-coupled by cap_cmim,} -600 -200 0 0 0.25 0.25 {}
T {bases biased to vcc through rppd, so the output common mode is vcc - Vbe (about 1.6 V) and a clock pair} -600 -180 0 0 0.25 0.25 {}
T {base peak sits at most one swing above the data-pair emitters (vcc - Vbe): forward Vbc = swing, not swing + 0.5 V.} -600 -160 0 0 0.25 0.25 {}
T {Output: common mode vcc - Vbe (1.63 V tt, 1.54 ss_hot, 1.72 ff_cold), 0.26-0.27 V a side. ib: 50 uA in, hv diode, x12 sinks.} -600 -140 0 0 0.25 0.25 {}
T {Run: chain bench (tank-level sine -> dco_buf -> qdiv -> div2 -> cml2cmos) at tt, ss_hot, ff_cold, 6.9/8/9.4 GHz, trims at mid code; duty and skew steps at tt only. Not run: full trim sweeps, mismatch, noise, layout.} -600 -120 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p0 lab=tp}
C {ipin.sym} -800 40 0 0 {name=p1 lab=tn}
C {opin.sym} -800 80 0 0 {name=p2 lab=op}
C {opin.sym} -800 120 0 0 {name=p3 lab=on}
C {ipin.sym} -800 160 0 0 {name=p4 lab=ib}
C {iopin.sym} -800 200 0 0 {name=p5 lab=vcc}
C {iopin.sym} -800 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=1.9e-6 l=1.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l100 lab=tp}
C {lab_pin.sym} 0 430 0 0 {name=l101 lab=bp}
T {5.4 fF: with the base it divides 0.45 V to 0.27 V out; the tank sees 2.3 fF a side (chain bench, tt)} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C2 model=cap_cmim w=1.9e-6 l=1.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l102 lab=tn}
C {lab_pin.sym} 400 430 0 0 {name=l103 lab=bm}
T {as C1} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l104 lab=vcc}
C {lab_pin.sym} 800 430 0 0 {name=l105 lab=bp}
T {20 k: base bias at vcc less 30 mV; high-pass corner about 1 GHz, far below 6.9 GHz} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l106 lab=vcc}
C {lab_pin.sym} 1200 430 0 0 {name=l107 lab=bm}
T {as R1} 1240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l108 lab=vcc}
C {lab_pin.sym} 1580 400 0 0 {name=l109 lab=bp}
C {lab_pin.sym} 1620 430 0 0 {name=l110 lab=op}
C {lab_pin.sym} 1620 400 0 0 {name=l111 lab=vss}
T {follower, 0.6 mA: slews 30 fF at 8 GHz} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 0 {name=l112 lab=vcc}
C {lab_pin.sym} 1980 400 0 0 {name=l113 lab=bm}
C {lab_pin.sym} 2020 430 0 0 {name=l114 lab=on}
C {lab_pin.sym} 2020 400 0 0 {name=l115 lab=vss}
T {as Q1} 2040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M1 l=0.5u w=1u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l116 lab=op}
C {lab_pin.sym} -20 700 0 0 {name=l117 lab=ib}
C {lab_pin.sym} 20 730 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l119 lab=vss}
T {sink 12 x 50 uA; hv: the output peaks near 1.9 V, above thin oxide and an HBT BVceo} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=M2 l=0.5u w=1u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l120 lab=on}
C {lab_pin.sym} 380 700 0 0 {name=l121 lab=ib}
C {lab_pin.sym} 420 730 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l123 lab=vss}
T {as M1} 440 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l124 lab=ib}
C {lab_pin.sym} 780 700 0 0 {name=l125 lab=ib}
C {lab_pin.sym} 820 730 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l127 lab=vss}
T {diode reference for ib} 840 620 0 0 0.2 0.2 {}
