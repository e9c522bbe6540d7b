* BONIQ model loop: the phase-domain PLL, one block a file (Kundert's form), run by the model bench
* (benches/model.py), which compiles dco.va (openvaf) and the logic (iverilog) into the run folder,
* copies this deck and the block files there and sets every .param below from its fit.
*   DCO       dco.va:       adv = 1e12 * integral (f(codes) + nf - fnom)/fnom dt    (ps)
*   tank      advd = adv + dis(t) + bit_step * (tib + tfb bits high)             (ps)
*   dividers  dividers.sp:  lead = advd - tdiv + tshift + dstep u(t - tstep) + n_div (ps)
*   sampler   sampler.sp:   bb = [lead + offset + n_ap + kick/2 (2 bb_prev - 1) > 0] at ref
*   logic     the RTL through d_cosim (Icarus): the bench's LOGIC names the module and its files
*   qdiv      out = advd + n_q: the 4 GHz phases keep the DCO's time and add qdiv's jitter; outside
*             the loop, so the bench adds n_q (a seeded Gaussian each 1 ns) to advd on its record:
*             a 1 ns trrandom here broke every step and cost a third of the run's timepoints
* Noise sources, each its own trrandom, seeded by the bench (.options seed: set rndseed in the
* control block comes after the netlist is read and left the draws unseeded):
*   Vnf (DCO frequency noise, Hz), sampler's Vnap, dividers' Vndiv (ps a decision or an edge);
*   qdiv's n_q is the bench's (above); bang-bang quantization and the tfb dither are the loop's own.
* Each source's value changes once a reference period, tlate after mid-period: at mid-period its
* breakpoint fell femtoseconds from ref's falling edge, and ngspice restarted its step from 1e-17 s
* there (about 17 more timepoints a reference period); an eighth of a period later it stands alone.
* The reference is ideal; it stops at tstop for tgap and returns on its own grid (by default after the run).
* Not in this deck: the sequencer and band search (the loop starts from the fitted preset in
* bang-bang, codes pvt and acq held), lock_det and recentre; div8's count path is idle. The lock
* runs (lock.sp) have them: boniq_ctrl itself, from enable.

.param fnom   = 8e9
.param tref   = 4n
.param lc0    = 0
.param lc_pvt = 0
.param lc_acq = 0
.param lc_tib = 0
.param lc_tfb = 0            ; 1/f^2 per tfb pair: its own bank, measured (design review R23)
.param pvt    = 0
.param acq    = 0
.param tdiv   = 0
.param offset = 0
.param kick   = 0
.param sig_f  = 0            ; DCO frequency noise, rms of a trrandom step held a reference period (Hz)
.param sig_ap = 0            ; sampler aperture, rms ps a decision
.param sig_div= 0            ; dividers, rms ps an fb edge
.param bit_step = 0          ; the tank's time moved by a bank bit's switching beyond its step, ps a bit high
.param tstop  = 1
.param tgap   = 1
.param tstep  = 1            ; the reference's phase step: at tstep ref moves dstep ps later
.param dstep  = 0            ; (dividers.sp); by default none
.param tlate  = {tref/8}      ; the noise sources change this long after mid-period
.param trst   = {tref + 5n}
.param vdd    = 1.2

* ---- reference (ideal), with its stop and return, and reset
Vrefp refp 0 PULSE(0 {vdd} {tref} 1p 1p {tref/2-1p} {tref})
Vgate gate 0 PWL(0 1 {tstop} 1 {tstop+1p} 0 {tstop+tgap} 0 {tstop+tgap+1p} 1)
Bref  ref 0 V = v(refp)*v(gate)
Vrst  rst 0 PWL(0 0 {trst} 0 {trst+10p} {vdd})
Vzero zero 0 0
.model tod adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Actl  [ref rst zero] [ref_d rst_n lowc] tod

* ---- DCO (dco.va) and its noise source
.model dcom boniq_dco fnom={fnom} lc0={lc0} lc_pvt={lc_pvt} lc_acq={lc_acq} lc_tib={lc_tib} lc_tfb={lc_tfb}
Vpvt  npvt 0 {pvt}
Vacq  nacq 0 {acq}
Vnf   nf 0 dc 0 trrandom(2 {tref} {tref/2+tlate} {sig_f} 0)
Ndco  npvt nacq ntib ntfb nf adv dcom
* the tank's reference-rate disturbance (design review R22), measured on the transistors by the bench:
* dis(t), clk_log's period of the reference's switching as a Fourier series in time (DISTURBANCE, ps,
* written by the bench), there while the reference runs (gate), and the bank drivers' switching,
* bit_step a bit high (the part of a toggle's step that turns with its sign; the part that does not
* is added by the bench to the record)
Bdis  advd 0 V = v(adv) + v(gate)*(DISTURBANCE) + bit_step*(v(ntib) + v(ntfb))

* ---- dividers and sampler
Xdiv  advd lead boniq_dividers tdiv={tdiv} tshift={tdiv} sigma={sig_div} tref={tref} tlate={tlate}
+     tstep={tstep} dstep={dstep}
Xsmp  lead ref_d bb1 bb0 clk_log boniq_sampler offset={offset} kick={kick} sigma={sig_ap} tref={tref}
+     tlate={tlate}

* ---- the logic (its d_cosim instance, written here by the bench), then its bank codes back to numbers
LOGIC_INSTANCE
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

.include sampler.sp
.include dividers.sp
.ic v(adv)=0
.options method=trap seed=RUN_SEED
.control
pre_osdi dco.osdi
set num_threads=1
TRAN_LINES
.endc
.end
