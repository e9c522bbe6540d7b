v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty_det: chop swap (hv pmos, gates level-shifted to vcc), HBT limiter, two-pole average, 2 Vbe shift to about 0.7 V for cmp.} -1400 -480 0 0 0.3 0.3 {}
T {ports: ip in chop op on ib vcc vdd vss. op - on rises with the duty of ip above 50 % (chop = 0); its sign flips with chop. vdd is not used.} -1400 -440 0 0 0.3 0.3 {}
N -1400 -300 1400 -300 {lab=vcc}
N -1400 400 1400 400 {lab=vss}
N -1040 -300 -1040 -230 {lab=vcc}
N -1040 -230 -1040 -200 {lab=vcc}
N -1040 -170 -1040 -110 {lab=chb_h}
N -1040 -80 -1040 -50 {lab=vss}
N -1040 -50 -1040 400 {lab=vss}
N -1400 -80 -1080 -80 {lab=chop}
N -880 -300 -880 -230 {lab=vcc}
N -880 -230 -880 -200 {lab=vcc}
N -880 -170 -880 -110 {lab=ch_h}
N -880 -80 -880 -50 {lab=vss}
N -880 -50 -880 400 {lab=vss}
N -920 -200 -920 -80 {lab=chb_h}
N -1040 -140 -920 -140 {lab=chb_h}
N -880 -140 -800 -140 {lab=ch_h}
N -760 20 -560 20 {lab=ip}
N -560 20 -560 40 {lab=ip}
N -760 0 -320 0 {lab=in}
N -320 0 -320 40 {lab=in}
N -560 70 -490 70 {lab=vcc}
N -320 70 -250 70 {lab=vcc}
N -560 100 -320 100 {lab=#net1}
N -320 100 -140 100 {lab=#net1}
N 320 40 320 10 {lab=ip}
N 320 10 280 10 {lab=ip}
N 560 40 560 0 {lab=in}
N 560 0 520 0 {lab=in}
N 320 70 250 70 {lab=vcc}
N 560 70 490 70 {lab=vcc}
N 560 100 320 100 {lab=#net2}
N 320 100 140 100 {lab=#net2}
N -100 -300 -100 -230 {lab=vcc}
N -100 -170 -100 70 {lab=#net3}
N -300 -300 -300 -230 {lab=vcc}
N -300 -170 -300 -140 {lab=#net3}
N -300 -140 -100 -140 {lab=#net3}
N 100 -300 100 -230 {lab=vcc}
N 100 -170 100 70 {lab=#net4}
N 300 -300 300 -230 {lab=vcc}
N 300 -170 300 -140 {lab=#net4}
N 300 -140 100 -140 {lab=#net4}
N -100 100 -50 100 {lab=vss}
N 100 100 50 100 {lab=vss}
N -100 130 -100 160 {lab=#net5}
N -100 160 100 160 {lab=#net5}
N 100 160 100 130 {lab=#net5}
N 0 160 0 190 {lab=#net5}
N 0 220 0 250 {lab=vss}
N 0 250 0 400 {lab=vss}
N -180 220 -180 250 {lab=vss}
N -180 250 -180 400 {lab=vss}
N -220 220 -220 180 {lab=ib}
N -220 180 -60 180 {lab=ib}
N -180 180 -180 190 {lab=ib}
N -60 180 -60 220 {lab=ib}
N -60 220 -40 220 {lab=ib}
N -760 180 -220 180 {lab=ib}
N -100 -60 780 -60 {lab=#net3}
N 300 -140 1180 -140 {lab=#net4}
N 820 -300 820 -90 {lab=vcc}
N 820 -60 870 -60 {lab=vss}
N 820 -30 820 10 {lab=#net6}
N 780 40 780 -10 {lab=#net6}
N 780 -10 820 -10 {lab=#net6}
N 820 40 870 40 {lab=vss}
N 820 70 820 130 {lab=on}
N 820 160 820 190 {lab=vss}
N 820 190 820 400 {lab=vss}
N 820 100 940 100 {lab=on}
N 940 100 940 130 {lab=on}
N 940 190 940 400 {lab=vss}
N 940 100 1020 100 {lab=on}
N 1220 -300 1220 -170 {lab=vcc}
N 1220 -140 1270 -140 {lab=vss}
N 1220 -110 1220 10 {lab=#net7}
N 1180 40 1180 -10 {lab=#net7}
N 1180 -10 1220 -10 {lab=#net7}
N 1220 40 1270 40 {lab=vss}
N 1220 70 1220 130 {lab=op}
N 1220 160 1220 190 {lab=vss}
N 1220 190 1220 400 {lab=vss}
N 1220 100 1340 100 {lab=op}
N 1340 100 1340 130 {lab=op}
N 1340 190 1340 400 {lab=vss}
N 1340 100 1420 100 {lab=op}
C {ipin.sym} -760 20 0 0 {name=p900 lab=ip}
C {ipin.sym} -760 0 0 0 {name=p901 lab=in}
C {ipin.sym} -1400 -80 0 0 {name=p902 lab=chop}
C {opin.sym} 1420 100 0 0 {name=p903 lab=op}
C {opin.sym} 1020 100 0 0 {name=p904 lab=on}
C {ipin.sym} -760 180 0 0 {name=p905 lab=ib}
C {iopin.sym} -1400 -300 0 1 {name=p906 lab=vcc}
C {iopin.sym} -1400 -360 0 1 {name=p907 lab=vdd}
C {iopin.sym} -1400 400 0 1 {name=p908 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 -200 0 0 {name=MLS2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -200 0 0 {name=l5 lab=vss}
T {weak pull-up, a few uA only
while chop = 1; L = 10 um took 41 ns
to lift chb_h (first cut; deck not kept)} -1390 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 -80 0 0 {name=MLS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {chop = 1 pulls chb_h to about
10 mV against MLS2
(first cut; deck not kept)} -1390 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -200 0 0 {name=MLS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -80 0 0 {name=MLS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter: ch_h = chop
on the vcc rail} -790 -110 0 0 0.15 0.15 {}
C {lab_wire.sym} -990 -140 0 0 {name=l50 lab=chb_h}
C {lab_pin.sym} -800 -140 0 1 {name=l51 lab=ch_h}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 70 0 0 {name=MS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -600 70 0 0 {name=l17 lab=ch_h}
C {lab_pin.sym} -490 70 0 1 {name=l19 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 70 0 0 {name=MS3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 70 0 0 {name=l25 lab=chb_h}
C {lab_pin.sym} -250 70 0 1 {name=l27 lab=vcc}
T {chop swap, on at gate 0 V: MS1, MS2 straight,
MS3, MS4 crossed (chop = 1); about 1 kohm,
22 ps into the next bases (first cut; deck not kept)} -640 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 70 0 1 {name=MS4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 1 {name=l29 lab=chb_h}
C {lab_pin.sym} 250 70 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 280 10 0 0 {name=l28 lab=ip}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 70 0 1 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l21 lab=ch_h}
C {lab_pin.sym} 490 70 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=in}
C {sg13g2_pr/rppd.sym} -100 -200 0 1 {name=RLn w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 -200 2 0 {name=CAn model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RLp w=0.5u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 -200 2 1 {name=CAp model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {6 kohm loads: the full tail
current gives 0.3 V, Vbc stays
<= 0.2 V forward. Pole 1: 6 kohm
x 0.5 pF = 3 ns; 4 GHz ripple
12 mV pp (first cut; deck not kept)} -92 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -120 100 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -50 100 0 1 {name=l43 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 100 0 1 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 50 100 0 0 {name=l47 lab=vss}
T {limiter: +-0.3 V input steers all the tail,
so only crossings count (R11)} -280 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 220 0 0 {name=MB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ib reference diode, 50 uA} -330 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 220 0 0 {name=MT l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {50 uA tail (1:1)} 90 230 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 -140 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 -140 0 1 {name=l55 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 40 0 0 {name=QDp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 40 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MKp l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=l61 lab=ib}
C {sg13g2_pr/cap_cmim.sym} 1340 160 0 0 {name=CBp model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 800 -60 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 870 -60 0 1 {name=l73 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 40 0 0 {name=QDn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 870 40 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MKn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l79 lab=ib}
C {sg13g2_pr/cap_cmim.sym} 940 160 0 0 {name=CBn model=cap_cmim w=19.7u l=19.7u m=1 spiceprefix=X}
T {each side: emitter follower QF (first Vbe of the shift to the cmp range),
diode QD (second Vbe; out sits near 0.7 V), 10 uA sink MK (1/5 of ib:
2Vt/I = 5.2 kohm), pole 2 CB: 5.2 kohm x 0.58 pF = 3 ns, holds off cmp kickback} 700 260 0 0 0.15 0.15 {}
