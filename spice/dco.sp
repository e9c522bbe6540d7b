* dco: the 8 GHz oscillator: core + coil + pvt, acq, tib, tfb banks + tib/tfb drivers.
* Codes: p (pvt binary, p5 MSB), a (acq thermometer), t (tib thermometer), f (tfb
* thermometer); every bit at 1 lowers the frequency. ib: 50 uA sourced by bias;
* vg: varactor gate bias from bias.
* Run: tt only (27 C, 1.2/2.5 V, trap, 2.5 ps max step), amp code 8: 6.81-9.58 GHz over
* all codes; 8.010 GHz at p=28, a=32, t=32, f=4; acq 2.3 MHz, tib 234 kHz a step there;
* 0.39 V a side; passive tank Q 7.6 at 8 GHz. Not run: ss_hot, ff_cold, mismatch, noise.
* At pvt 0 amp code 8 overstresses (thin 1.40 V, HBT Vbc 0.55 V); amp code 4 there meets both.
* Since the differential banks and the wire loads below: the osc bench (design notes, section 2,
* the tank's Q budget, and section 10).
.subckt dco vcc vdd vss tp tn ib vg amp3 amp2 amp1 amp0 p5 p4 p3 p2 p1 p0 a0 a1 a2 a3 a4 a5 a6 a7 a8
+ a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33
+ a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46 a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57
+ a58 a59 a60 a61 a62 a63 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 f0 f1 f2 f3 f4 f5 f6
+ f7
Xcore tp tn ib amp3 amp2 amp1 amp0 vcc vdd vss dco_core
Xcoil tp tn vcc vss coil_pi
Xpvt tpm tnm p5 p4 p3 p2 p1 p0 vdd vss pvt_bank
Xacq vdd vss tpe tne a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22
+ a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46
+ a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57 a58 a59 a60 a61 a62 a63 acq_bank
Xtib vdd vss tpe tne vg td0 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 td16
+ td17 td18 td19 td20 td21 td22 td23 td24 td25 td26 td27 td28 td29 td30 td31 td32 td33 td34 td35 td36
+ td37 td38 td39 td40 td41 td42 td43 td44 td45 td46 td47 td48 td49 td50 td51 td52 td53 td54 td55 td56
+ td57 td58 td59 td60 td61 td62 td63 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
+ tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34
+ tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54
+ tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 tib_bank
Xtfb vdd vss tpe tne vg fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fx0 fx1 fx2 fx3 fx4 fx5 fx6 fx7 tfb_bank
Xdrv vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 f0 f1 f2 f3 f4 f5 f6 f7 td0 td1 td2 td3
+ td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22 td23 td24
+ td25 td26 td27 td28 td29 td30 td31 td32 td33 td34 td35 td36 td37 td38 td39 td40 td41 td42 td43 td44
+ td45 td46 td47 td48 td49 td50 td51 td52 td53 td54 td55 td56 td57 td58 td59 td60 td61 td62 td63 tb0
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22
+ tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42
+ tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62
+ tb63 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fx0 fx1 fx2 fx3 fx4 fx5 fx6 fx7 bank_drv
* Wire loads (estimated until drawn; the kit's extraction table, magic ihp-sg13g2-extract.tech,
* typical values; plain R and C, not moved with the corners).
* Tank rails tp, tn: TopMetal2, 8 um wide, 4 um apart, 120 um from the coil's leads (where the core
* and the tap to dco_buf sit) past pvt (the largest capacitance, nearest) to acq, tib and tfb. A side:
* 11 mohm/sq x 120/8 = 0.165 ohm; to substrate 3.23 aF/um2 x 8 um + 2 x 31.2 aF/um of edge
* = 88 aF/um, 10.6 fF; between the rails 227 aF/um over (4 + 1.89) um = 38.6 aF/um, 4.6 fF. Two pi
* sections: pvt at the middle, the fine banks at the end; the 20 um stub to dco_buf adds 1.8 fF at tp.
Rw_p1 tp tpm 0.0825
Rw_p2 tpm tpe 0.0825
Rw_n1 tn tnm 0.0825
Rw_n2 tnm tne 0.0825
Cw_tp tp vss 4.45f
Cw_tpm tpm vss 5.3f
Cw_tpe tpe vss 2.65f
Cw_tn tn vss 4.45f
Cw_tnm tnm vss 5.3f
Cw_tne tne vss 2.65f
Cw_tptn tp tn 1.15f
Cw_tpmtnm tpm tnm 2.3f
Cw_tpetne tpe tne 1.15f
* Bank bit lines from the macro's edge (the logic) to the banks: Metal3, 0.2 um wide at 0.5 um
* spacing in a bus: 12 aF/um2 x 0.2 um + 2 x 37.7 aF/um over (0.5 - 0.045) um to the neighbours
* (quiet bits, so to ground) = 168 aF/um; about 0.2 fF/um with what edge fringe the neighbours leave.
* pvt bits 100 um to the coarse bank, 20 fF; acq bits 100 um plus 60 um on average along the
* 120 um row of units, 32 fF.
Cw_p0 p0 vss 20f
Cw_p1 p1 vss 20f
Cw_p2 p2 vss 20f
Cw_p3 p3 vss 20f
Cw_p4 p4 vss 20f
Cw_p5 p5 vss 20f
Cw_a0 a0 vss 32f
Cw_a1 a1 vss 32f
Cw_a2 a2 vss 32f
Cw_a3 a3 vss 32f
Cw_a4 a4 vss 32f
Cw_a5 a5 vss 32f
Cw_a6 a6 vss 32f
Cw_a7 a7 vss 32f
Cw_a8 a8 vss 32f
Cw_a9 a9 vss 32f
Cw_a10 a10 vss 32f
Cw_a11 a11 vss 32f
Cw_a12 a12 vss 32f
Cw_a13 a13 vss 32f
Cw_a14 a14 vss 32f
Cw_a15 a15 vss 32f
Cw_a16 a16 vss 32f
Cw_a17 a17 vss 32f
Cw_a18 a18 vss 32f
Cw_a19 a19 vss 32f
Cw_a20 a20 vss 32f
Cw_a21 a21 vss 32f
Cw_a22 a22 vss 32f
Cw_a23 a23 vss 32f
Cw_a24 a24 vss 32f
Cw_a25 a25 vss 32f
Cw_a26 a26 vss 32f
Cw_a27 a27 vss 32f
Cw_a28 a28 vss 32f
Cw_a29 a29 vss 32f
Cw_a30 a30 vss 32f
Cw_a31 a31 vss 32f
Cw_a32 a32 vss 32f
Cw_a33 a33 vss 32f
Cw_a34 a34 vss 32f
Cw_a35 a35 vss 32f
Cw_a36 a36 vss 32f
Cw_a37 a37 vss 32f
Cw_a38 a38 vss 32f
Cw_a39 a39 vss 32f
Cw_a40 a40 vss 32f
Cw_a41 a41 vss 32f
Cw_a42 a42 vss 32f
Cw_a43 a43 vss 32f
Cw_a44 a44 vss 32f
Cw_a45 a45 vss 32f
Cw_a46 a46 vss 32f
Cw_a47 a47 vss 32f
Cw_a48 a48 vss 32f
Cw_a49 a49 vss 32f
Cw_a50 a50 vss 32f
Cw_a51 a51 vss 32f
Cw_a52 a52 vss 32f
Cw_a53 a53 vss 32f
Cw_a54 a54 vss 32f
Cw_a55 a55 vss 32f
Cw_a56 a56 vss 32f
Cw_a57 a57 vss 32f
Cw_a58 a58 vss 32f
Cw_a59 a59 vss 32f
Cw_a60 a60 vss 32f
Cw_a61 a61 vss 32f
Cw_a62 a62 vss 32f
Cw_a63 a63 vss 32f
.ends dco
