v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: CML divide-by-2 (4 to 2 GHz), latch a (tracks on ckp) and latch b (tracks on ckn) in a loop,
clocked from qdiv's I through level-shifting emitter followers; qp/qn drive an identical dummy pair
so that Q carries the load of I.
Ports: ip, in (clock, qdiv I), qp, qn (qdiv Q, load only), op, on (to cml2cmos), ib (50 uA in), vcc, vss.} -2000 -560 0 0 0.3 0.3 {}
N -2000 -320 1200 -320 {lab=vcc}
N -2000 340 920 340 {lab=vss}
N -2000 0 -1920 0 {lab=ip}
N -1880 -30 -1880 -320 {lab=vcc}
N -1880 30 -1880 100 {lab=ckp}
N -1880 70 -1840 70 {lab=ckp}
N -1880 160 -1880 340 {lab=vss}
N -1880 0 -1810 0 {lab=vss}
N -1700 0 -1620 0 {lab=in}
N -1580 -30 -1580 -320 {lab=vcc}
N -1580 30 -1580 100 {lab=ckn}
N -1580 70 -1540 70 {lab=ckn}
N -1580 160 -1580 340 {lab=vss}
N -1580 0 -1510 0 {lab=vss}
N -1400 0 -1320 0 {lab=qp}
N -1280 -30 -1280 -320 {lab=vcc}
N -1280 30 -1280 100 {lab=dmp}
N -1280 160 -1280 340 {lab=vss}
N -1280 0 -1210 0 {lab=vss}
N -1100 0 -1020 0 {lab=qn}
N -980 -30 -980 -320 {lab=vcc}
N -980 30 -980 100 {lab=dmn}
N -980 160 -980 340 {lab=vss}
N -980 0 -910 0 {lab=vss}
N -700 180 -500 180 {lab=ib}
N -500 180 840 180 {lab=ib}
N -500 180 -500 210 {lab=ib}
N -540 240 -560 240 {lab=ib}
N -560 240 -560 200 {lab=ib}
N -560 200 -500 200 {lab=ib}
N -500 270 -500 340 {lab=vss}
N -500 240 -480 240 {lab=vss}
N -480 240 -480 340 {lab=vss}
N -300 -260 -300 -320 {lab=vcc}
N -300 -200 -300 -150 {lab=op}
N 300 -260 300 -320 {lab=vcc}
N 300 -200 300 -120 {lab=on}
N -300 -150 340 -150 {lab=op}
N -240 -150 -240 -90 {lab=op}
N 120 -150 120 -90 {lab=op}
N 340 -150 340 -60 {lab=op}
N 340 -60 280 -60 {lab=op}
N 340 -60 620 -60 {lab=op}
N 400 -60 400 40 {lab=op}
N -120 -120 300 -120 {lab=on}
N -120 -120 -120 -90 {lab=on}
N 240 -120 240 -90 {lab=on}
N 80 -60 40 -60 {lab=on}
N 40 -60 40 -120 {lab=on}
N 300 -180 440 -180 {lab=on}
N -280 -60 -320 -60 {lab=sp}
N -80 -60 -80 -10 {lab=sn}
N -240 -60 -180 -60 {lab=vss}
N -180 -60 -180 -20 {lab=vss}
N -180 -60 -120 -60 {lab=vss}
N 120 -60 180 -60 {lab=vss}
N 180 -60 180 -20 {lab=vss}
N 180 -60 240 -60 {lab=vss}
N -240 -30 -240 0 {lab=xta}
N -120 -30 -120 0 {lab=xta}
N -240 0 -120 0 {lab=xta}
N -180 0 -180 70 {lab=xta}
N 120 -30 120 0 {lab=xha}
N 240 -30 240 0 {lab=xha}
N 120 0 240 0 {lab=xha}
N 180 0 180 70 {lab=xha}
N -220 100 -250 100 {lab=ckp}
N 220 100 250 100 {lab=ckn}
N -180 100 0 100 {lab=vss}
N 0 100 180 100 {lab=vss}
N -180 130 -180 160 {lab=ea}
N 180 130 180 160 {lab=ea}
N -180 160 180 160 {lab=ea}
N 0 160 0 210 {lab=ea}
N -60 180 -60 240 {lab=ib}
N -60 240 -40 240 {lab=ib}
N 0 270 0 340 {lab=vss}
N 0 240 20 240 {lab=vss}
N 20 240 20 340 {lab=vss}
N 600 -260 600 -320 {lab=vcc}
N 600 -200 600 -150 {lab=sn}
N 1200 -260 1200 -320 {lab=vcc}
N 1200 -200 1200 -120 {lab=sp}
N 600 -150 1240 -150 {lab=sn}
N 660 -150 660 -90 {lab=sn}
N 1020 -150 1020 -90 {lab=sn}
N 1240 -150 1240 -60 {lab=sn}
N 1240 -60 1180 -60 {lab=sn}
N 1240 -60 1300 -60 {lab=sn}
N 780 -120 1200 -120 {lab=sp}
N 780 -120 780 -90 {lab=sp}
N 1140 -120 1140 -90 {lab=sp}
N 980 -60 940 -60 {lab=sp}
N 940 -60 940 -120 {lab=sp}
N 1200 -180 1340 -180 {lab=sp}
N 820 -60 820 -10 {lab=on}
N 660 -60 720 -60 {lab=vss}
N 720 -60 720 -20 {lab=vss}
N 720 -60 780 -60 {lab=vss}
N 1020 -60 1080 -60 {lab=vss}
N 1080 -60 1080 -20 {lab=vss}
N 1080 -60 1140 -60 {lab=vss}
N 660 -30 660 0 {lab=xtb}
N 780 -30 780 0 {lab=xtb}
N 660 0 780 0 {lab=xtb}
N 720 0 720 70 {lab=xtb}
N 1020 -30 1020 0 {lab=xhb}
N 1140 -30 1140 0 {lab=xhb}
N 1020 0 1140 0 {lab=xhb}
N 1080 0 1080 70 {lab=xhb}
N 680 100 650 100 {lab=ckn}
N 1120 100 1150 100 {lab=ckp}
N 720 100 900 100 {lab=vss}
N 900 100 1080 100 {lab=vss}
N 720 130 720 160 {lab=eb}
N 1080 130 1080 160 {lab=eb}
N 720 160 1080 160 {lab=eb}
N 900 160 900 210 {lab=eb}
N 840 180 840 240 {lab=ib}
N 840 240 860 240 {lab=ib}
N 900 270 900 340 {lab=vss}
N 900 240 920 240 {lab=vss}
N 920 240 920 340 {lab=vss}
C {ipin.sym} -2000 0 0 0 {name=p0 lab=ip}
C {ipin.sym} -1700 0 0 0 {name=p1 lab=in}
C {ipin.sym} -1400 0 0 0 {name=p2 lab=qp}
C {ipin.sym} -1100 0 0 0 {name=p3 lab=qn}
C {opin.sym} 400 40 0 0 {name=p4 lab=op}
C {opin.sym} 440 -180 0 0 {name=p5 lab=on}
C {ipin.sym} -700 180 0 0 {name=p6 lab=ib}
C {iopin.sym} -2000 -320 0 1 {name=p7 lab=vcc}
C {iopin.sym} -2000 340 0 1 {name=p8 lab=vss}
C {lab_pin.sym} -1840 70 2 0 {name=l1 lab=ckp}
C {lab_pin.sym} -1540 70 2 0 {name=l2 lab=ckn}
C {lab_pin.sym} -250 100 0 0 {name=l3 lab=ckp}
C {lab_pin.sym} 250 100 2 0 {name=l4 lab=ckn}
C {lab_pin.sym} 650 100 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 1150 100 2 0 {name=l6 lab=ckp}
C {lab_pin.sym} -320 -60 0 0 {name=l7 lab=sp}
C {lab_pin.sym} -80 -10 0 0 {name=l8 lab=sn}
C {lab_pin.sym} 1300 -60 2 0 {name=l9 lab=sn}
C {lab_pin.sym} 1340 -180 2 0 {name=l10 lab=sp}
C {lab_pin.sym} 820 -10 0 0 {name=l11 lab=on}
C {lab_pin.sym} -1810 0 2 0 {name=l12 lab=vss}
C {lab_pin.sym} -1510 0 2 0 {name=l13 lab=vss}
C {lab_pin.sym} -1210 0 2 0 {name=l14 lab=vss}
C {lab_pin.sym} -910 0 2 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 -20 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 180 -20 0 0 {name=l17 lab=vss}
C {lab_wire.sym} 0 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 720 -20 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 -20 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 900 100 0 0 {name=l21 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1900 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
T {level shift: clock at
vcc - 2 Vbe (about 1.6 V)} -1980 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1600 0 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1880 130 0 0 {name=Rf1 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {13 k: 0.12 mA, pulls
10 fF down at 4 GHz} -1860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1580 130 0 0 {name=Rf2 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -1300 0 0 0 {name=Qf3 model=npn13G2 spiceprefix=X Nx=1}
T {dummy followers: Q
sees the load of I} -1380 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1000 0 0 0 {name=Qf4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1280 130 0 0 {name=Rf3 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -980 130 0 0 {name=Rf4 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -200 100 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair
of latch a} -330 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 100 0 1 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -100 -60 0 1 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
T {data pair} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -260 -60 0 0 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 260 -60 0 1 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -60 0 0 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -300 -230 0 0 {name=Ra1 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 k: 0.2 mA
gives 0.3 V a side} -440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -230 0 0 {name=Ra2 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 240 0 0 {name=Mat l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {tail 4 x 50 uA; thin nmos: its drain stays
near 0.7-1.1 V (first cut; deck not kept)} 80 225 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 100 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair
of latch b} 570 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 100 0 1 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 -60 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
T {data pair} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -60 0 1 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 -60 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 -60 0 1 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1200 -230 0 0 {name=Rb1 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {load} 1260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -230 0 0 {name=Rb2 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 240 0 0 {name=Mbt l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {tail 4 x 50 uA; thin nmos: its drain stays
near 0.7-1.1 V (first cut; deck not kept)} 980 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 240 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode reference for ib} -700 280 0 0 0.2 0.2 {}
