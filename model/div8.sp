* BONIQ div8 with its hold and release, in the phase domain, for the lock runs (model/lock.sp).
* The DCO runs N = fnom (t + adv 1e-12) + n0 cycles (adv from dco.va, in ps); DCO/4 edges come
* each P = 4e12/fnom ps of the DCO's time. div8 is held (run = 0: its state 0000) until a ref edge
* finds its enable high, then counts DCO/4 edges from 0. Every ref edge lies at the same phase of
* the ideal DCO/4 grid (fnom = 32 f_ref), so at a release
*   u    = frac(c0 + h/P)        the DCO/4 phase at the release (c0 from the start phases)
*   E    = floor(u + (t - t0) fnom/4 + (adv - h)/P)   DCO/4 edges since the release (mod 8)
*   lead = adv - h + (u - 1) P - lo + n_div           (ps; + = fb early)
* where h is adv at the release, held by a capacitor that tracks adv while div8 is held, and lo
* is the early end of div8's release window (ps of fb's first rising edge minus ref's edge, so
* negative for fb early: the sampler bench's release_lo_ps at the corner, which the model bench
* measures in the same run): fb's first edge lands lo + (1 - u) P after ref, inside the window
* lo .. lo + P one DCO/4 period wide, where its DCO/4 phase puts it. The default lo = -P/2 is an
* ideal release, centred on ref (lead = (u - 1/2) P, within +-250 ps at 8 GHz). n_div is the
* dividers' jitter (dividers.sp's source). s3..s0 are the Johnson code of E mod 8
* (0000 0001 0011 0111 1111 1110 1100 1000).
.subckt boniq_div8 adv run lead s3 s2 s1 s0 fnom=8e9 c0=0 t0=0 sigma=0 tref=4n lo={-2e12/fnom}
.param pp = {4e12/fnom}
Ch    h 0 1p
Bh    0 h I = 1p/0.2n * (1 - v(run)) * (v(adv) - v(h))        ; tracks adv (0.2 ns) while held
Bu    u 0 V = (c0 + v(h)/pp) - floor(c0 + v(h)/pp)
Be    e 0 V = floor(v(u) + (time - t0)*fnom/4 + (v(adv) - v(h))/pp)
Bm    m 0 V = v(run) * (v(e) - 8*floor(v(e)/8))                ; the position 0..7, 0 while held
Bs0   s0 0 V = (v(m) > 0.5) && (v(m) < 4.5)
Bs1   s1 0 V = (v(m) > 1.5) && (v(m) < 5.5)
Bs2   s2 0 V = (v(m) > 2.5) && (v(m) < 6.5)
Bs3   s3 0 V = (v(m) > 3.5)
Vndiv ndiv 0 dc 0 trrandom(2 {tref} {tref/2} {sigma} 0)
Blead lead 0 V = v(adv) - v(h) + (v(u) - 1)*pp - lo + v(ndiv)
.ends boniq_div8
