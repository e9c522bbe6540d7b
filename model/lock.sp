* BONIQ model lock run: the phase-domain loop from enable, band search included, with the product
* logic (rtl/boniq_ctrl.sv through model/ctrl_cosim.sv) in it; run by the model bench
* (benches/model.py), which compiles dco.va (openvaf) and the logic (iverilog) into the run folder,
* copies this deck and the block files there and sets every .param below.
*   DCO       dco.va:      adv = 1e12 * integral (f(codes) - fnom)/fnom dt   (ps), from t = 0
*   div8      div8.sp:     held until enabled on a ref edge; the Johnson state s3..s0 of the DCO/4
*                          edges since, and lead = adv - h + (u - 1) P - rello (ps; + = fb early),
*                          fb landing in the release window rello .. rello + P (fb minus ref)
*   sampler   sampler.sp:  bb = [lead + offset + n_ap + kick/2 (2 bb_prev - 1) > 0] at ref
*   logic     boniq_ctrl:  pvt, acq, tib and tfb as unit counts, lock, div8's enable and the
*                          sequencer's state
* The start phases: the reference's first edge t0 = tref + phr, the DCO's phase n0 (cycles at
* t = 0); with fnom = 32 f_ref they enter only as c0 = frac((fnom t0 + n0)/4), the DCO/4 phase
* on every ref edge. rst_n rises at trst, en at ten; div8's state is sampled on each ref edge
* (1 ns before clk_log rises: the logic's synchroniser reads it on clk_log's edge).
* No noise source: the lock runs time the sequence, and the jitter runs (loop.sp) size the noise.

.param fnom   = 8e9
.param tref   = 4n
.param lc0    = 0
.param lc_pvt = 0
.param lc_acq = 0
.param lc_tib = 0
.param lc_tfb = 0            ; 1/f^2 per tfb pair: its own bank, measured (design review R23)
.param offset = 0
.param kick   = 0
.param phr    = 0            ; the reference's phase, s (0..tref)
.param c0     = 0            ; the DCO/4 phase at every ref edge, cycles of DCO/4 (0..1)
.param t0     = {tref + phr}
.param trst   = {t0 + 5n}
.param ten    = 100n         ; en rises here (the bench sets it past trst)
.param rello  = -250         ; div8's release window's early end, ps of fb minus ref (div8.sp)
.param vdd    = 1.2

* ---- reference (ideal), reset, enable; refok is high with the reference (the watchdog is low
* only while rst_n is low or ref stops). Only ref's rising edge is read (the sampler's flops and
* clk_log), so it falls slowly over the period: its fall sets no cluster of small steps.
Vref  ref 0 PULSE(0 {vdd} {t0} 1p {tref-3p} 1p {tref})
Vrst  rst 0 PWL(0 0 {trst} 0 {trst+10p} {vdd})
Ven   en 0 PWL(0 0 {ten} 0 {ten+10p} {vdd})
.model tod adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Actl  [ref rst en] [ref_d rst_n en_d] tod

* ---- DCO (dco.va), no noise source
.model dcom boniq_dco fnom={fnom} lc0={lc0} lc_pvt={lc_pvt} lc_acq={lc_acq} lc_tib={lc_tib} lc_tfb={lc_tfb}
Vnf   nf 0 0
Ndco  npvt nacq ntib ntfb nf adv dcom

* ---- div8 (held and released on ref edges) and the sampler
Xdiv  adv run lead s3 s2 s1 s0 boniq_div8 fnom={fnom} c0={c0} t0={t0} tref={tref} lo={rello}
Xsmp  lead ref_d bb1 bb0 clk_log boniq_sampler offset={offset} kick={kick} tref={tref}
.model tojs adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Ajs   [s3 s2 s1 s0] [j3 j2 j1 j0] tojs
.model ffs d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
Aq3   j3 ref_d null null q3 null ffs
Aq2   j2 ref_d null null q2 null ffs
Aq1   j1 ref_d null null q1 null ffs
Aq0   j0 ref_d null null q0 null ffs
Arun  d8en ref_d null null runq null ffs        ; div8 restarts (or holds) on a ref edge

* ---- the logic, and its codes back to numbers
.model logic d_cosim simulation="ivlng" sim_args=["./ctrl_cosim.vvp"] delay=10p
Alogic [clk_log rst_n en_d bb1 bb0 rst_n q3 q2 q1 q0]
+ [st3 st2 st1 st0 lk d8en p5 p4 p3 p2 p1 p0 a6 a5 a4 a3 a2 a1 a0 t6 t5 t4 t3 t2 t1 t0 f2 f1 f0] logic
.model toa dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
Adac  [st3 st2 st1 st0 lk runq p5 p4 p3 p2 p1 p0 a6 a5 a4 a3 a2 a1 a0 t6 t5 t4 t3 t2 t1 t0 f2 f1 f0]
+ [vs3 vs2 vs1 vs0 lock run vp5 vp4 vp3 vp2 vp1 vp0 va6 va5 va4 va3 va2 va1 va0 vt6 vt5 vt4 vt3 vt2 vt1 vt0 vf2 vf1 vf0] toa
Bpvt  npvt 0 V = 32*v(vp5) + 16*v(vp4) + 8*v(vp3) + 4*v(vp2) + 2*v(vp1) + v(vp0)
Bacq  nacq 0 V = 64*v(va6) + 32*v(va5) + 16*v(va4) + 8*v(va3) + 4*v(va2) + 2*v(va1) + v(va0)
Btib  ntib 0 V = 64*v(vt6) + 32*v(vt5) + 16*v(vt4) + 8*v(vt3) + 4*v(vt2) + 2*v(vt1) + v(vt0)
Btfb  ntfb 0 V = 4*v(vf2) + 2*v(vf1) + v(vf0)
Bst   nst 0 V = 8*v(vs3) + 4*v(vs2) + 2*v(vs1) + v(vs0)     ; the sequencer's state (STATUS[7:4])

.include sampler.sp
.include div8.sp
.ic v(adv)=0 v(xdiv.h)=0
.options method=gear
.control
pre_osdi dco.osdi
set num_threads=1
TRAN_LINES
.endc
.end
