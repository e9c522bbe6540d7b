v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: div2's 2 GHz CML clock (both halves) to a 1.2 V CMOS square wave for div8 (design review R28).
Each half is AC-coupled into an inverter held at its own switching point by a resistor from its output,
so at every corner and supply that inverter sits where it gains most, and its output's average is its
input's; two more inverters of the same ratio, which switch at that same point, take the swing to the
rails. The two halves' third outputs (a3, b3) are tied by a weak cross-coupled pair, so each edge of ck2g
is set by both halves (a difference of ip and in, not one half against its own average). ck2g is mid's
inverse, from the ip half; M8 is M7's gates alone, so that b3 is loaded as a3 is.
Ports: ip, in (CML in, about vcc - 0.15 V +- 0.15 V), o (CMOS out, ck2g), ib (terminated, not used), vcc
(not used here), vdd, vss. Figures: the divider-chain bench (docs, design notes, the divider chain).} -1100 -900 0 0 0.3 0.3 {}
N -1100 -520 750 -520 {lab=vdd}
N -1050 -80 750 -80 {lab=vss}
N -1050 80 750 80 {lab=vdd}
N -1100 520 750 520 {lab=vss}
N -1100 -300 -980 -300 {lab=ip}
N -920 -300 -720 -300 {lab=#net1}
N -820 -430 -820 -300 {lab=#net1}
N -760 -430 -620 -430 {lab=#net2}
N -620 -430 -620 -300 {lab=#net2}
N -720 -360 -720 -240 {lab=#net1}
N -680 -330 -680 -270 {lab=#net2}
N -680 -390 -680 -520 {lab=vdd}
N -680 -360 -660 -360 {lab=vdd}
N -660 -360 -660 -520 {lab=vdd}
N -680 -210 -680 -80 {lab=vss}
N -680 -240 -660 -240 {lab=vss}
N -660 -240 -660 -80 {lab=vss}
N -680 -300 -470 -300 {lab=#net2}
N -470 -360 -470 -240 {lab=#net2}
N -430 -330 -430 -270 {lab=#net3}
N -430 -390 -430 -520 {lab=vdd}
N -430 -360 -410 -360 {lab=vdd}
N -410 -360 -410 -520 {lab=vdd}
N -430 -210 -430 -80 {lab=vss}
N -430 -240 -410 -240 {lab=vss}
N -410 -240 -410 -80 {lab=vss}
N -430 -300 -220 -300 {lab=#net3}
N -220 -360 -220 -240 {lab=#net3}
N -180 -330 -180 -270 {lab=a3}
N -180 -390 -180 -520 {lab=vdd}
N -180 -360 -160 -360 {lab=vdd}
N -160 -360 -160 -520 {lab=vdd}
N -180 -210 -180 -80 {lab=vss}
N -180 -240 -160 -240 {lab=vss}
N -160 -240 -160 -80 {lab=vss}
N -180 -300 60 -300 {lab=a3}
N 60 -300 280 -300 {lab=a3}
N 100 -360 100 -240 {lab=b3}
N 60 -330 60 -270 {lab=a3}
N 60 -390 60 -520 {lab=vdd}
N 60 -360 40 -360 {lab=vdd}
N 40 -360 40 -520 {lab=vdd}
N 60 -210 60 -80 {lab=vss}
N 60 -240 40 -240 {lab=vss}
N 40 -240 40 -80 {lab=vss}
N 100 -240 100 -40 {lab=b3}
N 100 -40 140 -40 {lab=b3}
N 140 -40 140 300 {lab=b3}
N 180 -300 180 40 {lab=a3}
N 180 40 100 40 {lab=a3}
N 100 40 100 240 {lab=a3}
N 280 -360 280 -240 {lab=a3}
N 320 -330 320 -270 {lab=mid}
N 320 -390 320 -520 {lab=vdd}
N 320 -360 340 -360 {lab=vdd}
N 340 -360 340 -520 {lab=vdd}
N 320 -210 320 -80 {lab=vss}
N 320 -240 340 -240 {lab=vss}
N 340 -240 340 -80 {lab=vss}
N 320 -300 530 -300 {lab=mid}
N 530 -360 530 -240 {lab=mid}
N 570 -330 570 -270 {lab=o}
N 570 -390 570 -520 {lab=vdd}
N 570 -360 590 -360 {lab=vdd}
N 590 -360 590 -520 {lab=vdd}
N 570 -210 570 -80 {lab=vss}
N 570 -240 590 -240 {lab=vss}
N 590 -240 590 -80 {lab=vss}
N 570 -300 750 -300 {lab=o}
N -1100 300 -980 300 {lab=in}
N -920 300 -720 300 {lab=#net4}
N -820 430 -820 300 {lab=#net4}
N -760 430 -620 430 {lab=#net5}
N -620 430 -620 300 {lab=#net5}
N -720 240 -720 360 {lab=#net4}
N -680 270 -680 330 {lab=#net5}
N -680 210 -680 80 {lab=vdd}
N -680 240 -660 240 {lab=vdd}
N -660 240 -660 80 {lab=vdd}
N -680 390 -680 520 {lab=vss}
N -680 360 -660 360 {lab=vss}
N -660 360 -660 520 {lab=vss}
N -680 300 -470 300 {lab=#net5}
N -470 240 -470 360 {lab=#net5}
N -430 270 -430 330 {lab=#net6}
N -430 210 -430 80 {lab=vdd}
N -430 240 -410 240 {lab=vdd}
N -410 240 -410 80 {lab=vdd}
N -430 390 -430 520 {lab=vss}
N -430 360 -410 360 {lab=vss}
N -410 360 -410 520 {lab=vss}
N -430 300 -220 300 {lab=#net6}
N -220 240 -220 360 {lab=#net6}
N -180 270 -180 330 {lab=b3}
N -180 210 -180 80 {lab=vdd}
N -180 240 -160 240 {lab=vdd}
N -160 240 -160 80 {lab=vdd}
N -180 390 -180 520 {lab=vss}
N -180 360 -160 360 {lab=vss}
N -160 360 -160 520 {lab=vss}
N -180 300 60 300 {lab=b3}
N 60 300 280 300 {lab=b3}
N 100 240 100 360 {lab=a3}
N 60 270 60 330 {lab=b3}
N 60 210 60 80 {lab=vdd}
N 60 240 40 240 {lab=vdd}
N 40 240 40 80 {lab=vdd}
N 60 390 60 520 {lab=vss}
N 60 360 40 360 {lab=vss}
N 40 360 40 520 {lab=vss}
N 280 240 280 360 {lab=b3}
N 320 270 320 210 {lab=vdd}
N 320 330 320 390 {lab=vss}
N 320 210 320 80 {lab=vdd}
N 320 240 340 240 {lab=vdd}
N 340 240 340 80 {lab=vdd}
N 320 390 320 520 {lab=vss}
N 320 360 340 360 {lab=vss}
N 340 360 340 520 {lab=vss}
N 480 300 530 300 {lab=ib}
N 530 300 570 300 {lab=ib}
N 570 300 570 330 {lab=ib}
N 530 300 530 360 {lab=ib}
N 570 390 570 520 {lab=vss}
N 570 360 590 360 {lab=vss}
N 590 360 590 520 {lab=vss}
C {ipin.sym} -1100 -300 0 0 {name=p0 lab=ip}
C {ipin.sym} -1100 300 0 0 {name=p1 lab=in}
C {opin.sym} 750 -300 0 0 {name=p2 lab=o}
C {ipin.sym} -1100 700 0 0 {name=p3 lab=ib}
C {iopin.sym} -1100 -620 0 1 {name=p4 lab=vcc}
C {iopin.sym} -1100 -520 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1100 520 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -1050 -80 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -1050 80 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l3 lab=ib}
C {sg13g2_pr/cap_cmim.sym} -950 -300 3 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {4x4 um, 24 fF against M1's
8 fF of gate: about 70 % of
the swing (from the sizes)} -1010 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -790 -430 3 0 {name=R1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {54 k: holds M1 at its switching
point; with C1 a corner of 0.1 GHz} -900 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -360 0 0 {name=M1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -240 0 0 {name=M1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first inverter 4/2 um, fanout 1: its gain
at 2 GHz carries ss, 1.14 V, -40 C, where the
first cut's 2/1 um chain stopped (divchain at
5ad6451: exact to 8.55 GHz there)} -760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -360 0 0 {name=M3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -240 0 0 {name=M3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second and third 4/2 um, the first's
ratio: they switch where its output
is centred, so no stage drifts off} -500 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -360 0 0 {name=M5P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 0 {name=M5N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -360 0 1 {name=MXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -240 0 1 {name=MXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross pair 1/0.5 um, a quarter of
the third inverters: it pulls a3 and
b3 apart without latching (on the
second outputs it latched at ss,
-40 C: design failures)} 120 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=M7P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=M7N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output stage: 4/2 then
8/4 um into ck2g's 10 fF
and div8's 12 um of gate
(the sampler bench copies it)} 380 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -360 0 0 {name=M9P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -240 0 0 {name=M9N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -950 300 3 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {C1's twin} -1010 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -790 430 3 0 {name=R2 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R1's twin} -880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 240 0 0 {name=M2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 360 0 0 {name=M2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 240 0 0 {name=M4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 360 0 0 {name=M4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 240 0 0 {name=M6P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 360 0 0 {name=M6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the in half: the ip half's twin} -500 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 240 0 1 {name=MYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 360 0 1 {name=MYN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=M8P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M8N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M7's gates as b3's load (drains on
the rails: no output to kick), so b3
is loaded as a3 is by mid} 230 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 360 0 0 {name=MT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib's termination} 520 580 0 0 0.2 0.2 {}
