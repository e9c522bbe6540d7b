v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qdiv: HBT CML master-slave divide-by-2. Master latch a (left) gives I = ip/in, transparent while cp is high;} -2300 -860 0 0 0.3 0.3 {}
T {slave latch b (right, drawn as its mirror) gives Q = qp/qn, transparent while cn is high, lagging I by 90 degrees.} -2300 -820 0 0 0.3 0.3 {}
T {ports: cp cn ip in qp qn ib vcc vdd vss, then the trim bits si0-2 sq0-2 (skew loads of ip/in and qp/qn),
pi0-2 ni0-2 pq0-2 nq0-2 (duty current pulled from ip, in, qp, qn). Skew: a bit on adds cap and delays that phase, mid code 100.
Duty: 3 bits plus sign = magnitude on the p or n side, mid code 0. Each output drives 30 fF of serializer and wire outside.
Clock port limit (cp/cn): common mode vcc - Vbe (1.5-1.75 V), 0.2-0.3 V a side: the clock pair's forward Vbc is the clock peak
less (vcc - Vbe), <= 0.4 V; the thin tail needs the clock emitters >= 0.35 V.} -2300 -780 0 0 0.2 0.2 {}
N -2300 -600 1300 -600 {lab=vcc}
N -1140 -600 -1140 -550 {lab=vcc}
N -800 -600 -800 -550 {lab=vcc}
N 800 -600 800 -550 {lab=vcc}
N 1140 -600 1140 -550 {lab=vcc}
N -1140 -490 -1140 -440 {lab=in}
N -1140 -440 -500 -440 {lab=in}
N -500 -440 -300 -440 {lab=in}
N -1140 -330 -1140 -440 {lab=in}
N -500 -330 -500 -440 {lab=in}
N -800 -490 -800 -400 {lab=ip}
N -900 -400 -700 -400 {lab=ip}
N -900 -330 -900 -400 {lab=ip}
N -700 -330 -700 -400 {lab=ip}
N -800 -470 -300 -470 {lab=ip}
N -660 -300 -660 -380 {lab=in}
N -660 -380 -500 -380 {lab=in}
N -540 -300 -540 -360 {lab=ip}
N -540 -360 -700 -360 {lab=ip}
N -1140 -300 -1080 -300 {lab=vss}
N -900 -300 -960 -300 {lab=vss}
N -700 -300 -760 -300 {lab=vss}
N -500 -300 -440 -300 {lab=vss}
N -1140 -270 -1140 -240 {lab=#net1}
N -1140 -240 -900 -240 {lab=#net1}
N -900 -240 -900 -270 {lab=#net1}
N -1020 -240 -1020 -190 {lab=#net1}
N -700 -270 -700 -240 {lab=#net2}
N -700 -240 -500 -240 {lab=#net2}
N -500 -240 -500 -270 {lab=#net2}
N -600 -240 -600 -190 {lab=#net2}
N -2300 -160 -1060 -160 {lab=cp}
N -1020 -160 -960 -160 {lab=vss}
N -600 -160 -660 -160 {lab=vss}
N -1020 -130 -1020 -100 {lab=#net3}
N -1020 -100 -600 -100 {lab=#net3}
N -600 -100 -600 -130 {lab=#net3}
N -810 -100 -810 -70 {lab=#net3}
N -810 -40 -810 -10 {lab=vss}
N -810 -10 -810 100 {lab=vss}
N 1140 -490 1140 -440 {lab=qn}
N 1140 -440 500 -440 {lab=qn}
N 500 -440 300 -440 {lab=qn}
N 1140 -330 1140 -440 {lab=qn}
N 500 -330 500 -440 {lab=qn}
N 800 -490 800 -400 {lab=qp}
N 900 -400 700 -400 {lab=qp}
N 900 -330 900 -400 {lab=qp}
N 700 -330 700 -400 {lab=qp}
N 800 -470 300 -470 {lab=qp}
N 660 -300 660 -380 {lab=qn}
N 660 -380 500 -380 {lab=qn}
N 540 -300 540 -360 {lab=qp}
N 540 -360 700 -360 {lab=qp}
N 1140 -300 1080 -300 {lab=vss}
N 900 -300 960 -300 {lab=vss}
N 700 -300 760 -300 {lab=vss}
N 500 -300 440 -300 {lab=vss}
N 1140 -270 1140 -240 {lab=#net4}
N 1140 -240 900 -240 {lab=#net4}
N 900 -240 900 -270 {lab=#net4}
N 1020 -240 1020 -190 {lab=#net4}
N 700 -270 700 -240 {lab=#net5}
N 700 -240 500 -240 {lab=#net5}
N 500 -240 500 -270 {lab=#net5}
N 600 -240 600 -190 {lab=#net5}
N 1020 -160 960 -160 {lab=vss}
N 600 -160 660 -160 {lab=vss}
N 1020 -130 1020 -100 {lab=#net6}
N 1020 -100 600 -100 {lab=#net6}
N 600 -100 600 -130 {lab=#net6}
N 810 -100 810 -70 {lab=#net6}
N 810 -40 810 -10 {lab=vss}
N 810 -10 810 100 {lab=vss}
N -770 -40 770 -40 {lab=ib}
N 0 -10 0 -40 {lab=ib}
N -40 20 -40 -40 {lab=ib}
N -200 -80 -120 -80 {lab=ib}
N -120 -80 -120 -40 {lab=ib}
N 0 20 0 50 {lab=vss}
N 0 50 0 100 {lab=vss}
N -2300 100 2000 100 {lab=vss}
N -2000 100 -2000 1020 {lab=vss}
N 2000 100 2000 1020 {lab=vss}
N -2000 570 2000 570 {lab=vss}
N -2000 1020 2000 1020 {lab=vss}
N -150 230 0 230 {lab=vdd}
N 0 230 0 290 {lab=vdd}
N 0 350 0 390 {lab=vbs}
N 0 450 0 570 {lab=vss}
N -1960 250 -320 250 {lab=ip}
N -1860 250 -1860 320 {lab=ip}
N -1860 380 -1860 440 {lab=#net7}
N -1860 410 -1740 410 {lab=#net7}
N -1740 410 -1740 440 {lab=#net7}
N -1860 470 -1860 500 {lab=vss}
N -1860 500 -1860 570 {lab=vss}
N -1740 500 -1740 530 {lab=vbs}
N -1480 250 -1480 320 {lab=ip}
N -1480 380 -1480 440 {lab=#net8}
N -1480 410 -1360 410 {lab=#net8}
N -1360 410 -1360 440 {lab=#net8}
N -1480 470 -1480 500 {lab=vss}
N -1480 500 -1480 570 {lab=vss}
N -1360 500 -1360 530 {lab=vbs}
N -1100 250 -1100 320 {lab=ip}
N -1100 380 -1100 440 {lab=#net9}
N -1100 410 -980 410 {lab=#net9}
N -980 410 -980 440 {lab=#net9}
N -1100 470 -1100 500 {lab=vss}
N -1100 500 -1100 570 {lab=vss}
N -980 500 -980 530 {lab=vbs}
N -740 250 -740 440 {lab=ip}
N -740 470 -740 500 {lab=vss}
N -740 500 -740 570 {lab=vss}
N -530 250 -530 440 {lab=ip}
N -530 470 -530 500 {lab=vss}
N -530 500 -530 570 {lab=vss}
N -320 250 -320 440 {lab=ip}
N -320 470 -320 500 {lab=vss}
N -320 500 -320 570 {lab=vss}
N -1960 700 -320 700 {lab=in}
N -1860 700 -1860 770 {lab=in}
N -1860 830 -1860 890 {lab=#net10}
N -1860 860 -1740 860 {lab=#net10}
N -1740 860 -1740 890 {lab=#net10}
N -1860 920 -1860 950 {lab=vss}
N -1860 950 -1860 1020 {lab=vss}
N -1740 950 -1740 980 {lab=vbs}
N -1480 700 -1480 770 {lab=in}
N -1480 830 -1480 890 {lab=#net11}
N -1480 860 -1360 860 {lab=#net11}
N -1360 860 -1360 890 {lab=#net11}
N -1480 920 -1480 950 {lab=vss}
N -1480 950 -1480 1020 {lab=vss}
N -1360 950 -1360 980 {lab=vbs}
N -1100 700 -1100 770 {lab=in}
N -1100 830 -1100 890 {lab=#net12}
N -1100 860 -980 860 {lab=#net12}
N -980 860 -980 890 {lab=#net12}
N -1100 920 -1100 950 {lab=vss}
N -1100 950 -1100 1020 {lab=vss}
N -980 950 -980 980 {lab=vbs}
N -740 700 -740 890 {lab=in}
N -740 920 -740 950 {lab=vss}
N -740 950 -740 1020 {lab=vss}
N -530 700 -530 890 {lab=in}
N -530 920 -530 950 {lab=vss}
N -530 950 -530 1020 {lab=vss}
N -320 700 -320 890 {lab=in}
N -320 920 -320 950 {lab=vss}
N -320 950 -320 1020 {lab=vss}
N 1960 250 320 250 {lab=qp}
N 1860 250 1860 320 {lab=qp}
N 1860 380 1860 440 {lab=#net13}
N 1860 410 1740 410 {lab=#net13}
N 1740 410 1740 440 {lab=#net13}
N 1860 470 1860 500 {lab=vss}
N 1860 500 1860 570 {lab=vss}
N 1740 500 1740 530 {lab=vbs}
N 1480 250 1480 320 {lab=qp}
N 1480 380 1480 440 {lab=#net14}
N 1480 410 1360 410 {lab=#net14}
N 1360 410 1360 440 {lab=#net14}
N 1480 470 1480 500 {lab=vss}
N 1480 500 1480 570 {lab=vss}
N 1360 500 1360 530 {lab=vbs}
N 1100 250 1100 320 {lab=qp}
N 1100 380 1100 440 {lab=#net15}
N 1100 410 980 410 {lab=#net15}
N 980 410 980 440 {lab=#net15}
N 1100 470 1100 500 {lab=vss}
N 1100 500 1100 570 {lab=vss}
N 980 500 980 530 {lab=vbs}
N 740 250 740 440 {lab=qp}
N 740 470 740 500 {lab=vss}
N 740 500 740 570 {lab=vss}
N 530 250 530 440 {lab=qp}
N 530 470 530 500 {lab=vss}
N 530 500 530 570 {lab=vss}
N 320 250 320 440 {lab=qp}
N 320 470 320 500 {lab=vss}
N 320 500 320 570 {lab=vss}
N 1960 700 320 700 {lab=qn}
N 1860 700 1860 770 {lab=qn}
N 1860 830 1860 890 {lab=#net16}
N 1860 860 1740 860 {lab=#net16}
N 1740 860 1740 890 {lab=#net16}
N 1860 920 1860 950 {lab=vss}
N 1860 950 1860 1020 {lab=vss}
N 1740 950 1740 980 {lab=vbs}
N 1480 700 1480 770 {lab=qn}
N 1480 830 1480 890 {lab=#net17}
N 1480 860 1360 860 {lab=#net17}
N 1360 860 1360 890 {lab=#net17}
N 1480 920 1480 950 {lab=vss}
N 1480 950 1480 1020 {lab=vss}
N 1360 950 1360 980 {lab=vbs}
N 1100 700 1100 770 {lab=qn}
N 1100 830 1100 890 {lab=#net18}
N 1100 860 980 860 {lab=#net18}
N 980 860 980 890 {lab=#net18}
N 1100 920 1100 950 {lab=vss}
N 1100 950 1100 1020 {lab=vss}
N 980 950 980 980 {lab=vbs}
N 740 700 740 890 {lab=qn}
N 740 920 740 950 {lab=vss}
N 740 950 740 1020 {lab=vss}
N 530 700 530 890 {lab=qn}
N 530 920 530 950 {lab=vss}
N 530 950 530 1020 {lab=vss}
N 320 700 320 890 {lab=qn}
N 320 920 320 950 {lab=vss}
N 320 950 320 1020 {lab=vss}
C {ipin.sym} -2300 -160 0 0 {name=p0 lab=cp}
C {ipin.sym} -2300 -120 0 0 {name=p1 lab=cn}
C {opin.sym} -300 -470 0 0 {name=p2 lab=ip}
C {opin.sym} -300 -440 0 0 {name=p3 lab=in}
C {opin.sym} 300 -470 0 1 {name=p4 lab=qp}
C {opin.sym} 300 -440 0 1 {name=p5 lab=qn}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=ib}
C {iopin.sym} -2300 -600 0 1 {name=p7 lab=vcc}
C {iopin.sym} -150 230 0 1 {name=p8 lab=vdd}
C {iopin.sym} -2300 100 0 1 {name=p9 lab=vss}
C {ipin.sym} -2300 250 0 0 {name=p10 lab=si0}
C {ipin.sym} -2300 290 0 0 {name=p11 lab=si1}
C {ipin.sym} -2300 330 0 0 {name=p12 lab=si2}
C {ipin.sym} -2300 370 0 0 {name=p13 lab=sq0}
C {ipin.sym} -2300 410 0 0 {name=p14 lab=sq1}
C {ipin.sym} -2300 450 0 0 {name=p15 lab=sq2}
C {ipin.sym} -2300 490 0 0 {name=p16 lab=pi0}
C {ipin.sym} -2300 530 0 0 {name=p17 lab=pi1}
C {ipin.sym} -2300 570 0 0 {name=p18 lab=pi2}
C {ipin.sym} -2300 610 0 0 {name=p19 lab=ni0}
C {ipin.sym} -2300 650 0 0 {name=p20 lab=ni1}
C {ipin.sym} -2300 690 0 0 {name=p21 lab=ni2}
C {ipin.sym} -2300 730 0 0 {name=p22 lab=pq0}
C {ipin.sym} -2300 770 0 0 {name=p23 lab=pq1}
C {ipin.sym} -2300 810 0 0 {name=p24 lab=pq2}
C {ipin.sym} -2300 850 0 0 {name=p25 lab=nq0}
C {ipin.sym} -2300 890 0 0 {name=p26 lab=nq1}
C {ipin.sym} -2300 930 0 0 {name=p27 lab=nq2}
T {trim bits: to the switch and DAC gates below} -2300 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1140 -520 0 0 {name=Ra2 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -800 -520 0 0 {name=Ra1 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {270 ohm: 1.1 mA gives 0.3 V a side, so the data
and hold pairs see 0.3 V forward Vbc} -1300 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -1160 -300 0 0 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1180 -300 0 0 {name=l109 lab=qn}
C {lab_pin.sym} -1080 -300 0 1 {name=l111 lab=vss}
C {sg13g2_pr/npn13G2.sym} -880 -300 0 1 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -860 -300 0 1 {name=l113 lab=qp}
C {lab_pin.sym} -960 -300 0 0 {name=l115 lab=vss}
T {data pair} -1090 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -680 -300 0 1 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -760 -300 0 0 {name=l123 lab=vss}
C {sg13g2_pr/npn13G2.sym} -520 -300 0 0 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -440 -300 0 1 {name=l119 lab=vss}
T {hold pair} -470 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -1040 -160 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -960 -160 0 1 {name=l103 lab=vss}
T {clock pair of latch a} -1300 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -580 -160 0 1 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -560 -160 0 1 {name=l105 lab=cn}
C {lab_pin.sym} -660 -160 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -790 -40 0 1 {name=Mat l=0.5u w=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
T {tail 22 x 50 uA; thin nmos:
its drain stays near 0.7-1.1 V} -1250 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 20 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode reference for ib} 30 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 -520 0 1 {name=Rb2 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 -520 0 1 {name=Rb1 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, as latch a} 980 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1160 -300 0 1 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -300 0 1 {name=l141 lab=ip}
C {lab_pin.sym} 1080 -300 0 0 {name=l143 lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 -300 0 0 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -300 0 0 {name=l145 lab=in}
C {lab_pin.sym} 960 -300 0 1 {name=l147 lab=vss}
T {data pair} 1040 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 680 -300 0 0 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -300 0 1 {name=l155 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 -300 0 1 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -300 0 0 {name=l151 lab=vss}
T {hold pair} 400 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 -160 0 1 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -160 0 1 {name=l133 lab=cn}
C {lab_pin.sym} 960 -160 0 0 {name=l135 lab=vss}
T {clock pair of latch b} 1120 -145 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 580 -160 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 -160 0 0 {name=l137 lab=cp}
C {lab_pin.sym} 660 -160 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -40 0 0 {name=Mbt l=0.5u w=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
T {tail, as latch a} 920 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Rs1 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 0 370 0 0 {name=l170 lab=vbs}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=Rs2 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 x 40 k: vbs about 0.6 V,
holds every off switch node
inside 0-1.2 V} 20 470 0 0 0.15 0.15 {}
C {lab_pin.sym} -1960 250 0 0 {name=l172 lab=ip}
C {sg13g2_pr/cap_cmim.sym} -1860 350 0 0 {name=Ckip0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1880 470 0 0 {name=Mkip0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1900 470 0 0 {name=l175 lab=si0}
C {sg13g2_pr/rppd.sym} -1740 470 0 0 {name=Rkip0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1740 530 0 1 {name=l179 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} -1480 350 0 0 {name=Ckip1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 470 0 0 {name=Mkip1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 470 0 0 {name=l183 lab=si1}
C {sg13g2_pr/rppd.sym} -1360 470 0 0 {name=Rkip1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1360 530 0 1 {name=l187 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} -1100 350 0 0 {name=Ckip2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 470 0 0 {name=Mkip2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 470 0 0 {name=l191 lab=si2}
C {sg13g2_pr/rppd.sym} -980 470 0 0 {name=Rkip2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -980 530 0 1 {name=l195 lab=vbs}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 470 0 0 {name=Mdip0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 470 0 0 {name=l269 lab=pi0}
C {sg13g2_pr/sg13_hv_nmos.sym} -550 470 0 0 {name=Mdip1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -570 470 0 0 {name=l273 lab=pi1}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 470 0 0 {name=Mdip2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -360 470 0 0 {name=l277 lab=pi2}
T {skew load of ip: Ck 2, 3.1, 5.2 fF, off-state parasitics make the steps 1:2:4,
0.15 deg (first cut; deck not kept); switch Mk: Ron << 1/wC at 4 GHz;
Rk: 20 k bias of the switch node} -1900 590 0 0 0.15 0.15 {}
T {duty DAC of ip (m = 1, 2, 4), gate at vdd when on:
LSB 0.11 % at tt (first cut; deck not kept);
hv: the drain sits near vcc} -780 590 0 0 0.15 0.15 {}
C {lab_pin.sym} -1960 700 0 0 {name=l196 lab=in}
C {sg13g2_pr/cap_cmim.sym} -1860 800 0 0 {name=Ckin0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1880 920 0 0 {name=Mkin0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1900 920 0 0 {name=l199 lab=si0}
C {sg13g2_pr/rppd.sym} -1740 920 0 0 {name=Rkin0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1740 980 0 1 {name=l203 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} -1480 800 0 0 {name=Ckin1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 920 0 0 {name=Mkin1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 920 0 0 {name=l207 lab=si1}
C {sg13g2_pr/rppd.sym} -1360 920 0 0 {name=Rkin1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1360 980 0 1 {name=l211 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} -1100 800 0 0 {name=Ckin2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 920 0 0 {name=Mkin2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 920 0 0 {name=l215 lab=si2}
C {sg13g2_pr/rppd.sym} -980 920 0 0 {name=Rkin2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -980 980 0 1 {name=l219 lab=vbs}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 920 0 0 {name=Mdin0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 920 0 0 {name=l281 lab=ni0}
C {sg13g2_pr/sg13_hv_nmos.sym} -550 920 0 0 {name=Mdin1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -570 920 0 0 {name=l285 lab=ni1}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 920 0 0 {name=Mdin2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -360 920 0 0 {name=l289 lab=ni2}
T {skew load of in, as ip} -1900 1040 0 0 0.15 0.15 {}
T {duty DAC of in, as ip} -780 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 250 0 1 {name=l220 lab=qp}
C {sg13g2_pr/cap_cmim.sym} 1860 350 0 1 {name=Ckqp0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 470 0 1 {name=Mkqp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l223 lab=sq0}
C {sg13g2_pr/rppd.sym} 1740 470 0 1 {name=Rkqp0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 530 0 0 {name=l227 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 1480 350 0 1 {name=Ckqp1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 470 0 1 {name=Mkqp1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l231 lab=sq1}
C {sg13g2_pr/rppd.sym} 1360 470 0 1 {name=Rkqp1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 530 0 0 {name=l235 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 1100 350 0 1 {name=Ckqp2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 470 0 1 {name=Mkqp2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l239 lab=sq2}
C {sg13g2_pr/rppd.sym} 980 470 0 1 {name=Rkqp2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 530 0 0 {name=l243 lab=vbs}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 470 0 1 {name=Mdqp0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 470 0 1 {name=l293 lab=pq0}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 470 0 1 {name=Mdqp1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 470 0 1 {name=l297 lab=pq1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 470 0 1 {name=Mdqp2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 470 0 1 {name=l301 lab=pq2}
T {skew load of qp, as ip} 1500 590 0 0 0.15 0.15 {}
T {duty DAC of qp, as ip} 380 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 700 0 1 {name=l244 lab=qn}
C {sg13g2_pr/cap_cmim.sym} 1860 800 0 1 {name=Ckqn0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 920 0 1 {name=Mkqn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 920 0 1 {name=l247 lab=sq0}
C {sg13g2_pr/rppd.sym} 1740 920 0 1 {name=Rkqn0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 980 0 0 {name=l251 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 1480 800 0 1 {name=Ckqn1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 1 {name=Mkqn1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 920 0 1 {name=l255 lab=sq1}
C {sg13g2_pr/rppd.sym} 1360 920 0 1 {name=Rkqn1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 980 0 0 {name=l259 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 1100 800 0 1 {name=Ckqn2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 920 0 1 {name=Mkqn2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 920 0 1 {name=l263 lab=sq2}
C {sg13g2_pr/rppd.sym} 980 920 0 1 {name=Rkqn2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 980 0 0 {name=l267 lab=vbs}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 920 0 1 {name=Mdqn0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 920 0 1 {name=l305 lab=nq0}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 920 0 1 {name=Mdqn1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 920 0 1 {name=l309 lab=nq1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 920 0 1 {name=Mdqn2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 920 0 1 {name=l313 lab=nq2}
T {skew load of qn, as ip} 1500 1040 0 0 0.15 0.15 {}
T {duty DAC of qn, as ip} 380 1040 0 0 0.15 0.15 {}
