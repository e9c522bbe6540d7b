v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iq_det: chop exchanges I and Q between the two input paths, one inverted; two Gilbert XORs with the paths swapped between ports (R1), summed, two-pole average, 2 Vbe shift.} -2900 -580 0 0 0.3 0.3 {}
T {ports: ip in qp qn chop op on ib vcc vss. op - on grows when Q lags I by more than 90 deg with chop = 0, and falls with chop = 1.} -2900 -540 0 0 0.3 0.3 {}
T {Why the chop exchanges the paths. Path A is switches into i1/i0, followers QE1/QE2, their XOR ports; path B the same into q1/q0.
B later than A by delta (device mismatch), Q late by theta: chop = 0 puts I on A and Q on B, the XORs see 90 + theta + delta;
chop = 1 puts Q on A and -I (in, ip) on B and they see 90 - theta + delta. The flips lie at theta = -delta - off and theta = delta + off
(off: the detector's and cmp's DC offset over the gain), so trim_seq's mean of its two flip codes holds neither. Swapping only qp/qn
on path B (the first cut) gave 90 - theta - delta in chop 1: the mean then kept -delta (detector bench at 591d9cf: up to 7.5 deg).
What is left is the switches' own mismatch, as chop 1 uses the other four: chopped trip -0.10..+0.26 deg at tt, -0.59..+0.27 at ss_hot,
-0.05..+0.17 at ff_cold (signoff sim of the detector bench at 949e92f, 8 samples a corner).} -2900 -780 0 0 0.2 0.2 {}
N -2900 -400 2600 -400 {lab=vcc}
N -2900 400 2600 400 {lab=vss}
N -2540 -400 -2540 -230 {lab=vcc}
N -2540 -230 -2540 -200 {lab=vcc}
N -2540 -170 -2540 -110 {lab=chb_h}
N -2540 -80 -2540 -50 {lab=vss}
N -2540 -50 -2540 400 {lab=vss}
N -2900 -80 -2580 -80 {lab=chop}
N -2380 -400 -2380 -230 {lab=vcc}
N -2380 -230 -2380 -200 {lab=vcc}
N -2380 -170 -2380 -110 {lab=ch_h}
N -2380 -80 -2380 -50 {lab=vss}
N -2380 -50 -2380 400 {lab=vss}
N -2420 -200 -2420 -80 {lab=chb_h}
N -2540 -140 -2420 -140 {lab=chb_h}
N -2380 -140 -2300 -140 {lab=ch_h}
N -2900 150 -2700 150 {lab=ib}
N -2700 150 -2700 170 {lab=ib}
N -2740 200 -2740 150 {lab=ib}
N -2700 200 -2700 230 {lab=vss}
N -2700 230 -2700 400 {lab=vss}
N -2160 -160 -740 -160 {lab=qp}
N -2060 -160 -2060 -130 {lab=qp}
N -2160 -180 -480 -180 {lab=qn}
N -1280 -180 -1280 -130 {lab=qn}
N -2160 -200 -1000 -200 {lab=ip}
N -1540 -200 -1540 -130 {lab=ip}
N -2160 -220 -220 -220 {lab=in}
N -1800 -220 -1800 -130 {lab=in}
N -2060 -100 -2010 -100 {lab=vcc}
N -1800 -100 -1750 -100 {lab=vcc}
N -1540 -100 -1490 -100 {lab=vcc}
N -1280 -100 -1230 -100 {lab=vcc}
N -2060 -70 -2060 -40 {lab=q1}
N -2060 -40 -1800 -40 {lab=q1}
N -1800 -40 -1800 -70 {lab=q1}
N -1930 -40 -1930 60 {lab=q1}
N -1890 30 -1890 0 {lab=vcc}
N -1890 0 -1870 0 {lab=vcc}
N -1890 60 -1830 60 {lab=vss}
N -1890 90 -1890 130 {lab=q1l}
N -1890 110 -1830 110 {lab=q1l}
N -1890 160 -1890 190 {lab=vss}
N -1890 190 -1890 400 {lab=vss}
N -1540 -70 -1540 -40 {lab=q0}
N -1540 -40 -1280 -40 {lab=q0}
N -1280 -40 -1280 -70 {lab=q0}
N -1410 -40 -1410 60 {lab=q0}
N -1370 30 -1370 0 {lab=vcc}
N -1370 0 -1350 0 {lab=vcc}
N -1370 60 -1310 60 {lab=vss}
N -1370 90 -1370 130 {lab=q0l}
N -1370 110 -1310 110 {lab=q0l}
N -1370 160 -1370 190 {lab=vss}
N -1370 190 -1370 400 {lab=vss}
N -1000 -200 -1000 -130 {lab=ip}
N -740 -160 -740 -130 {lab=qp}
N -480 -180 -480 -130 {lab=qn}
N -220 -220 -220 -130 {lab=in}
N -1000 -100 -950 -100 {lab=vcc}
N -740 -100 -690 -100 {lab=vcc}
N -480 -100 -430 -100 {lab=vcc}
N -220 -100 -170 -100 {lab=vcc}
N -1000 -70 -1000 -40 {lab=i1}
N -1000 -40 -740 -40 {lab=i1}
N -740 -40 -740 -70 {lab=i1}
N -870 -40 -870 60 {lab=i1}
N -830 30 -830 0 {lab=vcc}
N -830 0 -810 0 {lab=vcc}
N -830 60 -770 60 {lab=vss}
N -830 90 -830 130 {lab=i1l}
N -830 110 -770 110 {lab=i1l}
N -830 160 -830 190 {lab=vss}
N -830 190 -830 400 {lab=vss}
N -480 -70 -480 -40 {lab=i0}
N -480 -40 -220 -40 {lab=i0}
N -220 -40 -220 -70 {lab=i0}
N -350 -40 -350 60 {lab=i0}
N -310 30 -310 0 {lab=vcc}
N -310 0 -290 0 {lab=vcc}
N -310 60 -250 60 {lab=vss}
N -310 90 -310 130 {lab=i0l}
N -310 110 -250 110 {lab=i0l}
N -310 160 -310 190 {lab=vss}
N -310 190 -310 400 {lab=vss}
N 0 -90 0 -230 {lab=#net1}
N 240 -90 240 -150 {lab=#net2}
N 440 -90 440 -150 {lab=#net2}
N 680 -90 680 -230 {lab=#net1}
N 0 -60 60 -60 {lab=vss}
N 240 -60 180 -60 {lab=vss}
N 440 -60 500 -60 {lab=vss}
N 680 -60 620 -60 {lab=vss}
N 0 -30 0 0 {lab=#net3}
N 0 0 240 0 {lab=#net3}
N 240 0 240 -30 {lab=#net3}
N 120 0 120 50 {lab=#net3}
N 440 -30 440 0 {lab=#net4}
N 440 0 680 0 {lab=#net4}
N 680 0 680 -30 {lab=#net4}
N 560 0 560 50 {lab=#net4}
N 120 80 180 80 {lab=vss}
N 560 80 500 80 {lab=vss}
N 120 110 120 140 {lab=#net5}
N 120 140 560 140 {lab=#net5}
N 560 140 560 110 {lab=#net5}
N 340 140 340 170 {lab=#net5}
N 340 200 340 230 {lab=vss}
N 340 230 340 400 {lab=vss}
N 880 -90 880 -230 {lab=#net1}
N 1120 -90 1120 -150 {lab=#net2}
N 1320 -90 1320 -150 {lab=#net2}
N 1560 -90 1560 -230 {lab=#net1}
N 880 -60 940 -60 {lab=vss}
N 1120 -60 1060 -60 {lab=vss}
N 1320 -60 1380 -60 {lab=vss}
N 1560 -60 1500 -60 {lab=vss}
N 880 -30 880 0 {lab=#net6}
N 880 0 1120 0 {lab=#net6}
N 1120 0 1120 -30 {lab=#net6}
N 1000 0 1000 50 {lab=#net6}
N 1320 -30 1320 0 {lab=#net7}
N 1320 0 1560 0 {lab=#net7}
N 1560 0 1560 -30 {lab=#net7}
N 1440 0 1440 50 {lab=#net7}
N 1000 80 1060 80 {lab=vss}
N 1440 80 1380 80 {lab=vss}
N 1000 110 1000 140 {lab=#net8}
N 1000 140 1440 140 {lab=#net8}
N 1440 140 1440 110 {lab=#net8}
N 1220 140 1220 170 {lab=#net8}
N 1220 200 1220 230 {lab=vss}
N 1220 230 1220 400 {lab=vss}
N 0 -230 1880 -230 {lab=#net1}
N 240 -150 2380 -150 {lab=#net2}
N 1640 -400 1640 -330 {lab=vcc}
N 1640 -270 1640 -230 {lab=#net1}
N 1780 -400 1780 -330 {lab=vcc}
N 1780 -270 1780 -230 {lab=#net1}
N 1920 -400 1920 -260 {lab=vcc}
N 1920 -230 1980 -230 {lab=vss}
N 1920 -200 1920 10 {lab=#net9}
N 1880 40 1880 -10 {lab=#net9}
N 1880 -10 1920 -10 {lab=#net9}
N 1920 40 1980 40 {lab=vss}
N 1920 70 1920 130 {lab=op}
N 1920 160 1920 190 {lab=vss}
N 1920 190 1920 400 {lab=vss}
N 1920 100 2040 100 {lab=op}
N 2040 100 2040 130 {lab=op}
N 2040 190 2040 400 {lab=vss}
N 2040 100 2100 100 {lab=op}
N 2160 -400 2160 -330 {lab=vcc}
N 2160 -270 2160 -150 {lab=#net2}
N 2280 -400 2280 -330 {lab=vcc}
N 2280 -270 2280 -150 {lab=#net2}
N 2420 -400 2420 -180 {lab=vcc}
N 2420 -150 2480 -150 {lab=vss}
N 2420 -120 2420 10 {lab=#net10}
N 2380 40 2380 -10 {lab=#net10}
N 2380 -10 2420 -10 {lab=#net10}
N 2420 40 2480 40 {lab=vss}
N 2420 70 2420 130 {lab=on}
N 2420 160 2420 190 {lab=vss}
N 2420 190 2420 400 {lab=vss}
N 2420 100 2540 100 {lab=on}
N 2540 100 2540 130 {lab=on}
N 2540 190 2540 400 {lab=vss}
N 2540 100 2600 100 {lab=on}
C {ipin.sym} -2160 -200 0 0 {name=p900 lab=ip}
C {ipin.sym} -2160 -220 0 0 {name=p901 lab=in}
C {ipin.sym} -2160 -160 0 0 {name=p902 lab=qp}
C {ipin.sym} -2160 -180 0 0 {name=p903 lab=qn}
C {ipin.sym} -2900 -80 0 0 {name=p904 lab=chop}
C {opin.sym} 2100 100 0 0 {name=p905 lab=op}
C {opin.sym} 2600 100 0 0 {name=p906 lab=on}
C {ipin.sym} -2900 150 0 0 {name=p907 lab=ib}
C {iopin.sym} -2900 -400 0 1 {name=p908 lab=vcc}
C {iopin.sym} -2900 400 0 1 {name=p909 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -2560 -200 0 0 {name=MLS2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2580 -200 0 0 {name=l5 lab=vss}
T {weak pull-up, a few uA only
while chop = 1; L = 10 um took 41 ns
to lift chb_h (first cut; deck not kept)} -2890 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2560 -80 0 0 {name=MLS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {chop = 1 pulls chb_h to about
10 mV against MLS2
(first cut; deck not kept)} -2890 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -200 0 0 {name=MLS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2400 -80 0 0 {name=MLS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter: ch_h = chop
on the vcc rail} -2290 -110 0 0 0.15 0.15 {}
C {lab_wire.sym} -2490 -140 0 0 {name=l50 lab=chb_h}
C {lab_pin.sym} -2300 -140 0 1 {name=l51 lab=ch_h}
C {sg13g2_pr/sg13_hv_nmos.sym} -2720 200 0 0 {name=MB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ib reference diode, 50 uA} -2890 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2080 -100 0 0 {name=MSQ1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2100 -100 0 0 {name=l17 lab=ch_h}
C {lab_pin.sym} -2010 -100 0 1 {name=l19 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1820 -100 0 0 {name=MSQ3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1840 -100 0 0 {name=l25 lab=chb_h}
C {lab_pin.sym} -1750 -100 0 1 {name=l27 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1560 -100 0 0 {name=MSQ4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1580 -100 0 0 {name=l29 lab=chb_h}
C {lab_pin.sym} -1490 -100 0 1 {name=l31 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -100 0 0 {name=MSQ2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -100 0 0 {name=l21 lab=ch_h}
C {lab_pin.sym} -1230 -100 0 1 {name=l23 lab=vcc}
T {path B: on at gate 0 V, MSQ1, MSQ2 (ch_h) pass Q with chop = 0,
MSQ3, MSQ4 (chb_h) pass -I with chop = 1; 4 um / 0.45 um:
about 1 kohm, 22 ps into the next bases (first cut; deck not kept)} -2060 -340 0 0 0.15 0.15 {}
C {lab_wire.sym} -2000 -40 0 0 {name=l60 lab=q1}
C {lab_wire.sym} -1480 -40 0 0 {name=l61 lab=q0}
C {sg13g2_pr/npn13G2.sym} -1910 60 0 0 {name=QE3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1870 0 0 1 {name=l62 lab=vcc}
C {lab_pin.sym} -1830 60 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -1830 110 0 1 {name=l64 lab=q1l}
C {sg13g2_pr/sg13_hv_nmos.sym} -1910 160 0 0 {name=ME3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1930 160 0 0 {name=l65 lab=ib}
C {sg13g2_pr/npn13G2.sym} -1390 60 0 0 {name=QE4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1350 0 0 1 {name=l66 lab=vcc}
C {lab_pin.sym} -1310 60 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -1310 110 0 1 {name=l68 lab=q0l}
C {sg13g2_pr/sg13_hv_nmos.sym} -1390 160 0 0 {name=ME4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1410 160 0 0 {name=l69 lab=ib}
T {lower-port level shift: one Vbe (QE),
20 uA follower sink (ME)} -2060 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -100 0 0 {name=MSI1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1040 -100 0 0 {name=l33 lab=ch_h}
C {lab_pin.sym} -950 -100 0 1 {name=l35 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -100 0 0 {name=MSI3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -100 0 0 {name=l41 lab=chb_h}
C {lab_pin.sym} -690 -100 0 1 {name=l43 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -100 0 0 {name=MSI4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -100 0 0 {name=l45 lab=chb_h}
C {lab_pin.sym} -430 -100 0 1 {name=l47 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -100 0 0 {name=MSI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -100 0 0 {name=l37 lab=ch_h}
C {lab_pin.sym} -170 -100 0 1 {name=l39 lab=vcc}
T {path A: MSI1, MSI2 (ch_h) pass I with chop = 0, MSI3, MSI4
(chb_h) pass Q with chop = 1; the same 4 um / 0.45 um as path B,
so each input drives one on and one off switch, each node has two.
8 um (ng=2) loaded the nodes so that the XOR's gain at ss_hot fell
to -0.02..+0.69 mV/deg, trip up to 56 deg (design failures)} -1000 -360 0 0 0.15 0.15 {}
C {lab_wire.sym} -940 -40 0 0 {name=l70 lab=i1}
C {lab_wire.sym} -420 -40 0 0 {name=l71 lab=i0}
C {sg13g2_pr/npn13G2.sym} -850 60 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -810 0 0 1 {name=l72 lab=vcc}
C {lab_pin.sym} -770 60 0 1 {name=l73 lab=vss}
C {lab_pin.sym} -770 110 0 1 {name=l74 lab=i1l}
C {sg13g2_pr/sg13_hv_nmos.sym} -850 160 0 0 {name=ME1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -870 160 0 0 {name=l75 lab=ib}
C {sg13g2_pr/npn13G2.sym} -330 60 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -290 0 0 1 {name=l76 lab=vcc}
C {lab_pin.sym} -250 60 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -250 110 0 1 {name=l78 lab=i0l}
C {sg13g2_pr/sg13_hv_nmos.sym} -330 160 0 0 {name=ME2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -350 160 0 0 {name=l79 lab=ib}
T {lower-port level shift: one Vbe (QE),
20 uA follower sink (ME)} -1000 230 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -20 -60 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 -60 0 0 {name=l80 lab=i1}
C {lab_pin.sym} 60 -60 0 1 {name=l81 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -60 0 1 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -60 0 1 {name=l82 lab=i0}
C {lab_pin.sym} 180 -60 0 0 {name=l83 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 -60 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -60 0 0 {name=l84 lab=i1}
C {lab_pin.sym} 500 -60 0 1 {name=l85 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -60 0 1 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -60 0 1 {name=l86 lab=i0}
C {lab_pin.sym} 620 -60 0 0 {name=l87 lab=vss}
T {XOR1 upper quad (I)} 280 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 80 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 80 0 0 {name=l88 lab=q1l}
C {lab_pin.sym} 180 80 0 1 {name=l89 lab=vss}
C {sg13g2_pr/npn13G2.sym} 580 80 0 1 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 600 80 0 1 {name=l90 lab=q0l}
C {lab_pin.sym} 500 80 0 0 {name=l91 lab=vss}
T {XOR1 lower pair (Q)} 280 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=MT1 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l92 lab=ib}
T {25 uA tail, XOR1} 440 200 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 860 -60 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 840 -60 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 940 -60 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1140 -60 0 1 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 -60 0 1 {name=l95 lab=q0}
C {lab_pin.sym} 1060 -60 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 -60 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -60 0 0 {name=l97 lab=q1}
C {lab_pin.sym} 1380 -60 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1580 -60 0 1 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 -60 0 1 {name=l99 lab=q0}
C {lab_pin.sym} 1500 -60 0 0 {name=l100 lab=vss}
T {XOR2 upper quad (Q)} 1160 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 980 80 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 80 0 0 {name=l101 lab=i1l}
C {lab_pin.sym} 1060 80 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1460 80 0 1 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 80 0 1 {name=l103 lab=i0l}
C {lab_pin.sym} 1380 80 0 0 {name=l104 lab=vss}
T {XOR2 lower pair (I)} 1160 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MT2 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l105 lab=ib}
T {25 uA tail, XOR2} 1320 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1640 -300 0 1 {name=RLp w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1780 -300 2 0 {name=CAp model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2160 -300 0 1 {name=RLn w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2280 -300 2 0 {name=CAn model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {6 kohm loads: the full tail current gives 0.3 V, Vbc stays <= 0.2 V forward.
pole 1: 6 kohm x 0.5 pF = 3 ns; 4 GHz ripple 12 mV pp (first cut; deck not kept)} 1500 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1900 -230 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 -230 0 1 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 40 0 0 {name=QDp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 40 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 160 0 0 {name=MKp l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 160 0 0 {name=l112 lab=ib}
C {sg13g2_pr/cap_cmim.sym} 2040 160 0 0 {name=CBp model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2400 -150 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2480 -150 0 1 {name=l113 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 40 0 0 {name=QDn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2480 40 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 160 0 0 {name=MKn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 160 0 0 {name=l115 lab=ib}
C {sg13g2_pr/cap_cmim.sym} 2540 160 0 0 {name=CBn model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
T {each side: emitter follower QF (first Vbe of the shift to the cmp range),
diode QD (second Vbe; out sits near 0.7 V), 10 uA sink MK (1/5 of ib:
2Vt/I = 5.2 kohm), pole 2 CB: 5.2 kohm x 0.58 pF = 3 ns, holds off cmp kickback} 1860 260 0 0 0.15 0.15 {}
