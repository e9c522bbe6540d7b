* boniq: the analog top of BONIQ, every block with wire loads until drawn.
* The logic (boniq_ctrl) sits outside this subcircuit: it reads clk_log, bb1, bb0, refok,
* the div8 state s3..s0 and the comparators, and writes the bank codes (p: pvt binary,
* a: acq thermometer, t: tib thermometer, f: tfb thermometer), amp, div8's en and the
* detectors' chop and comparator clock.
* Wire loads (architecture, the top): 2 fF on a local net, 10 fF on a long one.
* Trim of qdiv is held at mid code here until trim_seq exists (design review R2).
* Supplies come first on every long port list: ngspice 45 reads a node named like a .param
* (vdd, vcc) far along a long X line as that parameter (Design failures, tools and flow).
.subckt boniq vcc vdd vss ref en iref ip in qp qn clk_log bb1 bb0 refok s3 s2 s1 s0  amp3 amp2 amp1
+ amp0 p5 p4 p3 p2 p1 p0  a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20
+ a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44
+ a45 a46 a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57 a58 a59 a60 a61 a62 a63   t0 t1 t2 t3 t4 t5 t6
+ t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63   f0 f1 f2 f3 f4 f5 f6 f7   chop_d chop_q ck_cmp cmp_di cmp_dq
+ cmp_iq rst_n

* bias: iref in, 50 uA into each block's ib, vg for the varactor gates
Xbias iref ib_core ib_buf ib_qdiv ib_div2 ib_c2c ib_iq ib_ddi ib_ddq vg vcc vdd vss bias

* the oscillator: core, coil, banks and their drivers
Xdco vcc vdd vss tp tn ib_core vg amp3 amp2 amp1 amp0 p5 p4 p3 p2 p1 p0 a0 a1 a2 a3 a4 a5 a6 a7 a8
+ a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33
+ a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46 a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57
+ a58 a59 a60 a61 a62 a63 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 f0 f1 f2 f3 f4 f5 f6
+ f7 dco

* tank to buffer to the quadrature divider
Xbuf tp tn ckp ckn ib_buf vcc vss dco_buf
* qdiv trim at mid code: skew loads si/sq at 100 (bit 2 on), duty DAC bits all off
Xqdiv ckp ckn ip in qp qn ib_qdiv vcc vdd vss vss vss vdd vss vss vdd  vss vss vss vss vss vss vss
+ vss vss vss vss vss qdiv

* feedback divider: I -> div2 (Q into the equal dummy) -> CML to CMOS -> div8
Xdiv2 ip in qp qn d2p d2n ib_div2 vcc vss div2
Xc2c d2p d2n ck2g ib_c2c vcc vdd vss cml2cmos
Xdiv8 ck2g ref en fb s3 s2 s1 s0 vdd vss fbb div8

* bang-bang sampler and retime
Xbbpd ref fb bb vdd vss fbb bbpd
Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd vss retime

* duty and I-Q detectors with their comparators (the trim loop; idle until trim_seq)
Xddi ip in chop_d ddi_p ddi_n ib_ddi vcc vdd vss duty_det
Xddq qp qn chop_d ddq_p ddq_n ib_ddq vcc vdd vss duty_det
Xiq ip in qp qn chop_q iq_p iq_n ib_iq vcc vss iq_det
Xcdi ddi_p ddi_n ck_cmp cmp_di vdd vss cmp
Xcdq ddq_p ddq_n ck_cmp cmp_dq vdd vss cmp
Xciq iq_p iq_n ck_cmp cmp_iq vdd vss cmp

* wire loads: long nets 10 fF (ref, fb, fbb and the 2 GHz clock run across the macro)
Cw_ref ref vss 10f
Cw_fb fb vss 10f
Cw_fbb fbb vss 10f
Cw_ck2g ck2g vss 10f
* local nets 2 fF
Cw_ckp ckp vss 2f
Cw_ckn ckn vss 2f
Cw_d2p d2p vss 2f
Cw_d2n d2n vss 2f
Cw_bb bb vss 2f
Cw_vg vg vss 2f
.ends boniq
