v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: div2's 2 GHz CML clock (both halves) to a 1.2 V CMOS square wave for div8 (design review R28).
ip and in are AC-coupled into an nmos pair with a pmos mirror load, which steers the whole tail current and
turns the difference into one node; three inverters square it, the last two being the output stage.
The duty is held by the output's average: o and its complement mid, each through an RC of 7 ns, bias the
pair's gates (o to ip's gate, mid to in's), so a high time longer than the low time raises ip's gate and
shortens it. The two averages also set the gates' common mode at vdd/2 (at DC the loop holds every stage
at its switching point).
Ports: ip, in (CML in, vcc - 0.15 V +- 0.15 V), o (CMOS out, ck2g), ib (50 uA in), vcc (not used here),
vdd, vss. Figures beside the devices: estimates from the sizes, and decks of the chain run alone while
it was sized (not kept); the chain's own: the divchain bench (docs, design notes, section 12).} -700 -680 0 0 0.3 0.3 {}
N -700 -300 1700 -300 {lab=vdd}
N -700 400 1700 400 {lab=vss}
N -700 0 -530 0 {lab=ip}
N -470 0 -120 0 {lab=gp}
N -300 -30 -300 0 {lab=gp}
N 700 0 530 0 {lab=in}
N 470 0 120 0 {lab=gn}
N 300 -30 300 0 {lab=gn}
N -80 -230 -80 -300 {lab=vdd}
N -80 -200 -100 -200 {lab=vdd}
N -100 -200 -100 -300 {lab=vdd}
N 80 -230 80 -300 {lab=vdd}
N 80 -200 100 -200 {lab=vdd}
N 100 -200 100 -300 {lab=vdd}
N -40 -200 40 -200 {lab=dn}
N 0 -200 0 -140 {lab=dn}
N 0 -140 -80 -140 {lab=dn}
N -80 -170 -80 -30 {lab=dn}
N 80 -170 80 -30 {lab=x1}
N 80 -130 860 -130 {lab=x1}
N -80 0 -50 0 {lab=vss}
N 80 0 50 0 {lab=vss}
N -80 30 -80 70 {lab=tail}
N -80 70 80 70 {lab=tail}
N 80 70 80 30 {lab=tail}
N 0 70 0 130 {lab=tail}
N 0 190 0 400 {lab=vss}
N 0 160 20 160 {lab=vss}
N 20 160 20 400 {lab=vss}
N -180 160 -40 160 {lab=ib}
N -220 130 -220 100 {lab=ib}
N -220 100 -140 100 {lab=ib}
N -140 100 -140 160 {lab=ib}
N -700 100 -220 100 {lab=ib}
N -220 190 -220 400 {lab=vss}
N -220 160 -240 160 {lab=vss}
N -240 160 -240 400 {lab=vss}
N 920 -220 920 -300 {lab=vdd}
N 920 -190 940 -190 {lab=vdd}
N 940 -190 940 -300 {lab=vdd}
N 920 -40 920 400 {lab=vss}
N 920 -70 940 -70 {lab=vss}
N 940 -70 940 400 {lab=vss}
N 880 -190 860 -190 {lab=x1}
N 860 -190 860 -70 {lab=x1}
N 860 -70 880 -70 {lab=x1}
N 920 -160 920 -100 {lab=x2}
N 920 -130 1160 -130 {lab=x2}
N 1220 -220 1220 -300 {lab=vdd}
N 1220 -190 1240 -190 {lab=vdd}
N 1240 -190 1240 -300 {lab=vdd}
N 1220 -40 1220 400 {lab=vss}
N 1220 -70 1240 -70 {lab=vss}
N 1240 -70 1240 400 {lab=vss}
N 1180 -190 1160 -190 {lab=x2}
N 1160 -190 1160 -70 {lab=x2}
N 1160 -70 1180 -70 {lab=x2}
N 1220 -160 1220 -100 {lab=mid}
N 1220 -130 1460 -130 {lab=mid}
N 1520 -220 1520 -300 {lab=vdd}
N 1520 -190 1540 -190 {lab=vdd}
N 1540 -190 1540 -300 {lab=vdd}
N 1520 -40 1520 400 {lab=vss}
N 1520 -70 1540 -70 {lab=vss}
N 1540 -70 1540 400 {lab=vss}
N 1480 -190 1460 -190 {lab=mid}
N 1460 -190 1460 -70 {lab=mid}
N 1460 -70 1480 -70 {lab=mid}
N 1520 -160 1520 -100 {lab=o}
N 1520 -130 1800 -130 {lab=o}
N 1300 -130 1300 10 {lab=mid}
N 1300 70 1300 100 {lab=avn}
N 1300 160 1300 400 {lab=vss}
N 1300 85 1340 85 {lab=avn}
N 1600 -130 1600 10 {lab=o}
N 1600 70 1600 100 {lab=avp}
N 1600 160 1600 400 {lab=vss}
N 1600 85 1640 85 {lab=avp}
C {ipin.sym} -700 0 0 0 {name=p0 lab=ip}
C {ipin.sym} 700 0 0 1 {name=p1 lab=in}
C {opin.sym} 1800 -130 0 0 {name=p2 lab=o}
C {ipin.sym} -700 100 0 0 {name=p3 lab=ib}
C {iopin.sym} -700 -400 0 1 {name=p4 lab=vcc}
C {iopin.sym} -700 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -700 400 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -300 -90 0 0 {name=l1 lab=avp}
C {lab_pin.sym} 300 -90 0 1 {name=l2 lab=avn}
C {lab_pin.sym} -50 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 50 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 1340 85 0 1 {name=l5 lab=avn}
C {lab_pin.sym} 1640 85 0 1 {name=l6 lab=avp}
C {sg13g2_pr/cap_cmim.sym} -500 0 3 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {24 fF against the gate's 8 fF and
the bias R: 70 % of div2's swing} -640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 1 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {in's twin of C1} 420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -60 0 0 {name=Rb1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {54 k: with C1 a 1.7 ns
bias path, corner 0.1 GHz} -500 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -60 0 0 {name=Rb2 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Rb1's twin} 330 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -200 0 1 {name=M3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror 12/0.13 um: the tail's
current at Vsg about 0.55 V, leaves
the pair its Vds at 1.14 V} -330 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=M4 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M1 l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair 6/0.2 um: 1.2 um2 a side for its
offset; steers all of the tail at the
gates' +-0.1 V} -250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=M2 l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=M5 l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {tail 6 x ib (0.3 mA saturated): with the gates
at vdd/2 it sits at 0.09-0.14 V, in triode,
0.16-0.25 mA at DC (ss_hot to ff_cold)} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 1 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib's diode, 4/0.5 um:
Vov 0.2 V} -420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -190 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first inverter 2/1 um: a light
load on x1 (0.13 to 1.0 V swing)} 760 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -70 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -190 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output stage: two inverters
2/1 um, as before (the sampler
bench copies them)} 1140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -70 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -190 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -70 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1300 40 2 0 {name=Ra2 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1300 130 0 0 {name=Ca2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {mid's average: 54 k
and 96 fF, 5 ns} 1310 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 40 2 0 {name=Ra1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 130 0 0 {name=Ca1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {o's average, Ra2 and Ca2's
twin: 6 mV of ripple} 1610 180 0 0 0.2 0.2 {}
