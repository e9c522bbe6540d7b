* BONIQ sampler in the phase domain (XSPICE): bbpd and retime as equations.
*   lead = the time by which fb leads ref (ps; + = fb early), from the dividers (dividers.sp)
*   bb   = [ lead + offset + n_ap + kick/2 * (2 bb_prev - 1) > 0 ]  at ref's rising edge
* offset: the fb-minus-ref error at which the decisions balance (sampler bench's offset_ps);
* kick:   the decision's memory, the hysteresis between the rising and falling sweeps (the
*         sampler bench's decide_up_ps - decide_down_ps), which the first cut's kickback into fb
*         and its StrongARM's held state give; the threshold moves toward the last decision;
* n_ap:   the aperture, a Gaussian on each decision of rms sigma (ps), from a seeded trrandom
*         whose value changes once a reference period, tlate after mid-period (the sampler's
*         noise source; the lock runs leave tlate at 0, the jitter runs move it off ref's falling
*         edge: see loop.sp).
* retime: bb0 = the decision at this ref edge, bb1 = the one before; clk_log = ref/2, rising
*         1 ns after a ref edge, as retime gives the logic two decisions a clk_log.
* Digital delays are set (XSPICE's default is 1 ns).
.subckt boniq_sampler lead ref_d bb1 bb0 clk_log offset=0 kick=0 sigma=0 tref=4n tlate=0
Vnap nap 0 dc 0 trrandom(2 {tref} {tref/2+tlate} {sigma} 0)
.model todec adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model toana dac_bridge(out_low=-1 out_high=1 out_undef=0 t_rise=1p t_fall=1p)
Bin   vin 0 V = v(lead) + offset + v(nap) + kick/2*v(prev)
Adec  [vin] [dec] todec
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model tff d_tff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model pu d_pullup(load=0)
Apu   one pu
Asamp dec ref_d null null bb0 null dff        ; the decision at this ref edge
Aret  bb0 ref_d null null bb1 null dff        ; the decision at the ref edge before
Aclk  one ref_d null null clk_log null tff    ; clk_log = ref/2
Aprev [bb0] [prev] toana                      ; -1 or +1: the last decision, for the threshold
.ends boniq_sampler
