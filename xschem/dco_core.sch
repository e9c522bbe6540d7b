v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_core: npn13G2 cross-coupled pair, its base bias, and its switched hv tail
(2 mA always on, plus 0.25 mA a step of the amp code).
Ports: tp, tn (the tank: coil and banks hang on them outside), ib (50 uA in),
amp3..amp0 (tail code), vcc, vdd (not used in the core), vss.} -1080 -440 0 0 0.3 0.3 {}
N -460 -190 -360 -190 {lab=tp}
N -360 -190 100 -190 {lab=tp}
N -360 -130 -360 -190 {lab=tp}
N 100 -190 100 -160 {lab=tp}
N 460 -220 360 -220 {lab=tn}
N 360 -220 -100 -220 {lab=tn}
N 360 -130 360 -220 {lab=tn}
N -100 -220 -100 -160 {lab=tn}
N -320 -100 -100 -100 {lab=bp}
N -220 -100 -220 -70 {lab=bp}
N 320 -100 100 -100 {lab=bn}
N 220 -100 220 -70 {lab=bn}
N -360 -100 -400 -100 {lab=vss}
N 360 -100 400 -100 {lab=vss}
N -220 -10 -220 10 {lab=vb}
N 220 -10 220 10 {lab=vb}
N -220 10 760 10 {lab=vb}
N 760 -30 760 10 {lab=vb}
N 760 10 760 50 {lab=vb}
N 760 10 960 10 {lab=vb}
N 960 10 960 50 {lab=vb}
N 760 -90 760 -300 {lab=vcc}
N 760 110 760 420 {lab=vss}
N 960 110 960 420 {lab=vss}
N -360 -70 -360 100 {lab=e}
N 360 -70 360 100 {lab=e}
N -580 100 620 100 {lab=e}
N -1080 140 -850 140 {lab=ib}
N -940 210 -940 140 {lab=ib}
N -980 240 -1000 240 {lab=ib}
N -1000 240 -1000 180 {lab=ib}
N -1000 180 -940 180 {lab=ib}
N -940 270 -940 420 {lab=vss}
N -940 240 -920 240 {lab=vss}
N -920 240 -920 420 {lab=vss}
N -790 140 560 140 {lab=ng}
N -720 140 -720 170 {lab=ng}
N -720 230 -720 420 {lab=vss}
N -580 100 -580 190 {lab=e}
N -640 140 -640 220 {lab=ng}
N -640 220 -620 220 {lab=ng}
N -580 250 -580 420 {lab=vss}
N -580 220 -560 220 {lab=vss}
N -560 220 -560 420 {lab=vss}
N -280 100 -280 190 {lab=e}
N -340 140 -340 220 {lab=ng}
N -340 220 -320 220 {lab=ng}
N -280 250 -280 310 {lab=s3}
N -280 220 -260 220 {lab=vss}
N -260 220 -260 420 {lab=vss}
N -280 340 -260 340 {lab=vss}
N -280 370 -280 420 {lab=vss}
N -360 340 -320 340 {lab=amp3}
N 20 100 20 190 {lab=e}
N -40 140 -40 220 {lab=ng}
N -40 220 -20 220 {lab=ng}
N 20 250 20 310 {lab=s2}
N 20 220 40 220 {lab=vss}
N 40 220 40 420 {lab=vss}
N 20 340 40 340 {lab=vss}
N 20 370 20 420 {lab=vss}
N -60 340 -20 340 {lab=amp2}
N 320 100 320 190 {lab=e}
N 260 140 260 220 {lab=ng}
N 260 220 280 220 {lab=ng}
N 320 250 320 310 {lab=s1}
N 320 220 340 220 {lab=vss}
N 340 220 340 420 {lab=vss}
N 320 340 340 340 {lab=vss}
N 320 370 320 420 {lab=vss}
N 240 340 280 340 {lab=amp1}
N 620 100 620 190 {lab=e}
N 560 140 560 220 {lab=ng}
N 560 220 580 220 {lab=ng}
N 620 250 620 310 {lab=s0}
N 620 220 640 220 {lab=vss}
N 640 220 640 420 {lab=vss}
N 620 340 640 340 {lab=vss}
N 620 370 620 420 {lab=vss}
N 540 340 580 340 {lab=amp0}
N -1080 420 960 420 {lab=vss}
C {iopin.sym} -460 -190 0 1 {name=p0 lab=tp}
C {iopin.sym} 460 -220 0 0 {name=p1 lab=tn}
C {ipin.sym} -1080 140 0 0 {name=p2 lab=ib}
C {ipin.sym} -360 340 0 0 {name=p3 lab=amp3}
C {ipin.sym} -60 340 0 0 {name=p4 lab=amp2}
C {ipin.sym} 240 340 0 0 {name=p5 lab=amp1}
C {ipin.sym} 540 340 0 0 {name=p6 lab=amp0}
C {iopin.sym} 760 -300 0 1 {name=p7 lab=vcc}
C {iopin.sym} 860 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1080 420 0 1 {name=p9 lab=vss}
C {lab_pin.sym} -400 -100 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 400 -100 2 0 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2.sym} -340 -100 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 2 mA an emitter at
the 4 mA peak, near peak fT} -600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2, the other side} 430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -130 0 1 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: about 4x the base input,
so most of the swing reaches the base} -300 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -130 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF, cross-coupled} 120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 -40 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 k base bias: 30x the
150 ohm side of the tank} -340 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -40 0 1 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 k base bias} 240 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -60 0 0 {name=R3 w=0.5e-6 l=8.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.6 k over 18.5 k: the base bias is 2.0 V open;
1.95 V with base current, Vce < 1.7 V at the crest,
forward Vbc < 0.4 V at the trough (first cut; deck not kept)} 880 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 80 0 0 {name=R4 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {18.5 k, 100 uA divider
(4 k source: base current
moves the base bias 30 mV;
first cut; deck not kept)} 780 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 80 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: the base bias quiet
at 16 GHz (common mode)} 1060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 240 0 0 {name=M0 l=0.5u w=11u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference 11 um: 50 uA at 0.82 V; 11 not 10 um
because the tails sit at Vds 1.2 V and run
10 % above the 1:80 ratio (first cut; deck not kept)} -1080 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -820 140 3 0 {name=R5 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 k and 2 pF: 80 MHz pole on the mirror noise;
the tail gate settles its 15 mV fall under
oscillation in about 25 ns (10 k took over 100 ns;
first cut; deck not kept)} -1080 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -720 200 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {2 pF} -700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 220 0 0 {name=MT l=0.5u w=10u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
T {m=40: 2 mA always
on (amp code 0)} -505 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 220 0 0 {name=M3 l=0.5u w=10u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
T {amp3: 2 mA
(code 8 = 4 mA)} -205 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 340 0 0 {name=MS3 l=0.13u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {60 um switch: 20 mV at 2 mA
(first cut; deck not kept); the hv
device above keeps its drain
below 0.5 V} -205 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M2 l=0.5u w=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
T {amp2: 1 mA} 95 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MS2 l=0.13u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {30 um} 95 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=M1 l=0.5u w=10u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
T {amp1: 0.5 mA} 395 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=MS1 l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {15 um} 395 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=MA0 l=0.5u w=10u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
T {amp0: 0.25 mA
a code} 695 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MS0 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {7.5 um} 695 375 0 0 0.2 0.2 {}
