v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8: CMOS divide-by-8 of ck (DCO/4, 2.0-2.35 GHz) to fb, a 4-bit Johnson counter of TSPC flops.} -400 -200 0 0 0.25 0.25 {}
T {Flop k stores n_k (inverting flop: n_k = not D_k); s_k = not n_k is the static, buffered state.} -400 -170 0 0 0.25 0.25 {}
T {D_k+1 = s_k, so n_k+1 <= n_k; D0 = nand(s3, run), so n0 <= not n3 while run: 8 states, one bit a step.} -400 -140 0 0 0.25 0.25 {}
T {Held (run = 0): n = 0000, s3..s0 = 1111; then s counts 1110 1100 1000 0000 0001 0011 0111 1111.} -400 -110 0 0 0.25 0.25 {}
T {Release (R4): en sampled on ref rise (flop R), retimed by one ck flop (C); inverters make en_r and run static.} -400 -80 0 0 0.25 0.25 {}
T {fb = s2 through two inverters (fbx, fb) rises on the 7th counted ck edge: 4 ns after the releasing ref edge within the ck grid.} -400 -50 0 0 0.25 0.25 {}
T {Simulated at tt 27 C 1.2 V, ck 2.0 and 2.35 GHz; at ss 125 C 1.14 V with ck 2.35 GHz (run folder deck div8_tb).} -400 -20 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p1000 lab=ck}
C {ipin.sym} -800 60 0 0 {name=p1001 lab=ref}
C {ipin.sym} -800 120 0 0 {name=p1002 lab=en}
C {opin.sym} -800 180 0 0 {name=p1003 lab=fb}
C {opin.sym} -800 240 0 0 {name=p1004 lab=s3}
C {opin.sym} -800 300 0 0 {name=p1005 lab=s2}
C {opin.sym} -800 360 0 0 {name=p1006 lab=s1}
C {opin.sym} -800 420 0 0 {name=p1007 lab=s0}
C {iopin.sym} -800 480 0 0 {name=p1008 lab=vdd}
C {iopin.sym} -800 540 0 0 {name=p1009 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF01 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=f0_a}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
T {TSPC flop 0: 0.6/0.3 um stage 1, 0.8 um stacked stage 2 so y falls before the stage-3 glitch grows} 60 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MF02 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=f0_x}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=f0_a}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MF03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=f0_x}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=d0}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MF04 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=f0_y}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MF05 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=f0_y}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=f0_x}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=f0_b}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MF06 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=f0_b}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MF07 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l24 lab=n0}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=f0_y}
C {lab_pin.sym} 2420 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MF08 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l28 lab=n0}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=f0_y}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=f0_c}
C {lab_pin.sym} 2820 0 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MF09 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l32 lab=f0_c}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 3220 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MI0p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l36 lab=s0}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=n0}
C {lab_pin.sym} 3620 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l39 lab=vdd}
T {state buffer: isolates the dynamic flop node from the wire to the logic and the next flop} 3660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MI0n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l40 lab=s0}
C {lab_pin.sym} -20 240 0 0 {name=l41 lab=n0}
C {lab_pin.sym} 20 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MF11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l44 lab=f1_a}
C {lab_pin.sym} 380 240 0 0 {name=l45 lab=s0}
C {lab_pin.sym} 420 210 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 420 240 0 0 {name=l47 lab=vdd}
T {TSPC flop 1: 0.6/0.3 um stage 1, 0.8 um stacked stage 2 so y falls before the stage-3 glitch grows} 460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=MF12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l48 lab=f1_x}
C {lab_pin.sym} 780 240 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 820 210 0 0 {name=l50 lab=f1_a}
C {lab_pin.sym} 820 240 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MF13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l52 lab=f1_x}
C {lab_pin.sym} 1180 240 0 0 {name=l53 lab=s0}
C {lab_pin.sym} 1220 270 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MF14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l56 lab=f1_y}
C {lab_pin.sym} 1580 240 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 1620 210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=MF15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l60 lab=f1_y}
C {lab_pin.sym} 1980 240 0 0 {name=l61 lab=f1_x}
C {lab_pin.sym} 2020 270 0 0 {name=l62 lab=f1_b}
C {lab_pin.sym} 2020 240 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=MF16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 0 {name=l64 lab=f1_b}
C {lab_pin.sym} 2380 240 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 2420 270 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2420 240 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MF17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l68 lab=n1}
C {lab_pin.sym} 2780 240 0 0 {name=l69 lab=f1_y}
C {lab_pin.sym} 2820 210 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2820 240 0 0 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 240 0 0 {name=MF18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 210 0 0 {name=l72 lab=n1}
C {lab_pin.sym} 3180 240 0 0 {name=l73 lab=f1_y}
C {lab_pin.sym} 3220 270 0 0 {name=l74 lab=f1_c}
C {lab_pin.sym} 3220 240 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 240 0 0 {name=MF19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 210 0 0 {name=l76 lab=f1_c}
C {lab_pin.sym} 3580 240 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 3620 270 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 3620 240 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MI1p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l80 lab=s1}
C {lab_pin.sym} -20 480 0 0 {name=l81 lab=n1}
C {lab_pin.sym} 20 450 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l83 lab=vdd}
T {state buffer: isolates the dynamic flop node from the wire to the logic and the next flop} 60 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MI1n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l84 lab=s1}
C {lab_pin.sym} 380 480 0 0 {name=l85 lab=n1}
C {lab_pin.sym} 420 510 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MF21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l88 lab=f2_a}
C {lab_pin.sym} 780 480 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 820 450 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=l91 lab=vdd}
T {TSPC flop 2: 0.6/0.3 um stage 1, 0.8 um stacked stage 2 so y falls before the stage-3 glitch grows} 860 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MF22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l92 lab=f2_x}
C {lab_pin.sym} 1180 480 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 1220 450 0 0 {name=l94 lab=f2_a}
C {lab_pin.sym} 1220 480 0 0 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MF23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l96 lab=f2_x}
C {lab_pin.sym} 1580 480 0 0 {name=l97 lab=s1}
C {lab_pin.sym} 1620 510 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=MF24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l100 lab=f2_y}
C {lab_pin.sym} 1980 480 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 2020 450 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 480 0 0 {name=MF25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 0 {name=l104 lab=f2_y}
C {lab_pin.sym} 2380 480 0 0 {name=l105 lab=f2_x}
C {lab_pin.sym} 2420 510 0 0 {name=l106 lab=f2_b}
C {lab_pin.sym} 2420 480 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=MF26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 0 {name=l108 lab=f2_b}
C {lab_pin.sym} 2780 480 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 2820 510 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2820 480 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 480 0 0 {name=MF27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 510 0 0 {name=l112 lab=n2}
C {lab_pin.sym} 3180 480 0 0 {name=l113 lab=f2_y}
C {lab_pin.sym} 3220 450 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 3220 480 0 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 480 0 0 {name=MF28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 450 0 0 {name=l116 lab=n2}
C {lab_pin.sym} 3580 480 0 0 {name=l117 lab=f2_y}
C {lab_pin.sym} 3620 510 0 0 {name=l118 lab=f2_c}
C {lab_pin.sym} 3620 480 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MF29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l120 lab=f2_c}
C {lab_pin.sym} -20 720 0 0 {name=l121 lab=ck}
C {lab_pin.sym} 20 750 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MI2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l124 lab=s2}
C {lab_pin.sym} 380 720 0 0 {name=l125 lab=n2}
C {lab_pin.sym} 420 690 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l127 lab=vdd}
T {state buffer: isolates the dynamic flop node from the wire to the logic and the next flop} 460 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MI2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l128 lab=s2}
C {lab_pin.sym} 780 720 0 0 {name=l129 lab=n2}
C {lab_pin.sym} 820 750 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MF31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l132 lab=f3_a}
C {lab_pin.sym} 1180 720 0 0 {name=l133 lab=s2}
C {lab_pin.sym} 1220 690 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=l135 lab=vdd}
T {TSPC flop 3: 0.6/0.3 um stage 1, 0.8 um stacked stage 2 so y falls before the stage-3 glitch grows} 1260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MF32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l136 lab=f3_x}
C {lab_pin.sym} 1580 720 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 1620 690 0 0 {name=l138 lab=f3_a}
C {lab_pin.sym} 1620 720 0 0 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=MF33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l140 lab=f3_x}
C {lab_pin.sym} 1980 720 0 0 {name=l141 lab=s2}
C {lab_pin.sym} 2020 750 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2020 720 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=MF34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 0 {name=l144 lab=f3_y}
C {lab_pin.sym} 2380 720 0 0 {name=l145 lab=ck}
C {lab_pin.sym} 2420 690 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 2420 720 0 0 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 720 0 0 {name=MF35 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 690 0 0 {name=l148 lab=f3_y}
C {lab_pin.sym} 2780 720 0 0 {name=l149 lab=f3_x}
C {lab_pin.sym} 2820 750 0 0 {name=l150 lab=f3_b}
C {lab_pin.sym} 2820 720 0 0 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 720 0 0 {name=MF36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 690 0 0 {name=l152 lab=f3_b}
C {lab_pin.sym} 3180 720 0 0 {name=l153 lab=ck}
C {lab_pin.sym} 3220 750 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 3220 720 0 0 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 720 0 0 {name=MF37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 750 0 0 {name=l156 lab=n3}
C {lab_pin.sym} 3580 720 0 0 {name=l157 lab=f3_y}
C {lab_pin.sym} 3620 690 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 3620 720 0 0 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MF38 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l160 lab=n3}
C {lab_pin.sym} -20 960 0 0 {name=l161 lab=f3_y}
C {lab_pin.sym} 20 990 0 0 {name=l162 lab=f3_c}
C {lab_pin.sym} 20 960 0 0 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MF39 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l164 lab=f3_c}
C {lab_pin.sym} 380 960 0 0 {name=l165 lab=ck}
C {lab_pin.sym} 420 990 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MI3p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l168 lab=s3}
C {lab_pin.sym} 780 960 0 0 {name=l169 lab=n3}
C {lab_pin.sym} 820 930 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=l171 lab=vdd}
T {state buffer: isolates the dynamic flop node from the wire to the logic and the next flop} 860 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MI3n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l172 lab=s3}
C {lab_pin.sym} 1180 960 0 0 {name=l173 lab=n3}
C {lab_pin.sym} 1220 990 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MG0pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l176 lab=d0}
C {lab_pin.sym} 1580 960 0 0 {name=l177 lab=s3}
C {lab_pin.sym} 1620 930 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=l179 lab=vdd}
T {Johnson feedback with synchronous hold: d0 = 1 (n0 = 0) while run = 0} 1660 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=MG0pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 990 0 0 {name=l180 lab=d0}
C {lab_pin.sym} 1980 960 0 0 {name=l181 lab=run}
C {lab_pin.sym} 2020 930 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 2020 960 0 0 {name=l183 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MG0na l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l184 lab=d0}
C {lab_pin.sym} 2380 960 0 0 {name=l185 lab=s3}
C {lab_pin.sym} 2420 990 0 0 {name=l186 lab=g0_m}
C {lab_pin.sym} 2420 960 0 0 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 960 0 0 {name=MG0nb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l188 lab=g0_m}
C {lab_pin.sym} 2780 960 0 0 {name=l189 lab=run}
C {lab_pin.sym} 2820 990 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2820 960 0 0 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 960 0 0 {name=MIFp l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 990 0 0 {name=l192 lab=fb}
C {lab_pin.sym} 3180 960 0 0 {name=l193 lab=fbx}
C {lab_pin.sym} 3220 930 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 3220 960 0 0 {name=l195 lab=vdd}
T {fb driver 3.2/1.6 um: a full-swing edge into the 10 fF wire, bbpd and retime, fed from fbx} 3260 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 960 0 0 {name=MIFn l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l196 lab=fb}
C {lab_pin.sym} 3580 960 0 0 {name=l197 lab=fbx}
C {lab_pin.sym} 3620 990 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 3620 960 0 0 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l200 lab=r_a}
C {lab_pin.sym} -20 1200 0 0 {name=l201 lab=en}
C {lab_pin.sym} 20 1170 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l203 lab=vdd}
T {R: en sampled on the rising edge of ref (en comes from clk_log logic, settled 3 ns before)} 60 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l204 lab=r_x}
C {lab_pin.sym} 380 1200 0 0 {name=l205 lab=ref}
C {lab_pin.sym} 420 1170 0 0 {name=l206 lab=r_a}
C {lab_pin.sym} 420 1200 0 0 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l208 lab=r_x}
C {lab_pin.sym} 780 1200 0 0 {name=l209 lab=en}
C {lab_pin.sym} 820 1230 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MR4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l212 lab=r_y}
C {lab_pin.sym} 1180 1200 0 0 {name=l213 lab=ref}
C {lab_pin.sym} 1220 1170 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MR5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l216 lab=r_y}
C {lab_pin.sym} 1580 1200 0 0 {name=l217 lab=r_x}
C {lab_pin.sym} 1620 1230 0 0 {name=l218 lab=r_b}
C {lab_pin.sym} 1620 1200 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MR6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l220 lab=r_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l221 lab=ref}
C {lab_pin.sym} 2020 1230 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MR7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=l224 lab=en_rb}
C {lab_pin.sym} 2380 1200 0 0 {name=l225 lab=r_y}
C {lab_pin.sym} 2420 1170 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MR8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l228 lab=en_rb}
C {lab_pin.sym} 2780 1200 0 0 {name=l229 lab=r_y}
C {lab_pin.sym} 2820 1230 0 0 {name=l230 lab=r_c}
C {lab_pin.sym} 2820 1200 0 0 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MR9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 0 {name=l232 lab=r_c}
C {lab_pin.sym} 3180 1200 0 0 {name=l233 lab=ref}
C {lab_pin.sym} 3220 1230 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 3220 1200 0 0 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=MIEp l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 0 {name=l236 lab=en_r}
C {lab_pin.sym} 3580 1200 0 0 {name=l237 lab=en_rb}
C {lab_pin.sym} 3620 1170 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 3620 1200 0 0 {name=l239 lab=vdd}
T {static en_r; weak on purpose: its delay centres the release window on the ck grid} 3660 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MIEn l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l240 lab=en_r}
C {lab_pin.sym} -20 1440 0 0 {name=l241 lab=en_rb}
C {lab_pin.sym} 20 1470 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=MC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l244 lab=c_a}
C {lab_pin.sym} 380 1440 0 0 {name=l245 lab=en_r}
C {lab_pin.sym} 420 1410 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 420 1440 0 0 {name=l247 lab=vdd}
T {C: the ref-domain release retimed into ck; 400 ps to resolve before the counter samples} 460 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=MC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l248 lab=c_x}
C {lab_pin.sym} 780 1440 0 0 {name=l249 lab=ck}
C {lab_pin.sym} 820 1410 0 0 {name=l250 lab=c_a}
C {lab_pin.sym} 820 1440 0 0 {name=l251 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l252 lab=c_x}
C {lab_pin.sym} 1180 1440 0 0 {name=l253 lab=en_r}
C {lab_pin.sym} 1220 1470 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1220 1440 0 0 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=MC4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l256 lab=c_y}
C {lab_pin.sym} 1580 1440 0 0 {name=l257 lab=ck}
C {lab_pin.sym} 1620 1410 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 1620 1440 0 0 {name=l259 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1440 0 0 {name=MC5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 0 {name=l260 lab=c_y}
C {lab_pin.sym} 1980 1440 0 0 {name=l261 lab=c_x}
C {lab_pin.sym} 2020 1470 0 0 {name=l262 lab=c_b}
C {lab_pin.sym} 2020 1440 0 0 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1440 0 0 {name=MC6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 0 {name=l264 lab=c_b}
C {lab_pin.sym} 2380 1440 0 0 {name=l265 lab=ck}
C {lab_pin.sym} 2420 1470 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 2420 1440 0 0 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1440 0 0 {name=MC7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l268 lab=run_b}
C {lab_pin.sym} 2780 1440 0 0 {name=l269 lab=c_y}
C {lab_pin.sym} 2820 1410 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 2820 1440 0 0 {name=l271 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1440 0 0 {name=MC8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1410 0 0 {name=l272 lab=run_b}
C {lab_pin.sym} 3180 1440 0 0 {name=l273 lab=c_y}
C {lab_pin.sym} 3220 1470 0 0 {name=l274 lab=c_c}
C {lab_pin.sym} 3220 1440 0 0 {name=l275 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1440 0 0 {name=MC9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1410 0 0 {name=l276 lab=c_c}
C {lab_pin.sym} 3580 1440 0 0 {name=l277 lab=ck}
C {lab_pin.sym} 3620 1470 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 3620 1440 0 0 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MIRp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l280 lab=run}
C {lab_pin.sym} -20 1680 0 0 {name=l281 lab=run_b}
C {lab_pin.sym} 20 1650 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 20 1680 0 0 {name=l283 lab=vdd}
T {static run: the dynamic flop node never drives the feedback gate directly} 60 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1680 0 0 {name=MIRn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l284 lab=run}
C {lab_pin.sym} 380 1680 0 0 {name=l285 lab=run_b}
C {lab_pin.sym} 420 1710 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 420 1680 0 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1680 0 0 {name=MIBp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1710 0 0 {name=l288 lab=fbx}
C {lab_pin.sym} 780 1680 0 0 {name=l289 lab=s2}
C {lab_pin.sym} 820 1650 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 820 1680 0 0 {name=l291 lab=vdd}
T {fb predriver 1.2/0.6 um from s2, the static state: n2 is dynamic and falls only to about 0.1 V, which gave fb a 180 ps edge} 860 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=MIBn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l292 lab=fbx}
C {lab_pin.sym} 1180 1680 0 0 {name=l293 lab=s2}
C {lab_pin.sym} 1220 1710 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1220 1680 0 0 {name=l295 lab=vss}
