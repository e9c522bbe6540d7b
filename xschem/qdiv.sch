v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qdiv: HBT CML master-slave divide-by-2. Master (a) transparent while cp is high, out I = ip/in;} -600 -200 0 0 0.25 0.25 {}
T {slave (b) transparent while cn is high, out Q = qp/qn, lagging I by 90 degrees.} -600 -180 0 0 0.25 0.25 {}
T {Clock port limit (cp/cn): common mode vcc - Vbe (1.5-1.75 V), 0.2-0.3 V a side: the clock pair forward Vbc} -600 -160 0 0 0.25 0.25 {}
T {is the clock peak less (vcc - Vbe), <= 0.4 V; the thin tail needs the clock emitters >= 0.35 V.} -600 -140 0 0 0.25 0.25 {}
T {Trim ports, after vss: si0 si1 si2 (skew load of ip and in), sq0 sq1 sq2 (qp and qn),} -600 -120 0 0 0.25 0.25 {}
T {pi0-2, ni0-2 (duty current pulled from ip / in), pq0-2, nq0-2 (from qp / qn). Skew: bit on adds} -600 -100 0 0 0.25 0.25 {}
T {cap (delays that phase), mid code 100. Duty: 3 bits plus sign = magnitude on the p or n side, mid code 0.} -600 -80 0 0 0.25 0.25 {}
T {Each output: 30 fF of serializer and wire outside. Tails 1.1 mA each, 0.34 V a side into 270 ohm.} -600 -60 0 0 0.25 0.25 {}
T {Run: chain bench (tank-level sine -> dco_buf -> qdiv -> div2 -> cml2cmos) at tt, ss_hot, ff_cold, 6.9/8/9.4 GHz, trims at mid code; duty and skew steps at tt only. Not run: full trim sweeps, mismatch, noise, layout.} -600 -40 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p0 lab=cp}
C {ipin.sym} -800 40 0 0 {name=p1 lab=cn}
C {opin.sym} -800 80 0 0 {name=p2 lab=ip}
C {opin.sym} -800 120 0 0 {name=p3 lab=in}
C {opin.sym} -800 160 0 0 {name=p4 lab=qp}
C {opin.sym} -800 200 0 0 {name=p5 lab=qn}
C {ipin.sym} -800 240 0 0 {name=p6 lab=ib}
C {iopin.sym} -800 280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -800 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -800 360 0 0 {name=p9 lab=vss}
C {ipin.sym} -800 400 0 0 {name=p10 lab=si0}
C {ipin.sym} -800 440 0 0 {name=p11 lab=si1}
C {ipin.sym} -800 480 0 0 {name=p12 lab=si2}
C {ipin.sym} -800 520 0 0 {name=p13 lab=sq0}
C {ipin.sym} -800 560 0 0 {name=p14 lab=sq1}
C {ipin.sym} -800 600 0 0 {name=p15 lab=sq2}
C {ipin.sym} -800 640 0 0 {name=p16 lab=pi0}
C {ipin.sym} -800 680 0 0 {name=p17 lab=pi1}
C {ipin.sym} -800 720 0 0 {name=p18 lab=pi2}
C {ipin.sym} -800 760 0 0 {name=p19 lab=ni0}
C {ipin.sym} -800 800 0 0 {name=p20 lab=ni1}
C {ipin.sym} -800 840 0 0 {name=p21 lab=ni2}
C {ipin.sym} -800 880 0 0 {name=p22 lab=pq0}
C {ipin.sym} -800 920 0 0 {name=p23 lab=pq1}
C {ipin.sym} -800 960 0 0 {name=p24 lab=pq2}
C {ipin.sym} -800 1000 0 0 {name=p25 lab=nq0}
C {ipin.sym} -800 1040 0 0 {name=p26 lab=nq1}
C {ipin.sym} -800 1080 0 0 {name=p27 lab=nq2}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l100 lab=xta}
C {lab_pin.sym} -20 400 0 0 {name=l101 lab=cp}
C {lab_pin.sym} 20 430 0 0 {name=l102 lab=ea}
C {lab_pin.sym} 20 400 0 0 {name=l103 lab=vss}
T {clock pair of latch a} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l104 lab=xha}
C {lab_pin.sym} 380 400 0 0 {name=l105 lab=cn}
C {lab_pin.sym} 420 430 0 0 {name=l106 lab=ea}
C {lab_pin.sym} 420 400 0 0 {name=l107 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 0 {name=l108 lab=in}
C {lab_pin.sym} 780 400 0 0 {name=l109 lab=qn}
C {lab_pin.sym} 820 430 0 0 {name=l110 lab=xta}
C {lab_pin.sym} 820 400 0 0 {name=l111 lab=vss}
T {data pair} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=l112 lab=ip}
C {lab_pin.sym} 1180 400 0 0 {name=l113 lab=qp}
C {lab_pin.sym} 1220 430 0 0 {name=l114 lab=xta}
C {lab_pin.sym} 1220 400 0 0 {name=l115 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l116 lab=in}
C {lab_pin.sym} 1580 400 0 0 {name=l117 lab=ip}
C {lab_pin.sym} 1620 430 0 0 {name=l118 lab=xha}
C {lab_pin.sym} 1620 400 0 0 {name=l119 lab=vss}
T {hold pair} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 0 {name=l120 lab=ip}
C {lab_pin.sym} 1980 400 0 0 {name=l121 lab=in}
C {lab_pin.sym} 2020 430 0 0 {name=l122 lab=xha}
C {lab_pin.sym} 2020 400 0 0 {name=l123 lab=vss}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=Ra1 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l124 lab=vcc}
C {lab_pin.sym} 0 730 0 0 {name=l125 lab=ip}
T {270 ohm: 1.1 mA gives 0.3 V a side, so the data and hold pairs see 0.3 V forward Vbc} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=Ra2 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l126 lab=vcc}
C {lab_pin.sym} 400 730 0 0 {name=l127 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=Mat l=0.5u w=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l128 lab=ea}
C {lab_pin.sym} 780 700 0 0 {name=l129 lab=ib}
C {lab_pin.sym} 820 730 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l131 lab=vss}
T {tail 22 x 50 uA; thin nmos: its drain stays near 0.7-1.1 V} 840 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 700 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 670 0 0 {name=l132 lab=xtb}
C {lab_pin.sym} 1180 700 0 0 {name=l133 lab=cn}
C {lab_pin.sym} 1220 730 0 0 {name=l134 lab=eb}
C {lab_pin.sym} 1220 700 0 0 {name=l135 lab=vss}
T {clock pair of latch b} 1240 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 700 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 670 0 0 {name=l136 lab=xhb}
C {lab_pin.sym} 1580 700 0 0 {name=l137 lab=cp}
C {lab_pin.sym} 1620 730 0 0 {name=l138 lab=eb}
C {lab_pin.sym} 1620 700 0 0 {name=l139 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 700 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 670 0 0 {name=l140 lab=qn}
C {lab_pin.sym} 1980 700 0 0 {name=l141 lab=ip}
C {lab_pin.sym} 2020 730 0 0 {name=l142 lab=xtb}
C {lab_pin.sym} 2020 700 0 0 {name=l143 lab=vss}
T {data pair} 2040 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 0 {name=l144 lab=qp}
C {lab_pin.sym} -20 1000 0 0 {name=l145 lab=in}
C {lab_pin.sym} 20 1030 0 0 {name=l146 lab=xtb}
C {lab_pin.sym} 20 1000 0 0 {name=l147 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1000 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 970 0 0 {name=l148 lab=qn}
C {lab_pin.sym} 380 1000 0 0 {name=l149 lab=qp}
C {lab_pin.sym} 420 1030 0 0 {name=l150 lab=xhb}
C {lab_pin.sym} 420 1000 0 0 {name=l151 lab=vss}
T {hold pair} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 970 0 0 {name=l152 lab=qp}
C {lab_pin.sym} 780 1000 0 0 {name=l153 lab=qn}
C {lab_pin.sym} 820 1030 0 0 {name=l154 lab=xhb}
C {lab_pin.sym} 820 1000 0 0 {name=l155 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=Rb1 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l156 lab=vcc}
C {lab_pin.sym} 1200 1030 0 0 {name=l157 lab=qp}
T {load} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=Rb2 w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l158 lab=vcc}
C {lab_pin.sym} 1600 1030 0 0 {name=l159 lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Mbt l=0.5u w=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l160 lab=eb}
C {lab_pin.sym} 1980 1000 0 0 {name=l161 lab=ib}
C {lab_pin.sym} 2020 1030 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l163 lab=vss}
T {tail 22 x 50 uA; thin nmos: its drain stays near 0.7-1.1 V} 2040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l164 lab=ib}
C {lab_pin.sym} -20 1300 0 0 {name=l165 lab=ib}
C {lab_pin.sym} 20 1330 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l167 lab=vss}
T {diode reference for ib} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=Rs1 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 400 1330 0 0 {name=l169 lab=vbs}
T {2 x 40 k: vbs about 0.6 V, holds every off switch node inside 0-1.2 V} 440 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=Rs2 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l170 lab=vbs}
C {lab_pin.sym} 800 1330 0 0 {name=l171 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=Ckip0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l172 lab=ip}
C {lab_pin.sym} 1200 1330 0 0 {name=l173 lab=sip0}
T {skew load 2, 3.1, 5.2 fF: off-state parasitics make the steps 1:2:4, 0.15 deg} 1240 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=Mkip0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l174 lab=sip0}
C {lab_pin.sym} 1580 1300 0 0 {name=l175 lab=si0}
C {lab_pin.sym} 1620 1330 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l177 lab=vss}
T {switch: Ron << 1/wC at 4 GHz} 1640 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=Rkip0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1270 0 0 {name=l178 lab=sip0}
C {lab_pin.sym} 2000 1330 0 0 {name=l179 lab=vbs}
T {20 k bias of the switch node} 2040 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Ckip1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l180 lab=ip}
C {lab_pin.sym} 0 1630 0 0 {name=l181 lab=sip1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=Mkip1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l182 lab=sip1}
C {lab_pin.sym} 380 1600 0 0 {name=l183 lab=si1}
C {lab_pin.sym} 420 1630 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l185 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=Rkip1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l186 lab=sip1}
C {lab_pin.sym} 800 1630 0 0 {name=l187 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=Ckip2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l188 lab=ip}
C {lab_pin.sym} 1200 1630 0 0 {name=l189 lab=sip2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=Mkip2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l190 lab=sip2}
C {lab_pin.sym} 1580 1600 0 0 {name=l191 lab=si2}
C {lab_pin.sym} 1620 1630 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l193 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1600 0 0 {name=Rkip2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l194 lab=sip2}
C {lab_pin.sym} 2000 1630 0 0 {name=l195 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=Ckin0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l196 lab=in}
C {lab_pin.sym} 0 1930 0 0 {name=l197 lab=sin0}
T {skew load 2, 3.1, 5.2 fF: off-state parasitics make the steps 1:2:4, 0.15 deg} 40 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=Mkin0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l198 lab=sin0}
C {lab_pin.sym} 380 1900 0 0 {name=l199 lab=si0}
C {lab_pin.sym} 420 1930 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 420 1900 0 0 {name=l201 lab=vss}
T {switch: Ron << 1/wC at 4 GHz} 440 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1900 0 0 {name=Rkin0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1870 0 0 {name=l202 lab=sin0}
C {lab_pin.sym} 800 1930 0 0 {name=l203 lab=vbs}
T {20 k bias of the switch node} 840 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=Ckin1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l204 lab=in}
C {lab_pin.sym} 1200 1930 0 0 {name=l205 lab=sin1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=Mkin1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 0 {name=l206 lab=sin1}
C {lab_pin.sym} 1580 1900 0 0 {name=l207 lab=si1}
C {lab_pin.sym} 1620 1930 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 1620 1900 0 0 {name=l209 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1900 0 0 {name=Rkin1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1870 0 0 {name=l210 lab=sin1}
C {lab_pin.sym} 2000 1930 0 0 {name=l211 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=Ckin2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l212 lab=in}
C {lab_pin.sym} 0 2230 0 0 {name=l213 lab=sin2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=Mkin2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l214 lab=sin2}
C {lab_pin.sym} 380 2200 0 0 {name=l215 lab=si2}
C {lab_pin.sym} 420 2230 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l217 lab=vss}
C {sg13g2_pr/rppd.sym} 800 2200 0 0 {name=Rkin2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2170 0 0 {name=l218 lab=sin2}
C {lab_pin.sym} 800 2230 0 0 {name=l219 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=Ckqp0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l220 lab=qp}
C {lab_pin.sym} 1200 2230 0 0 {name=l221 lab=sqp0}
T {skew load 2, 3.1, 5.2 fF: off-state parasitics make the steps 1:2:4, 0.15 deg} 1240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=Mkqp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l222 lab=sqp0}
C {lab_pin.sym} 1580 2200 0 0 {name=l223 lab=sq0}
C {lab_pin.sym} 1620 2230 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 1620 2200 0 0 {name=l225 lab=vss}
T {switch: Ron << 1/wC at 4 GHz} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2200 0 0 {name=Rkqp0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2170 0 0 {name=l226 lab=sqp0}
C {lab_pin.sym} 2000 2230 0 0 {name=l227 lab=vbs}
T {20 k bias of the switch node} 2040 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2500 0 0 {name=Ckqp1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l228 lab=qp}
C {lab_pin.sym} 0 2530 0 0 {name=l229 lab=sqp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=Mkqp1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l230 lab=sqp1}
C {lab_pin.sym} 380 2500 0 0 {name=l231 lab=sq1}
C {lab_pin.sym} 420 2530 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 420 2500 0 0 {name=l233 lab=vss}
C {sg13g2_pr/rppd.sym} 800 2500 0 0 {name=Rkqp1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2470 0 0 {name=l234 lab=sqp1}
C {lab_pin.sym} 800 2530 0 0 {name=l235 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 1200 2500 0 0 {name=Ckqp2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l236 lab=qp}
C {lab_pin.sym} 1200 2530 0 0 {name=l237 lab=sqp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=Mkqp2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 0 {name=l238 lab=sqp2}
C {lab_pin.sym} 1580 2500 0 0 {name=l239 lab=sq2}
C {lab_pin.sym} 1620 2530 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 1620 2500 0 0 {name=l241 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 2500 0 0 {name=Rkqp2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2470 0 0 {name=l242 lab=sqp2}
C {lab_pin.sym} 2000 2530 0 0 {name=l243 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=Ckqn0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l244 lab=qn}
C {lab_pin.sym} 0 2830 0 0 {name=l245 lab=sqn0}
T {skew load 2, 3.1, 5.2 fF: off-state parasitics make the steps 1:2:4, 0.15 deg} 40 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=Mkqn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l246 lab=sqn0}
C {lab_pin.sym} 380 2800 0 0 {name=l247 lab=sq0}
C {lab_pin.sym} 420 2830 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 420 2800 0 0 {name=l249 lab=vss}
T {switch: Ron << 1/wC at 4 GHz} 440 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2800 0 0 {name=Rkqn0 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2770 0 0 {name=l250 lab=sqn0}
C {lab_pin.sym} 800 2830 0 0 {name=l251 lab=vbs}
T {20 k bias of the switch node} 840 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=Ckqn1 model=cap_cmim w=1.43e-6 l=1.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l252 lab=qn}
C {lab_pin.sym} 1200 2830 0 0 {name=l253 lab=sqn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=Mkqn1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l254 lab=sqn1}
C {lab_pin.sym} 1580 2800 0 0 {name=l255 lab=sq1}
C {lab_pin.sym} 1620 2830 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 1620 2800 0 0 {name=l257 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 2800 0 0 {name=Rkqn1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2770 0 0 {name=l258 lab=sqn1}
C {lab_pin.sym} 2000 2830 0 0 {name=l259 lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 0 3100 0 0 {name=Ckqn2 model=cap_cmim w=1.86e-6 l=1.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3070 0 0 {name=l260 lab=qn}
C {lab_pin.sym} 0 3130 0 0 {name=l261 lab=sqn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3100 0 0 {name=Mkqn2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3070 0 0 {name=l262 lab=sqn2}
C {lab_pin.sym} 380 3100 0 0 {name=l263 lab=sq2}
C {lab_pin.sym} 420 3130 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 420 3100 0 0 {name=l265 lab=vss}
C {sg13g2_pr/rppd.sym} 800 3100 0 0 {name=Rkqn2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3070 0 0 {name=l266 lab=sqn2}
C {lab_pin.sym} 800 3130 0 0 {name=l267 lab=vbs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3100 0 0 {name=Mdip0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 0 {name=l268 lab=ip}
C {lab_pin.sym} 1180 3100 0 0 {name=l269 lab=pi0}
C {lab_pin.sym} 1220 3130 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1220 3100 0 0 {name=l271 lab=vss}
T {duty DAC bit, gate at vdd when on: LSB 0.11 % at tt; hv: drain near vcc} 1240 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3100 0 0 {name=Mdip1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3070 0 0 {name=l272 lab=ip}
C {lab_pin.sym} 1580 3100 0 0 {name=l273 lab=pi1}
C {lab_pin.sym} 1620 3130 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 1620 3100 0 0 {name=l275 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3100 0 0 {name=Mdip2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3070 0 0 {name=l276 lab=ip}
C {lab_pin.sym} 1980 3100 0 0 {name=l277 lab=pi2}
C {lab_pin.sym} 2020 3130 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 2020 3100 0 0 {name=l279 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=Mdin0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l280 lab=in}
C {lab_pin.sym} -20 3400 0 0 {name=l281 lab=ni0}
C {lab_pin.sym} 20 3430 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l283 lab=vss}
T {duty DAC bit, gate at vdd when on: LSB 0.11 % at tt; hv: drain near vcc} 40 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3400 0 0 {name=Mdin1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=l284 lab=in}
C {lab_pin.sym} 380 3400 0 0 {name=l285 lab=ni1}
C {lab_pin.sym} 420 3430 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 420 3400 0 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3400 0 0 {name=Mdin2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3370 0 0 {name=l288 lab=in}
C {lab_pin.sym} 780 3400 0 0 {name=l289 lab=ni2}
C {lab_pin.sym} 820 3430 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 820 3400 0 0 {name=l291 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3400 0 0 {name=Mdqp0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=l292 lab=qp}
C {lab_pin.sym} 1180 3400 0 0 {name=l293 lab=pq0}
C {lab_pin.sym} 1220 3430 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1220 3400 0 0 {name=l295 lab=vss}
T {duty DAC bit, gate at vdd when on: LSB 0.11 % at tt; hv: drain near vcc} 1240 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3400 0 0 {name=Mdqp1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3370 0 0 {name=l296 lab=qp}
C {lab_pin.sym} 1580 3400 0 0 {name=l297 lab=pq1}
C {lab_pin.sym} 1620 3430 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1620 3400 0 0 {name=l299 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3400 0 0 {name=Mdqp2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3370 0 0 {name=l300 lab=qp}
C {lab_pin.sym} 1980 3400 0 0 {name=l301 lab=pq2}
C {lab_pin.sym} 2020 3430 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 2020 3400 0 0 {name=l303 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3700 0 0 {name=Mdqn0 l=0.65u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l304 lab=qn}
C {lab_pin.sym} -20 3700 0 0 {name=l305 lab=nq0}
C {lab_pin.sym} 20 3730 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 20 3700 0 0 {name=l307 lab=vss}
T {duty DAC bit, gate at vdd when on: LSB 0.11 % at tt; hv: drain near vcc} 40 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3700 0 0 {name=Mdqn1 l=0.65u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3670 0 0 {name=l308 lab=qn}
C {lab_pin.sym} 380 3700 0 0 {name=l309 lab=nq1}
C {lab_pin.sym} 420 3730 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 420 3700 0 0 {name=l311 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3700 0 0 {name=Mdqn2 l=0.65u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3670 0 0 {name=l312 lab=qn}
C {lab_pin.sym} 780 3700 0 0 {name=l313 lab=nq2}
C {lab_pin.sym} 820 3730 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 820 3700 0 0 {name=l315 lab=vss}
