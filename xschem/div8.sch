v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8: CMOS divide-by-8 of ck (DCO/4, up to 2.35 GHz at ss_hot) to fb and its complement fbb: a 4-bit Johnson counter of static flops (design review R14).} -100 -560 0 0 0.3 0.3 {}
T {Each flop is master-slave: a transmission gate into an inverter held by a weak (0.15/0.5 um) keeper; no node is left floating. Flop k holds s_k.} -100 -520 0 0 0.3 0.3 {}
T {d0 = nand(s3, run): held (run = 0) at s3..s0 = 1111; counting, s3..s0 = 1110 1100 1000 0000 0001 0011 0111 1111, one bit a ck edge.} -100 -480 0 0 0.3 0.3 {}
T {fb = s1 and fbb = not s1, made by twin flops A and B from s0 and not s0 on the same ck edge as flop 1, then identical drivers into equal loads (design review R13).} -100 -440 0 0 0.3 0.3 {}
T {Release: en sampled on ref's rising edge (flop R), retimed into ck (latch C, shut on ck's falling edge). Figures: the sampler bench (benches/sampler.py).} -100 -400 0 0 0.3 0.3 {}
N 320 -70 320 -40 {lab=d0}
N 320 -40 440 -40 {lab=d0}
N 440 -70 440 -40 {lab=d0}
N 440 -40 440 30 {lab=d0}
N 440 -40 520 -40 {lab=d0}
N 520 -40 520 -60 {lab=d0}
N 520 -60 600 -60 {lab=d0}
N 440 90 440 110 {lab=#g0}
N 440 110 440 130 {lab=#g0}
N 440 110 540 110 {lab=#g0}
N 1600 0 1650 0 {lab=s0}
N 1650 0 1650 -60 {lab=s0}
N 1650 -60 1700 -60 {lab=s0}
N 1650 0 1650 250 {lab=s0}
N 2700 0 2750 0 {lab=s1}
N 2750 0 2750 -60 {lab=s1}
N 2750 -60 2800 -60 {lab=s1}
N 2750 0 2750 250 {lab=s1}
N 3800 0 3850 0 {lab=s2}
N 3850 0 3850 -60 {lab=s2}
N 3850 -60 3900 -60 {lab=s2}
N 3850 0 3850 250 {lab=s2}
N 4900 0 4950 0 {lab=s3}
N 4950 0 4950 250 {lab=s3}
N -100 600 80 600 {lab=ck}
N 80 550 80 600 {lab=ck}
N 80 600 80 650 {lab=ck}
N 120 580 120 600 {lab=ckn}
N 120 600 120 620 {lab=ckn}
N 120 600 160 600 {lab=ckn}
N 160 600 160 820 {lab=ckn}
N 160 820 300 820 {lab=ckn}
N 160 600 200 600 {lab=ckn}
N 200 550 200 600 {lab=ckn}
N 200 600 200 650 {lab=ckn}
N 240 580 240 600 {lab=ckp}
N 240 600 240 620 {lab=ckp}
N 240 600 300 600 {lab=ckp}
N -100 1200 80 1200 {lab=ref}
N 80 1150 80 1200 {lab=ref}
N 80 1200 80 1250 {lab=ref}
N 120 1180 120 1200 {lab=rfn}
N 120 1200 120 1220 {lab=rfn}
N 120 1200 160 1200 {lab=rfn}
N 160 1200 200 1200 {lab=rfn}
N 200 1150 200 1200 {lab=rfn}
N 200 1200 200 1250 {lab=rfn}
N 240 1180 240 1200 {lab=rfp}
N 240 1200 240 1220 {lab=rfp}
N 240 1200 300 1200 {lab=rfp}
N -100 1100 560 1100 {lab=en}
N 560 1100 560 1140 {lab=en}
N 560 1140 600 1140 {lab=en}
N 1600 1200 1650 1200 {lab=en_r}
N 1650 1200 1650 1140 {lab=en_r}
N 1650 1140 1700 1140 {lab=en_r}
N 1650 250 1650 330 {lab=s0}
N 1650 330 3700 330 {lab=s0}
N 3700 330 3700 540 {lab=s0}
N 3700 540 3900 540 {lab=s0}
N 3700 540 3700 1140 {lab=s0}
N 3700 1140 3740 1140 {lab=s0}
N 3740 1090 3740 1140 {lab=s0}
N 3740 1140 3740 1190 {lab=s0}
N 3780 1120 3780 1140 {lab=s0b}
N 3780 1140 3780 1160 {lab=s0b}
N 3780 1140 3900 1140 {lab=s0b}
N 4900 600 5080 600 {lab=#fa}
N 5080 550 5080 600 {lab=#fa}
N 5080 600 5080 650 {lab=#fa}
N 5120 580 5120 600 {lab=#fbx}
N 5120 600 5120 620 {lab=#fbx}
N 5120 600 5200 600 {lab=#fbx}
N 5200 550 5200 600 {lab=#fbx}
N 5200 600 5200 650 {lab=#fbx}
N 5240 580 5240 600 {lab=fb}
N 5240 600 5240 620 {lab=fb}
N 5240 600 5340 600 {lab=fb}
N 4900 1200 5080 1200 {lab=#fbq}
N 5080 1150 5080 1200 {lab=#fbq}
N 5080 1200 5080 1250 {lab=#fbq}
N 5120 1180 5120 1200 {lab=#fbbx}
N 5120 1200 5120 1220 {lab=#fbbx}
N 5120 1200 5200 1200 {lab=#fbbx}
N 5200 1150 5200 1200 {lab=#fbbx}
N 5200 1200 5200 1250 {lab=#fbbx}
N 5240 1180 5240 1200 {lab=fbb}
N 5240 1200 5240 1220 {lab=fbb}
N 5240 1200 5340 1200 {lab=fbb}
C {ipin.sym} -100 600 0 0 {name=p0 lab=ck}
C {ipin.sym} -100 1200 0 0 {name=p1 lab=ref}
C {ipin.sym} -100 1100 0 0 {name=p2 lab=en}
C {opin.sym} 5340 600 0 0 {name=p3 lab=fb}
C {opin.sym} 4950 250 0 0 {name=p4 lab=s3}
C {opin.sym} 3850 250 0 0 {name=p5 lab=s2}
C {opin.sym} 2750 250 0 0 {name=p6 lab=s1}
C {opin.sym} 1650 250 0 0 {name=p7 lab=s0}
C {iopin.sym} -100 -300 0 1 {name=p8 lab=vdd}
C {iopin.sym} -100 -240 0 1 {name=p9 lab=vss}
C {opin.sym} 5340 1200 0 0 {name=p10 lab=fbb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MG0a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=g1 lab=s3}
C {lab_pin.sym} 320 -130 0 0 {name=g2 lab=vdd}
C {lab_pin.sym} 320 -100 2 0 {name=g3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=MG0b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -100 0 0 {name=g4 lab=run}
C {lab_pin.sym} 440 -130 2 0 {name=g5 lab=vdd}
C {lab_pin.sym} 440 -100 2 0 {name=g6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MG0c l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 60 0 0 {name=g7 lab=run}
C {lab_pin.sym} 440 60 2 0 {name=g8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=MG0d l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 160 0 0 {name=g9 lab=s3}
C {lab_pin.sym} 440 190 2 0 {name=g10 lab=vss}
C {lab_pin.sym} 440 160 2 0 {name=g11 lab=vss}
T {d0 = nand(s3, run), 0.8 um each: s3 on the bottom nmos, so the inner node rides on d0 while counting} 200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 1 {name=MG0e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 140 2 0 {name=g12 lab=runb}
C {lab_pin.sym} 540 140 0 0 {name=g13 lab=vss}
C {lab_pin.sym} 540 170 0 0 {name=g14 lab=vss}
T {0.3 um: holds the inner node at vss while run is low; left floating there, s3's fall as the ring fills drew it 0.24 V below vss against d0 at vdd} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 1090 0 0 {name=MS0BP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 1060 2 0 {name=i1 lab=vdd}
C {lab_pin.sym} 3780 1090 2 0 {name=i2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 1190 0 0 {name=MS0BN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 1220 2 0 {name=i3 lab=vss}
C {lab_pin.sym} 3780 1190 2 0 {name=i4 lab=vss}
T {not s0 into flop B, 1.2/0.6 um: B's input settles well inside the ck period after s0 moves (at 0.6/0.3 um fbb fell a ck period late at 9.36 GHz at ss_hot)} 3560 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 550 0 0 {name=MFPP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 520 2 0 {name=i5 lab=vdd}
C {lab_pin.sym} 5120 550 2 0 {name=i6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 650 0 0 {name=MFPN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 680 2 0 {name=i7 lab=vss}
C {lab_pin.sym} 5120 650 2 0 {name=i8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 550 0 0 {name=MFDP l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5240 520 2 0 {name=i9 lab=vdd}
C {lab_pin.sym} 5240 550 2 0 {name=i10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 650 0 0 {name=MFDN l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5240 680 2 0 {name=i11 lab=vss}
C {lab_pin.sym} 5240 650 2 0 {name=i12 lab=vss}
T {fb driver 2.4/1.2 then 6.4/3.2 um into the 10 fF wire, bbpd and retime: strong, so that retime's gate load on fb (fbb has none) slows fb little} 5000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1150 0 0 {name=MBPP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 1120 2 0 {name=i17 lab=vdd}
C {lab_pin.sym} 5120 1150 2 0 {name=i18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1250 0 0 {name=MBPN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1280 2 0 {name=i19 lab=vss}
C {lab_pin.sym} 5120 1250 2 0 {name=i20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 1150 0 0 {name=MBDP l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5240 1120 2 0 {name=i21 lab=vdd}
C {lab_pin.sym} 5240 1150 2 0 {name=i22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 1250 0 0 {name=MBDN l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5240 1280 2 0 {name=i23 lab=vss}
C {lab_pin.sym} 5240 1250 2 0 {name=i24 lab=vss}
T {fbb driver: the fb driver's twin, into its own 10 fF wire} 5000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 550 0 0 {name=MCKNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 520 2 0 {name=k1 lab=vdd}
C {lab_pin.sym} 120 550 2 0 {name=k2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 650 0 0 {name=MCKNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 680 2 0 {name=k3 lab=vss}
C {lab_pin.sym} 120 650 2 0 {name=k4 lab=vss}
C {lab_pin.sym} 300 820 2 0 {name=k25 lab=ckn}
T {ckp from ckn: ckn leads by one inverter, so each master's nmos and each slave's pmos move first and its pmos and nmos a stage later; ckn and ckp stay full and steep (an always-on gate into ckn, which stood for ckp's inverter, left ckn at 0.94 V and 32 % duty at 1.7 GHz at ss, 1.14 V, 27 C)} 0 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 550 0 0 {name=MCKPP l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 520 2 0 {name=k6 lab=vdd}
C {lab_pin.sym} 240 550 2 0 {name=k7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 650 0 0 {name=MCKPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 680 2 0 {name=k8 lab=vss}
C {lab_pin.sym} 240 650 2 0 {name=k9 lab=vss}
C {lab_pin.sym} 300 600 2 0 {name=k10 lab=ckp}
T {clock buffers 8/4 um (ck2g, from cml2cmos's 8/4 um output, sees 12 um of gate) into ckn's 17 um of flop and latch gates and ckp's 18 um inverter, then 12/6 um into ckp's 10 um of flop and latch gates: both about fanout 2, steep at 2.35 GHz at ss} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1150 0 0 {name=MRFNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1120 2 0 {name=k11 lab=vdd}
C {lab_pin.sym} 120 1150 2 0 {name=k12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1250 0 0 {name=MRFNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1280 2 0 {name=k13 lab=vss}
C {lab_pin.sym} 120 1250 2 0 {name=k14 lab=vss}
C {lab_pin.sym} 160 1200 1 0 {name=k15 lab=rfn}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1150 0 0 {name=MRFPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1120 2 0 {name=k16 lab=vdd}
C {lab_pin.sym} 240 1150 2 0 {name=k17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1250 0 0 {name=MRFPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1280 2 0 {name=k18 lab=vss}
C {lab_pin.sym} 240 1250 2 0 {name=k19 lab=vss}
C {lab_pin.sym} 300 1200 2 0 {name=k20 lab=rfp}
T {ref buffers 0.6/0.3 um clock flop R} 0 1320 0 0 0.2 0.2 {}
N 600 -60 720 -60 {lab=d0}
N 720 -60 760 -60 {lab=d0}
N 720 -60 720 -30 {lab=d0}
N 760 -60 760 -30 {lab=d0}
N 720 30 720 60 {lab=#0m}
N 760 30 760 60 {lab=#0m}
N 720 60 760 60 {lab=#0m}
N 760 60 880 60 {lab=#0m}
N 880 -100 880 40 {lab=#0m}
N 880 40 880 60 {lab=#0m}
N 880 60 880 100 {lab=#0m}
N 1020 -70 1020 40 {lab=#0m}
N 1020 40 1020 70 {lab=#0m}
N 880 40 1020 40 {lab=#0m}
N 920 -70 920 0 {lab=#0mb}
N 920 0 920 70 {lab=#0mb}
N 920 0 1060 0 {lab=#0mb}
N 1060 -100 1060 0 {lab=#0mb}
N 1060 0 1060 100 {lab=#0mb}
N 1060 0 1180 0 {lab=#0mb}
N 1180 0 1220 0 {lab=#0mb}
N 1180 60 1220 60 {lab=#0s}
N 1220 60 1340 60 {lab=#0s}
N 1340 -100 1340 40 {lab=#0s}
N 1340 40 1340 60 {lab=#0s}
N 1340 60 1340 100 {lab=#0s}
N 1480 -70 1480 40 {lab=#0s}
N 1480 40 1480 70 {lab=#0s}
N 1340 40 1480 40 {lab=#0s}
N 1380 -70 1380 0 {lab=s0}
N 1380 0 1380 70 {lab=s0}
N 1380 0 1520 0 {lab=s0}
N 1520 -100 1520 0 {lab=s0}
N 1520 0 1520 100 {lab=s0}
N 1520 0 1600 0 {lab=s0}
N 860 -130 920 -130 {lab=vdd}
N 920 -130 1020 -130 {lab=vdd}
N 1020 -130 1380 -130 {lab=vdd}
N 1380 -130 1480 -130 {lab=vdd}
N 860 130 920 130 {lab=vss}
N 920 130 1020 130 {lab=vss}
N 1020 130 1380 130 {lab=vss}
N 1380 130 1480 130 {lab=vss}
C {lab_pin.sym} 860 -130 0 0 {name=r0a lab=vdd}
C {lab_pin.sym} 860 130 0 0 {name=r0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M0TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=c0a lab=ckn}
C {lab_pin.sym} 720 0 2 0 {name=b0a lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 2 0 {name=M0TP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 0 2 0 {name=c0b lab=ckp}
C {lab_pin.sym} 760 0 0 0 {name=b0b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M0IP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -100 2 0 {name=b0c lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M0IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 2 0 {name=b0d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 1 {name=M0KP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 0 {name=b0e lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 1 {name=M0KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 0 {name=b0f lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 30 0 0 {name=M0SN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=c0c lab=ckp}
C {lab_pin.sym} 1180 30 2 0 {name=b0g lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 30 2 0 {name=M0SP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 2 0 {name=c0d lab=ckn}
C {lab_pin.sym} 1220 30 0 0 {name=b0h lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -100 0 0 {name=M0QP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 2 0 {name=b0i lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=M0QN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 2 0 {name=b0j lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 1 {name=M0HP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=b0k lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 1 {name=M0HN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=b0l lab=vss}
T {flop 0: master gate 0.6/1.0 um, master inverter 1.0/0.5 um, slave gate 0.4/2.0 um and output 1.2/1.6 um (a 1 passes as fast as a 0: rise and fall clk-to-q equal), keepers 0.15/0.5 um (weak: the gates overpower them)} 700 -220 0 0 0.2 0.2 {}
N 1700 -60 1820 -60 {lab=s0}
N 1820 -60 1860 -60 {lab=s0}
N 1820 -60 1820 -30 {lab=s0}
N 1860 -60 1860 -30 {lab=s0}
N 1820 30 1820 60 {lab=#1m}
N 1860 30 1860 60 {lab=#1m}
N 1820 60 1860 60 {lab=#1m}
N 1860 60 1980 60 {lab=#1m}
N 1980 -100 1980 40 {lab=#1m}
N 1980 40 1980 60 {lab=#1m}
N 1980 60 1980 100 {lab=#1m}
N 2120 -70 2120 40 {lab=#1m}
N 2120 40 2120 70 {lab=#1m}
N 1980 40 2120 40 {lab=#1m}
N 2020 -70 2020 0 {lab=#1mb}
N 2020 0 2020 70 {lab=#1mb}
N 2020 0 2160 0 {lab=#1mb}
N 2160 -100 2160 0 {lab=#1mb}
N 2160 0 2160 100 {lab=#1mb}
N 2160 0 2280 0 {lab=#1mb}
N 2280 0 2320 0 {lab=#1mb}
N 2280 60 2320 60 {lab=#1s}
N 2320 60 2440 60 {lab=#1s}
N 2440 -100 2440 40 {lab=#1s}
N 2440 40 2440 60 {lab=#1s}
N 2440 60 2440 100 {lab=#1s}
N 2580 -70 2580 40 {lab=#1s}
N 2580 40 2580 70 {lab=#1s}
N 2440 40 2580 40 {lab=#1s}
N 2480 -70 2480 0 {lab=s1}
N 2480 0 2480 70 {lab=s1}
N 2480 0 2620 0 {lab=s1}
N 2620 -100 2620 0 {lab=s1}
N 2620 0 2620 100 {lab=s1}
N 2620 0 2700 0 {lab=s1}
N 1960 -130 2020 -130 {lab=vdd}
N 2020 -130 2120 -130 {lab=vdd}
N 2120 -130 2480 -130 {lab=vdd}
N 2480 -130 2580 -130 {lab=vdd}
N 1960 130 2020 130 {lab=vss}
N 2020 130 2120 130 {lab=vss}
N 2120 130 2480 130 {lab=vss}
N 2480 130 2580 130 {lab=vss}
C {lab_pin.sym} 1960 -130 0 0 {name=r1a lab=vdd}
C {lab_pin.sym} 1960 130 0 0 {name=r1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M1TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=c1a lab=ckn}
C {lab_pin.sym} 1820 0 2 0 {name=b1a lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 2 0 {name=M1TP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 0 2 0 {name=c1b lab=ckp}
C {lab_pin.sym} 1860 0 0 0 {name=b1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M1IP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -100 2 0 {name=b1c lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M1IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 100 2 0 {name=b1d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -100 0 1 {name=M1KP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -100 0 0 {name=b1e lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 100 0 1 {name=M1KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 100 0 0 {name=b1f lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 30 0 0 {name=M1SN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=c1c lab=ckp}
C {lab_pin.sym} 2280 30 2 0 {name=b1g lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 30 2 0 {name=M1SP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 30 2 0 {name=c1d lab=ckn}
C {lab_pin.sym} 2320 30 0 0 {name=b1h lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -100 0 0 {name=M1QP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -100 2 0 {name=b1i lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 100 0 0 {name=M1QN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 100 2 0 {name=b1j lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 1 {name=M1HP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=b1k lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 1 {name=M1HN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=b1l lab=vss}
T {flop 1: as flop 0} 1800 -220 0 0 0.2 0.2 {}
N 2800 -60 2920 -60 {lab=s1}
N 2920 -60 2960 -60 {lab=s1}
N 2920 -60 2920 -30 {lab=s1}
N 2960 -60 2960 -30 {lab=s1}
N 2920 30 2920 60 {lab=#2m}
N 2960 30 2960 60 {lab=#2m}
N 2920 60 2960 60 {lab=#2m}
N 2960 60 3080 60 {lab=#2m}
N 3080 -100 3080 40 {lab=#2m}
N 3080 40 3080 60 {lab=#2m}
N 3080 60 3080 100 {lab=#2m}
N 3220 -70 3220 40 {lab=#2m}
N 3220 40 3220 70 {lab=#2m}
N 3080 40 3220 40 {lab=#2m}
N 3120 -70 3120 0 {lab=#2mb}
N 3120 0 3120 70 {lab=#2mb}
N 3120 0 3260 0 {lab=#2mb}
N 3260 -100 3260 0 {lab=#2mb}
N 3260 0 3260 100 {lab=#2mb}
N 3260 0 3380 0 {lab=#2mb}
N 3380 0 3420 0 {lab=#2mb}
N 3380 60 3420 60 {lab=#2s}
N 3420 60 3540 60 {lab=#2s}
N 3540 -100 3540 40 {lab=#2s}
N 3540 40 3540 60 {lab=#2s}
N 3540 60 3540 100 {lab=#2s}
N 3680 -70 3680 40 {lab=#2s}
N 3680 40 3680 70 {lab=#2s}
N 3540 40 3680 40 {lab=#2s}
N 3580 -70 3580 0 {lab=s2}
N 3580 0 3580 70 {lab=s2}
N 3580 0 3720 0 {lab=s2}
N 3720 -100 3720 0 {lab=s2}
N 3720 0 3720 100 {lab=s2}
N 3720 0 3800 0 {lab=s2}
N 3060 -130 3120 -130 {lab=vdd}
N 3120 -130 3220 -130 {lab=vdd}
N 3220 -130 3580 -130 {lab=vdd}
N 3580 -130 3680 -130 {lab=vdd}
N 3060 130 3120 130 {lab=vss}
N 3120 130 3220 130 {lab=vss}
N 3220 130 3580 130 {lab=vss}
N 3580 130 3680 130 {lab=vss}
C {lab_pin.sym} 3060 -130 0 0 {name=r2a lab=vdd}
C {lab_pin.sym} 3060 130 0 0 {name=r2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M2TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=c2a lab=ckn}
C {lab_pin.sym} 2920 0 2 0 {name=b2a lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 0 2 0 {name=M2TP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 0 2 0 {name=c2b lab=ckp}
C {lab_pin.sym} 2960 0 0 0 {name=b2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=M2IP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -100 2 0 {name=b2c lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=M2IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 100 2 0 {name=b2d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -100 0 1 {name=M2KP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -100 0 0 {name=b2e lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 100 0 1 {name=M2KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 100 0 0 {name=b2f lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 30 0 0 {name=M2SN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 30 0 0 {name=c2c lab=ckp}
C {lab_pin.sym} 3380 30 2 0 {name=b2g lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 30 2 0 {name=M2SP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 30 2 0 {name=c2d lab=ckn}
C {lab_pin.sym} 3420 30 0 0 {name=b2h lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -100 0 0 {name=M2QP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -100 2 0 {name=b2i lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 100 0 0 {name=M2QN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 100 2 0 {name=b2j lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -100 0 1 {name=M2HP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -100 0 0 {name=b2k lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 1 {name=M2HN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 100 0 0 {name=b2l lab=vss}
T {flop 2: as flop 0} 2900 -220 0 0 0.2 0.2 {}
N 3900 -60 4020 -60 {lab=s2}
N 4020 -60 4060 -60 {lab=s2}
N 4020 -60 4020 -30 {lab=s2}
N 4060 -60 4060 -30 {lab=s2}
N 4020 30 4020 60 {lab=#3m}
N 4060 30 4060 60 {lab=#3m}
N 4020 60 4060 60 {lab=#3m}
N 4060 60 4180 60 {lab=#3m}
N 4180 -100 4180 40 {lab=#3m}
N 4180 40 4180 60 {lab=#3m}
N 4180 60 4180 100 {lab=#3m}
N 4320 -70 4320 40 {lab=#3m}
N 4320 40 4320 70 {lab=#3m}
N 4180 40 4320 40 {lab=#3m}
N 4220 -70 4220 0 {lab=#3mb}
N 4220 0 4220 70 {lab=#3mb}
N 4220 0 4360 0 {lab=#3mb}
N 4360 -100 4360 0 {lab=#3mb}
N 4360 0 4360 100 {lab=#3mb}
N 4360 0 4480 0 {lab=#3mb}
N 4480 0 4520 0 {lab=#3mb}
N 4480 60 4520 60 {lab=#3s}
N 4520 60 4640 60 {lab=#3s}
N 4640 -100 4640 40 {lab=#3s}
N 4640 40 4640 60 {lab=#3s}
N 4640 60 4640 100 {lab=#3s}
N 4780 -70 4780 40 {lab=#3s}
N 4780 40 4780 70 {lab=#3s}
N 4640 40 4780 40 {lab=#3s}
N 4680 -70 4680 0 {lab=s3}
N 4680 0 4680 70 {lab=s3}
N 4680 0 4820 0 {lab=s3}
N 4820 -100 4820 0 {lab=s3}
N 4820 0 4820 100 {lab=s3}
N 4820 0 4900 0 {lab=s3}
N 4160 -130 4220 -130 {lab=vdd}
N 4220 -130 4320 -130 {lab=vdd}
N 4320 -130 4680 -130 {lab=vdd}
N 4680 -130 4780 -130 {lab=vdd}
N 4160 130 4220 130 {lab=vss}
N 4220 130 4320 130 {lab=vss}
N 4320 130 4680 130 {lab=vss}
N 4680 130 4780 130 {lab=vss}
C {lab_pin.sym} 4160 -130 0 0 {name=r3a lab=vdd}
C {lab_pin.sym} 4160 130 0 0 {name=r3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M3TN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=c3a lab=ckn}
C {lab_pin.sym} 4020 0 2 0 {name=b3a lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 0 2 0 {name=M3TP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4100 0 2 0 {name=c3b lab=ckp}
C {lab_pin.sym} 4060 0 0 0 {name=b3b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -100 0 0 {name=M3IP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -100 2 0 {name=b3c lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=M3IN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 100 2 0 {name=b3d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -100 0 1 {name=M3KP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -100 0 0 {name=b3e lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 100 0 1 {name=M3KN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 100 0 0 {name=b3f lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 30 0 0 {name=M3SN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 30 0 0 {name=c3c lab=ckp}
C {lab_pin.sym} 4480 30 2 0 {name=b3g lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 30 2 0 {name=M3SP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 30 2 0 {name=c3d lab=ckn}
C {lab_pin.sym} 4520 30 0 0 {name=b3h lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -100 0 0 {name=M3QP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 -100 2 0 {name=b3i lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 100 0 0 {name=M3QN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 100 2 0 {name=b3j lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -100 0 1 {name=M3HP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -100 0 0 {name=b3k lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 100 0 1 {name=M3HN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 100 0 0 {name=b3l lab=vss}
T {flop 3: as flop 0; s3 drives fb and the feedback} 4000 -220 0 0 0.2 0.2 {}
N 3900 540 4020 540 {lab=s0}
N 4020 540 4060 540 {lab=s0}
N 4020 540 4020 570 {lab=s0}
N 4060 540 4060 570 {lab=s0}
N 4020 630 4020 660 {lab=#Am}
N 4060 630 4060 660 {lab=#Am}
N 4020 660 4060 660 {lab=#Am}
N 4060 660 4180 660 {lab=#Am}
N 4180 500 4180 640 {lab=#Am}
N 4180 640 4180 660 {lab=#Am}
N 4180 660 4180 700 {lab=#Am}
N 4320 530 4320 640 {lab=#Am}
N 4320 640 4320 670 {lab=#Am}
N 4180 640 4320 640 {lab=#Am}
N 4220 530 4220 600 {lab=#Amb}
N 4220 600 4220 670 {lab=#Amb}
N 4220 600 4360 600 {lab=#Amb}
N 4360 500 4360 600 {lab=#Amb}
N 4360 600 4360 700 {lab=#Amb}
N 4360 600 4480 600 {lab=#Amb}
N 4480 600 4520 600 {lab=#Amb}
N 4480 660 4520 660 {lab=#As}
N 4520 660 4640 660 {lab=#As}
N 4640 500 4640 640 {lab=#As}
N 4640 640 4640 660 {lab=#As}
N 4640 660 4640 700 {lab=#As}
N 4780 530 4780 640 {lab=#As}
N 4780 640 4780 670 {lab=#As}
N 4640 640 4780 640 {lab=#As}
N 4680 530 4680 600 {lab=#fa}
N 4680 600 4680 670 {lab=#fa}
N 4680 600 4820 600 {lab=#fa}
N 4820 500 4820 600 {lab=#fa}
N 4820 600 4820 700 {lab=#fa}
N 4820 600 4900 600 {lab=#fa}
N 4160 470 4220 470 {lab=vdd}
N 4220 470 4320 470 {lab=vdd}
N 4320 470 4680 470 {lab=vdd}
N 4680 470 4780 470 {lab=vdd}
N 4160 730 4220 730 {lab=vss}
N 4220 730 4320 730 {lab=vss}
N 4320 730 4680 730 {lab=vss}
N 4680 730 4780 730 {lab=vss}
C {lab_pin.sym} 4160 470 0 0 {name=rAa lab=vdd}
C {lab_pin.sym} 4160 730 0 0 {name=rAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MATN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 600 0 0 {name=cAa lab=ckn}
C {lab_pin.sym} 4020 600 2 0 {name=bAa lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 600 2 0 {name=MATP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4100 600 2 0 {name=cAb lab=ckp}
C {lab_pin.sym} 4060 600 0 0 {name=bAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 500 0 0 {name=MAIP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 500 2 0 {name=bAc lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 700 0 0 {name=MAIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 700 2 0 {name=bAd lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 500 0 1 {name=MAKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 500 0 0 {name=bAe lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 700 0 1 {name=MAKN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 700 0 0 {name=bAf lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 630 0 0 {name=MASN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 630 0 0 {name=cAc lab=ckp}
C {lab_pin.sym} 4480 630 2 0 {name=bAg lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 630 2 0 {name=MASP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 630 2 0 {name=cAd lab=ckn}
C {lab_pin.sym} 4520 630 0 0 {name=bAh lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 500 0 0 {name=MAQP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 500 2 0 {name=bAi lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 700 0 0 {name=MAQN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 700 2 0 {name=bAj lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 500 0 1 {name=MAHP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 500 0 0 {name=bAk lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 700 0 1 {name=MAHN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 700 0 0 {name=bAl lab=vss}
T {flop A: s0 retimed on the next ck edge, so fb = s0 one ck period later (= s1) and leaves a flop, as fbb does} 4000 800 0 0 0.2 0.2 {}
N 3900 1140 4020 1140 {lab=s0b}
N 4020 1140 4060 1140 {lab=s0b}
N 4020 1140 4020 1170 {lab=s0b}
N 4060 1140 4060 1170 {lab=s0b}
N 4020 1230 4020 1260 {lab=#Bm}
N 4060 1230 4060 1260 {lab=#Bm}
N 4020 1260 4060 1260 {lab=#Bm}
N 4060 1260 4180 1260 {lab=#Bm}
N 4180 1100 4180 1240 {lab=#Bm}
N 4180 1240 4180 1260 {lab=#Bm}
N 4180 1260 4180 1300 {lab=#Bm}
N 4320 1130 4320 1240 {lab=#Bm}
N 4320 1240 4320 1270 {lab=#Bm}
N 4180 1240 4320 1240 {lab=#Bm}
N 4220 1130 4220 1200 {lab=#Bmb}
N 4220 1200 4220 1270 {lab=#Bmb}
N 4220 1200 4360 1200 {lab=#Bmb}
N 4360 1100 4360 1200 {lab=#Bmb}
N 4360 1200 4360 1300 {lab=#Bmb}
N 4360 1200 4480 1200 {lab=#Bmb}
N 4480 1200 4520 1200 {lab=#Bmb}
N 4480 1260 4520 1260 {lab=#Bs}
N 4520 1260 4640 1260 {lab=#Bs}
N 4640 1100 4640 1240 {lab=#Bs}
N 4640 1240 4640 1260 {lab=#Bs}
N 4640 1260 4640 1300 {lab=#Bs}
N 4780 1130 4780 1240 {lab=#Bs}
N 4780 1240 4780 1270 {lab=#Bs}
N 4640 1240 4780 1240 {lab=#Bs}
N 4680 1130 4680 1200 {lab=#fbq}
N 4680 1200 4680 1270 {lab=#fbq}
N 4680 1200 4820 1200 {lab=#fbq}
N 4820 1100 4820 1200 {lab=#fbq}
N 4820 1200 4820 1300 {lab=#fbq}
N 4820 1200 4900 1200 {lab=#fbq}
N 4160 1070 4220 1070 {lab=vdd}
N 4220 1070 4320 1070 {lab=vdd}
N 4320 1070 4680 1070 {lab=vdd}
N 4680 1070 4780 1070 {lab=vdd}
N 4160 1330 4220 1330 {lab=vss}
N 4220 1330 4320 1330 {lab=vss}
N 4320 1330 4680 1330 {lab=vss}
N 4680 1330 4780 1330 {lab=vss}
C {lab_pin.sym} 4160 1070 0 0 {name=rBa lab=vdd}
C {lab_pin.sym} 4160 1330 0 0 {name=rBb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=MBTN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1200 0 0 {name=cBa lab=ckn}
C {lab_pin.sym} 4020 1200 2 0 {name=bBa lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 1200 2 0 {name=MBTP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4100 1200 2 0 {name=cBb lab=ckp}
C {lab_pin.sym} 4060 1200 0 0 {name=bBb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1100 0 0 {name=MBIP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1100 2 0 {name=bBc lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1300 0 0 {name=MBIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1300 2 0 {name=bBd lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 1100 0 1 {name=MBKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 1100 0 0 {name=bBe lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 1300 0 1 {name=MBKN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 1300 0 0 {name=bBf lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 1230 0 0 {name=MBSN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 1230 0 0 {name=cBc lab=ckp}
C {lab_pin.sym} 4480 1230 2 0 {name=bBg lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 1230 2 0 {name=MBSP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 1230 2 0 {name=cBd lab=ckn}
C {lab_pin.sym} 4520 1230 0 0 {name=bBh lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 1100 0 0 {name=MBQP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 1100 2 0 {name=bBi lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 1300 0 0 {name=MBQN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 1300 2 0 {name=bBj lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1100 0 1 {name=MBHP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 1100 0 0 {name=bBk lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1300 0 1 {name=MBHN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 1300 0 0 {name=bBl lab=vss}
T {flop B, the twin of flop A: it takes not s0 on the same edge, so its output is the complement of A's at the same instant} 4000 1400 0 0 0.2 0.2 {}
N 600 1140 720 1140 {lab=en}
N 720 1140 760 1140 {lab=en}
N 720 1140 720 1170 {lab=en}
N 760 1140 760 1170 {lab=en}
N 720 1230 720 1260 {lab=#Rm}
N 760 1230 760 1260 {lab=#Rm}
N 720 1260 760 1260 {lab=#Rm}
N 760 1260 880 1260 {lab=#Rm}
N 880 1100 880 1240 {lab=#Rm}
N 880 1240 880 1260 {lab=#Rm}
N 880 1260 880 1300 {lab=#Rm}
N 1020 1130 1020 1240 {lab=#Rm}
N 1020 1240 1020 1270 {lab=#Rm}
N 880 1240 1020 1240 {lab=#Rm}
N 920 1130 920 1200 {lab=#Rmb}
N 920 1200 920 1270 {lab=#Rmb}
N 920 1200 1060 1200 {lab=#Rmb}
N 1060 1100 1060 1200 {lab=#Rmb}
N 1060 1200 1060 1300 {lab=#Rmb}
N 1060 1200 1180 1200 {lab=#Rmb}
N 1180 1200 1220 1200 {lab=#Rmb}
N 1180 1260 1220 1260 {lab=#Rs}
N 1220 1260 1340 1260 {lab=#Rs}
N 1340 1100 1340 1240 {lab=#Rs}
N 1340 1240 1340 1260 {lab=#Rs}
N 1340 1260 1340 1300 {lab=#Rs}
N 1480 1130 1480 1240 {lab=#Rs}
N 1480 1240 1480 1270 {lab=#Rs}
N 1340 1240 1480 1240 {lab=#Rs}
N 1380 1130 1380 1200 {lab=en_r}
N 1380 1200 1380 1270 {lab=en_r}
N 1380 1200 1520 1200 {lab=en_r}
N 1520 1100 1520 1200 {lab=en_r}
N 1520 1200 1520 1300 {lab=en_r}
N 1520 1200 1600 1200 {lab=en_r}
N 860 1070 920 1070 {lab=vdd}
N 920 1070 1020 1070 {lab=vdd}
N 1020 1070 1380 1070 {lab=vdd}
N 1380 1070 1480 1070 {lab=vdd}
N 860 1330 920 1330 {lab=vss}
N 920 1330 1020 1330 {lab=vss}
N 1020 1330 1380 1330 {lab=vss}
N 1380 1330 1480 1330 {lab=vss}
C {lab_pin.sym} 860 1070 0 0 {name=rRa lab=vdd}
C {lab_pin.sym} 860 1330 0 0 {name=rRb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MRTN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1200 0 0 {name=cRa lab=rfn}
C {lab_pin.sym} 720 1200 2 0 {name=bRa lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 2 0 {name=MRTP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1200 2 0 {name=cRb lab=rfp}
C {lab_pin.sym} 760 1200 0 0 {name=bRb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MRIP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1100 2 0 {name=bRc lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1300 2 0 {name=bRd lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 1 {name=MRKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 0 {name=bRe lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 1 {name=MRKN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1300 0 0 {name=bRf lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1230 0 0 {name=MRSN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1230 0 0 {name=cRc lab=rfp}
C {lab_pin.sym} 1180 1230 2 0 {name=bRg lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1230 2 0 {name=MRSP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1230 2 0 {name=cRd lab=rfn}
C {lab_pin.sym} 1220 1230 0 0 {name=bRh lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1100 0 0 {name=MRQP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1100 2 0 {name=bRi lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1300 0 0 {name=MRQN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1300 2 0 {name=bRj lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 1 {name=MRHP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 0 {name=bRk lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 1 {name=MRHN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=bRl lab=vss}
T {flop R: en sampled on ref's rising edge (en is settled long before it)} 700 1380 0 0 0.2 0.2 {}
N 1700 1140 1820 1140 {lab=en_r}
N 1820 1140 1860 1140 {lab=en_r}
N 1820 1140 1820 1170 {lab=en_r}
N 1860 1140 1860 1170 {lab=en_r}
N 1820 1230 1820 1260 {lab=#Cm}
N 1860 1230 1860 1260 {lab=#Cm}
N 1820 1260 1860 1260 {lab=#Cm}
N 1860 1260 1980 1260 {lab=#Cm}
N 1980 1100 1980 1240 {lab=#Cm}
N 1980 1240 1980 1260 {lab=#Cm}
N 1980 1260 1980 1300 {lab=#Cm}
N 1980 1240 2120 1240 {lab=#Cm}
N 2120 1190 2120 1240 {lab=#Cm}
N 2120 1240 2120 1250 {lab=#Cm}
N 2080 1130 2120 1130 {lab=#Cf}
N 2080 1130 2080 1310 {lab=#Cf}
N 2080 1310 2120 1310 {lab=#Cf}
N 2020 1130 2020 1200 {lab=runb}
N 2020 1200 2020 1270 {lab=runb}
N 2020 1200 2240 1200 {lab=runb}
N 2160 1100 2240 1100 {lab=runb}
N 2240 1100 2240 1200 {lab=runb}
N 2240 1200 2240 1340 {lab=runb}
N 2160 1340 2240 1340 {lab=runb}
N 2240 1200 2340 1200 {lab=runb}
N 2340 1200 2440 1200 {lab=runb}
N 2340 1160 2340 1200 {lab=runb}
C {lab_pin.sym} 2340 1160 3 0 {name=lrunb lab=runb}
N 2440 1100 2440 1200 {lab=runb}
N 2440 1200 2440 1300 {lab=runb}
N 2480 1130 2480 1200 {lab=run}
N 2480 1200 2480 1270 {lab=run}
N 2480 1200 2700 1200 {lab=run}
N 1960 1070 2020 1070 {lab=vdd}
N 2020 1070 2120 1070 {lab=vdd}
N 2120 1070 2480 1070 {lab=vdd}
N 2020 1330 2020 1400 {lab=vss}
N 2120 1370 2120 1400 {lab=vss}
N 2480 1330 2480 1400 {lab=vss}
N 1960 1400 2020 1400 {lab=vss}
N 2020 1400 2120 1400 {lab=vss}
N 2120 1400 2480 1400 {lab=vss}
C {lab_pin.sym} 1960 1070 0 0 {name=rCa lab=vdd}
C {lab_pin.sym} 1960 1400 0 0 {name=rCb lab=vss}
C {lab_pin.sym} 2700 1200 2 0 {name=lrun lab=run}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MCTN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=cCa lab=ckp}
C {lab_pin.sym} 1820 1200 2 0 {name=bCa lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1200 2 0 {name=MCTP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1200 2 0 {name=cCb lab=ckn}
C {lab_pin.sym} 1860 1200 0 0 {name=bCb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MCIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1100 2 0 {name=bCc lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MCIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1300 2 0 {name=bCd lab=vss}
T {1.2/0.8 um: pulls the latch's inverted node down fast on the releasing edge} 1940 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1100 0 1 {name=MCFP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1100 0 0 {name=bCe lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1160 0 1 {name=MCGP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1160 0 0 {name=bCf lab=vdd}
C {lab_pin.sym} 2160 1160 2 0 {name=cCc lab=ckp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1280 0 1 {name=MCGN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1280 0 0 {name=bCg lab=vss}
C {lab_pin.sym} 2160 1280 2 0 {name=cCd lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1340 0 1 {name=MCFN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1340 0 0 {name=bCh lab=vss}
T {feedback: an inverter (1.0/0.6 um) back through a transmission gate (1.0/0.6 um) that conducts only while ck is low (the input gate shut): nothing to overpower while the latch follows, and a full-strength loop while it holds; the gate's far side is always driven, so no node of the loop floats (a clocked inverter's stacked inner node, kicked by its gates, reached 1.41 V at tt)} 1800 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1100 0 0 {name=MCQP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1100 2 0 {name=bCi lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1300 0 0 {name=MCQN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1300 2 0 {name=bCj lab=vss}
T {run driver 1.6/0.8 um into the nand's two 0.8 um gates} 2400 1020 0 0 0.2 0.2 {}
T {latch C: the ref-domain release into ck, open while ck is high and shut on its falling edge (ckp on the gate's nmos, ckn on its pmos), so that the count starts half a ck period after the capture. A latch, not a flop: run reaches flop 0's master, open while ck is low, through one gate and two inverters, well inside that half period} 1800 1450 0 0 0.2 0.2 {}
