v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retime: static flops of the kit (sg13g2_dfrbp_1: master-slave, each latch held by a clocked inverter, so no state rests on a node's charge; design review R14)} -480 -720 0 0 0.3 0.3 {}
T {clk_log = ref/2: a toggle on ref rising. bb0 = bb on ref falling (the last decision), bb1 = the one before; both change at ref falling,} -480 -680 0 0 0.25 0.25 {}
T {2 ns from bbpd's decision on ref rising, so at a clk_log rising edge the pair (bb1 earlier, bb0 later) has been still for half a period.} -480 -650 0 0 0.25 0.25 {}
T {Watchdog: clk_log sampled on fb falling (2 ns from its edges once fb is locked) by q1, q2, q3. Three equal samples in a row: no clk_log} -480 -620 0 0 0.25 0.25 {}
T {edge over two fb cycles, ref lost; registered on fb, so refok never glitches; rst_n low forces refok low. clk_log runs through reset.} -480 -590 0 0 0.25 0.25 {}
T {Kit cells take their supplies by attribute: VDD=vdd VSS=vss on each.} -480 -560 0 0 0.25 0.25 {}
C {ipin.sym} -480 -420 0 0 {name=p1 lab=ref}
C {ipin.sym} -480 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -480 -180 0 0 {name=p3 lab=bb}
C {ipin.sym} -480 480 0 0 {name=p4 lab=rst_n}
C {opin.sym} 1560 -200 0 0 {name=p5 lab=bb1}
C {opin.sym} 1560 -100 0 0 {name=p6 lab=bb0}
C {opin.sym} 1560 -420 0 0 {name=p7 lab=clk_log}
C {opin.sym} 1560 40 0 0 {name=p8 lab=refok}
C {iopin.sym} -480 -500 0 1 {name=p9 lab=vdd}
C {iopin.sym} -480 560 0 1 {name=p10 lab=vss}
T {toggle: Q_N fed back to D divides ref by 2;} -80 -520 0 0 0.2 0.2 {}
T {never reset, so the logic sees clk_log edges in reset} -80 -500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -400 0 0 {name=xT VDD=vdd VSS=vss prefix=sg13g2_ }
N -480 -420 -90 -420 {lab=ref}
N -90 -380 -120 -380 {lab=vdd}
C {lab_pin.sym} -120 -380 0 0 {name=l1 lab=vdd}
N 90 -400 120 -400 {lab=#net1}
N 120 -400 120 -330 {lab=#net1}
N -180 -330 120 -330 {lab=#net1}
N -180 -400 -180 -330 {lab=#net1}
N -180 -400 -90 -400 {lab=#net1}
N 90 -420 1560 -420 {lab=clk_log}
T {ref inverted: the retime flops take bb on ref falling} -300 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -260 0 0 {name=xRI VDD=vdd VSS=vss prefix=sg13g2_ }
N -300 -420 -300 -260 {lab=ref}
N -300 -260 -240 -260 {lab=ref}
N -160 -260 -130 -260 {lab=refn}
N -130 -260 -130 -200 {lab=refn}
N -130 -200 -90 -200 {lab=refn}
N -130 -260 170 -260 {lab=refn}
N 170 -260 170 -200 {lab=refn}
N 170 -200 210 -200 {lab=refn}
T {A: the last decision} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -180 0 0 {name=xA VDD=vdd VSS=vss prefix=sg13g2_ }
N -480 -180 -90 -180 {lab=bb}
N -90 -160 -120 -160 {lab=vdd}
C {lab_pin.sym} -120 -160 0 0 {name=l2 lab=vdd}
N 90 -200 140 -200 {lab=bb0}
N 140 -200 140 -180 {lab=bb0}
N 140 -180 210 -180 {lab=bb0}
N 140 -180 140 -100 {lab=bb0}
N 140 -100 1560 -100 {lab=bb0}
T {B: the decision before} 240 -140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -180 0 0 {name=xB VDD=vdd VSS=vss prefix=sg13g2_ }
N 210 -160 180 -160 {lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l3 lab=vdd}
N 390 -200 1560 -200 {lab=bb1}
T {fb inverted: the watchdog samples on fb falling; inv_4 loads fb about as the first cut did} -440 110 0 0 0.2 0.2 {}
T {(7.4 um of gate against 9.6), to keep div8's fb edge near the one bbpd was tuned on} -440 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -300 40 0 0 {name=xFI VDD=vdd VSS=vss prefix=sg13g2_ }
N -480 40 -340 40 {lab=fb}
N -260 40 -90 40 {lab=fbn}
N -140 40 -140 0 {lab=fbn}
N -140 0 170 0 {lab=fbn}
N 170 0 470 0 {lab=fbn}
N 470 0 1170 0 {lab=fbn}
N 170 0 170 40 {lab=fbn}
N 170 40 210 40 {lab=fbn}
N 470 0 470 40 {lab=fbn}
N 470 40 510 40 {lab=fbn}
N 1170 0 1170 40 {lab=fbn}
N 1170 40 1210 40 {lab=fbn}
T {q1, q2, q3: the last three clk_log samples} 100 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 60 0 0 {name=xW1 VDD=vdd VSS=vss prefix=sg13g2_ }
N -90 60 -140 60 {lab=clk_log}
C {lab_pin.sym} -140 60 0 0 {name=l4 lab=clk_log}
N -90 80 -120 80 {lab=vdd}
C {lab_pin.sym} -120 80 0 0 {name=l5 lab=vdd}
N 90 40 130 40 {lab=q1}
N 130 40 130 60 {lab=q1}
N 130 60 210 60 {lab=q1}
N 130 60 130 160 {lab=q1}
N 130 160 130 320 {lab=q1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 60 0 0 {name=xW2 VDD=vdd VSS=vss prefix=sg13g2_ }
N 210 80 180 80 {lab=vdd}
C {lab_pin.sym} 180 80 0 0 {name=l6 lab=vdd}
N 390 40 430 40 {lab=q2}
N 430 40 430 60 {lab=q2}
N 430 60 510 60 {lab=q2}
N 430 60 430 200 {lab=q2}
N 430 200 430 360 {lab=q2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 60 0 0 {name=xW3 VDD=vdd VSS=vss prefix=sg13g2_ }
N 510 80 480 80 {lab=vdd}
C {lab_pin.sym} 480 80 0 0 {name=l7 lab=vdd}
N 690 40 730 40 {lab=q3}
N 730 40 730 240 {lab=q3}
N 730 240 730 400 {lab=q3}
N 130 160 840 160 {lab=q1}
N 430 200 840 200 {lab=q2}
N 730 240 840 240 {lab=q3}
N 130 320 840 320 {lab=q1}
N 430 360 840 360 {lab=q2}
N 730 400 840 400 {lab=q3}
T {all ones} 870 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 900 200 0 0 {name=xG1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {all zeros} 870 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 900 360 0 0 {name=xG0 VDD=vdd VSS=vss prefix=sg13g2_ }
N 960 200 970 200 {lab=same1}
N 970 200 970 260 {lab=same1}
N 970 260 980 260 {lab=same1}
N 960 360 970 360 {lab=same0}
N 970 360 970 300 {lab=same0}
N 970 300 980 300 {lab=same0}
T {ok: clk_log moved} 1000 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1040 280 0 0 {name=xGK VDD=vdd VSS=vss prefix=sg13g2_ }
N 1100 280 1130 280 {lab=ok}
N 1130 280 1130 60 {lab=ok}
N 1130 60 1210 60 {lab=ok}
T {refok: ok registered on fb falling, cleared by rst_n} 1160 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 60 0 0 {name=xOK VDD=vdd VSS=vss prefix=sg13g2_ }
N 1210 80 1190 80 {lab=rst_n}
N 1190 80 1190 480 {lab=rst_n}
N -480 480 1190 480 {lab=rst_n}
N 1390 40 1560 40 {lab=refok}
