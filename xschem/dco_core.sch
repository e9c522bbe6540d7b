v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p3 lab=amp3}
C {ipin.sym} -400 160 0 0 {name=p4 lab=amp2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=amp1}
C {ipin.sym} -400 240 0 0 {name=p6 lab=amp0}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l100 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=bp}
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=e}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vss}
T {Nx=2: 2 mA an emitter at the 4 mA peak, near peak fT} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -30 0 0 {name=l104 lab=tn}
C {lab_pin.sym} 280 0 0 0 {name=l105 lab=bn}
C {lab_pin.sym} 320 30 0 0 {name=l106 lab=e}
C {lab_pin.sym} 320 0 0 0 {name=l107 lab=vss}
T {Nx=2, the other side} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l108 lab=tn}
C {lab_pin.sym} 600 30 0 0 {name=l109 lab=bp}
T {150 fF: about 4x the base input, so most of the swing reaches the base} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l110 lab=tp}
C {lab_pin.sym} 900 30 0 0 {name=l111 lab=bn}
T {150 fF, cross-coupled} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l112 lab=bp}
C {lab_pin.sym} 1200 30 0 0 {name=l113 lab=vb}
T {5 k base bias: 30x the 150 ohm side of the tank} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l114 lab=bn}
C {lab_pin.sym} 1500 30 0 0 {name=l115 lab=vb}
T {5 k base bias} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=8.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l116 lab=vcc}
C {lab_pin.sym} 0 330 0 0 {name=l117 lab=vb}
T {4.6 k over 18.5 k: vb = 2.0 V open, 1.95 V with base current: Vce < 1.7 V at the crest, forward Vbc < 0.4 V at the trough} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R4 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l118 lab=vb}
C {lab_pin.sym} 300 330 0 0 {name=l119 lab=vss}
T {18.5 k, 100 uA divider (4 k source: base current moves vb 30 mV)} 280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l120 lab=vb}
C {lab_pin.sym} 600 330 0 0 {name=l121 lab=vss}
T {0.6 pF: vb quiet at 16 GHz (common mode)} 580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M0 l=0.5u w=11u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l122 lab=ib}
C {lab_pin.sym} 880 300 0 0 {name=l123 lab=ib}
C {lab_pin.sym} 920 330 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l125 lab=vss}
T {reference 11 um: 50 uA at 0.82 V; 11 not 10 um because the tails sit at Vds 1.2 V and run 10 % above the 1:80 ratio} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R5 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 1200 330 0 0 {name=l127 lab=ng}
T {1 k and 2 pF: 80 MHz pole on the mirror noise; ng settles its 15 mV fall under oscillation in about 25 ns (10 k took over 100 ns)} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l128 lab=ng}
C {lab_pin.sym} 1500 330 0 0 {name=l129 lab=vss}
T {2 pF} 1480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MT l=0.5u w=10u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l130 lab=e}
C {lab_pin.sym} -20 600 0 0 {name=l131 lab=ng}
C {lab_pin.sym} 20 630 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l133 lab=vss}
T {m=40: 2 mA always on (amp code 0)} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M3 l=0.5u w=10u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l134 lab=e}
C {lab_pin.sym} 280 600 0 0 {name=l135 lab=ng}
C {lab_pin.sym} 320 630 0 0 {name=l136 lab=s3}
C {lab_pin.sym} 320 600 0 0 {name=l137 lab=vss}
T {amp3: 2 mA (code 8 = 4 mA)} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS3 l=0.13u w=60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l138 lab=s3}
C {lab_pin.sym} 580 600 0 0 {name=l139 lab=amp3}
C {lab_pin.sym} 620 630 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l141 lab=vss}
T {60 um switch: 20 mV at 2 mA; the hv device above keeps its drain below 0.5 V} 580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M2 l=0.5u w=10u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l142 lab=e}
C {lab_pin.sym} 880 600 0 0 {name=l143 lab=ng}
C {lab_pin.sym} 920 630 0 0 {name=l144 lab=s2}
C {lab_pin.sym} 920 600 0 0 {name=l145 lab=vss}
T {amp2: 1 mA} 880 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS2 l=0.13u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l146 lab=s2}
C {lab_pin.sym} 1180 600 0 0 {name=l147 lab=amp2}
C {lab_pin.sym} 1220 630 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l149 lab=vss}
T {30 um} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M1 l=0.5u w=10u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l150 lab=e}
C {lab_pin.sym} 1480 600 0 0 {name=l151 lab=ng}
C {lab_pin.sym} 1520 630 0 0 {name=l152 lab=s1}
C {lab_pin.sym} 1520 600 0 0 {name=l153 lab=vss}
T {amp1: 0.5 mA} 1480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MS1 l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l154 lab=s1}
C {lab_pin.sym} -20 900 0 0 {name=l155 lab=amp1}
C {lab_pin.sym} 20 930 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l157 lab=vss}
T {15 um} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MA0 l=0.5u w=10u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l158 lab=e}
C {lab_pin.sym} 280 900 0 0 {name=l159 lab=ng}
C {lab_pin.sym} 320 930 0 0 {name=l160 lab=s0}
C {lab_pin.sym} 320 900 0 0 {name=l161 lab=vss}
T {amp0: 0.25 mA a code} 280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MS0 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l162 lab=s0}
C {lab_pin.sym} 580 900 0 0 {name=l163 lab=amp0}
C {lab_pin.sym} 620 930 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l165 lab=vss}
T {7.5 um} 580 950 0 0 0.2 0.2 {}
