v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: the 2 GHz CML clock to a 1.2 V CMOS square wave for div8. ip is AC-coupled into an
inverter biased at the trip point of a self-shorted replica, so the duty follows the crossing,
not the CML common mode; two more inverters square it and drive div8.
Ports: ip, in (CML in; in only carries a matching load), o (CMOS out), ib (terminated, not used
in this cut), vcc (not used), vdd, vss.} -760 -420 0 0 0.3 0.3 {}
N -760 -200 1040 -200 {lab=vdd}
N -760 200 1040 200 {lab=vss}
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
N -400 110 -200 110 {lab=in}
N -200 170 -200 200 {lab=vss}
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
N 1020 -30 1020 30 {lab=o}
N 1020 0 1160 0 {lab=o}
C {ipin.sym} 100 -120 0 0 {name=p0 lab=ip}
C {ipin.sym} -400 110 0 0 {name=p1 lab=in}
C {opin.sym} 1160 0 0 0 {name=p2 lab=o}
C {ipin.sym} -760 40 0 0 {name=p3 lab=ib}
C {iopin.sym} 1040 -300 0 0 {name=p4 lab=vcc}
C {iopin.sym} -760 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -760 200 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 -90 0 0 {name=C1 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
T {coupling into about
3 fF of gate} 280 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 140 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {in sees the load of ip} -280 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 0 3 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias from the replica;
corner well below 2 GHz} 195 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica: vt = trip
point of M1/M2} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first inverter,
open loop} 470 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter: squares
the first one's output} 770 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter: 10 fF in about 15 ps
(first cut; deck not kept)} 1070 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 120 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib termination} -640 220 0 0 0.2 0.2 {}
