v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: the 2 GHz CML clock to a 1.2 V CMOS square wave for div8. ip and in are each AC-coupled into an
inverter biased at the trip point of one self-shorted replica, so the duty follows the crossing,
not the CML common mode; a cross-coupled pair makes the halves switch together where ip and in
cross, and two more inverters square yp and drive div8.
Ports: ip, in (CML in, one into each half), o (CMOS out), ib (terminated, not used
in this cut), vcc (not used), vdd, vss.} -760 -420 0 0 0.3 0.3 {}
N -760 -200 1340 -200 {lab=vdd}
N -760 200 1340 200 {lab=vss}
N 20 -90 20 -200 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 40 -60 40 -200 {lab=vdd}
N 20 90 20 200 {lab=vss}
N 20 60 40 60 {lab=vss}
N 40 60 40 200 {lab=vss}
N -20 -60 -40 -60 {lab=vt}
N -40 -60 -40 60 {lab=vt}
N -40 60 -20 60 {lab=vt}
N 20 -30 20 30 {lab=vt}
N -40 0 20 0 {lab=vt}
N 20 0 100 0 {lab=vt}
N 160 0 360 0 {lab=a}
N 100 -120 260 -120 {lab=ip}
N 260 -60 260 0 {lab=a}
N -760 40 -580 40 {lab=ib}
N -580 40 -580 90 {lab=ib}
N -620 120 -640 120 {lab=ib}
N -640 120 -640 60 {lab=ib}
N -640 60 -580 60 {lab=ib}
N -580 150 -580 200 {lab=vss}
N -580 120 -560 120 {lab=vss}
N -560 120 -560 200 {lab=vss}
N 420 -90 420 -200 {lab=vdd}
N 420 -60 440 -60 {lab=vdd}
N 440 -60 440 -200 {lab=vdd}
N 420 90 420 200 {lab=vss}
N 420 60 440 60 {lab=vss}
N 440 60 440 200 {lab=vss}
N 380 -60 360 -60 {lab=a}
N 360 -60 360 60 {lab=a}
N 360 60 380 60 {lab=a}
N 420 -30 420 30 {lab=x}
N 420 0 660 0 {lab=x}
N 720 -90 720 -200 {lab=vdd}
N 720 -60 740 -60 {lab=vdd}
N 740 -60 740 -200 {lab=vdd}
N 720 90 720 200 {lab=vss}
N 720 60 740 60 {lab=vss}
N 740 60 740 200 {lab=vss}
N 680 -60 660 -60 {lab=x}
N 660 -60 660 60 {lab=x}
N 660 60 680 60 {lab=x}
N 720 -30 720 30 {lab=y}
N 720 0 960 0 {lab=y}
N 1020 -90 1020 -200 {lab=vdd}
N 1020 -60 1040 -60 {lab=vdd}
N 1040 -60 1040 -200 {lab=vdd}
N 1020 90 1020 200 {lab=vss}
N 1020 60 1040 60 {lab=vss}
N 1040 60 1040 200 {lab=vss}
N 980 -60 960 -60 {lab=y}
N 960 -60 960 60 {lab=y}
N 960 60 980 60 {lab=y}
N 1020 -30 1020 30 {lab=z}
N 1020 0 1260 0 {lab=z}
N 1320 -90 1320 -200 {lab=vdd}
N 1320 -60 1340 -60 {lab=vdd}
N 1340 -60 1340 -200 {lab=vdd}
N 1320 90 1320 200 {lab=vss}
N 1320 60 1340 60 {lab=vss}
N 1340 60 1340 200 {lab=vss}
N 1280 -60 1260 -60 {lab=z}
N 1260 -60 1260 60 {lab=z}
N 1260 60 1280 60 {lab=z}
N 1320 -30 1320 30 {lab=o}
N 1320 0 1460 0 {lab=o}
C {ipin.sym} 100 -120 0 0 {name=p0 lab=ip}
C {ipin.sym} 100 580 0 0 {name=p1 lab=in}
C {opin.sym} 1460 0 0 0 {name=p2 lab=o}
C {ipin.sym} -760 40 0 0 {name=p3 lab=ib}
C {iopin.sym} 1040 -300 0 0 {name=p4 lab=vcc}
C {iopin.sym} -760 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -760 200 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 -90 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {30 fF coupling into about
8 fF of gate} 280 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 0 3 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias from the replica;
corner well below 2 GHz} 195 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica: vt = trip
point of M1/M2} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first inverter 3/1.5 um, open loop (the replica's
ratio): 2/1 left ck2g's duty at 30 % above 9.2 GHz (ss_hot)} 470 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter 3/1.5 um:
squares the first one's output} 770 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {third inverter 3/1.5 um:
tapers up to the output} 1070 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=M10 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter 8/4 um: ck2g's 10 fF and div8's
15 um clock input, full swing at 2.45 GHz (ss_hot)} 1370 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 120 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib termination} -640 220 0 0 0.2 0.2 {}

N 160 700 360 700 {lab=an}
N 100 580 260 580 {lab=in}
N 260 640 260 700 {lab=an}
N 420 610 420 500 {lab=vdd}
N 420 640 440 640 {lab=vdd}
N 440 640 440 500 {lab=vdd}
N 420 790 420 900 {lab=vss}
N 420 760 440 760 {lab=vss}
N 440 760 440 900 {lab=vss}
N 380 640 360 640 {lab=an}
N 360 640 360 760 {lab=an}
N 360 760 380 760 {lab=an}
N 420 670 420 730 {lab=xn}
N 420 700 660 700 {lab=xn}
N 720 610 720 500 {lab=vdd}
N 720 640 740 640 {lab=vdd}
N 740 640 740 500 {lab=vdd}
N 720 790 720 900 {lab=vss}
N 720 760 740 760 {lab=vss}
N 740 760 740 900 {lab=vss}
N 680 640 660 640 {lab=xn}
N 660 640 660 760 {lab=xn}
N 660 760 680 760 {lab=xn}
N 720 670 720 730 {lab=yn}
N 720 700 960 700 {lab=yn}
N 960 640 960 760 {lab=yn}
C {sg13g2_pr/cap_cmim.sym} 260 610 0 0 {name=C2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 130 700 3 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 760 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 700 0 0 {name=l5 lab=vt}
C {lab_pin.sym} 20 0 2 0 {name=l6 lab=vt}
N 100 500 1700 500 {lab=vdd}
N 100 900 1700 900 {lab=vss}
C {lab_pin.sym} 100 500 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 900 0 0 {name=l2 lab=vss}
N 1020 610 1020 500 {lab=vdd}
N 1020 640 1040 640 {lab=vdd}
N 1040 640 1040 500 {lab=vdd}
N 1020 790 1020 900 {lab=vss}
N 1020 760 1040 760 {lab=vss}
N 1040 760 1040 900 {lab=vss}
N 980 640 960 640 {lab=yn}
N 960 640 960 760 {lab=yn}
N 960 760 980 760 {lab=yn}
N 1020 670 1020 730 {lab=zd}
N 1020 700 1100 700 {lab=zd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=M20 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 610 1320 500 {lab=vdd}
N 1320 640 1340 640 {lab=vdd}
N 1340 640 1340 500 {lab=vdd}
N 1320 790 1320 900 {lab=vss}
N 1320 760 1340 760 {lab=vss}
N 1340 760 1340 900 {lab=vss}
N 1280 640 1260 640 {lab=yp}
N 1260 640 1260 760 {lab=yp}
N 1260 760 1280 760 {lab=yp}
N 1200 700 1260 700 {lab=yp}
N 1320 670 1320 730 {lab=yn}
N 1320 700 1420 700 {lab=yn}
C {lab_pin.sym} 1200 700 0 0 {name=k1i lab=yp}
C {lab_pin.sym} 1420 700 2 0 {name=k1o lab=yn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 640 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 760 0 0 {name=M17 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 610 1620 500 {lab=vdd}
N 1620 640 1640 640 {lab=vdd}
N 1640 640 1640 500 {lab=vdd}
N 1620 790 1620 900 {lab=vss}
N 1620 760 1640 760 {lab=vss}
N 1640 760 1640 900 {lab=vss}
N 1580 640 1560 640 {lab=yn}
N 1560 640 1560 760 {lab=yn}
N 1560 760 1580 760 {lab=yn}
N 1500 700 1560 700 {lab=yn}
N 1620 670 1620 730 {lab=yp}
N 1620 700 1720 700 {lab=yp}
C {lab_pin.sym} 1500 700 0 0 {name=k2i lab=yn}
C {lab_pin.sym} 1720 700 2 0 {name=k2o lab=yp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=M18 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 0 2 0 {name=l3 lab=yp}
C {lab_pin.sym} 960 700 2 0 {name=l4 lab=yn}
T {n half: the p half's twin on in (C2, R3 from the same replica, M12/M13, M14/M15)} 100 960 0 0 0.2 0.2 {}
T {M20/M21: the third inverter's twin,
so that yn carries the load of yp} 1000 960 0 0 0.2 0.2 {}
T {cross-coupled 0.9/0.45 um, a third of the second inverters (1.2/0.6 against 2/1 held yp and yn at 2.3 GHz, ss_hot):
yp and yn switch together where xp and xn cross, so an
offset common to the halves and the later stages' offsets
do not move the duty} 1300 960 0 0 0.2 0.2 {}