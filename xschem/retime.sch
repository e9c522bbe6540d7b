v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retime: static master-slave flops of pass gates, each latch held by a weak keeper inverter, so no node rests on its charge (design review R14).} -600 -1700 0 0 0.3 0.3 {}
T {Clock phases are made once a clock domain and shared: rn, rp from ref; fn, fp from fb. Each latch is open while the phase on its nmos is high.} -600 -1660 0 0 0.3 0.3 {}
T {clk_log = ref/2: flop T toggles on ref rising, never reset. bb0 = bb on ref falling (flop A), bb1 = the one before (flop B); both change at ref falling,} -600 -1620 0 0 0.3 0.3 {}
T {2 ns from bbpd's decision on ref rising, so at a clk_log rising edge the pair (bb1 earlier, bb0 later) has been still for half a period.} -600 -1580 0 0 0.3 0.3 {}
T {Watchdog: clk_log sampled on fb falling by W1, W2, W3 (q1, q2, q3). ok = q1, q2, q3 not all equal, from pass gates (no series stack to float); registered on fb falling} -600 -1540 0 0 0.3 0.3 {}
T {by flop K into refok, so refok never glitches. rst_n low forces refok low at once (nor) and clears K's master (nand), so refok rises again only on an fb edge.} -600 -1500 0 0 0.3 0.3 {}
T {Sizes: edges no faster than needed at 250 MHz, since a static gate's output overshoots the rail when its input edge is fast (thin-oxide limit 1.32 V).} -600 -1460 0 0 0.3 0.3 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 400 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -430 0 0 {name=p3 lab=bb}
C {ipin.sym} -600 1400 0 0 {name=p4 lab=rst_n}
C {opin.sym} 5400 -400 0 0 {name=p5 lab=bb1}
C {opin.sym} 5400 100 0 0 {name=p6 lab=bb0}
C {opin.sym} 5400 -1000 0 0 {name=p7 lab=clk_log}
C {opin.sym} 5400 540 0 0 {name=p8 lab=refok}
C {iopin.sym} -600 -1300 0 1 {name=p9 lab=vdd}
C {iopin.sym} -600 1600 0 1 {name=p10 lab=vss}
T {Every flop: pass gates 0.15/0.13 um (the least channel charge is left on the held node as a gate turns off), latch inverters 0.3/0.15 um, keepers 0.15/1.0 um} -600 -1420 0 0 0.3 0.3 {}
T {(weak, so an open pass gate overrides them; their long gates load mo and q and slow those edges).} -600 -1380 0 0 0.3 0.3 {}
T {ref phases: R1 the least inverter, so ref's 20 ps edge kicks rn little and ref is lightly loaded;} -420 -1130 0 0 0.2 0.2 {}
T {rn loaded by R2 and the latches is slowed; R2 at L 0.26 gives rp a slow edge, as the pass gates} -420 -1105 0 0 0.2 0.2 {}
T {inject less of their channel into a held node when they turn off slowly} -420 -1080 0 0 0.2 0.2 {}
N -600 -900 -320 -900 {lab=ref}
N -320 -960 -320 -900 {lab=ref}
N -320 -900 -320 -840 {lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -960 0 0 {name=MR1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -990 2 0 {name=lr1 lab=vdd}
C {lab_pin.sym} -280 -960 2 0 {name=lr2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -840 0 0 {name=MR1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -810 2 0 {name=lr3 lab=vss}
C {lab_pin.sym} -280 -840 2 0 {name=lr4 lab=vss}
N -280 -930 -280 -900 {lab=rn}
N -280 -900 -280 -870 {lab=rn}
N -280 -900 -200 -900 {lab=rn}
N -200 -900 -120 -900 {lab=rn}
C {lab_pin.sym} -200 -900 3 0 {name=lr5 lab=rn}
N -120 -960 -120 -900 {lab=rn}
N -120 -900 -120 -840 {lab=rn}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -960 0 0 {name=MR2p l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -990 2 0 {name=lr6 lab=vdd}
C {lab_pin.sym} -80 -960 2 0 {name=lr7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -840 0 0 {name=MR2n l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -810 2 0 {name=lr8 lab=vss}
C {lab_pin.sym} -80 -840 2 0 {name=lr9 lab=vss}
N -80 -930 -80 -900 {lab=rp}
N -80 -900 -80 -870 {lab=rp}
N -80 -900 0 -900 {lab=rp}
C {lab_pin.sym} 0 -900 2 0 {name=lr10 lab=rp}
T {fb's load: gate on the rails, 4.2 + 2.8 um, so fb carries about the first cut's inv_4 (7.4 um of gate)} -640 150 0 0 0.2 0.2 {}
T {and the loop's fb edge and div8's landing stay as tuned; F1, F2 as R1, R2 (fn, fp)} -640 175 0 0 0.2 0.2 {}
N -600 400 -470 400 {lab=fb}
N -470 240 -470 400 {lab=fb}
N -470 400 -470 560 {lab=fb}
N -470 400 -320 400 {lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 240 0 0 {name=MCFp l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -430 210 -430 240 {lab=vdd}
N -430 240 -430 270 {lab=vdd}
C {lab_pin.sym} -430 210 2 0 {name=lf1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 560 0 0 {name=MCFn l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -430 530 -430 560 {lab=vss}
N -430 560 -430 590 {lab=vss}
C {lab_pin.sym} -430 590 2 0 {name=lf2 lab=vss}
N -320 340 -320 400 {lab=fb}
N -320 400 -320 460 {lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 340 0 0 {name=MF1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 310 2 0 {name=lf3 lab=vdd}
C {lab_pin.sym} -280 340 2 0 {name=lf4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 460 0 0 {name=MF1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 490 2 0 {name=lf5 lab=vss}
C {lab_pin.sym} -280 460 2 0 {name=lf6 lab=vss}
N -280 370 -280 400 {lab=fn}
N -280 400 -280 430 {lab=fn}
N -280 400 -200 400 {lab=fn}
N -200 400 -120 400 {lab=fn}
C {lab_pin.sym} -200 400 3 0 {name=lf7 lab=fn}
N -120 340 -120 400 {lab=fn}
N -120 400 -120 460 {lab=fn}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 340 0 0 {name=MF2p l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 310 2 0 {name=lf8 lab=vdd}
C {lab_pin.sym} -80 340 2 0 {name=lf9 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 460 0 0 {name=MF2n l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 490 2 0 {name=lf10 lab=vss}
C {lab_pin.sym} -80 460 2 0 {name=lf11 lab=vss}
N -80 370 -80 400 {lab=fp}
N -80 400 -80 430 {lab=fp}
N -80 400 0 400 {lab=fp}
C {lab_pin.sym} 0 400 2 0 {name=lf12 lab=fp}
T {T: the toggle (rp, rn swapped: open while ref is low, so it takes D on ref rising); output inverter 0.6/0.3 for clk_log's load} 200 -1300 0 0 0.2 0.2 {}
T {td: clk_log inverted, a driven node for T's pass gate} 1000 -680 0 0 0.2 0.2 {}
N 960 -1000 1040 -1000 {lab=clk_log}
N 1040 -1000 5400 -1000 {lab=clk_log}
N 1040 -1000 1040 -800 {lab=clk_log}
N 1040 -800 1080 -800 {lab=clk_log}
N 1080 -860 1080 -800 {lab=clk_log}
N 1080 -800 1080 -740 {lab=clk_log}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -860 0 0 {name=MTDp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -890 2 0 {name=lt1 lab=vdd}
C {lab_pin.sym} 1120 -860 2 0 {name=lt2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -740 0 0 {name=MTDn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -710 2 0 {name=lt3 lab=vss}
C {lab_pin.sym} 1120 -740 2 0 {name=lt4 lab=vss}
N 1120 -830 1120 -800 {lab=td}
N 1120 -800 1120 -770 {lab=td}
N 1120 -800 1160 -800 {lab=td}
N 1160 -800 1160 -1250 {lab=td}
N 1160 -1250 150 -1250 {lab=td}
N 150 -1250 150 -1030 {lab=td}
N 150 -1030 200 -1030 {lab=td}
T {A: the last decision (inverted, from bbn); B: the decision before (both take D on ref falling)} 200 -600 0 0 0.2 0.2 {}
T {bbn: bb's fast edge meets the least inverter, not a held node} -420 -600 0 0 0.2 0.2 {}
N -600 -430 40 -430 {lab=bb}
N 40 -490 40 -430 {lab=bb}
N 40 -430 40 -370 {lab=bb}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -490 0 0 {name=MIBp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -520 2 0 {name=li1 lab=vdd}
C {lab_pin.sym} 80 -490 2 0 {name=li2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -370 0 0 {name=MIBn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -340 2 0 {name=li3 lab=vss}
C {lab_pin.sym} 80 -370 2 0 {name=li4 lab=vss}
N 80 -460 80 -430 {lab=bbn}
N 80 -430 80 -400 {lab=bbn}
N 80 -430 200 -430 {lab=bbn}
N 960 -400 1100 -400 {lab=Aq}
N 1100 -400 1100 -430 {lab=Aq}
N 1100 -430 1300 -430 {lab=Aq}
N 1100 -400 1100 100 {lab=Aq}
N 1100 100 1180 100 {lab=Aq}
T {bb0, bb1: output inverters 0.6/0.3 for the logic's inputs} 1120 -20 0 0 0.2 0.2 {}
N 1180 40 1180 100 {lab=Aq}
N 1180 100 1180 160 {lab=Aq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MO0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 2 0 {name=li5 lab=vdd}
C {lab_pin.sym} 1220 40 2 0 {name=li6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MO0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 2 0 {name=li7 lab=vss}
C {lab_pin.sym} 1220 160 2 0 {name=li8 lab=vss}
N 1220 70 1220 100 {lab=bb0}
N 1220 100 1220 130 {lab=bb0}
N 1220 100 5400 100 {lab=bb0}
N 2060 -400 2180 -400 {lab=Bq}
N 2180 -460 2180 -400 {lab=Bq}
N 2180 -400 2180 -340 {lab=Bq}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -460 0 0 {name=MO1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -490 2 0 {name=li9 lab=vdd}
C {lab_pin.sym} 2220 -460 2 0 {name=li10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -340 0 0 {name=MO1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -310 2 0 {name=li11 lab=vss}
C {lab_pin.sym} 2220 -340 2 0 {name=li12 lab=vss}
N 2220 -430 2220 -400 {lab=bb1}
N 2220 -400 2220 -370 {lab=bb1}
N 2220 -400 5400 -400 {lab=bb1}
N 200 -1030 320 -1030 {lab=td}
N 320 -1030 360 -1030 {lab=td}
N 320 -970 360 -970 {lab=Tm}
N 360 -970 440 -970 {lab=Tm}
N 440 -970 440 -1000 {lab=Tm}
N 440 -1000 480 -1000 {lab=Tm}
N 440 -740 440 -970 {lab=Tm}
N 480 -740 440 -740 {lab=Tm}
N 480 -770 480 -740 {lab=Tm}
N 480 -740 480 -710 {lab=Tm}
N 480 -1060 480 -1000 {lab=Tm}
N 480 -1000 480 -940 {lab=Tm}
N 520 -1030 520 -1000 {lab=Tmo}
N 520 -1000 520 -970 {lab=Tmo}
N 520 -1000 560 -1000 {lab=Tmo}
N 560 -1000 560 -740 {lab=Tmo}
N 560 -740 520 -740 {lab=Tmo}
N 520 -800 520 -740 {lab=Tmo}
N 520 -740 520 -680 {lab=Tmo}
N 560 -1000 560 -1030 {lab=Tmo}
N 560 -1030 660 -1030 {lab=Tmo}
N 660 -1030 700 -1030 {lab=Tmo}
N 660 -970 700 -970 {lab=Tqb}
N 700 -970 780 -970 {lab=Tqb}
N 780 -970 780 -1000 {lab=Tqb}
N 780 -1000 820 -1000 {lab=Tqb}
N 780 -740 780 -970 {lab=Tqb}
N 820 -740 780 -740 {lab=Tqb}
N 820 -770 820 -740 {lab=Tqb}
N 820 -740 820 -710 {lab=Tqb}
N 820 -1060 820 -1000 {lab=Tqb}
N 820 -1000 820 -940 {lab=Tqb}
N 860 -1030 860 -1000 {lab=clk_log}
N 860 -1000 860 -970 {lab=clk_log}
N 860 -1000 900 -1000 {lab=clk_log}
N 900 -1000 960 -1000 {lab=clk_log}
N 900 -1000 900 -740 {lab=clk_log}
N 900 -740 860 -740 {lab=clk_log}
N 860 -800 860 -740 {lab=clk_log}
N 860 -740 860 -680 {lab=clk_log}
T {master latch} 280 -1150 0 0 0.2 0.2 {}
T {slave latch} 620 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=MTtn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -1000 0 0 {name=lT1 lab=rn}
C {lab_pin.sym} 320 -1000 2 0 {name=lT2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -1000 0 1 {name=MTtp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -1000 2 0 {name=lT3 lab=rp}
C {lab_pin.sym} 360 -1000 0 0 {name=lT4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1060 0 0 {name=MTip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1090 2 0 {name=lT5 lab=vdd}
C {lab_pin.sym} 520 -1060 2 0 {name=lT6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -940 0 0 {name=MTin l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -910 2 0 {name=lT7 lab=vss}
C {lab_pin.sym} 520 -940 2 0 {name=lT8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 1 {name=MTkp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -830 0 0 {name=lT9 lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=lT10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -680 0 1 {name=MTkn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -650 0 0 {name=lT11 lab=vss}
C {lab_pin.sym} 480 -680 0 0 {name=lT12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1000 0 0 {name=MTsn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1000 0 0 {name=lT13 lab=rp}
C {lab_pin.sym} 660 -1000 2 0 {name=lT14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -1000 0 1 {name=MTsp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -1000 2 0 {name=lT15 lab=rn}
C {lab_pin.sym} 700 -1000 0 0 {name=lT16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -1060 0 0 {name=MTqp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1090 2 0 {name=lT17 lab=vdd}
C {lab_pin.sym} 860 -1060 2 0 {name=lT18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -940 0 0 {name=MTqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -910 2 0 {name=lT19 lab=vss}
C {lab_pin.sym} 860 -940 2 0 {name=lT20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -800 0 1 {name=MThp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=lT21 lab=vdd}
C {lab_pin.sym} 820 -800 0 0 {name=lT22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -680 0 1 {name=MThn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -650 0 0 {name=lT23 lab=vss}
C {lab_pin.sym} 820 -680 0 0 {name=lT24 lab=vss}
N 200 -430 320 -430 {lab=bbn}
N 320 -430 360 -430 {lab=bbn}
N 320 -370 360 -370 {lab=Am}
N 360 -370 440 -370 {lab=Am}
N 440 -370 440 -400 {lab=Am}
N 440 -400 480 -400 {lab=Am}
N 440 -140 440 -370 {lab=Am}
N 480 -140 440 -140 {lab=Am}
N 480 -170 480 -140 {lab=Am}
N 480 -140 480 -110 {lab=Am}
N 480 -460 480 -400 {lab=Am}
N 480 -400 480 -340 {lab=Am}
N 520 -430 520 -400 {lab=Amo}
N 520 -400 520 -370 {lab=Amo}
N 520 -400 560 -400 {lab=Amo}
N 560 -400 560 -140 {lab=Amo}
N 560 -140 520 -140 {lab=Amo}
N 520 -200 520 -140 {lab=Amo}
N 520 -140 520 -80 {lab=Amo}
N 560 -400 560 -430 {lab=Amo}
N 560 -430 660 -430 {lab=Amo}
N 660 -430 700 -430 {lab=Amo}
N 660 -370 700 -370 {lab=Aqb}
N 700 -370 780 -370 {lab=Aqb}
N 780 -370 780 -400 {lab=Aqb}
N 780 -400 820 -400 {lab=Aqb}
N 780 -140 780 -370 {lab=Aqb}
N 820 -140 780 -140 {lab=Aqb}
N 820 -170 820 -140 {lab=Aqb}
N 820 -140 820 -110 {lab=Aqb}
N 820 -460 820 -400 {lab=Aqb}
N 820 -400 820 -340 {lab=Aqb}
N 860 -430 860 -400 {lab=Aq}
N 860 -400 860 -370 {lab=Aq}
N 860 -400 900 -400 {lab=Aq}
N 900 -400 960 -400 {lab=Aq}
N 900 -400 900 -140 {lab=Aq}
N 900 -140 860 -140 {lab=Aq}
N 860 -200 860 -140 {lab=Aq}
N 860 -140 860 -80 {lab=Aq}
T {master latch} 280 -550 0 0 0.2 0.2 {}
T {slave latch} 620 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MAtn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=lA1 lab=rp}
C {lab_pin.sym} 320 -400 2 0 {name=lA2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -400 0 1 {name=MAtp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -400 2 0 {name=lA3 lab=rn}
C {lab_pin.sym} 360 -400 0 0 {name=lA4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -460 0 0 {name=MAip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -490 2 0 {name=lA5 lab=vdd}
C {lab_pin.sym} 520 -460 2 0 {name=lA6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=MAin l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -310 2 0 {name=lA7 lab=vss}
C {lab_pin.sym} 520 -340 2 0 {name=lA8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 1 {name=MAkp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=lA9 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=lA10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 1 {name=MAkn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -50 0 0 {name=lA11 lab=vss}
C {lab_pin.sym} 480 -80 0 0 {name=lA12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -400 0 0 {name=MAsn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -400 0 0 {name=lA13 lab=rn}
C {lab_pin.sym} 660 -400 2 0 {name=lA14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 1 {name=MAsp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -400 2 0 {name=lA15 lab=rp}
C {lab_pin.sym} 700 -400 0 0 {name=lA16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -460 0 0 {name=MAqp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -490 2 0 {name=lA17 lab=vdd}
C {lab_pin.sym} 860 -460 2 0 {name=lA18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -340 0 0 {name=MAqn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -310 2 0 {name=lA19 lab=vss}
C {lab_pin.sym} 860 -340 2 0 {name=lA20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 1 {name=MAhp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=lA21 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=lA22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -80 0 1 {name=MAhn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 0 {name=lA23 lab=vss}
C {lab_pin.sym} 820 -80 0 0 {name=lA24 lab=vss}
N 1300 -430 1420 -430 {lab=Aq}
N 1420 -430 1460 -430 {lab=Aq}
N 1420 -370 1460 -370 {lab=Bm}
N 1460 -370 1540 -370 {lab=Bm}
N 1540 -370 1540 -400 {lab=Bm}
N 1540 -400 1580 -400 {lab=Bm}
N 1540 -140 1540 -370 {lab=Bm}
N 1580 -140 1540 -140 {lab=Bm}
N 1580 -170 1580 -140 {lab=Bm}
N 1580 -140 1580 -110 {lab=Bm}
N 1580 -460 1580 -400 {lab=Bm}
N 1580 -400 1580 -340 {lab=Bm}
N 1620 -430 1620 -400 {lab=Bmo}
N 1620 -400 1620 -370 {lab=Bmo}
N 1620 -400 1660 -400 {lab=Bmo}
N 1660 -400 1660 -140 {lab=Bmo}
N 1660 -140 1620 -140 {lab=Bmo}
N 1620 -200 1620 -140 {lab=Bmo}
N 1620 -140 1620 -80 {lab=Bmo}
N 1660 -400 1660 -430 {lab=Bmo}
N 1660 -430 1760 -430 {lab=Bmo}
N 1760 -430 1800 -430 {lab=Bmo}
N 1760 -370 1800 -370 {lab=Bqb}
N 1800 -370 1880 -370 {lab=Bqb}
N 1880 -370 1880 -400 {lab=Bqb}
N 1880 -400 1920 -400 {lab=Bqb}
N 1880 -140 1880 -370 {lab=Bqb}
N 1920 -140 1880 -140 {lab=Bqb}
N 1920 -170 1920 -140 {lab=Bqb}
N 1920 -140 1920 -110 {lab=Bqb}
N 1920 -460 1920 -400 {lab=Bqb}
N 1920 -400 1920 -340 {lab=Bqb}
N 1960 -430 1960 -400 {lab=Bq}
N 1960 -400 1960 -370 {lab=Bq}
N 1960 -400 2000 -400 {lab=Bq}
N 2000 -400 2060 -400 {lab=Bq}
N 2000 -400 2000 -140 {lab=Bq}
N 2000 -140 1960 -140 {lab=Bq}
N 1960 -200 1960 -140 {lab=Bq}
N 1960 -140 1960 -80 {lab=Bq}
T {master latch} 1380 -550 0 0 0.2 0.2 {}
T {slave latch} 1720 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MBtn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=lB1 lab=rp}
C {lab_pin.sym} 1420 -400 2 0 {name=lB2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -400 0 1 {name=MBtp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -400 2 0 {name=lB3 lab=rn}
C {lab_pin.sym} 1460 -400 0 0 {name=lB4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -460 0 0 {name=MBip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 2 0 {name=lB5 lab=vdd}
C {lab_pin.sym} 1620 -460 2 0 {name=lB6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -340 0 0 {name=MBin l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -310 2 0 {name=lB7 lab=vss}
C {lab_pin.sym} 1620 -340 2 0 {name=lB8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 1 {name=MBkp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 0 {name=lB9 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=lB10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 1 {name=MBkn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -50 0 0 {name=lB11 lab=vss}
C {lab_pin.sym} 1580 -80 0 0 {name=lB12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -400 0 0 {name=MBsn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -400 0 0 {name=lB13 lab=rn}
C {lab_pin.sym} 1760 -400 2 0 {name=lB14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -400 0 1 {name=MBsp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -400 2 0 {name=lB15 lab=rp}
C {lab_pin.sym} 1800 -400 0 0 {name=lB16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -460 0 0 {name=MBqp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -490 2 0 {name=lB17 lab=vdd}
C {lab_pin.sym} 1960 -460 2 0 {name=lB18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -340 0 0 {name=MBqn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -310 2 0 {name=lB19 lab=vss}
C {lab_pin.sym} 1960 -340 2 0 {name=lB20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -200 0 1 {name=MBhp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=lB21 lab=vdd}
C {lab_pin.sym} 1920 -200 0 0 {name=lB22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -80 0 1 {name=MBhn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -50 0 0 {name=lB23 lab=vss}
C {lab_pin.sym} 1920 -80 0 0 {name=lB24 lab=vss}
N 200 470 320 470 {lab=clk_log}
N 320 470 360 470 {lab=clk_log}
N 320 530 360 530 {lab=W1m}
N 360 530 440 530 {lab=W1m}
N 440 530 440 500 {lab=W1m}
N 440 500 480 500 {lab=W1m}
N 440 760 440 530 {lab=W1m}
N 480 760 440 760 {lab=W1m}
N 480 730 480 760 {lab=W1m}
N 480 760 480 790 {lab=W1m}
N 480 440 480 500 {lab=W1m}
N 480 500 480 560 {lab=W1m}
N 520 470 520 500 {lab=W1mo}
N 520 500 520 530 {lab=W1mo}
N 520 500 560 500 {lab=W1mo}
N 560 500 560 760 {lab=W1mo}
N 560 760 520 760 {lab=W1mo}
N 520 700 520 760 {lab=W1mo}
N 520 760 520 820 {lab=W1mo}
N 560 500 560 470 {lab=W1mo}
N 560 470 660 470 {lab=W1mo}
N 660 470 700 470 {lab=W1mo}
N 660 530 700 530 {lab=W1qb}
N 700 530 780 530 {lab=W1qb}
N 780 530 780 500 {lab=W1qb}
N 780 500 820 500 {lab=W1qb}
N 780 760 780 530 {lab=W1qb}
N 820 760 780 760 {lab=W1qb}
N 820 730 820 760 {lab=W1qb}
N 820 760 820 790 {lab=W1qb}
N 820 440 820 500 {lab=W1qb}
N 820 500 820 560 {lab=W1qb}
N 860 470 860 500 {lab=q1}
N 860 500 860 530 {lab=q1}
N 860 500 900 500 {lab=q1}
N 900 500 960 500 {lab=q1}
N 900 500 900 760 {lab=q1}
N 900 760 860 760 {lab=q1}
N 860 700 860 760 {lab=q1}
N 860 760 860 820 {lab=q1}
T {master latch} 280 350 0 0 0.2 0.2 {}
T {slave latch} 620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MW1tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=lW11 lab=fp}
C {lab_pin.sym} 320 500 2 0 {name=lW12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 500 0 1 {name=MW1tp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 500 2 0 {name=lW13 lab=fn}
C {lab_pin.sym} 360 500 0 0 {name=lW14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 440 0 0 {name=MW1ip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 410 2 0 {name=lW15 lab=vdd}
C {lab_pin.sym} 520 440 2 0 {name=lW16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MW1in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 590 2 0 {name=lW17 lab=vss}
C {lab_pin.sym} 520 560 2 0 {name=lW18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 1 {name=MW1kp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=lW19 lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=lW110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 820 0 1 {name=MW1kn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=lW111 lab=vss}
C {lab_pin.sym} 480 820 0 0 {name=lW112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 500 0 0 {name=MW1sn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 500 0 0 {name=lW113 lab=fn}
C {lab_pin.sym} 660 500 2 0 {name=lW114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 500 0 1 {name=MW1sp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 500 2 0 {name=lW115 lab=fp}
C {lab_pin.sym} 700 500 0 0 {name=lW116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MW1qp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 410 2 0 {name=lW117 lab=vdd}
C {lab_pin.sym} 860 440 2 0 {name=lW118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 560 0 0 {name=MW1qn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 590 2 0 {name=lW119 lab=vss}
C {lab_pin.sym} 860 560 2 0 {name=lW120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 1 {name=MW1hp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=lW121 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=lW122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 820 0 1 {name=MW1hn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=lW123 lab=vss}
C {lab_pin.sym} 820 820 0 0 {name=lW124 lab=vss}
N 1100 470 1220 470 {lab=q1}
N 1220 470 1260 470 {lab=q1}
N 1220 530 1260 530 {lab=W2m}
N 1260 530 1340 530 {lab=W2m}
N 1340 530 1340 500 {lab=W2m}
N 1340 500 1380 500 {lab=W2m}
N 1340 760 1340 530 {lab=W2m}
N 1380 760 1340 760 {lab=W2m}
N 1380 730 1380 760 {lab=W2m}
N 1380 760 1380 790 {lab=W2m}
N 1380 440 1380 500 {lab=W2m}
N 1380 500 1380 560 {lab=W2m}
N 1420 470 1420 500 {lab=W2mo}
N 1420 500 1420 530 {lab=W2mo}
N 1420 500 1460 500 {lab=W2mo}
N 1460 500 1460 760 {lab=W2mo}
N 1460 760 1420 760 {lab=W2mo}
N 1420 700 1420 760 {lab=W2mo}
N 1420 760 1420 820 {lab=W2mo}
N 1460 500 1460 470 {lab=W2mo}
N 1460 470 1560 470 {lab=W2mo}
N 1560 470 1600 470 {lab=W2mo}
N 1560 530 1600 530 {lab=W2qb}
N 1600 530 1680 530 {lab=W2qb}
N 1680 530 1680 500 {lab=W2qb}
N 1680 500 1720 500 {lab=W2qb}
N 1680 760 1680 530 {lab=W2qb}
N 1720 760 1680 760 {lab=W2qb}
N 1720 730 1720 760 {lab=W2qb}
N 1720 760 1720 790 {lab=W2qb}
N 1720 440 1720 500 {lab=W2qb}
N 1720 500 1720 560 {lab=W2qb}
N 1760 470 1760 500 {lab=q2}
N 1760 500 1760 530 {lab=q2}
N 1760 500 1800 500 {lab=q2}
N 1800 500 1860 500 {lab=q2}
N 1800 500 1800 760 {lab=q2}
N 1800 760 1760 760 {lab=q2}
N 1760 700 1760 760 {lab=q2}
N 1760 760 1760 820 {lab=q2}
T {master latch} 1180 350 0 0 0.2 0.2 {}
T {slave latch} 1520 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MW2tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=lW21 lab=fp}
C {lab_pin.sym} 1220 500 2 0 {name=lW22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 500 0 1 {name=MW2tp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 500 2 0 {name=lW23 lab=fn}
C {lab_pin.sym} 1260 500 0 0 {name=lW24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=MW2ip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 410 2 0 {name=lW25 lab=vdd}
C {lab_pin.sym} 1420 440 2 0 {name=lW26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=MW2in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 590 2 0 {name=lW27 lab=vss}
C {lab_pin.sym} 1420 560 2 0 {name=lW28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 1 {name=MW2kp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 670 0 0 {name=lW29 lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=lW210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 820 0 1 {name=MW2kn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 850 0 0 {name=lW211 lab=vss}
C {lab_pin.sym} 1380 820 0 0 {name=lW212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 500 0 0 {name=MW2sn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 500 0 0 {name=lW213 lab=fn}
C {lab_pin.sym} 1560 500 2 0 {name=lW214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 500 0 1 {name=MW2sp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 500 2 0 {name=lW215 lab=fp}
C {lab_pin.sym} 1600 500 0 0 {name=lW216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 440 0 0 {name=MW2qp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 410 2 0 {name=lW217 lab=vdd}
C {lab_pin.sym} 1760 440 2 0 {name=lW218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 560 0 0 {name=MW2qn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 590 2 0 {name=lW219 lab=vss}
C {lab_pin.sym} 1760 560 2 0 {name=lW220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 700 0 1 {name=MW2hp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=lW221 lab=vdd}
C {lab_pin.sym} 1720 700 0 0 {name=lW222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 820 0 1 {name=MW2hn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 850 0 0 {name=lW223 lab=vss}
C {lab_pin.sym} 1720 820 0 0 {name=lW224 lab=vss}
N 2000 470 2120 470 {lab=q2}
N 2120 470 2160 470 {lab=q2}
N 2120 530 2160 530 {lab=W3m}
N 2160 530 2240 530 {lab=W3m}
N 2240 530 2240 500 {lab=W3m}
N 2240 500 2280 500 {lab=W3m}
N 2240 760 2240 530 {lab=W3m}
N 2280 760 2240 760 {lab=W3m}
N 2280 730 2280 760 {lab=W3m}
N 2280 760 2280 790 {lab=W3m}
N 2280 440 2280 500 {lab=W3m}
N 2280 500 2280 560 {lab=W3m}
N 2320 470 2320 500 {lab=W3mo}
N 2320 500 2320 530 {lab=W3mo}
N 2320 500 2360 500 {lab=W3mo}
N 2360 500 2360 760 {lab=W3mo}
N 2360 760 2320 760 {lab=W3mo}
N 2320 700 2320 760 {lab=W3mo}
N 2320 760 2320 820 {lab=W3mo}
N 2360 500 2360 470 {lab=W3mo}
N 2360 470 2460 470 {lab=W3mo}
N 2460 470 2500 470 {lab=W3mo}
N 2460 530 2500 530 {lab=W3qb}
N 2500 530 2580 530 {lab=W3qb}
N 2580 530 2580 500 {lab=W3qb}
N 2580 500 2620 500 {lab=W3qb}
N 2580 760 2580 530 {lab=W3qb}
N 2620 760 2580 760 {lab=W3qb}
N 2620 730 2620 760 {lab=W3qb}
N 2620 760 2620 790 {lab=W3qb}
N 2620 440 2620 500 {lab=W3qb}
N 2620 500 2620 560 {lab=W3qb}
N 2660 470 2660 500 {lab=q3}
N 2660 500 2660 530 {lab=q3}
N 2660 500 2700 500 {lab=q3}
N 2700 500 2760 500 {lab=q3}
N 2700 500 2700 760 {lab=q3}
N 2700 760 2660 760 {lab=q3}
N 2660 700 2660 760 {lab=q3}
N 2660 760 2660 820 {lab=q3}
T {master latch} 2080 350 0 0 0.2 0.2 {}
T {slave latch} 2420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MW3tn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=lW31 lab=fp}
C {lab_pin.sym} 2120 500 2 0 {name=lW32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 500 0 1 {name=MW3tp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 500 2 0 {name=lW33 lab=fn}
C {lab_pin.sym} 2160 500 0 0 {name=lW34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 440 0 0 {name=MW3ip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 410 2 0 {name=lW35 lab=vdd}
C {lab_pin.sym} 2320 440 2 0 {name=lW36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 560 0 0 {name=MW3in l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 590 2 0 {name=lW37 lab=vss}
C {lab_pin.sym} 2320 560 2 0 {name=lW38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 1 {name=MW3kp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 670 0 0 {name=lW39 lab=vdd}
C {lab_pin.sym} 2280 700 0 0 {name=lW310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 820 0 1 {name=MW3kn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 850 0 0 {name=lW311 lab=vss}
C {lab_pin.sym} 2280 820 0 0 {name=lW312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 500 0 0 {name=MW3sn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 500 0 0 {name=lW313 lab=fn}
C {lab_pin.sym} 2460 500 2 0 {name=lW314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 500 0 1 {name=MW3sp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 500 2 0 {name=lW315 lab=fp}
C {lab_pin.sym} 2500 500 0 0 {name=lW316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 440 0 0 {name=MW3qp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 410 2 0 {name=lW317 lab=vdd}
C {lab_pin.sym} 2660 440 2 0 {name=lW318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 560 0 0 {name=MW3qn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 590 2 0 {name=lW319 lab=vss}
C {lab_pin.sym} 2660 560 2 0 {name=lW320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 700 0 1 {name=MW3hp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=lW321 lab=vdd}
C {lab_pin.sym} 2620 700 0 0 {name=lW322 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 820 0 1 {name=MW3hn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 850 0 0 {name=lW323 lab=vss}
C {lab_pin.sym} 2620 820 0 0 {name=lW324 lab=vss}
T {W1, W2, W3: clk_log's last three samples on fb falling (q1, q2, q3); internal, so their output inverters are the least} 200 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 470 0 0 {name=lw1 lab=clk_log}
N 960 500 1040 500 {lab=q1}
N 1040 500 1040 470 {lab=q1}
N 1040 470 1100 470 {lab=q1}
C {lab_pin.sym} 1040 500 3 0 {name=lw2 lab=q1}
N 1860 500 1940 500 {lab=q2}
N 1940 500 1940 470 {lab=q2}
N 1940 470 2000 470 {lab=q2}
C {lab_pin.sym} 1940 500 3 0 {name=lw3 lab=q2}
C {lab_pin.sym} 2760 500 2 0 {name=lw4 lab=q3}
C {lab_pin.sym} 780 760 2 0 {name=lw5 lab=q1b}
C {lab_pin.sym} 2580 760 2 0 {name=lw6 lab=q3b}
T {ok = (q1 xor q2) or (q2 xor q3): pass-gate multiplexers from driven nodes (q1, q2, q2n, q3),} 3000 160 0 0 0.2 0.2 {}
T {selected by the flops' true and complement nodes; every node is driven through an open gate at all times} 3000 185 0 0 0.2 0.2 {}
T {least devices throughout: nothing here is timed closer than half an fb period} 3000 210 0 0 0.2 0.2 {}
N 3080 240 3080 300 {lab=q2}
N 3080 300 3080 360 {lab=q2}
C {lab_pin.sym} 3080 300 0 0 {name=lg1 lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 240 0 0 {name=MQ2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 210 2 0 {name=lg2 lab=vdd}
C {lab_pin.sym} 3120 240 2 0 {name=lg3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 360 0 0 {name=MQ2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 390 2 0 {name=lg4 lab=vss}
C {lab_pin.sym} 3120 360 2 0 {name=lg5 lab=vss}
N 3120 270 3120 300 {lab=q2n}
N 3120 300 3120 330 {lab=q2n}
C {lab_pin.sym} 3120 300 2 0 {name=lg6 lab=q2n}
T {x12} 3300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=MXan l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 600 0 0 {name=lg7 lab=q1b}
C {lab_pin.sym} 3320 600 2 0 {name=lg8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 600 0 1 {name=MXap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 600 2 0 {name=lg9 lab=q1}
C {lab_pin.sym} 3360 600 0 0 {name=lg10 lab=vdd}
N 3320 570 3360 570 {lab=q2}
C {lab_pin.sym} 3320 570 0 0 {name=lg11 lab=q2}
N 3320 630 3360 630 {lab=x12}
N 3360 630 3360 700 {lab=x12}
N 3360 700 3560 700 {lab=x12}
N 3560 700 3560 630 {lab=x12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MXbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 600 0 0 {name=lg12 lab=q1}
C {lab_pin.sym} 3520 600 2 0 {name=lg13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 600 0 1 {name=MXbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 600 2 0 {name=lg14 lab=q1b}
C {lab_pin.sym} 3560 600 0 0 {name=lg15 lab=vdd}
N 3520 570 3560 570 {lab=q2n}
C {lab_pin.sym} 3520 570 0 0 {name=lg16 lab=q2n}
N 3520 630 3560 630 {lab=x12}
T {x23} 3300 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=MXcn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1000 0 0 {name=lg17 lab=q3b}
C {lab_pin.sym} 3320 1000 2 0 {name=lg18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1000 0 1 {name=MXcp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 1000 2 0 {name=lg19 lab=q3}
C {lab_pin.sym} 3360 1000 0 0 {name=lg20 lab=vdd}
N 3320 970 3360 970 {lab=q2}
C {lab_pin.sym} 3320 970 0 0 {name=lg21 lab=q2}
N 3320 1030 3360 1030 {lab=x23}
N 3360 1030 3360 1100 {lab=x23}
N 3360 1100 3560 1100 {lab=x23}
N 3560 1100 3560 1030 {lab=x23}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1000 0 0 {name=MXdn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 1000 0 0 {name=lg22 lab=q3}
C {lab_pin.sym} 3520 1000 2 0 {name=lg23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 1000 0 1 {name=MXdp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 1000 2 0 {name=lg24 lab=q3b}
C {lab_pin.sym} 3560 1000 0 0 {name=lg25 lab=vdd}
N 3520 970 3560 970 {lab=q2n}
C {lab_pin.sym} 3520 970 0 0 {name=lg26 lab=q2n}
N 3520 1030 3560 1030 {lab=x23}
N 3560 700 3700 700 {lab=x12}
C {lab_pin.sym} 3700 700 2 0 {name=lg27 lab=x12}
T {x12b = q1 xnor q2, a multiplexer as x12 (an inverter on x12 overshot)} 3640 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1200 0 0 {name=MXen l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 1200 0 0 {name=lg40 lab=q1b}
C {lab_pin.sym} 3720 1200 2 0 {name=lg41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1200 0 1 {name=MXep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1200 2 0 {name=lg42 lab=q1}
C {lab_pin.sym} 3760 1200 0 0 {name=lg43 lab=vdd}
N 3720 1170 3760 1170 {lab=q2n}
C {lab_pin.sym} 3720 1170 0 0 {name=lg44 lab=q2n}
N 3720 1230 3760 1230 {lab=x12b}
N 3760 1230 3760 1280 {lab=x12b}
N 3760 1280 3960 1280 {lab=x12b}
N 3960 1280 3960 1230 {lab=x12b}
C {lab_pin.sym} 3760 1280 0 0 {name=lg45 lab=x12b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1200 0 0 {name=MXfn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 1200 0 0 {name=lg46 lab=q1}
C {lab_pin.sym} 3920 1200 2 0 {name=lg47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 1200 0 1 {name=MXfp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 1200 2 0 {name=lg48 lab=q1b}
C {lab_pin.sym} 3960 1200 0 0 {name=lg49 lab=vdd}
N 3920 1170 3960 1170 {lab=q2}
C {lab_pin.sym} 3920 1170 0 0 {name=lg50 lab=q2}
N 3920 1230 3960 1230 {lab=x12b}
T {ok: vdd while x12, else x23} 3940 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 700 0 0 {name=MOu l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=lg33 lab=x12b}
C {lab_pin.sym} 4020 670 2 0 {name=lg34 lab=vdd}
C {lab_pin.sym} 4020 700 2 0 {name=lg35 lab=vdd}
N 4020 730 4020 850 {lab=ok}
N 4020 850 4020 970 {lab=ok}
N 4020 850 4200 850 {lab=ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=MOen l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1000 0 0 {name=lg36 lab=x12b}
C {lab_pin.sym} 4020 1000 2 0 {name=lg37 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 1000 0 1 {name=MOep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4100 1000 2 0 {name=lg38 lab=x12}
C {lab_pin.sym} 4060 1000 0 0 {name=lg39 lab=vdd}
N 4020 970 4060 970 {lab=ok}
N 4020 1030 4060 1030 {lab=x23}
N 3560 1100 4020 1100 {lab=x23}
N 4020 1100 4020 1030 {lab=x23}
T {K: refok = ok registered on fb falling. Master: pass gate, nand with rsti (clears it in reset), keeper;} 4300 200 0 0 0.2 0.2 {}
T {slave: pass gate, nor with rst (refok low at once in reset), keeper. Pass gates and keepers as in the other flops} 4300 225 0 0 0.2 0.2 {}
N 4200 850 4200 470 {lab=ok}
N 4200 470 4420 470 {lab=ok}
N 4420 470 4460 470 {lab=ok}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 500 0 0 {name=MKmtn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 500 0 0 {name=lk1 lab=fp}
C {lab_pin.sym} 4420 500 2 0 {name=lk2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 500 0 1 {name=MKmtp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 500 2 0 {name=lk3 lab=fn}
C {lab_pin.sym} 4460 500 0 0 {name=lk4 lab=vdd}
N 4420 530 4460 530 {lab=km}
N 4460 530 4500 530 {lab=km}
N 4500 530 4540 530 {lab=km}
N 4540 530 4540 500 {lab=km}
N 4540 500 4580 500 {lab=km}
N 4580 440 4580 500 {lab=km}
N 4580 500 4580 560 {lab=km}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 440 0 0 {name=MKap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 410 2 0 {name=lk5 lab=vdd}
C {lab_pin.sym} 4620 440 2 0 {name=lk6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 440 0 0 {name=MKbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 440 0 0 {name=lk7 lab=rsti}
C {lab_pin.sym} 4720 410 2 0 {name=lk8 lab=vdd}
C {lab_pin.sym} 4720 440 2 0 {name=lk9 lab=vdd}
N 4620 470 4620 500 {lab=kmo}
N 4720 470 4720 500 {lab=kmo}
N 4620 500 4660 500 {lab=kmo}
N 4660 500 4720 500 {lab=kmo}
N 4620 500 4620 530 {lab=kmo}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 560 0 0 {name=MKan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 560 2 0 {name=lk10 lab=vss}
N 4620 590 4620 630 {lab=ky}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 660 0 0 {name=MKbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 660 0 0 {name=lk11 lab=rsti}
C {lab_pin.sym} 4620 690 2 0 {name=lk12 lab=vss}
C {lab_pin.sym} 4620 660 2 0 {name=lk13 lab=vss}
N 4500 530 4500 860 {lab=km}
N 4500 860 4540 860 {lab=km}
N 4540 830 4540 860 {lab=km}
N 4540 860 4540 890 {lab=km}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 800 0 1 {name=MKmkp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 770 0 0 {name=lk14 lab=vdd}
C {lab_pin.sym} 4540 800 0 0 {name=lk15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 920 0 1 {name=MKmkn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 950 0 0 {name=lk16 lab=vss}
C {lab_pin.sym} 4540 920 0 0 {name=lk17 lab=vss}
N 4580 800 4580 860 {lab=kmo}
N 4580 860 4580 920 {lab=kmo}
N 4580 860 4660 860 {lab=kmo}
N 4660 860 4660 500 {lab=kmo}
N 4720 500 4760 500 {lab=kmo}
N 4760 500 4760 470 {lab=kmo}
N 4760 470 4820 470 {lab=kmo}
N 4820 470 4860 470 {lab=kmo}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 500 0 0 {name=MKstn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 500 0 0 {name=lk18 lab=fn}
C {lab_pin.sym} 4820 500 2 0 {name=lk19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 500 0 1 {name=MKstp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 500 2 0 {name=lk20 lab=fp}
C {lab_pin.sym} 4860 500 0 0 {name=lk21 lab=vdd}
N 4820 530 4860 530 {lab=ks}
N 4860 530 4940 530 {lab=ks}
N 4940 530 4940 540 {lab=ks}
N 4940 540 4980 540 {lab=ks}
N 4980 470 4980 540 {lab=ks}
N 4980 540 4980 620 {lab=ks}
T {nor: 0.6 pmos in series to drive refok} 5060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 380 0 0 {name=MKqp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 380 0 0 {name=lk22 lab=rst}
C {lab_pin.sym} 5020 350 2 0 {name=lk23 lab=vdd}
C {lab_pin.sym} 5020 380 2 0 {name=lk24 lab=vdd}
N 5020 410 5020 440 {lab=kx}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 470 0 0 {name=MKqp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 470 2 0 {name=lk25 lab=vdd}
N 5020 500 5020 540 {lab=refok}
N 5020 540 5020 590 {lab=refok}
N 5020 540 5120 540 {lab=refok}
N 5120 540 5120 590 {lab=refok}
N 5120 540 5200 540 {lab=refok}
N 5200 540 5400 540 {lab=refok}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 620 0 0 {name=MKqn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 650 2 0 {name=lk26 lab=vss}
C {lab_pin.sym} 5020 620 2 0 {name=lk27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 620 0 0 {name=MKqn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 620 0 0 {name=lk28 lab=rst}
C {lab_pin.sym} 5120 650 2 0 {name=lk29 lab=vss}
C {lab_pin.sym} 5120 620 2 0 {name=lk30 lab=vss}
N 4940 540 4940 860 {lab=ks}
N 4940 860 4980 860 {lab=ks}
N 4980 830 4980 860 {lab=ks}
N 4980 860 4980 890 {lab=ks}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 800 0 1 {name=MKkp l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 770 0 0 {name=lk31 lab=vdd}
C {lab_pin.sym} 4980 800 0 0 {name=lk32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 920 0 1 {name=MKkn l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 950 0 0 {name=lk33 lab=vss}
C {lab_pin.sym} 4980 920 0 0 {name=lk34 lab=vss}
N 5020 800 5020 860 {lab=refok}
N 5020 860 5020 920 {lab=refok}
N 5020 860 5200 860 {lab=refok}
N 5200 860 5200 540 {lab=refok}
T {rst, rsti: rst_n through two least inverters, for slow edges at K's gates} 3000 1300 0 0 0.2 0.2 {}
N -600 1400 3080 1400 {lab=rst_n}
N 3080 1340 3080 1400 {lab=rst_n}
N 3080 1400 3080 1460 {lab=rst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1340 0 0 {name=MRSp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1310 2 0 {name=ls1 lab=vdd}
C {lab_pin.sym} 3120 1340 2 0 {name=ls2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1460 0 0 {name=MRSn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1490 2 0 {name=ls3 lab=vss}
C {lab_pin.sym} 3120 1460 2 0 {name=ls4 lab=vss}
N 3120 1370 3120 1400 {lab=rst}
N 3120 1400 3120 1430 {lab=rst}
N 3120 1400 3200 1400 {lab=rst}
N 3200 1400 3280 1400 {lab=rst}
C {lab_pin.sym} 3200 1400 3 0 {name=ls5 lab=rst}
N 3280 1340 3280 1400 {lab=rst}
N 3280 1400 3280 1460 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1340 0 0 {name=MRIp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1310 2 0 {name=ls6 lab=vdd}
C {lab_pin.sym} 3320 1340 2 0 {name=ls7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1460 0 0 {name=MRIn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1490 2 0 {name=ls8 lab=vss}
C {lab_pin.sym} 3320 1460 2 0 {name=ls9 lab=vss}
N 3320 1370 3320 1400 {lab=rsti}
N 3320 1400 3320 1430 {lab=rsti}
C {lab_pin.sym} 3320 1400 2 0 {name=ls10 lab=rsti}
