v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: StrongARM sampler clocked by ref compares fbd (fb through the delay pair) with vref (about 0.75 V); a NAND SR latch holds the decision.} -100 -640 0 0 0.3 0.3 {}
T {bb = fb sampled at the rising edge of ref: bb = 1 when fb was already high (fb early). ref low: on, op, pi, ni precharged high, the latch holds.} -100 -600 0 0 0.3 0.3 {}
T {First-cut figures (first cut; deck not kept): offset -0.4 ps tt, -11.5 ps ss, +0.2 ps ff on a 95 ps fb edge; spikes on pi to 1.60 V.} -100 -560 0 0 0.3 0.3 {}
N -100 -400 120 -400 {lab=vdd}
N 120 -400 320 -400 {lab=vdd}
N 320 -400 540 -400 {lab=vdd}
N 540 -400 660 -400 {lab=vdd}
N 660 -400 780 -400 {lab=vdd}
N 780 -400 1020 -400 {lab=vdd}
N 1020 -400 1140 -400 {lab=vdd}
N 1140 -400 1260 -400 {lab=vdd}
N 1260 -400 1420 -400 {lab=vdd}
N 1420 -400 1720 -400 {lab=vdd}
N 1720 -400 1820 -400 {lab=vdd}
N 1820 -400 1980 -400 {lab=vdd}
N 1980 -400 2080 -400 {lab=vdd}
N -100 200 120 200 {lab=vss}
N 120 200 320 200 {lab=vss}
N 320 200 900 200 {lab=vss}
N 900 200 1420 200 {lab=vss}
N 1420 200 1520 200 {lab=vss}
N 1520 200 1560 200 {lab=vss}
N 1560 200 1720 200 {lab=vss}
N 1720 200 2080 200 {lab=vss}
N -100 -90 80 -90 {lab=fb}
N 80 -140 80 -90 {lab=fb}
N 80 -90 80 -40 {lab=fb}
N 120 -400 120 -170 {lab=vdd}
N 120 -110 120 -90 {lab=fbn}
N 120 -90 120 -70 {lab=fbn}
N 120 -10 120 200 {lab=vss}
N 120 -90 280 -90 {lab=fbn}
N 280 -140 280 -90 {lab=fbn}
N 280 -90 280 -40 {lab=fbn}
N 320 -400 320 -170 {lab=vdd}
N 320 -110 320 -100 {lab=fbd}
N 320 -100 320 -70 {lab=fbd}
N 320 -10 320 200 {lab=vss}
N 320 -100 740 -100 {lab=fbd}
N 540 -400 540 -210 {lab=vdd}
N 540 -150 780 -150 {lab=pi}
N 660 -400 660 -330 {lab=vdd}
N 660 -270 660 -240 {lab=on}
N 660 -240 780 -240 {lab=on}
N 780 -400 780 -330 {lab=vdd}
N 780 -270 780 -240 {lab=on}
N 780 -240 780 -230 {lab=on}
N 780 -240 980 -240 {lab=on}
N 980 -300 980 -240 {lab=on}
N 980 -240 980 -200 {lab=on}
N 820 -300 820 -260 {lab=op}
N 820 -260 820 -200 {lab=op}
N 820 -260 1020 -260 {lab=op}
N 1020 -400 1020 -330 {lab=vdd}
N 1020 -270 1020 -260 {lab=op}
N 1020 -260 1020 -230 {lab=op}
N 1020 -260 1140 -260 {lab=op}
N 1140 -400 1140 -330 {lab=vdd}
N 1140 -270 1140 -260 {lab=op}
N 780 -170 780 -150 {lab=pi}
N 780 -150 780 -130 {lab=pi}
N 1020 -170 1020 -150 {lab=ni}
N 1020 -150 1020 -130 {lab=ni}
N 1020 -150 1260 -150 {lab=ni}
N 1260 -400 1260 -210 {lab=vdd}
N 780 -70 780 -40 {lab=tail}
N 780 -40 900 -40 {lab=tail}
N 900 -40 1020 -40 {lab=tail}
N 1020 -70 1020 -40 {lab=tail}
N 900 -40 900 -10 {lab=tail}
N 900 50 900 200 {lab=vss}
N -100 100 860 100 {lab=ref}
N 860 20 860 100 {lab=ref}
N 1060 -100 1380 -100 {lab=vref}
N 1380 -150 1380 -100 {lab=vref}
N 1380 -100 1380 -50 {lab=vref}
N 1380 -100 1420 -100 {lab=vref}
N 1420 -120 1420 -100 {lab=vref}
N 1420 -100 1420 -80 {lab=vref}
N 1420 -100 1480 -100 {lab=vref}
N 1480 -100 1480 40 {lab=vref}
N 1420 -400 1420 -180 {lab=vdd}
N 1420 -20 1420 200 {lab=vss}
N 1520 10 1560 10 {lab=vss}
N 1560 10 1560 200 {lab=vss}
N 1520 70 1520 200 {lab=vss}
N 1640 -150 1680 -150 {lab=on}
N 1680 -150 1680 -30 {lab=on}
N 1720 -400 1720 -180 {lab=vdd}
N 1820 -400 1820 -180 {lab=vdd}
N 1720 -120 1720 -90 {lab=bb}
N 1720 -90 1720 -60 {lab=bb}
N 1720 -90 1820 -90 {lab=bb}
N 1820 -120 1820 -100 {lab=bb}
N 1820 -100 1820 -90 {lab=bb}
N 1820 -100 2020 -100 {lab=bb}
N 2020 -150 2020 -100 {lab=bb}
N 2020 -100 2160 -100 {lab=bb}
N 2160 -100 2240 -100 {lab=bb}
N 2160 -100 2160 60 {lab=bb}
N 2160 60 2120 60 {lab=bb}
N 1720 0 1720 30 {lab=s_m}
N 1720 90 1720 200 {lab=vss}
N 1780 -150 1780 -110 {lab=bbn}
N 1780 -110 1980 -110 {lab=bbn}
N 1980 -120 1980 -110 {lab=bbn}
N 1980 -110 1980 -90 {lab=bbn}
N 1980 -90 2080 -90 {lab=bbn}
N 2080 -120 2080 -90 {lab=bbn}
N 2080 -90 2080 -60 {lab=bbn}
N 1980 -90 1980 130 {lab=bbn}
N 1980 130 1660 130 {lab=bbn}
N 1660 130 1660 60 {lab=bbn}
N 1660 60 1680 60 {lab=bbn}
N 1980 -400 1980 -180 {lab=vdd}
N 2080 -400 2080 -180 {lab=vdd}
N 2120 -150 2160 -150 {lab=op}
N 2120 -150 2120 -30 {lab=op}
N 2080 0 2080 30 {lab=r_m}
N 2080 90 2080 200 {lab=vss}
C {ipin.sym} -100 100 0 0 {name=p1000 lab=ref}
C {ipin.sym} -100 -90 0 0 {name=p1001 lab=fb}
C {opin.sym} 2240 -100 0 0 {name=p1002 lab=bb}
C {iopin.sym} -100 -400 0 1 {name=p1003 lab=vdd}
C {iopin.sym} -100 200 0 1 {name=p1004 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=MD1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -140 2 0 {name=l1 lab=vdd}
T {delay pair, first inverter: 0.3 um pmos only restores fbn after fb falls (not timed)} 140 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MD1N l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -40 2 0 {name=l2 lab=vss}
T {1.8 um: low threshold, so fb's slow rise switches it near 50 %} 140 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=MD2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -140 2 0 {name=l3 lab=vdd}
T {2.4 um lifts fbd into the input pair with a sharp edge} 340 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MD2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -40 2 0 {name=l4 lab=vss}
T {0.4 um only resets fbd after fb falls} 340 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=MPR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 540 -180 2 0 {name=l6 lab=vdd}
T {inner precharge 0.3 um: clears pi} 440 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -300 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 660 -300 2 0 {name=l8 lab=vdd}
T {precharge 0.5 um: 2 ns of ref low} 560 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 1 {name=MXP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 1 {name=MXN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=MIP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 2 0 {name=l11 lab=vss}
T {input pair 1.5 um: gain over the latch offset} 600 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MXP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -300 2 0 {name=l12 lab=vdd}
T {cross-coupled pmos 1 um, nmos 1 um: full swing, no static current after the decision} 840 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MXN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -200 2 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 1 {name=MIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 20 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 20 2 0 {name=l15 lab=vss}
T {tail 2 um: fast regeneration, small ref load} 920 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -300 0 1 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 2 0 {name=l16 lab=ref}
C {lab_pin.sym} 1140 -300 0 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -180 0 1 {name=MPR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -180 2 0 {name=l18 lab=ref}
C {lab_pin.sym} 1260 -180 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 660 -240 0 0 {name=l20 lab=on}
C {lab_pin.sym} 1140 -260 2 0 {name=l21 lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MRP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 2 0 {name=l22 lab=vdd}
T {diode pair sets vref about 0.75 V (a few uA)} 1320 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MRN l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -50 2 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MRC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 40 2 0 {name=l24 lab=vss}
T {gate capacitor 4/4 um holds vref against kickback} 1440 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=MSpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -150 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1640 -150 0 0 {name=l26 lab=on}
T {SR latch (NAND pair), 0.6 um each: on low sets bb, op low clears it} 1640 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MSpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 2 0 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -30 0 0 {name=MSna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=MSnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 60 2 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 1 {name=MRpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 1 {name=MRpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2160 -150 2 0 {name=l32 lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -30 0 1 {name=MRna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 1 {name=MRnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 60 0 0 {name=l34 lab=vss}
