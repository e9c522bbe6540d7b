v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: StrongARM, two inverters and a NOR SR latch on vdd; out = 1 if inp > inn at the rising clk edge, held until the next} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p900 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p901 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p902 lab=clk}
C {opin.sym} -400 -80 0 0 {name=p903 lab=out}
C {iopin.sym} -400 -40 0 0 {name=p904 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p905 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail} 70 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=tl}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair: 12 um2 (about 1.1 mV a device) at short L for gm, so the latch offset is divided down} 470 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=dp}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=tl}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair} 870 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=dn}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=tl}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch nmos: 1 um2, its offset divided by the pair gain} 1270 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=b}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch nmos: 1 um2, its offset divided by the pair gain} 1670 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=b}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos: 1 um2} 2070 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=b}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=a}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos: 1 um2} 70 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset high while clk=0} 470 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 420 330 0 0 {name=l30 lab=a}
C {lab_pin.sym} 420 300 0 0 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 870 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 820 330 0 0 {name=l34 lab=b}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset of the pair drains: no memory of the last decision} 1270 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=dp}
C {lab_pin.sym} 1220 300 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1670 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1620 330 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 1620 300 0 0 {name=l43 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
T {buffer: the latch input cap depends on its state; unbuffered it gave over 8 mV of hysteresis} 2070 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 300 0 0 {name=l44 lab=a}
C {lab_pin.sym} 2040 300 0 0 {name=l45 lab=sa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
T {buffer, same load on a and b} 70 540 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 600 0 0 {name=l46 lab=b}
C {lab_pin.sym} 40 600 0 0 {name=l47 lab=sb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
T {NOR SR latch: sa high (a fell, inp > inn) sets out = 1} 470 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 580 0 0 {name=l48 lab=sb}
C {lab_pin.sym} 340 620 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 460 600 0 0 {name=l50 lab=out}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
T {SR latch holds through the reset phase} 870 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 580 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 740 620 0 0 {name=l52 lab=out}
C {lab_pin.sym} 860 600 0 0 {name=l53 lab=outb}
