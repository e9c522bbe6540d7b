v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: StrongARM comparator with an SR latch on vdd. out = 1 if inp > inn at the rising clk edge, held until the next.} -700 -300 0 0 0.3 0.3 {}
T {ports: inp inn clk out vdd vss} -700 -260 0 0 0.3 0.3 {}
N -700 -180 540 -180 {lab=vdd}
N -700 300 0 300 {lab=vss}
N -540 -180 -540 -130 {lab=vdd}
N -540 -130 -540 -100 {lab=vdd}
N -340 -180 -340 -130 {lab=vdd}
N -340 -130 -340 -100 {lab=vdd}
N -120 -180 -120 -130 {lab=vdd}
N -120 -130 -120 -100 {lab=vdd}
N 120 -180 120 -130 {lab=vdd}
N 120 -130 120 -100 {lab=vdd}
N 340 -180 340 -130 {lab=vdd}
N 340 -130 340 -100 {lab=vdd}
N 540 -180 540 -130 {lab=vdd}
N 540 -130 540 -100 {lab=vdd}
N -120 -70 -120 -10 {lab=a}
N 120 -70 120 -10 {lab=b}
N -340 -70 -340 -40 {lab=a}
N -340 -40 -120 -40 {lab=a}
N 340 -70 340 -40 {lab=b}
N 340 -40 120 -40 {lab=b}
N -80 -100 -80 20 {lab=b}
N 80 -100 80 20 {lab=a}
N -80 -60 120 -25 {lab=b}
N 80 -60 -120 -25 {lab=a}
N -120 50 -120 110 {lab=#net1}
N 120 50 120 110 {lab=#net2}
N -540 -70 -540 80 {lab=#net1}
N -540 80 -120 80 {lab=#net1}
N 540 -70 540 80 {lab=#net2}
N 540 80 120 80 {lab=#net2}
N -120 20 -190 20 {lab=vss}
N 120 20 190 20 {lab=vss}
N -120 140 -50 140 {lab=vss}
N 120 140 50 140 {lab=vss}
N -120 170 -120 190 {lab=#net3}
N -120 190 120 190 {lab=#net3}
N 120 190 120 170 {lab=#net3}
N 0 190 0 210 {lab=#net3}
N 0 240 0 270 {lab=vss}
N 0 270 0 300 {lab=vss}
N -700 140 -160 140 {lab=inp}
N 160 140 240 140 {lab=inn}
N -700 240 -40 240 {lab=clk}
N 860 -80 940 -80 {lab=#net4}
N 860 40 940 40 {lab=#net5}
N 1060 -60 1160 -60 {lab=out}
N 1080 -60 1080 10 {lab=out}
N 1080 10 920 10 {lab=out}
N 920 10 920 80 {lab=out}
N 920 80 940 80 {lab=out}
N 1060 60 1100 60 {lab=#net6}
N 1100 60 1100 -10 {lab=#net6}
N 1100 -10 900 -10 {lab=#net6}
N 900 -10 900 -40 {lab=#net6}
N 900 -40 940 -40 {lab=#net6}
C {ipin.sym} -700 140 0 0 {name=p900 lab=inp}
C {ipin.sym} 240 140 2 0 {name=p901 lab=inn}
C {ipin.sym} -700 240 0 0 {name=p902 lab=clk}
C {opin.sym} 1160 -60 0 0 {name=p903 lab=out}
C {iopin.sym} -700 -180 0 1 {name=p904 lab=vdd}
C {iopin.sym} -700 300 0 1 {name=p905 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -100 0 0 {name=l37 lab=clk}
T {reset of the pair drains:
no memory of the last decision} -640 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -100 0 0 {name=l29 lab=clk}
T {reset a high while clk = 0} -420 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 1 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos: 1 um2} -250 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos: 1 um2} 160 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -100 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 1 {name=l33 lab=clk}
T {reset b} 280 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 1 {name=l41 lab=clk}
T {reset dn} 560 -30 0 0 0.15 0.15 {}
C {lab_wire.sym} -120 -55 0 0 {name=l50 lab=a}
C {lab_wire.sym} 120 -55 0 1 {name=l51 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 1 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -190 20 0 0 {name=l15 lab=vss}
T {latch nmos: 1 um2, its offset
divided by the pair gain} -400 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 20 0 1 {name=l19 lab=vss}
T {latch nmos: 1 um2} 250 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 140 0 0 {name=M1 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 140 0 1 {name=l7 lab=vss}
T {input pair: 12 um2, about 1.1 mV a device
(first cut; deck not kept), so the latch
offset is divided down} -430 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 140 0 1 {name=M2 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 50 140 0 0 {name=l11 lab=vss}
T {input pair} 200 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 240 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail} 90 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 -80 0 0 {name=l46 lab=b}
C {lab_pin.sym} 780 40 0 0 {name=l44 lab=a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 820 -80 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
T {buffers, the same load on a and b:
the latch input cap depends on its state;
unbuffered it gave over 8 mV of hysteresis
(first cut; deck not kept)} 700 120 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 820 40 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 -60 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 60 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
T {NOR SR latch: sa high (a fell, inp > inn)
sets out = 1; it holds through the reset phase} 940 120 0 0 0.15 0.15 {}
