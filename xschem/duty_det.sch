v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty_det: chop swap (hv pmos, level-shifted on vcc), HBT limiter, two-pole average, 2 Vbe shift to about 0.7 V for cmp. vdd unused. op-on = +6 mV per % duty above 50 (chop=0), sign flips with chop} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p900 lab=ip}
C {ipin.sym} -400 -160 0 0 {name=p901 lab=in}
C {ipin.sym} -400 -120 0 0 {name=p902 lab=chop}
C {opin.sym} -400 -80 0 0 {name=p903 lab=op}
C {opin.sym} -400 -40 0 0 {name=p904 lab=on}
C {ipin.sym} -400 0 0 0 {name=p905 lab=ib}
C {iopin.sym} -400 40 0 0 {name=p906 lab=vcc}
C {iopin.sym} -400 80 0 0 {name=p907 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p908 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MLS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {chop=1 pulls chb_h to about 10 mV against MLS2} 70 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=chb_h}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=chop}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MLS2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, a few uA only while chop=1; L=10u took 41 ns to lift chb_h} 470 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=chb_h}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MLS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter: ch_h = chop on the vcc rail} 870 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=chb_h}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=ch_h}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MLS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter pull-down} 1270 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 lab=ch_h}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=chb_h}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {straight switch, on at gate 0 V: about 1 kohm, 22 ps into the next bases} 1670 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=ip}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ch_h}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {straight switch} 2070 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=in}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ch_h}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=b}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MS3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {crossed switch (chop=1)} 70 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=in}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=chb_h}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=a}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MS4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {crossed switch (chop=1)} 470 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l28 lab=ip}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=chb_h}
C {lab_pin.sym} 420 330 0 0 {name=l30 lab=b}
C {lab_pin.sym} 420 300 0 0 {name=l31 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ib reference diode, 50 uA} 870 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=ib}
C {lab_pin.sym} 820 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MT l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {50 uA tail (1:1)} 1270 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 {name=l36 lab=e}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=ib}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l39 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
T {limiter: +-0.3 V input steers all the tail, so only crossings count (R11)} 1670 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 270 0 0 {name=l40 lab=xn}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=a}
C {lab_pin.sym} 1620 330 0 0 {name=l42 lab=e}
C {lab_pin.sym} 1620 300 0 0 {name=l43 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
T {limiter other side} 2070 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 270 0 0 {name=l44 lab=xp}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=b}
C {lab_pin.sym} 2020 330 0 0 {name=l46 lab=e}
C {lab_pin.sym} 2020 300 0 0 {name=l47 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLp w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kohm load: full tail current gives 0.3 V, Vbc stays <= 0.2 V forward} 70 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 570 0 0 {name=l48 lab=vcc}
C {lab_pin.sym} 0 630 0 0 {name=l49 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CAp model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {pole 1: 6 kohm x 0.5 pF = 3 ns; 4 GHz ripple 12 mV pp} 470 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 570 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 400 630 0 0 {name=l51 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
T {emitter follower: first Vbe of the shift to the cmp range} 870 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l52 lab=vcc}
C {lab_pin.sym} 780 600 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 820 630 0 0 {name=l54 lab=fp}
C {lab_pin.sym} 820 600 0 0 {name=l55 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QDp model=npn13G2 spiceprefix=X Nx=1}
T {diode: second Vbe; out sits near 0.7 V} 1270 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l56 lab=fp}
C {lab_pin.sym} 1180 600 0 0 {name=l57 lab=fp}
C {lab_pin.sym} 1220 630 0 0 {name=l58 lab=op}
C {lab_pin.sym} 1220 600 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MKp l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA sink (1/5 of ib): 2Vt/I = 5.2 kohm} 1670 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l60 lab=op}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=ib}
C {lab_pin.sym} 1620 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l63 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CBp model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
T {pole 2: 5.2 kohm x 0.58 pF = 3 ns; holds off cmp kickback} 2070 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 570 0 0 {name=l64 lab=op}
C {lab_pin.sym} 2000 630 0 0 {name=l65 lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RLn w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kohm load: full tail current gives 0.3 V, Vbc stays <= 0.2 V forward} 70 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 0 {name=l66 lab=vcc}
C {lab_pin.sym} 0 930 0 0 {name=l67 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CAn model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {pole 1: 6 kohm x 0.5 pF = 3 ns; 4 GHz ripple 12 mV pp} 470 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 870 0 0 {name=l68 lab=xn}
C {lab_pin.sym} 400 930 0 0 {name=l69 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
T {emitter follower: first Vbe of the shift to the cmp range} 870 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 870 0 0 {name=l70 lab=vcc}
C {lab_pin.sym} 780 900 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 820 930 0 0 {name=l72 lab=fn}
C {lab_pin.sym} 820 900 0 0 {name=l73 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QDn model=npn13G2 spiceprefix=X Nx=1}
T {diode: second Vbe; out sits near 0.7 V} 1270 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 0 {name=l74 lab=fn}
C {lab_pin.sym} 1180 900 0 0 {name=l75 lab=fn}
C {lab_pin.sym} 1220 930 0 0 {name=l76 lab=on}
C {lab_pin.sym} 1220 900 0 0 {name=l77 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MKn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA sink (1/5 of ib): 2Vt/I = 5.2 kohm} 1670 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 870 0 0 {name=l78 lab=on}
C {lab_pin.sym} 1580 900 0 0 {name=l79 lab=ib}
C {lab_pin.sym} 1620 930 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l81 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CBn model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
T {pole 2: 5.2 kohm x 0.58 pF = 3 ns; holds off cmp kickback} 2070 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 870 0 0 {name=l82 lab=on}
C {lab_pin.sym} 2000 930 0 0 {name=l83 lab=vss}
