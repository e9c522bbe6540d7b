* BONIQ dividers in the phase domain: div2, cml2cmos and div8 as a delay and a jitter.
* A divider divides phase and keeps time: the fb edge leaves the DCO edge that makes it by the
* chain's delay tdiv (ps) plus its jitter n_div, so
*   lead = adv - tdiv + tshift + n_div      (ps; + = fb early)
* where adv is the DCO's time ahead of an ideal 8 GHz (dco.va) and tshift the reference's start
* phase, set by the bench to tdiv so that fb meets ref at the start (as the loop bench delays ref
* to meet the released fb). n_div: a Gaussian on each fb edge of rms sigma (ps), a seeded
* trrandom whose value changes once a reference period, tlate after mid-period (the dividers'
* noise source; see loop.sp).
.subckt boniq_dividers adv lead tdiv=0 tshift=0 sigma=0 tref=4n tlate=0
Vndiv ndiv 0 dc 0 trrandom(2 {tref} {tref/2+tlate} {sigma} 0)
Blead lead 0 V = v(adv) - tdiv + tshift + v(ndiv)
.ends boniq_dividers
