* BONIQ loop_behavioural: the loop logic (pi_filter, mash111: the RTL, through XSPICE d_cosim)
* closed around an ideal bang-bang PLL. Run by benches/loop_behavioural.py, which compiles the
* RTL to boniq_cosim.vvp (GEAR_CYCLES=256) and sets dfe, tph, jofs, nrel and the stop time for each
* case. Run alone from a folder that holds boniq_cosim.vvp: ngspice -b loop_behavioural.sp
*
* Ideal blocks, each its equation:
*   DCO      f = f0 - 40 MHz*pvt - 2.5 MHz*acq - 250 kHz*tib - 250 kHz*tfb   (tib, tfb: bank codes)
*            phase as an integrator node: adv (ps) = integral of (f - fnom)/fnom dt, the time by
*            which the DCO runs ahead of an ideal 8 GHz; no carrier is simulated.
*   DCO/4    phase phi4 = fnom/4 * (t + adv); div8's Johnson state s[3:0] = DCO/4 edges mod 8,
*            read jofs DCO/4 cycles late.
*   div8     held until the release at the ref edge t_rel, then fb rises where phi4 - phi4r is a
*            multiple of 8, phi4r = the DCO/4 edge nearest t_rel: fb starts within +-250 ps of ref.
*   sampler  bb = fb at ref's rising edge (d_dff), retimed on ref; clk_log = ref/2, 1 ns after the
*            ref edge; at each clk_log edge bb1 = the earlier, bb0 = the later decision.
* Sequencing (boniq_ctrl's sequencer is not built): count pull-in from reset to t_rel, release of
* div8 at the ref edge t_rel, then bang-bang; the gear counter in boniq_cosim goes narrow.

.param fref  = 250e6              ; reference
.param tref  = {1/fref}
.param fnom  = {32*fref}          ; 8 GHz: the frequency that locks fb to ref
.param pvt   = 27                 ; band codes, fixed here (band_search is not in this bench)
.param acq   = 32
.param tib0  = 32.5               ; the integral preset: TIB_PRESET + FRAC_PRESET/2^16
.param tfb0  = 3                  ; mash111's zero output is tfb code 3
.param dfe   = 3e6                ; DCO error at the preset (set per case): + means fast
.param tph   = 0                  ; ref start phase, -2n..+2n (set per case)
.param jofs  = 0                  ; div8 state lag behind the DCO/4 edge, in DCO/4 cycles (set per case):
*                                   it moves where count pull-in parks the DCO/4 grid against ref,
*                                   and so where fb lands (within +-250 ps) when div8 is released
.param f0    = {fnom + dfe + 40e6*pvt + 2.5e6*acq + 250e3*(tib0 + tfb0)}
.param tdref = {tref + tph}       ; first ref rising edge
.param nrel  = 260                ; clk_log cycles of count pull-in before the release
.param trel  = {tdref + 2*nrel*tref}
.param trst  = {tdref + 5n}       ; reset ends between clk_log edges
.param vdd   = 1.2

* ---- reference and control (analog sources, then bridges with set delays)
Vref  ref    0 PULSE(0 {vdd} {tdref} 0.1p 0.1p {tref/2-0.1p} {tref})
Vrst  rst    0 PWL(0 0 {trst} 0 {trst+10p} {vdd})
Vcnt  cntm   0 PWL(0 {vdd} {trel+2n} {vdd} {trel+2n+10p} 0)
Vrel  relc   0 PWL(0 {vdd} {trel} {vdd} {trel+0.1p} 0)
.model tod adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Actl  [ref rst cntm] [ref_d rst_n cnt_mode] tod

* ---- ideal DCO: adv in ps (1 pF integrates (f - fnom)/fnom in amperes)
Bfrq  frq 0 V = f0 - 40e6*pvt - 2.5e6*acq - 250e3*(v(ntib) + v(ntfb))
Badv  0 adv I = (v(frq) - fnom)/fnom
Cadv  adv 0 1p
* DCO/4 phase in cycles; Johnson bit k is high for (edges mod 8) in k+1..k+4
Bphi  phi4 0 V = fnom/4*(time + v(adv)*1e-12)
Bs0   s0w 0 V = sin(pi*(v(phi4) - 1 - jofs)/4)
Bs1   s1w 0 V = sin(pi*(v(phi4) - 2 - jofs)/4)
Bs2   s2w 0 V = sin(pi*(v(phi4) - 3 - jofs)/4)
Bs3   s3w 0 V = sin(pi*(v(phi4) - 4 - jofs)/4)
.model todz adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Ajst  [s3w s2w s1w s0w] [s3 s2 s1 s0] todz
* div8 release: hold adv at t_rel (buffered so the hold does not load the integrator)
Eadv  advb 0 adv 0 1
Shld  advb advh relc 0 swhold
.model swhold sw(vt={vdd/2} vh=0 ron=1 roff=1e15)
Chld  advh 0 1p
Bfb   fbw 0 V = time < trel ? -1 : sin(pi*(v(phi4) - nint(fnom/4*(trel + v(advh)*1e-12)))/4)
Afb   [fbw] [fb_d] todz

* ---- ideal sampler, retime and 2:1 split
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model tff d_tff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model pu d_pullup(load=0)
Apu   one pu
Asamp fb_d ref_d null null bbs  null dff       ; decision at this ref edge (the later)
Aret  bbs  ref_d null null bbr  null dff       ; decision at the ref edge before (the earlier)
Aclk  one  ref_d null null clk_log null tff    ; clk_log = ref/2, rising 1 ns after a ref edge

* ---- the logic: boniq_cosim, in_i = {clk_log rst_n bb1 bb0 cnt_mode s3 s2 s1 s0} (MSB first)
.model logic d_cosim simulation="ivlng" sim_args=["./boniq_cosim.vvp"] delay=10p
Alogic [clk_log rst_n bbr bbs cnt_mode s3 s2 s1 s0]
+ [t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+  t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32
+  t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+  t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+  f7 f6 f5 f4 f3 f2 f1 f0] logic

* ---- bank codes back to numbers: eight bits a group, summed
.subckt therm8 d0 d1 d2 d3 d4 d5 d6 d7 n
.model toa dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
Adac  [d0 d1 d2 d3 d4 d5 d6 d7] [a0 a1 a2 a3 a4 a5 a6 a7] toa
Bn    n 0 V = v(a0)+v(a1)+v(a2)+v(a3)+v(a4)+v(a5)+v(a6)+v(a7)
.ends
Xt0   t0  t1  t2  t3  t4  t5  t6  t7  n0 therm8
Xt1   t8  t9  t10 t11 t12 t13 t14 t15 n1 therm8
Xt2   t16 t17 t18 t19 t20 t21 t22 t23 n2 therm8
Xt3   t24 t25 t26 t27 t28 t29 t30 t31 n3 therm8
Xt4   t32 t33 t34 t35 t36 t37 t38 t39 n4 therm8
Xt5   t40 t41 t42 t43 t44 t45 t46 t47 n5 therm8
Xt6   t48 t49 t50 t51 t52 t53 t54 t55 n6 therm8
Xt7   t56 t57 t58 t59 t60 t61 t62 t63 n7 therm8
Xf    f0  f1  f2  f3  f4  f5  f6  f7  ntfb therm8
Btib  ntib 0 V = v(n0)+v(n1)+v(n2)+v(n3)+v(n4)+v(n5)+v(n6)+v(n7)

.ic v(adv)=0 v(advh)=0
.options method=trap
* 20 ps maximum step: no carrier is simulated; the sampler reads fbw at the ref edge's own time
* point, so its decision does not depend on the step.
.control
set num_threads=1
save v(ref) v(fbw) v(ntib) v(ntfb) v(adv)
tran 20p 4.6u 0 20p uic
write loop_behavioural.raw v(ref) v(fbw) v(ntib) v(ntfb) v(adv)
.endc
.end
