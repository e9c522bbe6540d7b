v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: StrongARM sampler clocked by ref compares fb with vref (about 0.75 V); a NAND SR latch holds the decision.} -400 -200 0 0 0.25 0.25 {}
T {bb = fb sampled at the rising edge of ref: bb = 1 when fb was already high (fb early).} -400 -170 0 0 0.25 0.25 {}
T {ref low: all four internal nodes precharged high, latch holds. ref high: on falls if fbd > vref, op if fbd < vref (fbd = fb delayed by MD1, MD2).} -400 -140 0 0 0.25 0.25 {}
T {fb enters through an inverter pair (MD1, MD2) whose delay equals the sampler's lag behind ref's 50 % crossing, so bb flips at fb = ref in the loop.} -400 -110 0 0 0.25 0.25 {}
T {Run, loop-like edges (fb from a copy of div8's 1.6/0.8 um output inverter into 16 fF, about 95 ps 10-90; ref 20 ps), 1 ps steps: offset -0.4 ps tt 27 C 1.2 V, -11.5 ps ss 125 C 1.14 V, +0.2 ps ff -40 C 1.26 V (was +28.5, +31.8, +21.5).} -400 -80 0 0 0.25 0.25 {}
T {With ideal 30 ps fb edges the offset reads +20.5 tt, +18.5 ss, +9.5 ff (was +47.5, +57, +31): the pair's delay grows with fb's edge time, so it is set for div8's edge.} -400 -65 0 0 0.25 0.25 {}
T {ref-to-bb rise/fall 125/241 ps tt, 173/321 ss, 92/170 ff; 14.3 uW tt at 250 MHz (fb driver not counted); kickback on fb through 1 kohm about 1 mV (was 20 mV). No mismatch, fs/sf or extracted run.} -400 -50 0 0 0.25 0.25 {}
T {Transient spikes above 1.32 V, about 20 ps each, with ideal 30 ps edges: pi to 1.60 V tt, 1.59 V ff (1.56/1.58 V before the change); fbd to -0.28 V, 1.48 V across MD2P at tt; every node settles inside the rails.} -400 -20 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p1000 lab=ref}
C {ipin.sym} -800 60 0 0 {name=p1001 lab=fb}
C {opin.sym} -800 120 0 0 {name=p1002 lab=bb}
C {iopin.sym} -800 180 0 0 {name=p1003 lab=vdd}
C {iopin.sym} -800 240 0 0 {name=p1004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {tail 2 um: fast regeneration, kept small for ref load} 60 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=pi}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=fbd}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
T {input pair 1.5 um: gain over the latch offset; driven by fbd (fb delayed), so no kickback reaches the fb port} 460 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=ni}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MXN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 lab=on}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=op}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=pi}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vss}
T {cross-coupled nmos 1 um} 1260 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MXN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=op}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=on}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=ni}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MXP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l20 lab=on}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=op}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vdd}
T {cross-coupled pmos 1 um: full swing, no static current after the decision} 2060 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MXP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l24 lab=op}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=on}
C {lab_pin.sym} 2420 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l28 lab=on}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 2820 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l31 lab=vdd}
T {precharge 0.5 um: 2 ns of ref low is ample} 2860 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l32 lab=op}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 3220 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l36 lab=pi}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 3620 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l39 lab=vdd}
T {inner precharge: clears the memory of the last decision} 3660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l40 lab=ni}
C {lab_pin.sym} -20 240 0 0 {name=l41 lab=ref}
C {lab_pin.sym} 20 210 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MRP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l44 lab=vref}
C {lab_pin.sym} 380 240 0 0 {name=l45 lab=vref}
C {lab_pin.sym} 420 210 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 420 240 0 0 {name=l47 lab=vdd}
T {diode pair sets vref about 0.75 V (a few uA): input pair well above threshold, so the sampler decides fast} 460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MRN l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l48 lab=vref}
C {lab_pin.sym} 780 240 0 0 {name=l49 lab=vref}
C {lab_pin.sym} 820 270 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MRC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1180 240 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 1220 270 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l55 lab=vss}
T {gate capacitor on vref: holds it against kickback} 1260 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MSpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l56 lab=bb}
C {lab_pin.sym} 1580 240 0 0 {name=l57 lab=on}
C {lab_pin.sym} 1620 210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l59 lab=vdd}
T {SR latch (NAND pair): on low sets bb, op low clears it; holds while ref is low} 1660 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MSpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l60 lab=bb}
C {lab_pin.sym} 1980 240 0 0 {name=l61 lab=bbn}
C {lab_pin.sym} 2020 210 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2020 240 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=MSna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 0 {name=l64 lab=bb}
C {lab_pin.sym} 2380 240 0 0 {name=l65 lab=on}
C {lab_pin.sym} 2420 270 0 0 {name=l66 lab=s_m}
C {lab_pin.sym} 2420 240 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MSnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 0 {name=l68 lab=s_m}
C {lab_pin.sym} 2780 240 0 0 {name=l69 lab=bbn}
C {lab_pin.sym} 2820 270 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2820 240 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 240 0 0 {name=MRpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l72 lab=bbn}
C {lab_pin.sym} 3180 240 0 0 {name=l73 lab=op}
C {lab_pin.sym} 3220 210 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 3220 240 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 240 0 0 {name=MRpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l76 lab=bbn}
C {lab_pin.sym} 3580 240 0 0 {name=l77 lab=bb}
C {lab_pin.sym} 3620 210 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 3620 240 0 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MRna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l80 lab=bbn}
C {lab_pin.sym} -20 480 0 0 {name=l81 lab=op}
C {lab_pin.sym} 20 510 0 0 {name=l82 lab=r_m}
C {lab_pin.sym} 20 480 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MRnb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l84 lab=r_m}
C {lab_pin.sym} 380 480 0 0 {name=l85 lab=bb}
C {lab_pin.sym} 420 510 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MD1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 780 480 0 0 {name=l89 lab=fb}
C {lab_pin.sym} 820 510 0 0 {name=l90 lab=fbn}
C {lab_pin.sym} 820 480 0 0 {name=l91 lab=vdd}
T {fb delay, first inverter: 0.3 um pmos only restores fbn after fb falls (not timed); 2.1 um of gate on fb (the pair put 1.5 um there)} 860 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MD1N l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l92 lab=fbn}
C {lab_pin.sym} 1180 480 0 0 {name=l93 lab=fb}
C {lab_pin.sym} 1220 510 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l95 lab=vss}
T {1.8 um: low threshold, so fb's slow rising edge from div8 (about 95 ps) switches it near its 50 % crossing; sets the pair delay to the sampler lag} 1260 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MD2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1580 480 0 0 {name=l97 lab=fbn}
C {lab_pin.sym} 1620 510 0 0 {name=l98 lab=fbd}
C {lab_pin.sym} 1620 480 0 0 {name=l99 lab=vdd}
T {2.4 um lifts fbd into the 1.5 um input pair with a sharp edge whatever fb's edge rate} 1660 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MD2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l100 lab=fbd}
C {lab_pin.sym} 2020 510 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1980 480 0 0 {name=l102 lab=fbn}
C {lab_pin.sym} 2020 480 0 0 {name=l103 lab=vss}
T {0.4 um only resets fbd after fb falls (2 ns away). All minimum-length CMOS like the sampler, so both delays track; two inversions keep bb's polarity} 2060 390 0 0 0.15 0.15 {}

