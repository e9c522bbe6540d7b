# BONIQ design notes

Why BONIQ departs from the oscillator it is carried from (the oscillator paper, "A Noise Reduced
Digitally Controlled Oscillator Using Complementary Varactor Pairs"), and why its duty trim is a
current DAC. Figures marked "computed" come from the equations shown; figures marked with a run
come from that run (the first-cut benches named in each leaf's notes, tt unless stated).

## 1. An npn13G2 cross-coupled core with an sg13_hv tail

The paper's core is a complementary NMOS-PMOS pair on 1.8 V. BONIQ runs at 8 GHz from a tank that
sits at vcc = 2.5 V.

- **Swing.** The tank must swing 0.4-0.5 V a side for low phase noise and to drive dco_buf. A
  complementary MOS core on the 1.2 V thin-oxide devices is limited to a swing inside 1.2 V and
  could not sit on a 2.5 V tank at all (1.32 V thin-oxide limit). The HBT pair's collectors ride
  on the tank at 2.5 V; its bases are AC-coupled (cap_cmim, rppd to vb = 1.96 V) so the collector
  can swing below the base without saturating: forward Vbc 0.217 V at the p28 code, Vce
  0.77-1.62 V (first-cut oscillator runs, decks that were not kept, tt, amp code 8).
- **Gain.** Computed: a Q = 10 coil of 0.6 nH at 8 GHz has Rp = Q ω L = 302 ohm differential; the
  pair needs gm > 2/Rp = 6.6 mS. At 4 mA the HBTs give gm = I/(2 VT) = 77 mS each, a start-up
  margin of about 12, where a MOS pair in moderate inversion (gm/I about 10-15 /V) would give 3-4
  times less for the same current.
- **Amplitude.** Computed: a current-switching pair puts (2/π) I Rp on the tank: 0.77 V
  differential, 0.38 V a side at 4 mA. The oscillator run gives 0.389 V a side at 4.09 mA with
  the banks' loss (tank Q 7.6 with the banks, AC run of the same set).
- **Noise.** The HBT's 1/f noise corner is far below a MOS pair's, so less flicker is
  up-converted; the tail is a thick-oxide sg13_hv_nmos of L = 0.5 um (long for low 1/f noise) that
  also stands the tail node's swing on a 2.5 V supply. The tail reference is filtered by 1 kohm
  and 2 pF (80 MHz; 10 kohm settled too slowly after start-up, see the failures notes).

## 2. The coil as a Q = 10 pi model outside the drawn block

The coil is `spice/coil_pi.sp`: 0.6 nH differential as two 0.3 nH halves with a centre tap to
vcc, series R for Q = 10 at 8 GHz (computed: R = ω L / Q = 3.0 ohm in all, 1.51 ohm a half), and
20 fF with 100 ohm to vss at each end for the substrate. It stays outside every drawn cell
because no electromagnetic solver is on this machine to extract a drawn spiral, and a drawn coil
extracted as capacitance only would lose its inductance and loss. A Q of 10 is a conservative
figure for a 0.6 nH coil at 8 GHz on the kit's thick top metals; the tank Q with the banks is 7.6
(oscillator AC run, tt), under the architecture's target of 8 (open: the pending list).

## 3. The tfb dither at 125 MHz

The paper dithers its fractional bank at about 250 MHz. BONIQ's logic runs on clk_log = ref/2 =
125 MHz (the retimed, 2:1 split decisions), so the MASH 1-1-1 runs at 125 MHz: no second clock
domain, and no clock faster than the logic's.

Computed with the paper's dither equation (Section IV.A), L(Δf) = (1/12) (Δf_res/Δf)^2 (1/f_dth)
(2 sin(π Δf / f_dth))^(2n), with Δf_res = 250 kHz, f_dth = 125 MHz and n = 3, integrated from
10 kHz to 100 MHz (twice the single-sided density): 0.162 ps rms at the 8 GHz carrier, the same
in time at the 4 GHz phases, against the architecture's 0.17 ps budget line. At 250 MHz the same
equation gives about 0.034 ps: the lower rate costs 0.13 ps of a 1.5 ps limit. The measured tib
step near 8 GHz is 234-235 kHz (oscillator runs, tt), so the budget holds with that step; the
Python budget that applies the equation to each corner's measured step is not written yet (pending).

## 4. Duty trim by a current DAC (design review R2)

A capacitor on one leg of a resistively loaded CML output delays both differential crossings
alike and leaves the duty unchanged (review R2: 250 ohm, 80 to 120 fF moves both crossings by
3.06 ps and the duty by nothing). A differential offset does move duty: an offset current ΔI
across the load pair shifts the differential zero by ΔV = ΔI R, which moves the rising crossing
one way and the falling one the other. Computed: for a differential slope S at the crossing and a
period T, Δduty = 2 ΔV / (S T); with 0.34 V a side at 4 GHz (S about 2π f A = 17 V/ns
differential), 0.1 % needs ΔV of about 2 mV, so a few uA on 270 ohm. qdiv's first cut uses gated
sg13_hv_nmos sinks of 0.3/0.65 um on each output, m = 1, 2, 4 (3 bits a side, the side choosing
the sign): 0.108 % a step, linear to 4 steps (first-cut CML chain bench, deck that was not kept, 8 GHz, tt). The
cap_cmim loads stay, for skew only: 0.152 / 0.293 / 0.591 degrees a bit.

The first cut's trim ranges (about +-1.06 degrees of skew and +-0.75 % of duty) are far short of
the architecture's +-8 degrees and +-4 %; both trims are held at mid code until trim_seq exists
(pending).

## 5. The phase-domain model (bench model)

The model reads as the loop's equations, one block a file under model/ (Kundert's phase-domain
form). The DCO (model/dco.va, Verilog-A through OpenVAF, continuous-time only) integrates its time
ahead of an ideal 8 GHz clock on a capacitor node, adv = 1e12 ∫ (f − fnom)/fnom dt in ps, with
f = 1/sqrt(lc0 + lc_pvt·pvt + lc_acq·acq + lc_tib·(tib + tfb)) + nf: the tank's LC product is
linear in each bank's code, and the tfb pair is the tib pair (the same varpair cell, coupling and
gate bias). The dividers (model/dividers.sp) keep time: lead = adv − tdiv + tshift + n_div. The
sampler (model/sampler.sp, XSPICE) decides bb = [lead + offset + n_ap + kick/2·(2·bb_prev − 1) > 0]
at ref's edge; kick carries the measured hysteresis (the threshold moves toward the last
decision), and retime's two decisions a clk_log and clk_log = ref/2 are XSPICE flops with set
delays. The logic is the RTL through d_cosim (Icarus); the bench's one entry LOGIC names it
(rtl/boniq_cosim.sv today: pi_filter and mash111 with a gear counter). qdiv adds its jitter to the
4 GHz phases outside the loop. Each noise source is its own seeded trrandom.

The bench (benches/model.py) measures at its corner, in this order: the banks' gains and the tib
step on the search top (five open-loop runs of 9 ns, every bank grouped); the sampler (div8,
bbpd and retime on an ideal 2 GHz clock, fb swept through ref up and down in 3 ps steps); the
dividers' delay; 1 ns of the whole top for its speed; and, while the CPU budget allows, the DCO's
phase noise: its impulse sensitivity h(x) = dφ/dq from 24 differential kicks of 5 fC in one
transient (against the same run without kicks), and the differential short-circuit noise current
into the tank held at 8 bias points of the cycle (.noise at 8 GHz, quasi-static, the AC-coupled
bases held at their own values of the cycle through 1 H), combined as
L(Δf) = ⟨h² S_i⟩ / (2 (2π Δf)²). It then runs the loop from the fitted integral preset in
bang-bang at 243.75, 250 and 256.25 MHz (codes from the fit), 2 µs of settling and a 10 µs record
sampled each 1 ns, so the band is integrated from 100 kHz, not 10 kHz.

Runs `signoff sim signoff/boniq.toml model --corner C`, one corner at a time (run folders
build/signoff/boniq.sim.model/spec/model/C; raw files are not kept): tt and ss_hot at commit e1907f0,
ff_cold at d7adff6, where the noise sources were not yet seeded (design failures, the model):
there the figures with a noise source in them (jitter_ps, the shares) hold to a few percent from
run to run (the same tt deck gave 1.3647 and 1.3281 ps), while the runs without one (the quiet
loops, the spurs) and every transistor measurement are exact. At ss_hot and
ff_cold the measurements before the DCO's noise took more than the 11 CPU-minutes the bench leaves
for it, so the DCO source there is sized from the architecture's −112 dBc/Hz target.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pvt, acq, tib step at 8 GHz (fit) | 40.77 MHz, 2.315 MHz, 238.4 kHz | 47.78 MHz, 2.636 MHz, 242.1 kHz | 34.30 MHz, 1.996 MHz, 231.6 kHz |
| sampler offset, hysteresis (3 ps steps: ±1.5 ps each) | +1.31, 4.26 ps | −9.25, 7.23 ps | −0.15, 1.25 ps |
| DCO L(1 MHz), ISF and .noise (white part) | −108.6 dBc/Hz | not measured | not measured |
| tfb dither (the dither equation on the measured step) | 0.155 ps | 0.157 ps | 0.150 ps |
| quiet loop (no source), sampler hysteresis in | 1.390 ps | 2.250 ps | 0.505 ps |
| quiet loop without the hysteresis | 0.199 ps | 0.196 ps | 0.192 ps |
| shares (own run at 4 times, no hysteresis): DCO, sampler, dividers | 0.046, 0.046, 0.047 ps | 0.033, 0.050, 0.054 ps | 0.030, 0.042, 0.051 ps |
| qdiv (its source, outside the loop) | 0.141 ps | 0.141 ps | 0.139 ps |
| jitter_ps, every source, worst of 243.75, 250, 256.25 MHz | 1.328 ps | 2.230 ps | 0.488 ps |
| reference floor (−150 dBc/Hz, unfiltered), beside the row | 0.28 ps | 0.28 ps | 0.28 ps |
| spur_dbc, worst of the three references | −32.7 dBc | −28.9 dBc | −43.4 dBc |
| reference stopped 0.5 µs: fb back from its lock point, cycles to ±10 ps | −10.4 ps, 7 | −7.6 ps, 0 | −20.4 ps, 81 |
| speed: model, whole transistor top (simulated µs a CPU second) | 0.268, 4.9e−5 | 0.311, 4.2e−5 | 0.382, 3.7e−5 |
| bench CPU | 17.8 min | 17.6 min | 16.3 min |

The rows limit jitter to 1.5 ps and spurs to −40 dBc (target 0.7 ps and −50 dBc); the limits are
missed at tt and ss_hot (spurs) and at ss_hot (jitter).

What the model says: the first-cut sampler's memory sets the jitter. With a threshold that moves
toward the last decision (4.3 ps at tt, 7.2 at ss_hot), the bang-bang loop falls into a limit cycle
near 2 MHz that holds most of the jitter and the largest tone; without it the quiet loop gives
0.2 ps and its largest tone is −65 dBc at every corner, and every source's share is under 0.06 ps.
The figure is sensitive to that hysteresis: the first tt run at a521211, whose sweep stepped 2.5 ps,
read 6.90 ps and gave 2.13 ps of jitter and −28.6 dBc. The sampler of design review R13 (decision
at a crossing, internal nodes cleared between decisions) is what the model asks for, and the
sampler bench must give its hysteresis to a fraction of a picosecond for the model's figure to hold.
The model runs 5,400 to 10,400 times faster than the whole transistor top (its transient alone).

Not in the model yet: the sequencer and band search (so no lock_us: the row stays pending), lock
detection and the watchdog (a reference stop is only the codes held), re-centre (no drift ramp);
the sampler's aperture, the dividers' and qdiv's jitter are sized from the architecture's budget
lines (0.18, 0.18 and 0.10 ps), not measured; the DCO's flicker upconversion is not in its noise.

The phase noise at the 4 GHz phases by source (tt, e1907f0; made by model/plot_jitter.py from that
run's folder): docs/model_jitter_tt.png.
