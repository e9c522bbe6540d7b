v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: a StrongARM clocked by ref that races fb's rising edge against ref's own (design review R13, R20): its input pair takes fb and ref through identical chains, so it decides where they cross.} -100 -760 0 0 0.3 0.3 {}
T {ref, fb and fbb each pass four identical inverters with identical loads: refi drives the tail, the precharge gates and the right input, refb (the third inverter) the holds of pi and ni; fbi the left input and dummies of the rest;} -100 -720 0 0 0.3 0.3 {}
T {fbbi dummies of all of it. The halves differ in nothing but which edge comes first, so the decision point depends neither on ref's edge nor on the corner (the sampler's own lag is common mode).} -100 -680 0 0 0.3 0.3 {}
T {bb = 1 when fb rose before ref (fb early); the latch holds it until the next decision. ref low: on and op precharged high, pi and ni held at vdd less a threshold. Figures: the sampler bench at each corner.} -100 -640 0 0 0.3 0.3 {}
N -40 -280 120 -280 {lab=vdd}
N 120 -280 240 -280 {lab=vdd}
N 240 -280 360 -280 {lab=vdd}
N 360 -280 600 -280 {lab=vdd}
N 600 -280 720 -280 {lab=vdd}
N 720 -280 740 -280 {lab=vdd}
N -40 -120 120 -120 {lab=vss}
N 120 -120 240 -120 {lab=vss}
N 240 -120 360 -120 {lab=vss}
N 360 -120 440 -120 {lab=vss}
N 440 -120 460 -120 {lab=vss}
N 460 -120 600 -120 {lab=vss}
N 600 -120 720 -120 {lab=vss}
N 720 -120 740 -120 {lab=vss}
N -40 20 20 20 {lab=vdd}
N 20 20 40 20 {lab=vdd}
N 40 20 120 20 {lab=vdd}
N 120 20 240 20 {lab=vdd}
N 240 20 360 20 {lab=vdd}
N 360 20 600 20 {lab=vdd}
N 600 20 720 20 {lab=vdd}
N 720 20 740 20 {lab=vdd}
N -40 180 20 180 {lab=vss}
N 20 180 40 180 {lab=vss}
N 40 180 120 180 {lab=vss}
N 120 180 240 180 {lab=vss}
N 240 180 360 180 {lab=vss}
N 360 180 440 180 {lab=vss}
N 440 180 460 180 {lab=vss}
N 460 180 600 180 {lab=vss}
N 600 180 720 180 {lab=vss}
N 720 180 740 180 {lab=vss}
N -40 320 120 320 {lab=vdd}
N 120 320 240 320 {lab=vdd}
N 240 320 360 320 {lab=vdd}
N 360 320 600 320 {lab=vdd}
N -40 480 120 480 {lab=vss}
N 120 480 240 480 {lab=vss}
N 240 480 360 480 {lab=vss}
N 360 480 600 480 {lab=vss}
N -100 -200 -20 -200 {lab=fb}
N -20 -200 80 -200 {lab=fb}
N 80 -250 80 -200 {lab=fb}
N 80 -200 80 -150 {lab=fb}
N 120 -220 120 -200 {}
N 120 -200 120 -180 {}
N 120 -200 200 -200 {}
N 200 -250 200 -200 {}
N 200 -200 200 -150 {}
N 240 -220 240 -200 {}
N 240 -200 240 -180 {}
N 240 -200 320 -200 {}
N 320 -250 320 -200 {}
N 320 -200 320 -150 {}
N 360 -220 360 -200 {}
N 360 -200 360 -180 {}
N 360 -200 400 -200 {lab=fbm}
N 400 -200 560 -200 {lab=fbm}
N 560 -250 560 -200 {}
N 560 -200 560 -150 {}
N 600 -220 600 -200 {lab=fbi}
N 600 -200 600 -180 {lab=fbi}
N 600 -200 680 -200 {lab=fbi}
N 400 -200 400 -150 {lab=fbm}
N 440 -180 460 -180 {lab=vss}
N 460 -180 460 -120 {lab=vss}
N 680 -250 680 -200 {}
N 680 -200 680 -150 {}
N 720 -220 740 -220 {lab=vdd}
N 740 -220 740 -280 {lab=vdd}
N 720 -180 740 -180 {lab=vss}
N 740 -180 740 -120 {lab=vss}
N -100 100 -20 100 {lab=fbb}
N -20 100 80 100 {lab=fbb}
N -20 50 -20 100 {}
N -20 100 -20 150 {}
N 20 80 40 80 {lab=vdd}
N 40 80 40 20 {lab=vdd}
N 20 120 40 120 {lab=vss}
N 40 120 40 180 {lab=vss}
N 80 50 80 100 {lab=fbb}
N 80 100 80 150 {lab=fbb}
N 120 80 120 100 {}
N 120 100 120 120 {}
N 120 100 200 100 {}
N 200 50 200 100 {}
N 200 100 200 150 {}
N 240 80 240 100 {}
N 240 100 240 120 {}
N 240 100 320 100 {}
N 320 50 320 100 {}
N 320 100 320 150 {}
N 360 80 360 100 {}
N 360 100 360 120 {}
N 360 100 400 100 {lab=fbbm}
N 400 100 560 100 {lab=fbbm}
N 560 50 560 100 {}
N 560 100 560 150 {}
N 600 80 600 100 {lab=fbbi}
N 600 100 600 120 {lab=fbbi}
N 600 100 680 100 {lab=fbbi}
N 400 100 400 150 {lab=fbbm}
N 440 120 460 120 {lab=vss}
N 460 120 460 180 {lab=vss}
N 680 50 680 100 {}
N 680 100 680 150 {}
N 720 80 740 80 {lab=vdd}
N 740 80 740 20 {lab=vdd}
N 720 120 740 120 {lab=vss}
N 740 120 740 180 {lab=vss}
N -100 400 -20 400 {lab=ref}
N -20 400 80 400 {lab=ref}
N 80 350 80 400 {lab=ref}
N 80 400 80 450 {lab=ref}
N 120 380 120 400 {}
N 120 400 120 420 {}
N 120 400 200 400 {}
N 200 350 200 400 {}
N 200 400 200 450 {}
N 240 380 240 400 {}
N 240 400 240 420 {}
N 240 400 320 400 {}
N 320 350 320 400 {}
N 320 400 320 450 {}
N 360 380 360 400 {}
N 360 400 360 420 {}
N 360 400 400 400 {lab=refb}
N 400 400 560 400 {lab=refb}
N 560 350 560 400 {}
N 560 400 560 450 {}
N 600 380 600 400 {lab=refi}
N 600 400 600 420 {lab=refi}
N 600 400 680 400 {lab=refi}
N 680 -150 680 -100 {lab=fbi}
N 680 -100 980 -100 {lab=fbi}
N 600 400 880 400 {lab=refi}
N 880 400 880 20 {lab=refi}
N 880 20 1100 20 {lab=refi}
N 840 -400 900 -400 {lab=vdd}
N 900 -400 1020 -400 {lab=vdd}
N 1020 -400 1260 -400 {lab=vdd}
N 1260 -400 1380 -400 {lab=vdd}
N 900 -400 900 -330 {lab=vdd}
N 1020 -400 1020 -330 {lab=vdd}
N 1260 -400 1260 -330 {lab=vdd}
N 1380 -400 1380 -330 {lab=vdd}
N 900 -270 900 -240 {lab=on}
N 900 -240 1020 -240 {lab=on}
N 1020 -270 1020 -240 {lab=on}
N 1020 -240 1020 -230 {lab=on}
N 1020 -240 1220 -240 {lab=on}
N 1220 -300 1220 -240 {lab=on}
N 1220 -240 1220 -200 {lab=on}
N 1060 -300 1060 -260 {lab=op}
N 1060 -260 1060 -200 {lab=op}
N 1060 -260 1260 -260 {lab=op}
N 1260 -270 1260 -260 {lab=op}
N 1260 -260 1260 -230 {lab=op}
N 1260 -260 1380 -260 {lab=op}
N 1380 -270 1380 -260 {lab=op}
N 1020 -170 1020 -150 {lab=pi}
N 1020 -150 1020 -130 {lab=pi}
N 1020 -150 1040 -150 {lab=pi}
N 1040 -150 1040 -120 {lab=pi}
N 1040 -120 1060 -120 {lab=pi}
N 1260 -170 1260 -150 {lab=ni}
N 1260 -150 1260 -130 {lab=ni}
N 1220 -120 1240 -120 {lab=ni}
N 1240 -120 1240 -150 {lab=ni}
N 1240 -150 1260 -150 {lab=ni}
N 1020 -70 1020 -40 {lab=tail}
N 1020 -40 1140 -40 {lab=tail}
N 1140 -40 1260 -40 {lab=tail}
N 1260 -70 1260 -40 {lab=tail}
N 1140 -40 1140 -10 {lab=tail}
N 1140 50 1140 250 {lab=vss}
N 840 250 1140 250 {lab=vss}
N 1560 -280 1660 -280 {lab=vdd}
N 1560 -120 1660 -120 {lab=vss}
N 1660 -120 1820 -120 {lab=vss}
N 1620 -250 1620 -200 {lab=on}
N 1620 -200 1620 -150 {lab=on}
N 1660 -220 1660 -200 {lab=onb}
N 1660 -200 1660 -180 {lab=onb}
N 1660 -200 1740 -200 {lab=onb}
N 1740 -200 1740 -150 {lab=onb}
N 1740 -150 1780 -150 {lab=onb}
N 1560 20 1660 20 {lab=vdd}
N 1560 180 1660 180 {lab=vss}
N 1660 180 1820 180 {lab=vss}
N 1620 50 1620 100 {lab=op}
N 1620 100 1620 150 {lab=op}
N 1660 80 1660 100 {lab=opb}
N 1660 100 1660 120 {lab=opb}
N 1660 100 1740 100 {lab=opb}
N 1740 100 1740 150 {lab=opb}
N 1740 150 1780 150 {lab=opb}
N 1820 -180 1820 -200 {lab=bbn}
N 1820 -200 1860 -200 {lab=bbn}
N 1860 -200 1880 -200 {lab=bbn}
N 1880 -200 1900 -200 {lab=bbn}
N 1900 -260 1900 -200 {lab=bbn}
N 1900 -200 1900 -140 {lab=bbn}
N 1880 -380 1880 -200 {lab=bbn}
N 2080 -380 1880 -380 {lab=bbn}
N 2080 -200 2080 -380 {lab=bbn}
N 2120 -200 2080 -200 {lab=bbn}
N 2120 -230 2120 -200 {lab=bbn}
N 2120 -200 2120 -170 {lab=bbn}
N 1900 -340 1940 -340 {lab=vdd}
N 1940 -340 2120 -340 {lab=vdd}
N 1940 -340 1940 -290 {lab=vdd}
N 2120 -340 2120 -290 {lab=vdd}
N 1900 -60 1940 -60 {lab=vss}
N 1940 -60 2120 -60 {lab=vss}
N 1940 -110 1940 -60 {lab=vss}
N 2120 -110 2120 -60 {lab=vss}
N 1940 -230 1940 -200 {lab=bb}
N 1940 -200 1940 -170 {lab=bb}
N 1940 -200 2000 -200 {lab=bb}
N 2000 -200 2000 0 {lab=bb}
N 2000 0 2200 0 {lab=bb}
N 2200 0 2200 -200 {lab=bb}
N 2200 -200 2160 -200 {lab=bb}
N 2160 -260 2160 -200 {lab=bb}
N 2160 -200 2160 -140 {lab=bb}
N 2200 0 2300 0 {lab=bb}
N 1820 120 1820 100 {lab=bb}
N 1820 100 2000 100 {lab=bb}
N 2000 100 2000 0 {lab=bb}
C {ipin.sym} -100 400 0 0 {name=p0 lab=ref}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=fb}
C {opin.sym} 2300 0 0 0 {name=p3 lab=bb}
C {iopin.sym} -100 -460 0 1 {name=p4 lab=vdd}
C {iopin.sym} -100 540 0 1 {name=p5 lab=vss}
C {ipin.sym} -100 100 0 0 {name=p2 lab=fbb}
C {lab_pin.sym} -40 -280 0 0 {name=c1 lab=vdd}
C {lab_pin.sym} -40 -120 0 0 {name=c2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MF1P l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MF1N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -250 2 0 {name=c3 lab=vdd}
C {lab_pin.sym} 120 -150 2 0 {name=c4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -250 0 0 {name=MF2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -150 0 0 {name=MF2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -250 2 0 {name=c5 lab=vdd}
C {lab_pin.sym} 240 -150 2 0 {name=c6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -250 0 0 {name=MF3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -150 0 0 {name=MF3N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -250 2 0 {name=c7 lab=vdd}
C {lab_pin.sym} 360 -150 2 0 {name=c8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -250 0 0 {name=MF4P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -150 0 0 {name=MF4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -250 2 0 {name=c9 lab=vdd}
C {lab_pin.sym} 600 -150 2 0 {name=c10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -150 0 0 {name=MBF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -150 2 0 {name=c11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MDFP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MDFN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -250 2 0 {name=c12 lab=vdd}
C {lab_pin.sym} 720 -150 2 0 {name=c13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MCGP l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MCGN l=0.13u w=2.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 2 0 {name=c14 lab=vdd}
C {lab_pin.sym} 20 150 2 0 {name=c15 lab=vss}
C {lab_pin.sym} -40 20 0 0 {name=c16 lab=vdd}
C {lab_pin.sym} -40 180 0 0 {name=c17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 50 0 0 {name=MG1P l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MG1N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 2 0 {name=c18 lab=vdd}
C {lab_pin.sym} 120 150 2 0 {name=c19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 50 0 0 {name=MG2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 150 0 0 {name=MG2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 50 2 0 {name=c20 lab=vdd}
C {lab_pin.sym} 240 150 2 0 {name=c21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 50 0 0 {name=MG3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 0 {name=MG3N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 50 2 0 {name=c22 lab=vdd}
C {lab_pin.sym} 360 150 2 0 {name=c23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 50 0 0 {name=MG4P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 150 0 0 {name=MG4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 50 2 0 {name=c24 lab=vdd}
C {lab_pin.sym} 600 150 2 0 {name=c25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 150 0 0 {name=MBG l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 150 2 0 {name=c26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 50 0 0 {name=MDGP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MDGN l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 2 0 {name=c27 lab=vdd}
C {lab_pin.sym} 720 150 2 0 {name=c28 lab=vss}
C {lab_pin.sym} -40 320 0 0 {name=c29 lab=vdd}
C {lab_pin.sym} -40 480 0 0 {name=c30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=MR1P l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=MR1N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 2 0 {name=c31 lab=vdd}
C {lab_pin.sym} 120 450 2 0 {name=c32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 350 0 0 {name=MR2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 450 0 0 {name=MR2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 350 2 0 {name=c33 lab=vdd}
C {lab_pin.sym} 240 450 2 0 {name=c34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 350 0 0 {name=MR3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 450 0 0 {name=MR3N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 350 2 0 {name=c35 lab=vdd}
C {lab_pin.sym} 360 450 2 0 {name=c36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 350 0 0 {name=MR4P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 450 0 0 {name=MR4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 350 2 0 {name=c37 lab=vdd}
C {lab_pin.sym} 600 450 2 0 {name=c38 lab=vss}
C {lab_pin.sym} 400 400 0 0 {name=m39 lab=refb}
C {lab_pin.sym} 880 20 0 0 {name=m40 lab=refi}
T {fb chain, four inverters; pmos 1.5 times the nmos in the first three: that puts the DC trip point at vdd/2 at every corner (0.599 / 0.566 / 0.634 V against 0.600 / 0.570 / 0.630 V at tt / ss_hot / ff_cold)} -60 -570 0 0 0.2 0.2 {}
T {3.6/2.4 um first, into 0.45/0.3 um (fanout 0.2): it switches within a few ps of the pin crossing vdd/2, so its delay follows the pin's edge as little as the kit allows} -60 -545 0 0 0.2 0.2 {}
T {then 1.2/0.8 um (into 2.55 um of stage four and 1.2 um of the pi and ni holds, or their dummy) and 2.4/0.15 um: a sharp rise into the input pair and its dummies (fanout 1.3), and a slow fall, so the tail and the input pair turn off slowly and after the holds of pi and ni are on} -60 -520 0 0 0.2 0.2 {}
T {fbi dummies 2.0 um nmos and 1.0 um pmos, gates on the rails: refi's tail and its precharge gates} 640 -140 0 0 0.2 0.2 {}
T {fbb chain: the fb chain's twin, device for device; the 1.2 um nmos on each third inverter is a dummy of refb's holds} -60 -30 0 0 0.2 0.2 {}
T {on fbb 4.5/2.95 um of gate on the rails: retime's load on fb (its 4.2/2.8 um dummy and 0.3/0.15 um inverter), so div8's twin drivers see the same} -60 210 0 0 0.2 0.2 {}
T {fbbi dummies 3.5 um nmos and 1.0 um pmos: the input device, the tail and the pmos gates that fbi and refi carry} 640 190 0 0 0.2 0.2 {}
T {ref chain: the fb chain's twin, device for device; ref carries no dummy (see the design notes: a load on ref slows its edge at the pin, which the first stage would follow)} -60 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -240 0 0 {name=l24 lab=on}
C {lab_pin.sym} 1380 -260 2 0 {name=l25 lab=op}
C {lab_pin.sym} 840 -400 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 840 250 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1560 -280 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1560 -120 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1560 20 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1560 180 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1900 -340 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1900 -60 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -300 0 0 {name=l20 lab=refi}
C {lab_pin.sym} 900 -300 2 0 {name=b21 lab=vdd}
T {precharge 0.5 um: on and op back to vdd within 2 ns of ref low} 800 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 1 {name=MXP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -300 0 0 {name=b22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 1 {name=MXN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=b23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MIP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -100 2 0 {name=b24 lab=vss}
T {input pair 1.5 um: fbi on the left, refi on the right, each edge through its own chain; the pair races the two edges} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=MXP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -300 2 0 {name=b25 lab=vdd}
T {cross-coupled pmos and nmos 1 um: full swing, no static current after the decision} 1080 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -200 0 0 {name=MXN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -200 2 0 {name=b26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -100 0 1 {name=MIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -100 0 0 {name=b27 lab=vss}
C {lab_pin.sym} 1300 -100 2 0 {name=l27 lab=refi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -150 0 1 {name=MQ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1060 -150 0 0 {name=b40 lab=vss}
C {lab_pin.sym} 1100 -150 2 0 {name=l29 lab=refb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MQ2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 -150 2 0 {name=b41 lab=vss}
C {lab_pin.sym} 1180 -150 0 0 {name=l31 lab=refb}
T {pi and ni held at vdd less a threshold by 0.6 um nmos on refb (ref's third inverter) while ref is low: equal, driven, and turned on before the tail and turned off before it, so ref's edges do not kick them past the rails} 1000 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 20 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 20 2 0 {name=b28 lab=vss}
T {tail 2 um on refi, as is the right input: the tail turns on with ref, a common-mode event for the race} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 1 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -300 2 0 {name=l21 lab=refi}
C {lab_pin.sym} 1380 -300 0 0 {name=b29 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -250 0 0 {name=MO1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -250 2 0 {name=b30 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l22 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -150 0 0 {name=MO1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -150 2 0 {name=b31 lab=vss}
T {on and op each load one 0.6/0.3 inverter: equal loads on both halves} 1560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 50 0 0 {name=MO2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 50 2 0 {name=b32 lab=vdd}
C {lab_pin.sym} 1620 100 0 0 {name=l23 lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 150 0 0 {name=MO2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 150 2 0 {name=b33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 2 0 {name=b34 lab=vss}
T {set and reset 1 um nmos overpower the 0.4/0.3 um latch: no series node to float} 1720 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 2 0 {name=b35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -260 0 0 {name=MLAP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -260 2 0 {name=b36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -140 0 0 {name=MLAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -140 2 0 {name=b37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -260 0 1 {name=MLBP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -260 0 0 {name=b38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -140 0 1 {name=MLBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -140 0 0 {name=b39 lab=vss}
T {latch 0.4/0.3 um} 1940 -420 0 0 0.2 0.2 {}
