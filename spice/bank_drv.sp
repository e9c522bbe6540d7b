* bank_drv: the tib and tfb bit drivers, on the quiet bank supply (the top feeds this block's vdd
* from vddq, the kit RC filter of spice/boniq.sp, the same supply as the varactors' n-wells and vg).
* Each bit t<i> (f<i>) from the logic makes both ends of its varpair unit: td<i> (fd<i>), the pair's
* d, at 1 when the bit is 1, and tb<i> (fx<i>), the pair's db, its inverse. Neither end is the
* logic's own net, so the logic's supply never reaches the varactors, and the edges are set here,
* not by the logic's flop: a bit's edge, however fast, reaches the first inverter through 20 k
* (bit_drv), so no driver node is kicked past its rails by the Miller charge of its input edge
* (design review R27: bank_drv's kit inverters, driven straight from a 20 ps bit, overshot vdd to
* 1.3849 V at tt in the loop bench).
*
* bit_drv: one bit. Sizes and reasons beside each device.
*   t --20k-- g1 --[weak inverter]-- db --[inverter]-- d
.subckt bit_drv t d db vdd vss
* bit line from the logic's edge of the macro to the driver column: 60 um of Metal2 at the kit's
* 0.169 fF/um (libs.tech/librelane config.tcl, LAYERS_RC: "RC fit from OpenROAD") = 10 fF
Cwt t vss 10f
* input RC: 20 k (rppd 39 um, about 3.7 fF to substrate) into the weak inverter's 1.7 fF gate:
* tau about 70 ps, an edge of about 150 ps at g1 whatever the logic's edge
XRi t g1 vss rppd w=0.5e-6 l=39e-6 b=0 m=1
* weak inverter, L 0.4 um: about 30 uA into its 3-4 fF (db line, B pair, the next gate),
* a db edge of about 100-150 ps, slow enough that the d inverter's output is not kicked
XMN1 db g1 vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1
XMP1 db g1 vdd vdd sg13_lv_pmos w=0.30u l=0.4u ng=1 m=1
* d inverter, minimum L: drives the d line and the A pair (their 8 GHz currents are equal and
* opposite, gp against gn, so d carries only the common mode and the driver's resistance costs
* little Q); its input is the slow db
XMN2 d db vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 d db vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* d and db lines from the driver column across to the unit: 20 um of Metal2 each, 0.169 fF/um = 3.4 fF
Cwd d vss 3.4f
Cwdb db vss 3.4f
.ends bit_drv
*

.subckt bank_drv vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 f0 f1 f2 f3 f4 f5 f6 f7 td0 td1
+ td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22
+ td23 td24 td25 td26 td27 td28 td29 td30 td31 td32 td33 td34 td35 td36 td37 td38 td39 td40 td41
+ td42 td43 td44 td45 td46 td47 td48 td49 td50 td51 td52 td53 td54 td55 td56 td57 td58 td59 td60
+ td61 td62 td63 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17
+ tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36
+ tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55
+ tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fx0 fx1 fx2 fx3 fx4 fx5
+ fx6 fx7
Xt0 t0 td0 tb0 vdd vss bit_drv
Xt1 t1 td1 tb1 vdd vss bit_drv
Xt2 t2 td2 tb2 vdd vss bit_drv
Xt3 t3 td3 tb3 vdd vss bit_drv
Xt4 t4 td4 tb4 vdd vss bit_drv
Xt5 t5 td5 tb5 vdd vss bit_drv
Xt6 t6 td6 tb6 vdd vss bit_drv
Xt7 t7 td7 tb7 vdd vss bit_drv
Xt8 t8 td8 tb8 vdd vss bit_drv
Xt9 t9 td9 tb9 vdd vss bit_drv
Xt10 t10 td10 tb10 vdd vss bit_drv
Xt11 t11 td11 tb11 vdd vss bit_drv
Xt12 t12 td12 tb12 vdd vss bit_drv
Xt13 t13 td13 tb13 vdd vss bit_drv
Xt14 t14 td14 tb14 vdd vss bit_drv
Xt15 t15 td15 tb15 vdd vss bit_drv
Xt16 t16 td16 tb16 vdd vss bit_drv
Xt17 t17 td17 tb17 vdd vss bit_drv
Xt18 t18 td18 tb18 vdd vss bit_drv
Xt19 t19 td19 tb19 vdd vss bit_drv
Xt20 t20 td20 tb20 vdd vss bit_drv
Xt21 t21 td21 tb21 vdd vss bit_drv
Xt22 t22 td22 tb22 vdd vss bit_drv
Xt23 t23 td23 tb23 vdd vss bit_drv
Xt24 t24 td24 tb24 vdd vss bit_drv
Xt25 t25 td25 tb25 vdd vss bit_drv
Xt26 t26 td26 tb26 vdd vss bit_drv
Xt27 t27 td27 tb27 vdd vss bit_drv
Xt28 t28 td28 tb28 vdd vss bit_drv
Xt29 t29 td29 tb29 vdd vss bit_drv
Xt30 t30 td30 tb30 vdd vss bit_drv
Xt31 t31 td31 tb31 vdd vss bit_drv
Xt32 t32 td32 tb32 vdd vss bit_drv
Xt33 t33 td33 tb33 vdd vss bit_drv
Xt34 t34 td34 tb34 vdd vss bit_drv
Xt35 t35 td35 tb35 vdd vss bit_drv
Xt36 t36 td36 tb36 vdd vss bit_drv
Xt37 t37 td37 tb37 vdd vss bit_drv
Xt38 t38 td38 tb38 vdd vss bit_drv
Xt39 t39 td39 tb39 vdd vss bit_drv
Xt40 t40 td40 tb40 vdd vss bit_drv
Xt41 t41 td41 tb41 vdd vss bit_drv
Xt42 t42 td42 tb42 vdd vss bit_drv
Xt43 t43 td43 tb43 vdd vss bit_drv
Xt44 t44 td44 tb44 vdd vss bit_drv
Xt45 t45 td45 tb45 vdd vss bit_drv
Xt46 t46 td46 tb46 vdd vss bit_drv
Xt47 t47 td47 tb47 vdd vss bit_drv
Xt48 t48 td48 tb48 vdd vss bit_drv
Xt49 t49 td49 tb49 vdd vss bit_drv
Xt50 t50 td50 tb50 vdd vss bit_drv
Xt51 t51 td51 tb51 vdd vss bit_drv
Xt52 t52 td52 tb52 vdd vss bit_drv
Xt53 t53 td53 tb53 vdd vss bit_drv
Xt54 t54 td54 tb54 vdd vss bit_drv
Xt55 t55 td55 tb55 vdd vss bit_drv
Xt56 t56 td56 tb56 vdd vss bit_drv
Xt57 t57 td57 tb57 vdd vss bit_drv
Xt58 t58 td58 tb58 vdd vss bit_drv
Xt59 t59 td59 tb59 vdd vss bit_drv
Xt60 t60 td60 tb60 vdd vss bit_drv
Xt61 t61 td61 tb61 vdd vss bit_drv
Xt62 t62 td62 tb62 vdd vss bit_drv
Xt63 t63 td63 tb63 vdd vss bit_drv
Xf0 f0 fd0 fx0 vdd vss bit_drv
Xf1 f1 fd1 fx1 vdd vss bit_drv
Xf2 f2 fd2 fx2 vdd vss bit_drv
Xf3 f3 fd3 fx3 vdd vss bit_drv
Xf4 f4 fd4 fx4 vdd vss bit_drv
Xf5 f5 fd5 fx5 vdd vss bit_drv
Xf6 f6 fd6 fx6 vdd vss bit_drv
Xf7 f7 fd7 fx7 vdd vss bit_drv
.ends bank_drv
