* BONIQ dividers in the phase domain: div2, cml2cmos and div8 as a delay and a jitter.
* A divider divides phase and keeps time: the fb edge leaves the DCO edge that makes it by the
* chain's delay tdiv (ps) plus its jitter n_div, so
*   lead = adv - tdiv + tshift + n_div      (ps; + = fb early; the reference's step below)
* where adv is the DCO's time ahead of an ideal 8 GHz (dco.va) and tshift the reference's start
* phase, set by the bench to tdiv so that fb meets ref at the start (as the loop bench delays ref
* to meet the released fb). n_div: a Gaussian on each fb edge of rms sigma (ps), a seeded
* trrandom whose value changes once a reference period, tlate after mid-period (the dividers'
* noise source; see loop.sp).
* The reference's phase step: at tstep the reference moves dstep ps later, so fb leads it dstep
* more from then on (fb minus ref jumps by -dstep):
*   lead = adv - tdiv + tshift + dstep u(t - tstep) + n_div
* In the phase domain ref's edges only time the decisions; its phase is tshift (+ the step). The
* decisions' instants stay on the ideal grid: adv moves 2.2e-4 ps a ps at most (the step runs at
* tt and ff_cold, tib 16..27 and tfb 1..7), so 10 ps later they would read lead 0.002 ps away.
* By default the step comes after any run (tstep 1 s, dstep 0).
.subckt boniq_dividers adv lead tdiv=0 tshift=0 sigma=0 tref=4n tlate=0 tstep=1 dstep=0
Vndiv ndiv 0 dc 0 trrandom(2 {tref} {tref/2+tlate} {sigma} 0)
Vstep nstep 0 PWL(0 0 {tstep} 0 {tstep+1p} {dstep})
Blead lead 0 V = v(adv) - tdiv + tshift + v(nstep) + v(ndiv)
.ends boniq_dividers
