v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_buf: tank to qdiv clock pair, AC-coupled npn13G2 emitter followers with their
bases biased at vcc, so the output common mode is vcc - Vbe.
Ports: tp, tn (tank), op, on (to qdiv), ib (50 uA in), vcc, vss.} -760 -320 0 0 0.3 0.3 {}
N -760 -150 300 -150 {lab=vcc}
N -180 -30 -180 -150 {lab=vcc}
N -300 -110 -300 -150 {lab=vcc}
N 180 -30 180 -150 {lab=vcc}
N 300 -110 300 -150 {lab=vcc}
N -600 -60 -420 -60 {lab=tp}
N -420 0 -220 0 {lab=bp}
N -300 -50 -300 0 {lab=bp}
N 600 -60 420 -60 {lab=tn}
N 420 0 220 0 {lab=bm}
N 300 -50 300 0 {lab=bm}
N -180 0 -140 0 {lab=vss}
N 180 0 140 0 {lab=vss}
N -180 30 -180 170 {lab=op}
N -180 100 -600 100 {lab=op}
N 180 30 180 170 {lab=on}
N 180 100 600 100 {lab=on}
N -140 200 -60 200 {lab=ib}
N -60 200 -20 200 {lab=ib}
N -60 200 -60 120 {lab=ib}
N -60 120 100 120 {lab=ib}
N 20 170 20 120 {lab=ib}
N 100 120 100 200 {lab=ib}
N 100 200 140 200 {lab=ib}
N 20 120 20 60 {lab=ib}
N 20 60 -20 60 {lab=ib}
N -180 230 -180 280 {lab=vss}
N -180 200 -200 200 {lab=vss}
N -200 200 -200 280 {lab=vss}
N 20 230 20 280 {lab=vss}
N 20 200 40 200 {lab=vss}
N 40 200 40 280 {lab=vss}
N 180 230 180 280 {lab=vss}
N 180 200 200 200 {lab=vss}
N 200 200 200 280 {lab=vss}
N -760 280 200 280 {lab=vss}
C {ipin.sym} -600 -60 0 0 {name=p0 lab=tp}
C {ipin.sym} 600 -60 2 0 {name=p1 lab=tn}
C {opin.sym} -600 100 0 1 {name=p2 lab=op}
C {opin.sym} 600 100 0 0 {name=p3 lab=on}
C {ipin.sym} -20 60 0 0 {name=p4 lab=ib}
C {iopin.sym} -760 -150 0 1 {name=p5 lab=vcc}
C {iopin.sym} -760 280 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -140 0 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -420 -30 0 1 {name=C1 model=cap_cmim w=1.9e-6 l=1.9e-6 m=1 spiceprefix=X}
T {5.4 fF: with the base it divides 0.45 V
to 0.27 V out; the tank sees 2.3 fF a side
(first cut; deck not kept)} -640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -30 0 0 {name=C2 model=cap_cmim w=1.9e-6 l=1.9e-6 m=1 spiceprefix=X}
T {as C1} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -80 0 1 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 k: base bias at vcc less 30 mV
(first cut; deck not kept), so a qdiv
clock-pair base peaks at most one swing
above its data-pair emitters (forward
Vbc = swing, not swing + 0.5 V); high-pass
corner about 1 GHz, far below 6.9 GHz} -760 -138 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -80 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R1} 380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {follower, 0.6 mA:
slews 30 fF at 8 GHz} -160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {as Q1} 100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 200 0 1 {name=M1 l=0.5u w=1u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
T {sink 12 x 50 uA; hv: the output peaks near 1.9 V
(first cut; deck not kept), above thin oxide
and an HBT BVceo} -640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=M2 l=0.5u w=1u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
T {as M1} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode reference for ib} -40 300 0 0 0.2 0.2 {}
