v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iq_det: chop swap of Q, matched always-on swap on I, two Gilbert XORs with I and Q swapped between ports (R1), summed, two-pole average, 2 Vbe shift. op-on grows when Q lags more than 90 deg (chop=0)} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p900 lab=ip}
C {ipin.sym} -400 -160 0 0 {name=p901 lab=in}
C {ipin.sym} -400 -120 0 0 {name=p902 lab=qp}
C {ipin.sym} -400 -80 0 0 {name=p903 lab=qn}
C {ipin.sym} -400 -40 0 0 {name=p904 lab=chop}
C {opin.sym} -400 0 0 0 {name=p905 lab=op}
C {opin.sym} -400 40 0 0 {name=p906 lab=on}
C {ipin.sym} -400 80 0 0 {name=p907 lab=ib}
C {iopin.sym} -400 120 0 0 {name=p908 lab=vcc}
C {iopin.sym} -400 160 0 0 {name=p909 lab=vss}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSQ1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {straight switch, on at gate 0 V: about 1 kohm, 22 ps into the next bases} 1670 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=qp}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ch_h}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MSQ2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {straight switch} 2070 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=qn}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ch_h}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=q0}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MSQ3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {crossed switch (chop=1)} 70 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=qn}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=chb_h}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MSQ4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {crossed switch (chop=1)} 470 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l28 lab=qp}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=chb_h}
C {lab_pin.sym} 420 330 0 0 {name=l30 lab=q0}
C {lab_pin.sym} 420 300 0 0 {name=l31 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MSI1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {straight switch, on at gate 0 V: about 1 kohm, 22 ps into the next bases} 870 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 0 {name=l32 lab=ip}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 330 0 0 {name=l34 lab=i1}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MSI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {straight switch} 1270 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 {name=l36 lab=in}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 330 0 0 {name=l38 lab=i0}
C {lab_pin.sym} 1220 300 0 0 {name=l39 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MSI3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {crossed switch (chop=1)} 1670 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 270 0 0 {name=l40 lab=in}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1620 330 0 0 {name=l42 lab=i1}
C {lab_pin.sym} 1620 300 0 0 {name=l43 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MSI4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {crossed switch (chop=1)} 2070 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 270 0 0 {name=l44 lab=ip}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 2020 330 0 0 {name=l46 lab=i0}
C {lab_pin.sym} 2020 300 0 0 {name=l47 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ib reference diode, 50 uA} 70 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l48 lab=ib}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l51 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
T {lower-port level shift, one Vbe} 470 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l52 lab=vcc}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=i1}
C {lab_pin.sym} 420 630 0 0 {name=l54 lab=i1l}
C {lab_pin.sym} 420 600 0 0 {name=l55 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
T {lower-port level shift} 870 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l56 lab=vcc}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=i0}
C {lab_pin.sym} 820 630 0 0 {name=l58 lab=i0l}
C {lab_pin.sym} 820 600 0 0 {name=l59 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QE3 model=npn13G2 spiceprefix=X Nx=1}
T {lower-port level shift} 1270 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l60 lab=vcc}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=q1}
C {lab_pin.sym} 1220 630 0 0 {name=l62 lab=q1l}
C {lab_pin.sym} 1220 600 0 0 {name=l63 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QE4 model=npn13G2 spiceprefix=X Nx=1}
T {lower-port level shift} 1670 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l64 lab=vcc}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=q0}
C {lab_pin.sym} 1620 630 0 0 {name=l66 lab=q0l}
C {lab_pin.sym} 1620 600 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=ME1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA follower sink} 2070 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 0 {name=l68 lab=i1l}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 2020 630 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=ME2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA follower sink} 70 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 0 {name=l72 lab=i0l}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=ib}
C {lab_pin.sym} 20 930 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=ME3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA follower sink} 470 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 870 0 0 {name=l76 lab=q1l}
C {lab_pin.sym} 380 900 0 0 {name=l77 lab=ib}
C {lab_pin.sym} 420 930 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=ME4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA follower sink} 870 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 870 0 0 {name=l80 lab=q0l}
C {lab_pin.sym} 780 900 0 0 {name=l81 lab=ib}
C {lab_pin.sym} 820 930 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MT1 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {25 uA tail, XOR1} 1270 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 0 {name=l84 lab=t1}
C {lab_pin.sym} 1180 900 0 0 {name=l85 lab=ib}
C {lab_pin.sym} 1220 930 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l87 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
T {XOR1 lower pair (Q)} 1670 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 870 0 0 {name=l88 lab=u1a}
C {lab_pin.sym} 1580 900 0 0 {name=l89 lab=q1l}
C {lab_pin.sym} 1620 930 0 0 {name=l90 lab=t1}
C {lab_pin.sym} 1620 900 0 0 {name=l91 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
T {XOR1 lower pair} 2070 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 870 0 0 {name=l92 lab=u1b}
C {lab_pin.sym} 1980 900 0 0 {name=l93 lab=q0l}
C {lab_pin.sym} 2020 930 0 0 {name=l94 lab=t1}
C {lab_pin.sym} 2020 900 0 0 {name=l95 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
T {XOR1 upper quad (I)} 70 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l96 lab=xa}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=i1}
C {lab_pin.sym} 20 1230 0 0 {name=l98 lab=u1a}
C {lab_pin.sym} 20 1200 0 0 {name=l99 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
T {XOR1 upper quad} 470 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l100 lab=xb}
C {lab_pin.sym} 380 1200 0 0 {name=l101 lab=i0}
C {lab_pin.sym} 420 1230 0 0 {name=l102 lab=u1a}
C {lab_pin.sym} 420 1200 0 0 {name=l103 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
T {XOR1 upper quad} 870 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l104 lab=xb}
C {lab_pin.sym} 780 1200 0 0 {name=l105 lab=i1}
C {lab_pin.sym} 820 1230 0 0 {name=l106 lab=u1b}
C {lab_pin.sym} 820 1200 0 0 {name=l107 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
T {XOR1 upper quad} 1270 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l108 lab=xa}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 lab=i0}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 lab=u1b}
C {lab_pin.sym} 1220 1200 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MT2 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {25 uA tail, XOR2} 1670 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l112 lab=t2}
C {lab_pin.sym} 1580 1200 0 0 {name=l113 lab=ib}
C {lab_pin.sym} 1620 1230 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l115 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
T {XOR2 lower pair (I)} 2070 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l116 lab=u2a}
C {lab_pin.sym} 1980 1200 0 0 {name=l117 lab=i1l}
C {lab_pin.sym} 2020 1230 0 0 {name=l118 lab=t2}
C {lab_pin.sym} 2020 1200 0 0 {name=l119 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
T {XOR2 lower pair} 70 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 0 {name=l120 lab=u2b}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=i0l}
C {lab_pin.sym} 20 1530 0 0 {name=l122 lab=t2}
C {lab_pin.sym} 20 1500 0 0 {name=l123 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
T {XOR2 upper quad (Q)} 470 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1470 0 0 {name=l124 lab=xa}
C {lab_pin.sym} 380 1500 0 0 {name=l125 lab=q1}
C {lab_pin.sym} 420 1530 0 0 {name=l126 lab=u2a}
C {lab_pin.sym} 420 1500 0 0 {name=l127 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
T {XOR2 upper quad} 870 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1470 0 0 {name=l128 lab=xb}
C {lab_pin.sym} 780 1500 0 0 {name=l129 lab=q0}
C {lab_pin.sym} 820 1530 0 0 {name=l130 lab=u2a}
C {lab_pin.sym} 820 1500 0 0 {name=l131 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
T {XOR2 upper quad} 1270 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l132 lab=xb}
C {lab_pin.sym} 1180 1500 0 0 {name=l133 lab=q1}
C {lab_pin.sym} 1220 1530 0 0 {name=l134 lab=u2b}
C {lab_pin.sym} 1220 1500 0 0 {name=l135 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
T {XOR2 upper quad} 1670 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1470 0 0 {name=l136 lab=xa}
C {lab_pin.sym} 1580 1500 0 0 {name=l137 lab=q0}
C {lab_pin.sym} 1620 1530 0 0 {name=l138 lab=u2b}
C {lab_pin.sym} 1620 1500 0 0 {name=l139 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RLp w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kohm load: full tail current gives 0.3 V, Vbc stays <= 0.2 V forward} 2070 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1470 0 0 {name=l140 lab=vcc}
C {lab_pin.sym} 2000 1530 0 0 {name=l141 lab=xa}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CAp model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {pole 1: 6 kohm x 0.5 pF = 3 ns; 4 GHz ripple 12 mV pp} 70 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1770 0 0 {name=l142 lab=xa}
C {lab_pin.sym} 0 1830 0 0 {name=l143 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
T {emitter follower: first Vbe of the shift to the cmp range} 470 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1770 0 0 {name=l144 lab=vcc}
C {lab_pin.sym} 380 1800 0 0 {name=l145 lab=xa}
C {lab_pin.sym} 420 1830 0 0 {name=l146 lab=fp}
C {lab_pin.sym} 420 1800 0 0 {name=l147 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=QDp model=npn13G2 spiceprefix=X Nx=1}
T {diode: second Vbe; out sits near 0.7 V} 870 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1770 0 0 {name=l148 lab=fp}
C {lab_pin.sym} 780 1800 0 0 {name=l149 lab=fp}
C {lab_pin.sym} 820 1830 0 0 {name=l150 lab=op}
C {lab_pin.sym} 820 1800 0 0 {name=l151 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MKp l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA sink (1/5 of ib): 2Vt/I = 5.2 kohm} 1270 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l152 lab=op}
C {lab_pin.sym} 1180 1800 0 0 {name=l153 lab=ib}
C {lab_pin.sym} 1220 1830 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l155 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CBp model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
T {pole 2: 5.2 kohm x 0.58 pF = 3 ns; holds off cmp kickback} 1670 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1770 0 0 {name=l156 lab=op}
C {lab_pin.sym} 1600 1830 0 0 {name=l157 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=RLn w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kohm load: full tail current gives 0.3 V, Vbc stays <= 0.2 V forward} 2070 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1770 0 0 {name=l158 lab=vcc}
C {lab_pin.sym} 2000 1830 0 0 {name=l159 lab=xb}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CAn model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {pole 1: 6 kohm x 0.5 pF = 3 ns; 4 GHz ripple 12 mV pp} 70 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2070 0 0 {name=l160 lab=xb}
C {lab_pin.sym} 0 2130 0 0 {name=l161 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 400 2100 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
T {emitter follower: first Vbe of the shift to the cmp range} 470 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2070 0 0 {name=l162 lab=vcc}
C {lab_pin.sym} 380 2100 0 0 {name=l163 lab=xb}
C {lab_pin.sym} 420 2130 0 0 {name=l164 lab=fn}
C {lab_pin.sym} 420 2100 0 0 {name=l165 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2100 0 0 {name=QDn model=npn13G2 spiceprefix=X Nx=1}
T {diode: second Vbe; out sits near 0.7 V} 870 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2070 0 0 {name=l166 lab=fn}
C {lab_pin.sym} 780 2100 0 0 {name=l167 lab=fn}
C {lab_pin.sym} 820 2130 0 0 {name=l168 lab=on}
C {lab_pin.sym} 820 2100 0 0 {name=l169 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MKn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA sink (1/5 of ib): 2Vt/I = 5.2 kohm} 1270 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2070 0 0 {name=l170 lab=on}
C {lab_pin.sym} 1180 2100 0 0 {name=l171 lab=ib}
C {lab_pin.sym} 1220 2130 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l173 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 2100 0 0 {name=CBn model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
T {pole 2: 5.2 kohm x 0.58 pF = 3 ns; holds off cmp kickback} 1670 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2070 0 0 {name=l174 lab=on}
C {lab_pin.sym} 1600 2130 0 0 {name=l175 lab=vss}
