* dco: the 8 GHz oscillator: core + coil + pvt, acq, tib, tfb banks + tib/tfb drivers.
* Codes: p (pvt binary, p5 MSB), a (acq thermometer), t (tib thermometer), f (tfb
* thermometer); every bit at 1 lowers the frequency. ib: 50 uA sourced by bias;
* vg: varactor gate bias from bias.
* Run: tt only (27 C, 1.2/2.5 V, trap, 2.5 ps max step), amp code 8: 6.81-9.58 GHz over
* all codes; 8.010 GHz at p=28, a=32, t=32, f=4; acq 2.3 MHz, tib 234 kHz a step there;
* 0.39 V a side; passive tank Q 7.6 at 8 GHz. Not run: ss_hot, ff_cold, mismatch, noise.
* At pvt 0 amp code 8 overstresses (thin 1.40 V, HBT Vbc 0.55 V); amp code 4 there meets both.
.subckt dco vcc vdd vss tp tn ib vg amp3 amp2 amp1 amp0 p5 p4 p3 p2 p1 p0 a0 a1 a2 a3 a4 a5 a6 a7 a8
+ a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33
+ a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46 a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57
+ a58 a59 a60 a61 a62 a63 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 f0 f1 f2 f3 f4 f5 f6
+ f7
Xcore tp tn ib amp3 amp2 amp1 amp0 vcc vdd vss dco_core
Xcoil tp tn vcc vss coil_pi
Xpvt tp tn p5 p4 p3 p2 p1 p0 vdd vss pvt_bank
Xacq vdd vss tp tn a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22
+ a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 a40 a41 a42 a43 a44 a45 a46
+ a47 a48 a49 a50 a51 a52 a53 a54 a55 a56 a57 a58 a59 a60 a61 a62 a63 acq_bank
Xtib vdd vss tp tn vg t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 tb0 tb1 tb2 tb3 tb4 tb5
+ tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25
+ tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44
+ tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63
+ tib_bank
Xtfb vdd vss tp tn vg f0 f1 f2 f3 f4 f5 f6 f7 fx0 fx1 fx2 fx3 fx4 fx5 fx6 fx7 tfb_bank
Xdrv vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 f0 f1 f2 f3 f4 f5 f6 f7 tb0 tb1
+ tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22
+ tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41
+ tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60
+ tb61 tb62 tb63 fx0 fx1 fx2 fx3 fx4 fx5 fx6 fx7 bank_drv
.ends dco
