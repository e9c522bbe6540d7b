v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retime: clk_log = ref/2 (TSPC toggle); bb retimed on the falling edge of ref, 2 ns from its settling either side.} -400 -200 0 0 0.25 0.25 {}
T {bb0 = decision of the last ref edge, bb1 = the one before; both change at ref fall, so at a clk_log rising} -400 -170 0 0 0.25 0.25 {}
T {edge they hold the pair (earlier, later) sampled 2 and 1 reference cycles before, stable about 1.9 ns either side.} -400 -140 0 0 0.25 0.25 {}
T {Watchdog (R9): clk_log sampled on fb fall by three flops; while ref runs the samples alternate, so q1 = q2 = q3;} -400 -110 0 0 0.25 0.25 {}
T {three equal clk_log samples in a row (ref stopped) make q mixed, registered on fb: refok low; rst_n low forces refok low.} -400 -80 0 0 0.25 0.25 {}
T {clk_log runs through reset so the logic sees clock edges while rst_n is low.} -400 -50 0 0 0.25 0.25 {}
T {Simulated at tt 27 C 1.2 V (bb 200 ps after ref) and ss 125 C 1.14 V (bb 300 ps after ref), ref stopped 100-200 ns.} -400 -20 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p1000 lab=ref}
C {ipin.sym} -800 60 0 0 {name=p1001 lab=fb}
C {ipin.sym} -800 120 0 0 {name=p1002 lab=bb}
C {ipin.sym} -800 180 0 0 {name=p1003 lab=rst_n}
C {opin.sym} -800 240 0 0 {name=p1004 lab=bb1}
C {opin.sym} -800 300 0 0 {name=p1005 lab=bb0}
C {opin.sym} -800 360 0 0 {name=p1006 lab=clk_log}
C {opin.sym} -800 420 0 0 {name=p1007 lab=refok}
C {iopin.sym} -800 480 0 0 {name=p1008 lab=vdd}
C {iopin.sym} -800 540 0 0 {name=p1009 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=t_a}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=tq}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
T {toggle: the flop fed by its own output divides ref by 2} 60 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=t_x}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=t_a}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=t_x}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=tq}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=t_y}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MT5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=t_y}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=t_x}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=t_b}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MT6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=t_b}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MT7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l24 lab=tq}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=t_y}
C {lab_pin.sym} 2420 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MT8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l28 lab=tq}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=t_y}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=t_c}
C {lab_pin.sym} 2820 0 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MT9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l32 lab=t_c}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 3220 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MITp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l36 lab=clk_log}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=tq}
C {lab_pin.sym} 3620 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l39 lab=vdd}
T {clk_log driver: the logic clock net} 3660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MITn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l40 lab=clk_log}
C {lab_pin.sym} -20 240 0 0 {name=l41 lab=tq}
C {lab_pin.sym} 20 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l44 lab=a_a}
C {lab_pin.sym} 380 240 0 0 {name=l45 lab=bb}
C {lab_pin.sym} 420 270 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l47 lab=vss}
T {A: bb on ref fall, mid-way through its 100-300 ps to 4.1 ns valid window} 460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l48 lab=a_x}
C {lab_pin.sym} 780 240 0 0 {name=l49 lab=ref}
C {lab_pin.sym} 820 270 0 0 {name=l50 lab=a_a}
C {lab_pin.sym} 820 240 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l52 lab=a_x}
C {lab_pin.sym} 1180 240 0 0 {name=l53 lab=bb}
C {lab_pin.sym} 1220 210 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l56 lab=a_y}
C {lab_pin.sym} 1580 240 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 1620 270 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MA5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l60 lab=a_y}
C {lab_pin.sym} 1980 240 0 0 {name=l61 lab=a_x}
C {lab_pin.sym} 2020 210 0 0 {name=l62 lab=a_b}
C {lab_pin.sym} 2020 240 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 240 0 0 {name=MA6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l64 lab=a_b}
C {lab_pin.sym} 2380 240 0 0 {name=l65 lab=ref}
C {lab_pin.sym} 2420 210 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2420 240 0 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 0 {name=l68 lab=an}
C {lab_pin.sym} 2780 240 0 0 {name=l69 lab=a_y}
C {lab_pin.sym} 2820 270 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2820 240 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 240 0 0 {name=MA8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l72 lab=an}
C {lab_pin.sym} 3180 240 0 0 {name=l73 lab=a_y}
C {lab_pin.sym} 3220 210 0 0 {name=l74 lab=a_c}
C {lab_pin.sym} 3220 240 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 240 0 0 {name=MA9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l76 lab=a_c}
C {lab_pin.sym} 3580 240 0 0 {name=l77 lab=ref}
C {lab_pin.sym} 3620 210 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 3620 240 0 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MIAp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l80 lab=bb0}
C {lab_pin.sym} -20 480 0 0 {name=l81 lab=an}
C {lab_pin.sym} 20 450 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l83 lab=vdd}
T {bb0 driver} 60 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MIAn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l84 lab=bb0}
C {lab_pin.sym} 380 480 0 0 {name=l85 lab=an}
C {lab_pin.sym} 420 510 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l88 lab=b_a}
C {lab_pin.sym} 780 480 0 0 {name=l89 lab=bb0}
C {lab_pin.sym} 820 510 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l91 lab=vss}
T {B: the previous decision} 860 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l92 lab=b_x}
C {lab_pin.sym} 1180 480 0 0 {name=l93 lab=ref}
C {lab_pin.sym} 1220 510 0 0 {name=l94 lab=b_a}
C {lab_pin.sym} 1220 480 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l96 lab=b_x}
C {lab_pin.sym} 1580 480 0 0 {name=l97 lab=bb0}
C {lab_pin.sym} 1620 450 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l100 lab=b_y}
C {lab_pin.sym} 1980 480 0 0 {name=l101 lab=ref}
C {lab_pin.sym} 2020 510 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 480 0 0 {name=MB5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 510 0 0 {name=l104 lab=b_y}
C {lab_pin.sym} 2380 480 0 0 {name=l105 lab=b_x}
C {lab_pin.sym} 2420 450 0 0 {name=l106 lab=b_b}
C {lab_pin.sym} 2420 480 0 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=MB6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 510 0 0 {name=l108 lab=b_b}
C {lab_pin.sym} 2780 480 0 0 {name=l109 lab=ref}
C {lab_pin.sym} 2820 450 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2820 480 0 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 480 0 0 {name=MB7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 450 0 0 {name=l112 lab=bn}
C {lab_pin.sym} 3180 480 0 0 {name=l113 lab=b_y}
C {lab_pin.sym} 3220 510 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 3220 480 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 480 0 0 {name=MB8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 0 {name=l116 lab=bn}
C {lab_pin.sym} 3580 480 0 0 {name=l117 lab=b_y}
C {lab_pin.sym} 3620 450 0 0 {name=l118 lab=b_c}
C {lab_pin.sym} 3620 480 0 0 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MB9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l120 lab=b_c}
C {lab_pin.sym} -20 720 0 0 {name=l121 lab=ref}
C {lab_pin.sym} 20 690 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MIBp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l124 lab=bb1}
C {lab_pin.sym} 380 720 0 0 {name=l125 lab=bn}
C {lab_pin.sym} 420 690 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 420 720 0 0 {name=l127 lab=vdd}
T {bb1 driver} 460 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MIBn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l128 lab=bb1}
C {lab_pin.sym} 780 720 0 0 {name=l129 lab=bn}
C {lab_pin.sym} 820 750 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MW11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l132 lab=w1_a}
C {lab_pin.sym} 1180 720 0 0 {name=l133 lab=clk_log}
C {lab_pin.sym} 1220 750 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l135 lab=vss}
T {watchdog samples on fb fall: 2 ns from the clk_log edges once locked} 1260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MW12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l136 lab=w1_x}
C {lab_pin.sym} 1580 720 0 0 {name=l137 lab=fb}
C {lab_pin.sym} 1620 750 0 0 {name=l138 lab=w1_a}
C {lab_pin.sym} 1620 720 0 0 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 720 0 0 {name=MW13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l140 lab=w1_x}
C {lab_pin.sym} 1980 720 0 0 {name=l141 lab=clk_log}
C {lab_pin.sym} 2020 690 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2020 720 0 0 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 720 0 0 {name=MW14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 690 0 0 {name=l144 lab=w1_y}
C {lab_pin.sym} 2380 720 0 0 {name=l145 lab=fb}
C {lab_pin.sym} 2420 750 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2420 720 0 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=MW15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 0 {name=l148 lab=w1_y}
C {lab_pin.sym} 2780 720 0 0 {name=l149 lab=w1_x}
C {lab_pin.sym} 2820 690 0 0 {name=l150 lab=w1_b}
C {lab_pin.sym} 2820 720 0 0 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 720 0 0 {name=MW16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 750 0 0 {name=l152 lab=w1_b}
C {lab_pin.sym} 3180 720 0 0 {name=l153 lab=fb}
C {lab_pin.sym} 3220 690 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 3220 720 0 0 {name=l155 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 720 0 0 {name=MW17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 690 0 0 {name=l156 lab=q1}
C {lab_pin.sym} 3580 720 0 0 {name=l157 lab=w1_y}
C {lab_pin.sym} 3620 750 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 3620 720 0 0 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MW18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l160 lab=q1}
C {lab_pin.sym} -20 960 0 0 {name=l161 lab=w1_y}
C {lab_pin.sym} 20 930 0 0 {name=l162 lab=w1_c}
C {lab_pin.sym} 20 960 0 0 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MW19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l164 lab=w1_c}
C {lab_pin.sym} 380 960 0 0 {name=l165 lab=fb}
C {lab_pin.sym} 420 930 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l167 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MW21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l168 lab=w2_a}
C {lab_pin.sym} 780 960 0 0 {name=l169 lab=q1}
C {lab_pin.sym} 820 990 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MW22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l172 lab=w2_x}
C {lab_pin.sym} 1180 960 0 0 {name=l173 lab=fb}
C {lab_pin.sym} 1220 990 0 0 {name=l174 lab=w2_a}
C {lab_pin.sym} 1220 960 0 0 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MW23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l176 lab=w2_x}
C {lab_pin.sym} 1580 960 0 0 {name=l177 lab=q1}
C {lab_pin.sym} 1620 930 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=l179 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MW24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l180 lab=w2_y}
C {lab_pin.sym} 1980 960 0 0 {name=l181 lab=fb}
C {lab_pin.sym} 2020 990 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2020 960 0 0 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 960 0 0 {name=MW25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 990 0 0 {name=l184 lab=w2_y}
C {lab_pin.sym} 2380 960 0 0 {name=l185 lab=w2_x}
C {lab_pin.sym} 2420 930 0 0 {name=l186 lab=w2_b}
C {lab_pin.sym} 2420 960 0 0 {name=l187 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=MW26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 990 0 0 {name=l188 lab=w2_b}
C {lab_pin.sym} 2780 960 0 0 {name=l189 lab=fb}
C {lab_pin.sym} 2820 930 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 2820 960 0 0 {name=l191 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 960 0 0 {name=MW27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l192 lab=q2}
C {lab_pin.sym} 3180 960 0 0 {name=l193 lab=w2_y}
C {lab_pin.sym} 3220 990 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 3220 960 0 0 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 960 0 0 {name=MW28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 990 0 0 {name=l196 lab=q2}
C {lab_pin.sym} 3580 960 0 0 {name=l197 lab=w2_y}
C {lab_pin.sym} 3620 930 0 0 {name=l198 lab=w2_c}
C {lab_pin.sym} 3620 960 0 0 {name=l199 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MW29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l200 lab=w2_c}
C {lab_pin.sym} -20 1200 0 0 {name=l201 lab=fb}
C {lab_pin.sym} 20 1170 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MW31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l204 lab=w3_a}
C {lab_pin.sym} 380 1200 0 0 {name=l205 lab=q2}
C {lab_pin.sym} 420 1230 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MW32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l208 lab=w3_x}
C {lab_pin.sym} 780 1200 0 0 {name=l209 lab=fb}
C {lab_pin.sym} 820 1230 0 0 {name=l210 lab=w3_a}
C {lab_pin.sym} 820 1200 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MW33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l212 lab=w3_x}
C {lab_pin.sym} 1180 1200 0 0 {name=l213 lab=q2}
C {lab_pin.sym} 1220 1170 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MW34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l216 lab=w3_y}
C {lab_pin.sym} 1580 1200 0 0 {name=l217 lab=fb}
C {lab_pin.sym} 1620 1230 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MW35 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l220 lab=w3_y}
C {lab_pin.sym} 1980 1200 0 0 {name=l221 lab=w3_x}
C {lab_pin.sym} 2020 1170 0 0 {name=l222 lab=w3_b}
C {lab_pin.sym} 2020 1200 0 0 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MW36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=l224 lab=w3_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l225 lab=fb}
C {lab_pin.sym} 2420 1170 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MW37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l228 lab=q3}
C {lab_pin.sym} 2780 1200 0 0 {name=l229 lab=w3_y}
C {lab_pin.sym} 2820 1230 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=MW38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 0 {name=l232 lab=q3}
C {lab_pin.sym} 3180 1200 0 0 {name=l233 lab=w3_y}
C {lab_pin.sym} 3220 1170 0 0 {name=l234 lab=w3_c}
C {lab_pin.sym} 3220 1200 0 0 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=MW39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 0 {name=l236 lab=w3_c}
C {lab_pin.sym} 3580 1200 0 0 {name=l237 lab=fb}
C {lab_pin.sym} 3620 1170 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 3620 1200 0 0 {name=l239 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MGAp0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l240 lab=wx}
C {lab_pin.sym} -20 1440 0 0 {name=l241 lab=q1}
C {lab_pin.sym} 20 1410 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l243 lab=vdd}
T {wx low: all ones} 60 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=MGAp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l244 lab=wx}
C {lab_pin.sym} 380 1440 0 0 {name=l245 lab=q2}
C {lab_pin.sym} 420 1410 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 420 1440 0 0 {name=l247 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=MGAp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l248 lab=wx}
C {lab_pin.sym} 780 1440 0 0 {name=l249 lab=q3}
C {lab_pin.sym} 820 1410 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 820 1440 0 0 {name=l251 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MGAn0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l252 lab=wx}
C {lab_pin.sym} 1180 1440 0 0 {name=l253 lab=q1}
C {lab_pin.sym} 1220 1470 0 0 {name=l254 lab=ga_m1}
C {lab_pin.sym} 1220 1440 0 0 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MGAn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 0 {name=l256 lab=ga_m1}
C {lab_pin.sym} 1580 1440 0 0 {name=l257 lab=q2}
C {lab_pin.sym} 1620 1470 0 0 {name=l258 lab=ga_m2}
C {lab_pin.sym} 1620 1440 0 0 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1440 0 0 {name=MGAn2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 0 {name=l260 lab=ga_m2}
C {lab_pin.sym} 1980 1440 0 0 {name=l261 lab=q3}
C {lab_pin.sym} 2020 1470 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2020 1440 0 0 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1440 0 0 {name=MGBp2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l264 lab=gb_m2}
C {lab_pin.sym} 2380 1440 0 0 {name=l265 lab=q3}
C {lab_pin.sym} 2420 1410 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 2420 1440 0 0 {name=l267 lab=vdd}
T {wy high: all zeros} 2460 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1440 0 0 {name=MGBp1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l268 lab=gb_m1}
C {lab_pin.sym} 2780 1440 0 0 {name=l269 lab=q2}
C {lab_pin.sym} 2820 1410 0 0 {name=l270 lab=gb_m2}
C {lab_pin.sym} 2820 1440 0 0 {name=l271 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1440 0 0 {name=MGBp0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 0 {name=l272 lab=wy}
C {lab_pin.sym} 3180 1440 0 0 {name=l273 lab=q1}
C {lab_pin.sym} 3220 1410 0 0 {name=l274 lab=gb_m1}
C {lab_pin.sym} 3220 1440 0 0 {name=l275 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1440 0 0 {name=MGBn0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1410 0 0 {name=l276 lab=wy}
C {lab_pin.sym} 3580 1440 0 0 {name=l277 lab=q1}
C {lab_pin.sym} 3620 1470 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 3620 1440 0 0 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MGBn1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l280 lab=wy}
C {lab_pin.sym} -20 1680 0 0 {name=l281 lab=q2}
C {lab_pin.sym} 20 1710 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1680 0 0 {name=MGBn2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l284 lab=wy}
C {lab_pin.sym} 380 1680 0 0 {name=l285 lab=q3}
C {lab_pin.sym} 420 1710 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 420 1680 0 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1680 0 0 {name=MIYp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1710 0 0 {name=l288 lab=wyb}
C {lab_pin.sym} 780 1680 0 0 {name=l289 lab=wy}
C {lab_pin.sym} 820 1650 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 820 1680 0 0 {name=l291 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=MIYn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l292 lab=wyb}
C {lab_pin.sym} 1180 1680 0 0 {name=l293 lab=wy}
C {lab_pin.sym} 1220 1710 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1220 1680 0 0 {name=l295 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1680 0 0 {name=MGCpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l296 lab=weq}
C {lab_pin.sym} 1580 1680 0 0 {name=l297 lab=wx}
C {lab_pin.sym} 1620 1650 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 1620 1680 0 0 {name=l299 lab=vdd}
T {weq = q1 = q2 = q3: clk_log alternated over the last three samples} 1660 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1680 0 0 {name=MGCpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1710 0 0 {name=l300 lab=weq}
C {lab_pin.sym} 1980 1680 0 0 {name=l301 lab=wyb}
C {lab_pin.sym} 2020 1650 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 2020 1680 0 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1680 0 0 {name=MGCna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1650 0 0 {name=l304 lab=weq}
C {lab_pin.sym} 2380 1680 0 0 {name=l305 lab=wx}
C {lab_pin.sym} 2420 1710 0 0 {name=l306 lab=gc_m}
C {lab_pin.sym} 2420 1680 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1680 0 0 {name=MGCnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1650 0 0 {name=l308 lab=gc_m}
C {lab_pin.sym} 2780 1680 0 0 {name=l309 lab=wyb}
C {lab_pin.sym} 2820 1710 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 2820 1680 0 0 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1680 0 0 {name=MW41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1650 0 0 {name=l312 lab=w4_a}
C {lab_pin.sym} 3180 1680 0 0 {name=l313 lab=weq}
C {lab_pin.sym} 3220 1710 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 3220 1680 0 0 {name=l315 lab=vss}
T {registered so refok never glitches} 3260 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1680 0 0 {name=MW42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1650 0 0 {name=l316 lab=w4_x}
C {lab_pin.sym} 3580 1680 0 0 {name=l317 lab=fb}
C {lab_pin.sym} 3620 1710 0 0 {name=l318 lab=w4_a}
C {lab_pin.sym} 3620 1680 0 0 {name=l319 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MW43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l320 lab=w4_x}
C {lab_pin.sym} -20 1920 0 0 {name=l321 lab=weq}
C {lab_pin.sym} 20 1890 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l323 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1920 0 0 {name=MW44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l324 lab=w4_y}
C {lab_pin.sym} 380 1920 0 0 {name=l325 lab=fb}
C {lab_pin.sym} 420 1950 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 420 1920 0 0 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1920 0 0 {name=MW45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1950 0 0 {name=l328 lab=w4_y}
C {lab_pin.sym} 780 1920 0 0 {name=l329 lab=w4_x}
C {lab_pin.sym} 820 1890 0 0 {name=l330 lab=w4_b}
C {lab_pin.sym} 820 1920 0 0 {name=l331 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MW46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l332 lab=w4_b}
C {lab_pin.sym} 1180 1920 0 0 {name=l333 lab=fb}
C {lab_pin.sym} 1220 1890 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 1220 1920 0 0 {name=l335 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1920 0 0 {name=MW47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l336 lab=okq}
C {lab_pin.sym} 1580 1920 0 0 {name=l337 lab=w4_y}
C {lab_pin.sym} 1620 1950 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 1620 1920 0 0 {name=l339 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1920 0 0 {name=MW48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1950 0 0 {name=l340 lab=okq}
C {lab_pin.sym} 1980 1920 0 0 {name=l341 lab=w4_y}
C {lab_pin.sym} 2020 1890 0 0 {name=l342 lab=w4_c}
C {lab_pin.sym} 2020 1920 0 0 {name=l343 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1920 0 0 {name=MW49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1950 0 0 {name=l344 lab=w4_c}
C {lab_pin.sym} 2380 1920 0 0 {name=l345 lab=fb}
C {lab_pin.sym} 2420 1890 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 2420 1920 0 0 {name=l347 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1920 0 0 {name=MIRSp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1950 0 0 {name=l348 lab=rst}
C {lab_pin.sym} 2780 1920 0 0 {name=l349 lab=rst_n}
C {lab_pin.sym} 2820 1890 0 0 {name=l350 lab=vdd}
C {lab_pin.sym} 2820 1920 0 0 {name=l351 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1920 0 0 {name=MIRSn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1890 0 0 {name=l352 lab=rst}
C {lab_pin.sym} 3180 1920 0 0 {name=l353 lab=rst_n}
C {lab_pin.sym} 3220 1950 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 3220 1920 0 0 {name=l355 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1920 0 0 {name=MGOpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1950 0 0 {name=l356 lab=go_m}
C {lab_pin.sym} 3580 1920 0 0 {name=l357 lab=rst}
C {lab_pin.sym} 3620 1890 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 3620 1920 0 0 {name=l359 lab=vdd}
T {refok = registered ok and not reset} 3660 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MGOpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l360 lab=refok}
C {lab_pin.sym} -20 2160 0 0 {name=l361 lab=okq}
C {lab_pin.sym} 20 2130 0 0 {name=l362 lab=go_m}
C {lab_pin.sym} 20 2160 0 0 {name=l363 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2160 0 0 {name=MGOna l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l364 lab=refok}
C {lab_pin.sym} 380 2160 0 0 {name=l365 lab=okq}
C {lab_pin.sym} 420 2190 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 420 2160 0 0 {name=l367 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2160 0 0 {name=MGOnb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l368 lab=refok}
C {lab_pin.sym} 780 2160 0 0 {name=l369 lab=rst}
C {lab_pin.sym} 820 2190 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 820 2160 0 0 {name=l371 lab=vss}
