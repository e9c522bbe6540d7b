* bank_drv: the tib and tfb drivers on vdd. d of each pair is the logic bit itself;
* one sg13g2_inv_1 a bit makes db (the pair's inverse). pvt and acq switch gates are driven
* straight from the logic bits. Outputs: tb<i> = not t<i>, fx<i> = not f<i>.
.subckt bank_drv vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 f0 f1 f2 f3 f4 f5 f6
+ f7 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20
+ tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39
+ tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58
+ tb59 tb60 tb61 tb62 tb63 fx0 fx1 fx2 fx3 fx4 fx5 fx6 fx7
Xt0 tb0 t0 vdd vss sg13g2_inv_1
Xt1 tb1 t1 vdd vss sg13g2_inv_1
Xt2 tb2 t2 vdd vss sg13g2_inv_1
Xt3 tb3 t3 vdd vss sg13g2_inv_1
Xt4 tb4 t4 vdd vss sg13g2_inv_1
Xt5 tb5 t5 vdd vss sg13g2_inv_1
Xt6 tb6 t6 vdd vss sg13g2_inv_1
Xt7 tb7 t7 vdd vss sg13g2_inv_1
Xt8 tb8 t8 vdd vss sg13g2_inv_1
Xt9 tb9 t9 vdd vss sg13g2_inv_1
Xt10 tb10 t10 vdd vss sg13g2_inv_1
Xt11 tb11 t11 vdd vss sg13g2_inv_1
Xt12 tb12 t12 vdd vss sg13g2_inv_1
Xt13 tb13 t13 vdd vss sg13g2_inv_1
Xt14 tb14 t14 vdd vss sg13g2_inv_1
Xt15 tb15 t15 vdd vss sg13g2_inv_1
Xt16 tb16 t16 vdd vss sg13g2_inv_1
Xt17 tb17 t17 vdd vss sg13g2_inv_1
Xt18 tb18 t18 vdd vss sg13g2_inv_1
Xt19 tb19 t19 vdd vss sg13g2_inv_1
Xt20 tb20 t20 vdd vss sg13g2_inv_1
Xt21 tb21 t21 vdd vss sg13g2_inv_1
Xt22 tb22 t22 vdd vss sg13g2_inv_1
Xt23 tb23 t23 vdd vss sg13g2_inv_1
Xt24 tb24 t24 vdd vss sg13g2_inv_1
Xt25 tb25 t25 vdd vss sg13g2_inv_1
Xt26 tb26 t26 vdd vss sg13g2_inv_1
Xt27 tb27 t27 vdd vss sg13g2_inv_1
Xt28 tb28 t28 vdd vss sg13g2_inv_1
Xt29 tb29 t29 vdd vss sg13g2_inv_1
Xt30 tb30 t30 vdd vss sg13g2_inv_1
Xt31 tb31 t31 vdd vss sg13g2_inv_1
Xt32 tb32 t32 vdd vss sg13g2_inv_1
Xt33 tb33 t33 vdd vss sg13g2_inv_1
Xt34 tb34 t34 vdd vss sg13g2_inv_1
Xt35 tb35 t35 vdd vss sg13g2_inv_1
Xt36 tb36 t36 vdd vss sg13g2_inv_1
Xt37 tb37 t37 vdd vss sg13g2_inv_1
Xt38 tb38 t38 vdd vss sg13g2_inv_1
Xt39 tb39 t39 vdd vss sg13g2_inv_1
Xt40 tb40 t40 vdd vss sg13g2_inv_1
Xt41 tb41 t41 vdd vss sg13g2_inv_1
Xt42 tb42 t42 vdd vss sg13g2_inv_1
Xt43 tb43 t43 vdd vss sg13g2_inv_1
Xt44 tb44 t44 vdd vss sg13g2_inv_1
Xt45 tb45 t45 vdd vss sg13g2_inv_1
Xt46 tb46 t46 vdd vss sg13g2_inv_1
Xt47 tb47 t47 vdd vss sg13g2_inv_1
Xt48 tb48 t48 vdd vss sg13g2_inv_1
Xt49 tb49 t49 vdd vss sg13g2_inv_1
Xt50 tb50 t50 vdd vss sg13g2_inv_1
Xt51 tb51 t51 vdd vss sg13g2_inv_1
Xt52 tb52 t52 vdd vss sg13g2_inv_1
Xt53 tb53 t53 vdd vss sg13g2_inv_1
Xt54 tb54 t54 vdd vss sg13g2_inv_1
Xt55 tb55 t55 vdd vss sg13g2_inv_1
Xt56 tb56 t56 vdd vss sg13g2_inv_1
Xt57 tb57 t57 vdd vss sg13g2_inv_1
Xt58 tb58 t58 vdd vss sg13g2_inv_1
Xt59 tb59 t59 vdd vss sg13g2_inv_1
Xt60 tb60 t60 vdd vss sg13g2_inv_1
Xt61 tb61 t61 vdd vss sg13g2_inv_1
Xt62 tb62 t62 vdd vss sg13g2_inv_1
Xt63 tb63 t63 vdd vss sg13g2_inv_1
Xf0 fx0 f0 vdd vss sg13g2_inv_1
Xf1 fx1 f1 vdd vss sg13g2_inv_1
Xf2 fx2 f2 vdd vss sg13g2_inv_1
Xf3 fx3 f3 vdd vss sg13g2_inv_1
Xf4 fx4 f4 vdd vss sg13g2_inv_1
Xf5 fx5 f5 vdd vss sg13g2_inv_1
Xf6 fx6 f6 vdd vss sg13g2_inv_1
Xf7 fx7 f7 vdd vss sg13g2_inv_1
.ends bank_drv
