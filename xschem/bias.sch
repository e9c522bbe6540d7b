v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: a 50 uA hv pmos diode mirrored 1:1 into the eight block currents, and the
varactor gate bias vg divided down from vdd.
Ports: iref (the chip sinks 50 uA), ib_core, ib_buf, ib_qdiv, ib_div2, ib_c2c, ib_iq,
ib_ddi, ib_ddq (50 uA out each), vg, vcc, vdd, vss.} -300 -380 0 0 0.3 0.3 {}
N -300 -100 1540 -100 {lab=vcc}
N -80 -30 -80 -100 {lab=vcc}
N -80 0 -60 0 {lab=vcc}
N -60 0 -60 -100 {lab=vcc}
N -300 80 -80 80 {lab=iref}
N -80 30 -80 80 {lab=iref}
N -120 0 -140 0 {lab=iref}
N -140 0 -140 60 {lab=iref}
N -140 60 -80 60 {lab=iref}
N -80 80 -80 200 {lab=iref}
N -80 200 1460 200 {lab=iref}
N 120 -30 120 -100 {lab=vcc}
N 120 0 140 0 {lab=vcc}
N 140 0 140 -100 {lab=vcc}
N 80 0 60 0 {lab=iref}
N 60 0 60 200 {lab=iref}
N 120 30 120 120 {lab=ib_core}
N 320 -30 320 -100 {lab=vcc}
N 320 0 340 0 {lab=vcc}
N 340 0 340 -100 {lab=vcc}
N 280 0 260 0 {lab=iref}
N 260 0 260 200 {lab=iref}
N 320 30 320 120 {lab=ib_buf}
N 520 -30 520 -100 {lab=vcc}
N 520 0 540 0 {lab=vcc}
N 540 0 540 -100 {lab=vcc}
N 480 0 460 0 {lab=iref}
N 460 0 460 200 {lab=iref}
N 520 30 520 120 {lab=ib_qdiv}
N 720 -30 720 -100 {lab=vcc}
N 720 0 740 0 {lab=vcc}
N 740 0 740 -100 {lab=vcc}
N 680 0 660 0 {lab=iref}
N 660 0 660 200 {lab=iref}
N 720 30 720 120 {lab=ib_div2}
N 920 -30 920 -100 {lab=vcc}
N 920 0 940 0 {lab=vcc}
N 940 0 940 -100 {lab=vcc}
N 880 0 860 0 {lab=iref}
N 860 0 860 200 {lab=iref}
N 920 30 920 120 {lab=ib_c2c}
N 1120 -30 1120 -100 {lab=vcc}
N 1120 0 1140 0 {lab=vcc}
N 1140 0 1140 -100 {lab=vcc}
N 1080 0 1060 0 {lab=iref}
N 1060 0 1060 200 {lab=iref}
N 1120 30 1120 120 {lab=ib_iq}
N 1320 -30 1320 -100 {lab=vcc}
N 1320 0 1340 0 {lab=vcc}
N 1340 0 1340 -100 {lab=vcc}
N 1280 0 1260 0 {lab=iref}
N 1260 0 1260 200 {lab=iref}
N 1320 30 1320 120 {lab=ib_ddi}
N 1520 -30 1520 -100 {lab=vcc}
N 1520 0 1540 0 {lab=vcc}
N 1540 0 1540 -100 {lab=vcc}
N 1480 0 1460 0 {lab=iref}
N 1460 0 1460 200 {lab=iref}
N 1520 30 1520 120 {lab=ib_ddq}
N 1800 -30 1800 -160 {lab=vdd}
N 1800 30 1800 80 {lab=vg}
N 1800 80 1800 110 {lab=vg}
N 1800 80 1960 80 {lab=vg}
N 1960 80 1960 110 {lab=vg}
N 1960 80 2060 80 {lab=vg}
N 1800 170 1800 260 {lab=vss}
N 1960 170 1960 260 {lab=vss}
N 1700 260 1960 260 {lab=vss}
C {iopin.sym} -300 80 0 1 {name=p0 lab=iref}
C {opin.sym} 120 120 0 0 {name=p1 lab=ib_core}
C {opin.sym} 320 120 0 0 {name=p2 lab=ib_buf}
C {opin.sym} 520 120 0 0 {name=p3 lab=ib_qdiv}
C {opin.sym} 720 120 0 0 {name=p4 lab=ib_div2}
C {opin.sym} 920 120 0 0 {name=p5 lab=ib_c2c}
C {opin.sym} 1120 120 0 0 {name=p6 lab=ib_iq}
C {opin.sym} 1320 120 0 0 {name=p7 lab=ib_ddi}
C {opin.sym} 1520 120 0 0 {name=p8 lab=ib_ddq}
C {opin.sym} 2060 80 0 0 {name=p9 lab=vg}
C {iopin.sym} -300 -100 0 1 {name=p10 lab=vcc}
C {iopin.sym} 1800 -160 0 0 {name=p11 lab=vdd}
C {iopin.sym} 1700 260 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=M0 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode: the chip sinks 50 uA,
Vsg 1.05 V (first cut;
deck not kept)} -300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:1, 50 uA; L 1 um for output resistance;
drain headroom 2.5-1.05-0.9 = 0.55 V
(first cut; deck not kept)} 80 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M6 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M7 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M8 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=0.5e-6 l=74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {38 k over 10 k:
vg = 0.25 V, 25 uA} 1920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 140 0 0 {name=R2 w=0.5e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vg 0.25 V: gate swing +-0.32 V stays in both
flat regions; 1.2-(0.25-0.32) = 1.27 V worst pair
(first cut; deck not kept)} 1600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 140 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {2 pF: vg quiet
(8 k source, 16 ns)} 1990 190 0 0 0.2 0.2 {}
