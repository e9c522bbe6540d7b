v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: CML divide-by-2, 4 -> 2 GHz, clocked from qdiv I (ip/in) through emitter followers that shift} -600 -200 0 0 0.25 0.25 {}
T {the clock to vcc - 2 Vbe; qp/qn drive an identical dummy follower pair so that Q carries the load of I.} -600 -180 0 0 0.25 0.25 {}
T {Output op/on: 0.3 V a side at vcc - 0.15 V, to cml2cmos. Tails 0.2 mA each into 1.5 k.} -600 -160 0 0 0.25 0.25 {}
T {Run: chain bench (tank-level sine -> dco_buf -> qdiv -> div2 -> cml2cmos) at tt, ss_hot, ff_cold, 6.9/8/9.4 GHz, trims at mid code; duty and skew steps at tt only. Not run: full trim sweeps, mismatch, noise, layout.} -600 -140 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p0 lab=ip}
C {ipin.sym} -800 40 0 0 {name=p1 lab=in}
C {ipin.sym} -800 80 0 0 {name=p2 lab=qp}
C {ipin.sym} -800 120 0 0 {name=p3 lab=qn}
C {opin.sym} -800 160 0 0 {name=p4 lab=op}
C {opin.sym} -800 200 0 0 {name=p5 lab=on}
C {ipin.sym} -800 240 0 0 {name=p6 lab=ib}
C {iopin.sym} -800 280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -800 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l100 lab=vcc}
C {lab_pin.sym} -20 400 0 0 {name=l101 lab=ip}
C {lab_pin.sym} 20 430 0 0 {name=l102 lab=ckp}
C {lab_pin.sym} 20 400 0 0 {name=l103 lab=vss}
T {level shift: clock at vcc - 2 Vbe (about 1.6 V)} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l104 lab=vcc}
C {lab_pin.sym} 380 400 0 0 {name=l105 lab=in}
C {lab_pin.sym} 420 430 0 0 {name=l106 lab=ckn}
C {lab_pin.sym} 420 400 0 0 {name=l107 lab=vss}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rf1 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l108 lab=ckp}
C {lab_pin.sym} 800 430 0 0 {name=l109 lab=vss}
T {13 k: 0.12 mA, pulls 10 fF down at 4 GHz} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=Rf2 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l110 lab=ckn}
C {lab_pin.sym} 1200 430 0 0 {name=l111 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Qf3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l112 lab=vcc}
C {lab_pin.sym} 1580 400 0 0 {name=l113 lab=qp}
C {lab_pin.sym} 1620 430 0 0 {name=l114 lab=dmp}
C {lab_pin.sym} 1620 400 0 0 {name=l115 lab=vss}
T {dummy followers: Q sees the load of I} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Qf4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 0 {name=l116 lab=vcc}
C {lab_pin.sym} 1980 400 0 0 {name=l117 lab=qn}
C {lab_pin.sym} 2020 430 0 0 {name=l118 lab=dmn}
C {lab_pin.sym} 2020 400 0 0 {name=l119 lab=vss}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=Rf3 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l120 lab=dmp}
C {lab_pin.sym} 0 730 0 0 {name=l121 lab=vss}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=Rf4 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l122 lab=dmn}
C {lab_pin.sym} 400 730 0 0 {name=l123 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 700 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 670 0 0 {name=l124 lab=xta}
C {lab_pin.sym} 780 700 0 0 {name=l125 lab=ckp}
C {lab_pin.sym} 820 730 0 0 {name=l126 lab=ea}
C {lab_pin.sym} 820 700 0 0 {name=l127 lab=vss}
T {clock pair of latch a} 840 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 700 0 0 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 670 0 0 {name=l128 lab=xha}
C {lab_pin.sym} 1180 700 0 0 {name=l129 lab=ckn}
C {lab_pin.sym} 1220 730 0 0 {name=l130 lab=ea}
C {lab_pin.sym} 1220 700 0 0 {name=l131 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 700 0 0 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 670 0 0 {name=l132 lab=on}
C {lab_pin.sym} 1580 700 0 0 {name=l133 lab=sn}
C {lab_pin.sym} 1620 730 0 0 {name=l134 lab=xta}
C {lab_pin.sym} 1620 700 0 0 {name=l135 lab=vss}
T {data pair} 1640 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 700 0 0 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 670 0 0 {name=l136 lab=op}
C {lab_pin.sym} 1980 700 0 0 {name=l137 lab=sp}
C {lab_pin.sym} 2020 730 0 0 {name=l138 lab=xta}
C {lab_pin.sym} 2020 700 0 0 {name=l139 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 0 {name=l140 lab=on}
C {lab_pin.sym} -20 1000 0 0 {name=l141 lab=op}
C {lab_pin.sym} 20 1030 0 0 {name=l142 lab=xha}
C {lab_pin.sym} 20 1000 0 0 {name=l143 lab=vss}
T {hold pair} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1000 0 0 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 970 0 0 {name=l144 lab=op}
C {lab_pin.sym} 380 1000 0 0 {name=l145 lab=on}
C {lab_pin.sym} 420 1030 0 0 {name=l146 lab=xha}
C {lab_pin.sym} 420 1000 0 0 {name=l147 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=Ra1 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l148 lab=vcc}
C {lab_pin.sym} 800 1030 0 0 {name=l149 lab=op}
T {1.5 k: 0.2 mA gives 0.3 V a side} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=Ra2 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l150 lab=vcc}
C {lab_pin.sym} 1200 1030 0 0 {name=l151 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mat l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l152 lab=ea}
C {lab_pin.sym} 1580 1000 0 0 {name=l153 lab=ib}
C {lab_pin.sym} 1620 1030 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l155 lab=vss}
T {tail 4 x 50 uA; thin nmos: its drain stays near 0.7-1.1 V} 1640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1000 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 970 0 0 {name=l156 lab=xtb}
C {lab_pin.sym} 1980 1000 0 0 {name=l157 lab=ckn}
C {lab_pin.sym} 2020 1030 0 0 {name=l158 lab=eb}
C {lab_pin.sym} 2020 1000 0 0 {name=l159 lab=vss}
T {clock pair of latch b} 2040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 0 {name=l160 lab=xhb}
C {lab_pin.sym} -20 1300 0 0 {name=l161 lab=ckp}
C {lab_pin.sym} 20 1330 0 0 {name=l162 lab=eb}
C {lab_pin.sym} 20 1300 0 0 {name=l163 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1300 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1270 0 0 {name=l164 lab=sn}
C {lab_pin.sym} 380 1300 0 0 {name=l165 lab=op}
C {lab_pin.sym} 420 1330 0 0 {name=l166 lab=xtb}
C {lab_pin.sym} 420 1300 0 0 {name=l167 lab=vss}
T {data pair} 440 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1300 0 0 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1270 0 0 {name=l168 lab=sp}
C {lab_pin.sym} 780 1300 0 0 {name=l169 lab=on}
C {lab_pin.sym} 820 1330 0 0 {name=l170 lab=xtb}
C {lab_pin.sym} 820 1300 0 0 {name=l171 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1300 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1270 0 0 {name=l172 lab=sn}
C {lab_pin.sym} 1180 1300 0 0 {name=l173 lab=sp}
C {lab_pin.sym} 1220 1330 0 0 {name=l174 lab=xhb}
C {lab_pin.sym} 1220 1300 0 0 {name=l175 lab=vss}
T {hold pair} 1240 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1300 0 0 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1270 0 0 {name=l176 lab=sp}
C {lab_pin.sym} 1580 1300 0 0 {name=l177 lab=sn}
C {lab_pin.sym} 1620 1330 0 0 {name=l178 lab=xhb}
C {lab_pin.sym} 1620 1300 0 0 {name=l179 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=Rb1 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1270 0 0 {name=l180 lab=vcc}
C {lab_pin.sym} 2000 1330 0 0 {name=l181 lab=sp}
T {load} 2040 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rb2 w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l182 lab=vcc}
C {lab_pin.sym} 0 1630 0 0 {name=l183 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=Mbt l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l184 lab=eb}
C {lab_pin.sym} 380 1600 0 0 {name=l185 lab=ib}
C {lab_pin.sym} 420 1630 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l187 lab=vss}
T {tail 4 x 50 uA; thin nmos: its drain stays near 0.7-1.1 V} 440 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l188 lab=ib}
C {lab_pin.sym} 780 1600 0 0 {name=l189 lab=ib}
C {lab_pin.sym} 820 1630 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l191 lab=vss}
T {diode reference for ib} 840 1520 0 0 0.2 0.2 {}
