# CI time split (design review R6)

CI (`.ci/run`) runs `make test`: the leaf netlists, the behavioural loop, then
`signoff run signoff/boniq.toml`. In that run only the loop bench simulates: the other benches of
the plan are not built yet (pending), and the rows that name them fail at once as "no bench yet".
The loop bench runs once for each corner that a row asks of it (tt for `loop_lock_tt` and `power`;
tt, ss_hot and ff_cold for `loop_lock`, `thin_oxide_loop` and `recovery_slope`), and signoff runs
the three corners side by side, each ngspice single-threaded, two at a time within a corner.

## CPU table (design review R15)

R15 asks for this table before the benches still to come are written: for each bench, its
simulated time x 405 timepoints a ns (the pinned 2.5 ps step) / its own deck's timepoints a second
(a 5 ns run) x corners x samples, closed within 100 minutes on 8 cores at the slower of the speeds
seen, never by dropping a sample or a corner.

### Each deck's speed

The speed bench (`benches/speed.py`, bench `speed`, no row) runs each bench's deck for 5 ns at the
pinned step, from the same DC seed as the loop bench, and prints its timepoints a second. Runs:
`signoff sim signoff/boniq.toml speed` at commit 220c0bb for tt and ff_cold (every form), at
ss_hot for the three loop forms (the block forms failed there: the divider chain's operating
point did not converge from ngspice's own start) and at ad18d1e for ss_hot's block forms (every
form from the DC seed), and the varpair form at a39c947, one corner after the other, two runs at a
time, on this 8-core machine while up to five other ngspice runs shared it (load 4 to 7). The
blocks are the first cut's: bbpd, div8 and retime change under R13 and R14, and their forms are
to be measured again then.

| form (the bench it stands for) | kit devices | tt | ss_hot | ff_cold | slowest seen |
|---|---|---|---|---|---|
| whole: the whole top as it is | 1365 | 27.3 | 20.4 | 15.7 | 15.7 |
| grouped: the loop bench's closed loop (24 live tib units) | about 770 | 45.4 | 34.2 | 26.4 | 23 (closed loop at ff_cold, signoff sim at eef3632) |
| osc: search top, every bank unit its own instance (osc, varpair's df/dC) | 971 | 42.2 | 34.4 | 25.6 | 25.6 |
| varpair: the tib bank alone from an ideal tank | 272 | 108.8 | - | 123.0 | 108.8 |
| qdiv: bias, dco_buf, qdiv, detectors, comparators, ideal tank | 254 | 164.4 | 103.0 | 94.6 | 94.6 |
| detector: detectors and comparators, ideal 4 GHz phases | 176 | 247.3 | 169.6 | 167.2 | 167.2 |
| divchain: div2, cml2cmos, div8, ideal 4 GHz phases | 125 | 311.6 | 230.6 | 220.5 | 220.5 |
| sampler: div8, bbpd, retime, ideal 2 GHz clock | 193 | 188.3 | 153.8 | 213.3 | 153.8 |
| retime: retime alone | 93 | 503.0 | 472.2 | 677.5 | 472.2 |

Timepoints a second; a 5 ns run takes 2008 to 2485 timepoints. The loop bench's own closed loops
ran at 28 (tt), 29 (ss_hot) and 23 (ff_cold) timepoints a second in the CI run of 728db63 and in
signoff sim at eef3632, its tib runs at 34 (tt) and 26 (ff_cold): those are used for the loop.

### The benches as sketched, at those speeds

CPU-minutes = simulated ns x 405 / timepoints a second / 60, at the slowest speed seen for the
form. The simulated time of a bench not yet written is its sketch in the architecture and the
design review: what it must measure, one run a corner and sample.

| bench | runs (corners x samples) | simulated a run | form | CPU-min a run | CPU-min |
|---|---|---|---|---|---|
| loop tt | 1 | search 36 ns, tib 96 ns, lock 238 ns, step 238 ns | search, grouped | 135 | 135 |
| loop ss_hot | 1 | the same | the same | 131 | 131 |
| loop ff_cold | 1 | the same | the same | 166 | 166 |
| osc | 3 x 4 | one settling of 40 ns, then about 30 code states of 3 ns (range, overlap at each pvt code in reach, tib span, every bank off): 130 ns | osc | 34 | 411 |
| varpair | 3 x 8 | 64 codes of 1 ns on the bank, 46 ns of oscillator for df/dC | varpair, osc | 16 | 387 |
| qdiv | 3 x 8 | the trim run: about 40 decisions of 20 ns (design review R15: 0.6-1.3 us) | qdiv | 57 | 1370 |
| detector | 3 x 8 | trip point in each chop state by bisection: 12 decisions of 20 ns | detector | 9.7 | 233 |
| divchain | 3 x 8 | 6 frequencies over 6.9-9.4 GHz, 16 ns each | divchain | 2.9 | 71 |
| sampler | 3 x 8 | (the bench's budget) | sampler | 3 | 72 |
| retime | 3 | ref stopped for 1 us: 1.5 us | retime | 21 | 64 |
| model, logic, netlists, the flow | | | | | about 100 |
| all | | | | | about 3,150 |

8 cores for 95 minutes give 760 CPU-minutes. The sketch needs about four times that, so it does
not close: the table asks each bench for the budget below before it is written, and says where
the sketch must shed. The loop's wall time is its own limit too: at ff_cold its search and tib
runs take about 12.5 minutes and its lock and step runs, side by side, about 70, so 82 minutes
against R15's 60.

| bench | budget, CPU-min | a run | where the sketch must shed |
|---|---|---|---|
| netlists, behavioural loop, logic | 5 | | measured about 1 minute of wall time in the CI run of 728db63 |
| flow (the logic's OpenROAD flow) | 40 | | a reserve until it is measured |
| loop | 360 | 120 a corner, 60 minutes of wall time | the closed loop at 23 timepoints a second fits about 177 ns in 52 minutes, against 238 today: a shorter start before div8's release, or fewer devices in the closed loop (bbpd, div8 and retime at 193 devices run at every timepoint of the 8 GHz step) |
| model | 60 | 20 a corner | phase-domain: no 8 GHz carrier, so it is not held to 405 timepoints a ns |
| osc | 96 | 8 | 4.3 times: 30 ns of the osc form; banks cannot be grouped exactly under mismatch, so either fewer and shorter code states or a grouping whose mismatch is shown (the kit scales MOS threshold mismatch by 1/sqrt(m w l), so an m-scaled group draws one sample for all its units) |
| varpair | 48 | 2 | 8 times: one code a quarter of a nanosecond (two cycles) on the bank alone, df/dC from two code states on the oscillator |
| qdiv | 72 | 3 | 19 times: 42 ns of the qdiv form a sample cannot hold a trim run of 40 decisions at the detectors' 3 ns poles; the trim run must be shorter (decisions that wait only for the step they resolve; I and Q searches side by side only move the minutes, not the CPU) or the deck smaller |
| detector | 24 | 1 | 10 times: 25 ns a sample |
| divchain | 12 | 0.5 | 6 times: fewer frequencies, or the samples on one run each at the range's ends |
| sampler | 36 | 1.5 | 2 times, once the R13 sampler's deck is measured |
| retime | 6 | 2 | 10 times: retime carries no tank, so R6's pinned step does not bind it; at a 10 ps step its 1.5 us take about 5 CPU-minutes |
| all | 759 | | |

A bench is written to its budget line, measured, and the table updated from the CI run that
first runs it.

Benches written after the table, each measured by `signoff sim` on this machine
while other runs shared it (CPU of the bench's own ngspice and Python):

| bench | runs in CI | CPU-min a run | CPU-min in CI | budget | run |
|---|---|---|---|---|---|
| logic | 1 | 11.7 | 11.7 | 5 (with the netlists) | logic bench at 90b4a57 |
| sampler | 3 x 8 | 2.8-3.6 | about 80 | 36 | sampler bench at 32aa0ec (tt, ff_cold) and 288cee3 (ss_hot) |
| retime | 3 | 1.5-1.7 (3.3-3.8 with the kit flops at 5bb42bf) | 5 | 6 | retime bench at 7b9613e (88-100 CPU-s a corner) |
| model | 3 | 20.8-28.5 (the 48 lock runs 10.5-16.2 of it) | about 78 | 60 (20 a corner): missed | model bench at 08b2c85 (tt, ss_hot, ff_cold); before the lock runs 16.3-17.8 (d7adff6, e1907f0). The lock runs take 0.7-1.0 simulated us a CPU second: each reference edge and logic event restarts ngspice's step near 0.1 ps (design failures, the model) |
| divchain | 3 + 8 (samples at ss_hot) | 1.0 (each corner), 0.9-2.9 (ss_hot samples) | 16.0 | 12 | divchain bench at ba0a685 |
| detector | 3 x 8 | 0.93, 1.03 and 1.16 on average at tt, ss_hot and ff_cold | 25.0 | 24: 1 over | detector bench at 591d9cf (8 samples at each corner, one at a time) |

The model bench with the jitter row's 100 us records (bdd8da9; `signoff sim` one corner after
another, while other runs filled this machine, load about 8): model_cpu_min 32.50 at tt, 32.51 at
ss_hot and 34.97 at ff_cold, of it the jitter, spur and reference-stop runs (11 runs, 397 simulated
us) 9.99, 8.55 and 8.86, and the unchanged lock runs 15.13, 14.19 and 15.36; wall time 20.2, 20.6
and 23.0 minutes beside those other runs. The change's own cost, measured on one fit from the tt
steps, the old set of those 11 runs (126.5 us, qdiv's trrandom in the deck) and the new one (396.5
us) back to back, two at a time (dev runs, build/dev, not kept): 8.19 against 11.56 CPU-minutes,
3.4 more a corner, within the 6 it was given; wall 8.6 against 8.2 minutes (an ngspice run with
the logic through d_cosim waits on it about half its time). The bench's line (20 a corner) stays
missed; the lock runs are most of it.

Every jitter source from device noise (design review R23; `signoff sim` of the model bench one
corner at a time, tt at aa18cdf, ss_hot and ff_cold at 648d2e6, on a machine less loaded than
bdd8da9's): the DCO's ISF and .noise now at every corner, 0.94, 1.10 and 1.33 CPU-minutes; the edge
run of dco_buf, qdiv, the detectors, the dividers, bbpd and retime (9 ns, 16,113 timepoints, about
100 s) and its 27-29 noise runs, 2.62, 5.11 and 2.93; the tfb run, about 0.2 (9 ns of the search
top, 5-8 s): 3.8, 6.4 and 4.5 CPU-minutes a corner, within the 8 they were given. The whole bench
then took 17.77, 21.22 and 18.94 CPU-minutes (model_cpu_min; the lock runs 7.51, 6.89 and 7.61),
so this machine ran it faster than at bdd8da9 and the bench's figure on a full machine is not
measured here.
| varpair | 3 x 8 | 3.1-3.8 (tt samples), 3.7-4.5 (ss_hot samples), 3.8-4.5 (ff_cold samples), 3.1-3.7 (each corner without mismatch) | about 95 | 48: missed | varpair bench at e907cb8 (tt, 8 samples), 96d9f74 (ss_hot, 8 samples), 1de5116 (ff_cold, 8 samples) and 8cbc208 (each corner, no mismatch) |

The divider-chain bench was designed to its line: one run of 22 ns at the pinned step (8886
timepoints, a chirp over the whole DCO range) for each corner and each of 8 samples at ss_hot,
about 1.1 CPU-minutes a run at the 150-170 timepoints a second it ran at. Measured (`signoff sim`
at ba0a685 while another CI run shared the machine, load 4 to 6): 62.1, 60.4 and 59.0 s at tt,
ff_cold and ss_hot, and 778 CPU-seconds for the 8 ss_hot samples, two at a time, against about 480
designed: in samples 4, 6 and 8 ngspice's own operating point failed, and the bench's further tries
(noopiter, rshunt, the DC sweep of vdd in 24 and then 120 steps) took those runs to 96-176 s. So the
bench is 4 CPU-minutes over its line until that start is cheaper (design failures, divider chain).
Mismatch bears at tt and ff_cold as well (pending divchain_samples): 8 samples there took 560 and
450 CPU-seconds (`signoff sim --samples 8` at ba0a685, same machine), so samples at every corner
would put the bench at about 33 CPU-minutes in CI. The machine's load moves these figures: `make
divchain` (tt, no mismatch) at afbafdc, with less beside it, took 38.8 s against 62.1 s at ba0a685.

The detector bench was designed to its line of 1 CPU-minute a run: the detectors' settled outputs
come from 26.5 ns of the three detectors (10 skew, duty and chop states of 2.5 ns, each settled output
formed from the last 2 ns of its state, 10665 timepoints at the pinned step), the comparators left
out of that run (at tt the detectors alone ran at 445 timepoints a second, against 177 with the three
comparators clocked low beside them, runs of the bench while it was written), then 13 bisection decisions of 2.2 ns on
the three comparators alone. Measured (`signoff sim --samples 8 -j 1` at 591d9cf, one corner after
the other, while other runs loaded the machine to about 8): ngspice CPU 46-60 s a sample at
tt, 56-65 s at ss_hot, 65-73 s at ff_cold; 447, 494 and 557 CPU-seconds for the 8 samples with the
bench's own Python and signoff (0.93, 1.03 and 1.16 CPU-minutes a run), 25.0 CPU-minutes for CI's 24
runs, one over the line. The comparator runs take 10-25 s of it; at a 5 ps step they would take about
half, but moved a flip point by up to 0.035 mV (tt, sample 1), so the bench keeps the pinned step.
Without mismatch 52, 66 and 63 s of ngspice CPU at tt, ss_hot and ff_cold (ba56de7).

The detector bench after iq_det's new chop (`signoff sim --samples 8 -j 2` at 949e92f, one corner
after the other, beside other runs): 487, 478 and 508 CPU-seconds for the 8 samples at tt,
ss_hot and ff_cold (/usr/bin/time of signoff sim, ngspice and Python; 1.01, 0.99 and 1.06
CPU-minutes a run), 24.5 CPU-minutes for CI's 24 runs, half a minute over the line; wall 4.6, 4.2
and 4.4 minutes. `--samples 0` at tt: 57 CPU-seconds.

The varpair bench was designed to its line of 2 CPU-minutes a run: the tib bank alone, 65
transients of one cycle, each from its code's own operating point (3835 timepoints in all), and two
oscillator runs of 3.75 ns on the search top (1526 timepoints each) for df/dC. Measured (`signoff
sim`, one run at a time, while four to seven other ngspice runs shared the machine): 188, 217 and
220 CPU-seconds at tt, ss_hot and ff_cold without mismatch (8cbc208), and 183-230 for the 8 tt
samples (e907cb8, 199 on average, 26.5 CPU-minutes in all), 225-269 for the 8 ss_hot samples
(96d9f74, 257 on average, 34.2 CPU-minutes; there each oscillator run's operating point from the DC
seed's .nodeset took about 30 s beside its transient), 228-272 for the 8 ff_cold samples (1de5116, 253 on average, 33.7 CPU-minutes). Of a run, the two oscillator runs take
about 105 s (DC seeds 5-7 s each, transients at 24-38 timepoints a second) and the bank run about
80 s (about 50 timepoints a second with its 65 operating points; its deck holds the 72 drivers, 144
kit MOS that the speed bench's varpair form left out). So the bench is about 2 times its line,
about 95 CPU-minutes in CI against 48 (94.4 in the three 8-sample runs). The oscillator's 3.75 ns are set by the 20 cycles that the
loop bench's frequency function asks for; its frequency difference is steady from 1 ns on (design
failures, varactor-pair bench), so a window of 1-3 ns would take about 20 s off a run. No cut was found
that keeps every unit its own instance.

The CMOS loop parts of the second cut (div8 of static flops, 120 devices; bbpd on fb and fbb, 39;
retime of seven kit flops, about 260, until 7b9613e: 127 since) slow every deck that holds them. The speed bench at 708cb56
(signoff sim, tt and ff_cold one after the other, while the three closed loops of a CI run went on
on the same machine):

| form | tt, first cut's blocks | tt, second cut's | ff_cold, first cut's | ff_cold, second cut's |
|---|---|---|---|---|
| grouped (the closed loop) | 45.4 | 28.2 | 26.4 | 20.5 |
| sampler | 188.3 | 74.6 | 213.3 | 77.8 |
| retime | 503.0 | 197.5 | 677.5 | 139.1 |
| divchain | 311.6 | 187.3 | 220.5 | 217.8 |

retime's kit flops made it three to five times slower a timepoint. The lean static flops of
7b9613e (127 devices) gave the grouped form back a factor of about 1.18 (36.0 to 42.4 timepoints a
second on a 5 ns run, a shared machine; design notes, section 7), not the whole lost third.

At the time of that table the sampler bench was over its line by 2.2 times and the logic and retime benches by about 2 (retime has been within its line since 7b9613e): about
90 CPU-minutes more than the table allows, which the benches still to come have to give back or
these have to shed (pending, review_r15_ci_time).

## Measured speed

Every figure is timepoints of the whole top (`spice/boniq.sp`, 1365 kit devices: 863 thin MOS,
75 thick MOS, 64 HBT, 186 rppd, 177 cmim) at the pinned 2.5 ps maximum step, divided by ngspice's
transient analysis time, as `benches/loop.py` prints it in its run log.

| corner | open loop, 9 ns (3644 points) | open loop, 48 ns (19358 points) | closed loop, 239 ns (about 96500 points) | run |
|---|---|---|---|---|
| tt | 32-38 a second | 34-35 | 37 (2631 s) | CI run of 3fd6186 |
| ss_hot | 32-35 | 33 | 39 (2469 s) | same |
| ff_cold | 22-25 | 23-24 | 28 (3398 s) | same |

The 5 ns runs of R6 (`BONIQ_LOOP_SPEED=1`, mid codes, the whole top) are in the table below.

| corner | 5 ns run at mid codes | run |
|---|---|---|
| tt | 2032 timepoints in 49.3 s: 41.2 a second | `BONIQ_LOOP_SPEED=1 signoff sim` of the loop bench after the CI run of 3fd6186, three corners side by side |
| ss_hot | 2032 in 48.6 s: 41.8 a second | same |
| ff_cold | 2032 in 74.3 s: 27.4 a second | same |

From these, a closed loop of about 96500 points takes about 39 minutes at tt and ss_hot and about
59 minutes at ff_cold, and each corner's open-loop stage (two pairs of 3644 points and a pair of
19358) about 11 minutes at tt and 17 at ff_cold, with six DC seeds of about 15 s: 51 and 77
minutes, against the 58 and 80 measured in CI (the CI machine ran up to six ngspice at once).

The step is capped, so a run takes about 405 timepoints a nanosecond whatever the corner (3644 in a
9 ns open-loop run, 7268 in 18 ns, 4902 in 12 ns of the closed loop with d_cosim).

## Grouped banks (design review R15)

The figures above are of the first cut, which simulated the whole top in every run. Since commit
bdc3846 the bench simulates a bank whose bits cannot move during a run as m-scaled groups of
identical units, exact without mismatch (the bench runs no mismatch samples):

| runs | what is simulated | kit devices |
|---|---|---|
| pvt and acq search, four 9 ns open-loop runs | the search top: bias, dco, dco_buf and qdiv (dco_buf's load) with their wire loads; div2, cml2cmos, div8, bbpd, retime, the detectors and comparators left out; every bank in two groups | 191 |
| tib, two 48 ns open-loop runs | the whole top, every bank in two groups (bits at 1, bits at 0) | 585 |
| closed loop | the whole top, acq in two groups, tib's units round the preset live (16 in bdc3846, 24 from eef3632, 18 since 05ff288) and the units below and above as one group each with its drivers, tfb (which dithers) live; the bench fails, with no figure, if a tib bit outside the live window moves | 717 with 16 live units |

(An m-scaled instance counts as one device; the whole top has 1365.)

The 5 ns run at mid codes (pvt 32, acq 32, tib 32, tfb 3) in each form, from two
`BONIQ_LOOP_SPEED=1 signoff sim` runs of the loop bench at tt before and at commit bdc3846, runs
of 2026-12-20 and 21 (the second on the code as committed), with 16 live tib units, on a machine of 8 cores shared with another bench's two to
four ngspice runs, the bench's own four runs two at a time:

| form | timepoints | first run | second run | largest difference of tp - tn from the whole top | frequency over 2-5 ns against the whole top |
|---|---|---|---|---|---|
| whole top as it is | 2032 | 98.7 s, 20.6 a second | 92.8 s, 21.9 | | |
| closed-loop grouping (tib units 24..39 live) | 2032 | 51.6 s, 39.3 | 57.9 s, 35.1 | 0.14 uV | +0.009 kHz |
| every bank grouped (the tib runs) | 2032 | 43.8 s, 46.4 | 45.3 s, 44.9 | 0.14 uV | +0.008 kHz |
| search top, every bank grouped | 2032 | 8.7 s, 234 | 8.4 s, 242 | 158 uV | -7.5 kHz |

The differences were the same in both runs. The grouped runs took the same 2032 time points as the
whole top, so their difference (tp - tn swings 1.5 V peak to peak) is the solver's own. The search
top is not exact: what it leaves out moves the frequency by 7.5 kHz, 0.3 % of an acq step
(2.3 MHz), and the tib runs, on the whole top, take up any such error in the preset. The
closed-loop grouping ran 1.9 and 1.6 times as fast as the whole top; the spread is the shared
machine's.

A loop bench run with `BONIQ_LOOP_CYCLES=6` (signoff sim at tt, commit bdc3846, same machine) ran every stage of the bench in its grouped form; 6 cycles cannot give the lock figure,
and the bench stopped there as it should ("only 6 ref edges"):

| stage | timepoints | transient time | a second |
|---|---|---|---|
| pvt and acq search, two pairs on the search top | 3644 each | 18-20 s | 187-208 |
| tib runs, one pair on the whole top | 19358 each | 437 and 441 s | 44 |
| closed loop, 6 cycles (preset 20.742, tib units 12..27 live) | 25421 | 774 s | 32.8 |

In it tib moved between 16 and 24, inside its window, the window check passed, and every terminal
of the 463 thin-oxide devices and 64 HBTs of the grouped netlist was saved. DC seeds took 1-12 s.
The search picked pvt 28 and acq 33 (acq step 2.315 MHz), and the tib runs gave 8.00256 GHz at tib
10, a tib step of 237.98 kHz and the preset 20.742: the codes and figures of the whole-top runs in
the CI run of 3fd6186.

With 16 live units, a loop that keeps deciding one way for more than about 25 of its 50 cycles
could take tib out of its window; from eef3632 the window was 24 units, 12 a side, and since
05ff288 it is 18, 9 a side (the CI run of f959289 moved tib 7 below its preset at ss_hot), past the 7.1
codes that the wide gear can move tib in 50 cycles of one decision.

### The closed loop without the trim loop (fd5e7ac)

Since fd5e7ac the closed loop also leaves out the trim loop: both duty detectors, the I-Q detector
and their three comparators (benches/loop.py, CLOSED_LEFT_OUT). They are outside the phase-locked
loop and idle in it (chop and the comparators' clock held low), but their front ends run on the
4 GHz phases, and their 38 HBTs and 33 thick-oxide devices were evaluated at every timepoint. On the
5 ns mid-code run at tt, a scratch edit of measure_speed at 12acc75 that was not kept (a machine
shared with five other benches' runs), the grouped form ran 29.8 timepoints a second with them,
30.4 without the comparators alone and 35.4 without the detectors and comparators, the DCO 7.9 kHz
faster than on the whole top (0.03 of a tib step; the search top, which also leaves them out, is
7.5 kHz faster). They hold no thin-oxide device but the idle comparators', so thin_oxide_loop covers
the same loop devices; their 1.2 mW are kept in power_mw, which now comes from the tib runs on the
whole top (every block in, two reference periods after div8's release).

`signoff sim signoff/boniq.toml loop --corner tt` at fd5e7ac (the machine shared with four other
benches, load 7 to 10 on 8 cores): locked, fb within 5.72 ps over the last 40 of 50 cycles (mean
-4.28, drift 0.44; 5.69, -4.27 and 0.55 in the CI run of 6fa0e50), power_mw 22.988 (22.967 from the
closed loop on the whole top in that CI run; the closed loop without the trim loop draws 21.793),
thin_ox_vmax_v 1.4756 V on bbpd's xmxn2. The closed loop took 2904 s for 97657 timepoints, 34 a
second, against 28 at tt in the CI run of 6fa0e50.

## The half-step rerun (design review R6)

R6, as corrected at the review of the first cut: a rerun at half the pinned step, code search
included, moves the locked frequency by the predicted (wh)^2/12 within one tib step, and the
recovery slope by at most 2 %. `BONIQ_LOOP_HALFSTEP=1 signoff sim signoff/boniq.toml loop --corner
tt` at 0b7e408 (benches/loop.py; the machine shared with other runs) ran the code search and the
tib runs at 1.25 ps and stopped there; the closed loop and the slope were not run (no step run
exists: pending recovery_slope).

| | pinned 2.5 ps (fd5e7ac, tt) | half step, 1.25 ps (0b7e408, tt) |
|---|---|---|
| pvt, acq | 28, 33 | 28, 37 |
| tib preset | 20.742 | 16.153 |
| tib step, acq step | 237.98 kHz, 2.315 MHz | 237.92 kHz, 2.315 MHz |
| tib runs | 19358 timepoints, 615-623 s | 38558 timepoints, 1052-1060 s |

Predicted: at 8 GHz the tank runs f((w 2.5 ps)^2 - (w 1.25 ps)^2)/12 = 7.896 MHz faster at the half
step (halfstep_predicted_mhz). Measured: the same codes (pvt 28, acq 37, tib 16) on the search top
at both steps, 8.171 MHz faster at the half step (halfstep_same_codes_mhz), 0.275 MHz or 1.157 tib
steps more than the prediction (halfstep_same_codes_err_tib_steps): R6's one tib step is missed by
0.16 of a step. The code search took up the tank's own move: the half step's codes lie 4 acq steps
up and 4.589 tib steps down, 4 x 2.315 - 4.589 x 0.238 = 8.168 MHz lower at the pinned step's steps,
within 3 kHz of the measured move. So the codes are found consistently at either step; what misses
is the prediction itself, by 3.5 %: the tank is not an ideal LC (the coil's series loss, the
varactors' and the core's nonlinear charge, and the buffer), and the trapezoidal error is taken
at the oscillation's fundamental only. The slope half of R6 waits for the step run.

## The loop bench at eef3632, each corner

`signoff sim` of the loop bench at commit eef3632, one run a corner, the three corners and a fourth
run of the bench (the whole top ungrouped, at tt, stopped by its 90-minute slot) side by side on 8
cores, each ngspice single-threaded; times from the run logs:

| corner | open-loop stage (four search runs, two tib runs, seven DC seeds) | closed loop, about 96500 points | whole bench |
|---|---|---|---|
| tt | 8.5 minutes (search 17-18 s a run, tib 443-453 s, 43-44 a second) | 2966 s, 33 a second | 58.4 minutes |
| ss_hot | 9.6 minutes (tib 440-454 s) | 2993 s, 32 a second | 60.8 minutes |
| ff_cold | 13.3 minutes (tib 603-614 s, 32 a second) | 4188 s, 23 a second | 83.9 minutes |

ff_cold sets the CI time: 84 of the bench's 90-minute slot here, more than that in CI (Split,
below), and above design review R15's 60 minutes for the loop bench. The rest of R15 (the lock run and the 10 ps step run side by side from one
preset, and the tail bias seeded at its oscillating value so that div8 is released sooner) is not
built yet then.

The sampler bench (`make sampler`) is not run by CI: no row reads it yet (signoff notes "not run,
as no row uses them: sampler"). At tt it took 9.4 minutes (signoff sim at commit ec80d5f: an 18 ns
run, then two 182 ns sweeps side by side, on the 193 devices of div8, bbpd and retime).

## Split

Measured in the CI run of 728db63 (`.ci/run` on a clean clone, empty HOME, 8 cores, the same
machine as the runs above, nothing else running on it), times from the run folders' logs:

| stage | wall time |
|---|---|
| netlists and the behavioural loop (four cases, two at a time) | about 1 minute |
| loop bench at tt: search and tib runs (tib 566 s each, 34 a second), seven DC seeds, the closed loop (3434 s, 28 a second) | 68.2 minutes |
| loop bench at ss_hot, side by side with tt (closed loop 3363 s, 29 a second) | 69.3 minutes |
| loop bench at ff_cold, side by side: open-loop stage 16.2 minutes (tib 746-749 s, 26 a second), then the closed loop | stopped by the bench's 90-minute slot before its closed loop ended: its figures are not in this run |
| whole CI run | 91.1 minutes, SIGNOFF OPEN (loop_lock_tt and power met; every failure on the pending list) |

The ff_cold run does not fit: its closed loop needs about 70 minutes (4188 s in the signoff sim run
at eef3632 above) after an open-loop stage of 13-16 minutes, against the 90-minute slot, which
stayed at 90 then so that CI stays within 100 minutes (95 since 6955bd9: CI run of f959289, below). Its rows (loop_lock, thin_oxide_loop,
recovery_slope) are on the pending list, which says so, and their ff_cold figures come from that
signoff sim run. The next step is the rest of design review R15 (above), which also makes room for
the benches still to come (osc, varpair, qdiv, model).

### CI run of f959289

`.ci/run` on a clean clone of f959289 with ../shared beside it, empty HOME, this 8-core machine
with nothing else running for most of it: 91.0 minutes (user 279 minutes), rc 0, SIGNOFF OPEN
(spurs, power, loop_lock_tt, logic_bench, the four watchdog and retime rows and sampler_hysteresis
met; every failure on the pending list). signoff started every bench at once (its `signoff run`
began about a minute after `.ci/run`); finish times from the run folders:

| bench | runs | ended after (minutes of signoff run) |
|---|---|---|
| logic | 1 | 6 |
| model | tt, ff_cold, ss_hot | 9, 11, 13 |
| retime | 3 corners | 12 |
| sampler | 8 samples, all at tt (signoff judges a row's samples at tt) | 14 to 19 |
| loop tt | search, tib runs (872 s, 22 a second), closed loop (4016 s, 24 a second) | 84.3 |
| loop ss_hot | tib runs 815-832 s, closed loop 3925 s (25 a second) | 84.2 |
| loop ff_cold | tib runs 1059-1063 s (18 a second), then the closed loop | stopped by the 90-minute slot |

Up to 14 ngspice runs shared the 8 cores in the first quarter of an hour (each loop corner's and
each model run's two side by side), which slowed the loop's tib runs to 22 timepoints a second
against 31-44 alone. tt ended 5.7 minutes inside its slot, so the slot is 95 minutes since
6955bd9: CI then takes about 96 minutes, as ff_cold runs to its slot. The loop bench stays the
long pole: R15's 60 minutes is not met (pending, review_r15_ci_time).


### CI run of 764d9e4 (the project's CI)

The project's CI ran 764d9e4 (f959289 with the slot at 95 minutes and docs) and ended SIGNOFF FAIL
after 96 minutes (exit 2; its printout only in part): the spec check failed, and 96 minutes is the
loop bench's slot, so the loop at tt, whose row loop_lock_tt is met and not pending, had not
finished there, where it took 85 minutes on this machine (design failures, tools and flow).

### Scheduling

Since 05ff288 every bench off the loop's path lowers its own priority before it starts
(benches/ngspice.py, run_in_background: nice 10 for the sampler, model and divchain benches and
their ngspice runs; the logic bench the same), so that while signoff runs eight benches at once the
loop bench's runs, the longest path, are served first and the others take the cores left over.
The retime bench is a deck that signoff runs itself, at the normal priority; it takes about 2
minutes a corner. The slots of the lowered benches were raised to hold their waiting (model 50,
sampler 30, logic 40, divchain 20 minutes; the model's to 75 after the CI run of 6fa0e50, where it
ended at 39.3 minutes: about twice that, for a slower machine; to 95 with the 196 lock runs a corner of 181f3c1, 21-23 minutes a corner alone).

### CI run of 6fa0e50

`.ci/run` on a clean clone of 6fa0e50 with ../shared beside it, empty HOME, this 8-core machine with
nothing else running: 94.4 minutes, rc 0, SIGNOFF OPEN, 10 of 41 spec items passed (loop_lock_tt,
power, spurs, lock_time, logic_bench, the four watchdog and retime rows, sampler_hysteresis; every
failure on the pending list). Start and end of each run folder, in minutes of `signoff run`:

| bench | runs | start to end | notes |
|---|---|---|---|
| loop tt | 1 | 0 to 69.3 | search runs 16-22 s each, tib runs 593-606 s (33 a second), closed loop 3437 s (28 a second, 97651 points) |
| loop ss_hot | 1 | 0 to 68.9 | tib runs 592-596 s (33 a second), closed loop 3337 s (29 a second) |
| loop ff_cold | 1 | 0 to 93.3 | tib runs 816-820 s (24 a second), closed loop 4637 s (21 a second): 1.7 minutes inside the 95-minute slot |
| model | 3 corners | 0 to 36.5-39.3 | 30.1, 32.8, 32.8 CPU-minutes (model_cpu_min at tt, ss_hot, ff_cold) at the lowered priority |
| logic | 1 | 0 to 19.2 | 20 cases |
| retime | 3 corners | 0 to 5.5 | 1.7-1.9 minutes a corner |
| sampler | 8 samples at tt | 5.5 to 37.0 | 4.8-5.7 minutes a sample once running (the first waited: 11.8); 213 CPU-s of ngspice in sample 1 |
| divchain | 3 corners and 8 samples at ss_hot | 34.9 to 42.0 | 0.9-2.8 minutes a run |

Every bench but the loop had ended by 42 minutes; from there the three closed loops ran alone. The
loop bench is the whole of CI's length: at ff_cold its closed loop of about 97,700 points at 21
timepoints a second takes 77 minutes after a 15.5-minute open-loop stage. A slower machine stops it
at its 95-minute slot, and CI then ends at about 97 minutes with ff_cold's loop figures missing; the
rows they feed (loop_lock, thin_oxide_loop, recovery_slope) are on the pending list. R15's 60
minutes for the loop bench at its slowest corner is not met (pending, review_r15_ci_time).

The closed loop ran no faster at tt than in the CI run of 728db63 (28 a second) although retime
lost about 130 devices (7b9613e: the speed bench's grouped form went from 36.0 to 42.4 timepoints a
second on a 5 ns run, design notes, section 7): the 5 ns form has no d_cosim, no saved terminals
and no reference alignment, and the CI run's closed loop shares the machine with two more. Where the
closed loop's time goes at tt is not measured yet.

### The oscillator bench

The osc bench was designed to its line (8 CPU-minutes a run, 96 in CI: 3 corners x 4 samples): one
transient of 19.8 ns at the pinned step (about 8,080 timepoints, 12 code states) and three .ac
analyses in the same run. Measured (cpu_s, the CPU of the bench's ngspice runs: DC seed, transient,
.ac), on this machine shared with other runs (load 9 to 10 on 8 cores):

| run | CPU-seconds a run | transient |
|---|---|---|
| signoff sim, no mismatch, tt and ff_cold at 1c0a4c7, ss_hot at f251378 | 284.8, 341.3, 357.2 (tt, ss_hot, ff_cold) | 25, 34, 20 timepoints a second |
| signoff sim --corner tt,ss_hot,ff_cold --samples 4 -j 2 at 655ecb2 | tt 267.5-291.8, ss_hot 386.2-479.6, ff_cold 390.7-414.0 | 19-33 timepoints a second |

In CI that is 12 runs of 4.5 to 8.0 CPU-minutes, about 71 CPU-minutes against the line's 96 (each
run within its 8, ss_hot sample 4 by 0.4 s; the load moved the ss_hot runs from 386 to 480). Its slot
is 42 minutes: 3 x about 7 minutes of a run alone x 4 samples / 2 at a time, at the lowered priority.
At ss_hot about 100 of those CPU-seconds are the .ac analyses' operating points: each one whose codes
differ from the DC seed's (every bank off, mid codes) goes through ngspice's dynamic gmin stepping,
about 33 s (ss_hot sample 1, file times), against about 2 s an .ac at tt and ff_cold; dropping the
code nodes from the seed or source stepping in its place did not shorten it (a copy of that run's
deck run alone, not kept).

### CI run of bf3dbaf

`.ci/run` on a clean clone of bf3dbaf with ../shared beside it, `env -i` with an empty HOME, this
8-core machine, nothing else running: 84.3 minutes (18:44:04 to 20:08:21), rc 2 only because two
pending rows had nothing failing under them (detector_iq_trip and osc_hbt_vce: project rows with
samples and no `corners`, which signoff judges at tt only, where both hold; since then both rows,
and the other osc and detector rows, name all three corners, as the locked rows on the same benches
do: no new osc run, 16 more detector runs; `signoff sim` of the detector bench at ss_hot with 8
samples on the changed configuration: detector_iq_trip missed at sample 7, -0.5903 degree, 8
CPU-minutes). Every other item was as the pending list says. The netlists and the behavioural loop
took 2.9 minutes; signoff then takes its runs in the order of the rows, and the locked limits'
first rows are the osc bench's, so the osc bench's first eight runs took every core and the loop
bench started 8 minutes into signoff's run (18:54:55). Each bench's span, first file to last in its
run folders:

| bench | runs | from | to | minutes |
|---|---|---|---|---|
| osc | 12 (3 corners x 4 samples) | 18:46:57 | 19:05:20 | 18.4 |
| loop | 3 | 18:54:55 | 20:06:36 | 71.7 |
| varpair | 24 (3 x 8) | 18:55:06 | 19:25:54 | 30.8 |
| model | 3 | 19:21:33 | 19:55:15 | 33.7 |
| logic | 1 | 19:25:47 | 19:34:07 | 8.3 |
| retime | 3 | 19:25:54 | 19:30:48 | 4.9 |
| sampler | 8 (tt x 8) | 19:30:48 | 19:54:28 | 23.7 |
| divchain | 11 (3 + 8 at ss_hot) | 19:50:23 | 19:56:54 | 6.5 |
| detector | 8 (tt x 8; 24 since) | 19:54:30 | 19:57:18 | 2.8 |
| faults (retime on the patched copy, 3 corners) | 3 | 20:06:36 | 20:08:21 | 1.8 |

The loop's closed loops took 2849 s (tt), 2861 s (ss_hot) and 3435 s (ff_cold), at 34, 34 and 28
timepoints a second, against 3437 s at tt and 4637 s at ff_cold in the CI run of 6fa0e50 (the
closed loop without the trim loop since fd5e7ac). The benches off the loop's path ended 9 minutes
before it. R15's 60 minutes for the loop bench at its slowest corner are still missed (73 minutes
at ff_cold from its start), without the step run.

## The CPU table closed again (design review R15; R19 to R23 and the four items after them)

Before the settling, ten-cycle and step runs and the model's measured sources were written, the
table was closed again for every run that they and the items after them add (the measurement
tests; the sampler rows at every corner; the divider chain's samples at every corner; the qdiv
bench's trim; the drawn qdiv's own bench and the extracted qdiv in the decks that hold it; the
flow and the faults). Each line is at the slowest speed seen for its form, which is the CI run of
bf3dbaf's for the loop (closed loop 34 timepoints a second at tt and ss_hot, 28 at ff_cold; tib
runs 24-33): the machine of the CI run of 3fa3c58 ran the same closed loop at 77-88 a second (loop bench
at tt on 03ca2b3 and in the scratch copy with the ideal edge, 1264 and 1116 s for about 98,000
points; at ff_cold 1434 s), about 2.5 times as fast, so every figure measured here is scaled by
2.5 where the form's slowest speed is not known. A line marked "plan" is a budget, not yet met.

| bench or run | runs in CI | CPU-min a run (slowest) | CPU-min in CI | from |
|---|---|---|---|---|
| loop: search, tib runs, closed loop with the +10 ps step (10 + 40 cycles, the same length as before) | 3 | 69 (tt, ss_hot), 86 (ff_cold) | 224 | CI run of bf3dbaf; the closed loop's length is unchanged |
| loop: the model's step (benches/model_step.py) | 3 | 0.02 | 0 | about 1 CPU-second (the model step's own runs on branch modelstep) |
| loop: div8's release window (sampler.window) | 3 | 1.5 | 5 | 0.6 at the speed of the model bench's run at 7b00a0b |
| loop: the settling runs, two a corner, beside the closed loop | 6 | 8 to 39 | 120 | 198-938 CPU-s a run at the speed of settle.py's runs at f3086fd; the far ends of the window take 1000-1900 cycles of the wide gear |
| model: fit, noise, the disturbance (R22), the window (R21), jitter and spur runs, 48 lock runs | 3 | 39 (33 at bdd8da9 + 2.8 + 0.6 + the jitter sources) | 117 | model bench at bdd8da9, 6fc935d, 7b00a0b |
| osc | 12 | 4.5-8.0 | 71 | CI run of bf3dbaf |
| varpair | 24 | 3.1-4.5 | 95 | CI run of bf3dbaf |
| detector | 24 | 1.0 | 25 | detector bench at 949e92f |
| sampler, both ends of the reference's transition | 24 (every corner and sample) | 3.5 | 84 | 150 s of ngspice a run at the speed of the sampler bench's runs at 7c6c7b6 (branch refdrv), twice the one-end bench |
| retime, ref through the driver | 3 | 2.2 | 7 | 30 % more transient than the ideal edge (the retime bench's runs on branch refdrv) |
| divchain, 8 samples at every corner | 27 | 1.5 | 40 | divchain bench at ba0a685 |
| logic (26 cases), netlists, behavioural loop, measurement tests | 1 | 17 | 17 | logic bench at 90b4a57, scaled for 26 cases |
| qdiv bench with its trim | 24 | 3 | 72 | plan (the table's line) |
| the drawn qdiv alone over every trim code | 24 | 2 | 48 | plan |
| the extracted qdiv in the loop, osc and varpair decks | | +5 % of those | 20 | plan (capacitance only, no new nodes) |
| flow (OpenROAD, the logic) | 1 | 40 | 40 | plan |
| faults: the watchdog (retime, 3 corners), the logic's (logic bench), a circuit fault that moves a model row (the model bench, 3 corners), the layout's (DRC and LVS) | | | 5 + 17 + 117 + 5 = 144 | |
| all | | | 1129 | |

It does not close as sketched: 1129 against 800. The lines that must shed, each before its part
lands or is changed again:

| line | from | to | how |
|---|---|---|---|
| settling runs | 120 | 30 | the settling run's logic with the slew gear that boniq_ctrl now has (boniq_cosim ties it off): the model's lock runs pull a 900 ps landing in without loss of lock, where the wide gear alone takes 1000-1900 cycles |
| model | 117 | 75 | the lock runs' restarts of ngspice's step at each reference edge (design failures, the model) halved; the bench split in two (fit and noise; window and lock runs) |
| the model fault | 117 | 45 | the fault aimed at the first half of the split model bench (spur_dbc or jitter_ps), 3 x 15 |
| varpair | 95 | 48 | its own line: a code a quarter of a nanosecond on the bank, df/dC from 1-3 ns |
| sampler | 84 | 54 | the 50 ps end's decision bisection started from the 150 ps end's point (the ends agree to 0.04 ps; a first try broke the aperture fit, on branch refdrv) |
| loop | 224 | 190 | fewer device evaluations in the closed loop (R15: 60 minutes at the slowest corner) |
| osc, qdiv_cell, flow, extracted overhead | 179 | 150 | osc's .ac operating points at ss_hot (about 100 s a run); the flow at one corner's routing |
| all | 1129 | 785 | within the 800 |

In CI today: one +10 ps step a corner (its ten cycles before the step serve as the ten-cycle run);
the -10 ps step is the make target `step_minus` (loop bench at tt), whose results are recorded
here when it is run. Not run yet: `make step_minus`.

### CI run of d7356d6 (failed on the model bench)

`.ci/run` on a clean clone of d7356d6 with ../shared beside it, `env -i` with PATH, PDK_ROOT and an
empty HOME, this 8-core machine with three model-bench `signoff sim` runs beside it for its first
minutes: 35.1 minutes (01:46:27 to 02:21:30), SIGNOFF FAIL: the model bench stopped at every corner
(its jitter sources named bbpd's ref chain by net numbers that bbpd's final form had moved: design
failures), so jitter, lock_time and spurs had no figure; every other item as the pending list says,
loop_lock, loop_lock_tt, recovery_slope and power met, the planted watchdog fault caught. Each
bench's span, first file to last in its run folders:

| bench | from | to | minutes |
|---|---|---|---|
| osc | 01:47:03 | 01:53:09 | 6 |
| loop (3 corners: search, tib runs, the window's runs and the settling runs beside the closed loop with its step) | 01:49:37 | 02:20:30 | 31 |
| varpair | 01:49:41 | 02:09:40 | 20 |
| model (stopped at its jitter sources) | 02:07:15 | 02:16:47 | 9 |
| logic (26 cases) | 02:09:13 | 02:13:03 | 4 |
| retime | 02:09:41 | 02:12:15 | 3 |
| sampler (8 samples at tt, both ends) | 02:12:15 | 02:19:54 | 8 |
| divchain | 02:16:42 | 02:19:09 | 2 |
| detector | 02:18:15 | 02:20:42 | 2 |

The closed loops took 1186, 1147 and 1526 s (82, 85 and 64 timepoints a second at tt, ss_hot and
ff_cold), against 2849, 2861 and 3435 s in the CI run of bf3dbaf on the same code path: this
machine ran about 2.4 times as fast as that run's. The settling runs beside them took up to 1981
reference cycles (ff_cold, from -870.7 ps) and ended before their closed loop at every corner. At the
slower machine's speed the loop bench would take about 75 minutes at ff_cold, past R15's 60 (pending
review_r15_ci_time).

### CI run of 3fa3c58

`.ci/run` on a clean clone of 3fa3c58 with ../shared beside it, `env -i` with PATH, PDK_ROOT and an
empty HOME, this 8-core machine (three model-bench `signoff sim` runs shared it for its first 11
minutes): 54.8 minutes (02:33:55 to 03:28:40), rc 0, SIGNOFF OPEN, 21 of 47 spec items passed (every
failure on the pending list; loop_lock, loop_lock_tt, recovery_slope, power, jitter, spurs, lock_time,
logic_bench and the watchdog rows met), the planted watchdog fault caught. Each bench's span, first
file to last in its run folders:

| bench | from | to | minutes |
|---|---|---|---|
| osc | 02:34:35 | 02:47:10 | 12 |
| loop (3 corners, the step and the settling runs) | 02:39:08 | 03:19:28 | 40 |
| varpair | 02:40:08 | 03:05:31 | 25 |
| model (3 corners; 25.9, 31.8, 28.2 CPU-minutes) | 03:02:28 | 03:27:44 | 25 |
| logic | 03:05:25 | 03:09:28 | 4 |
| retime | 03:05:31 | 03:08:38 | 3 |
| sampler (8 samples at tt, both ends) | 03:08:38 | 03:22:00 | 13 |
| divchain | 03:17:56 | 03:22:21 | 4 |
| detector | 03:21:01 | 03:24:28 | 3 |
| faults (retime on the patched copy) | | | 1 |

The closed loops took 1586, 1602 and 1926 s (62, 61 and 51 timepoints a second), slower than in the
CI run of d7356d6 (1186, 1147, 1526 s) for the machine's load. The model bench now ends last but for
the faults: at the slower machine's speed (the CI run of bf3dbaf, about 2.4 times slower) the whole
run would take about 130 minutes, past the 100 the project keeps to; the CPU table's shed plan (above)
and R15's 60-minute loop are what bring it back (pending review_r15_ci_time).

### CI run of f175f10

`.ci/run` on a clean clone of f175f10 with ../shared beside it, `env -i` with PATH, PDK_ROOT and an
empty HOME, this 8-core machine with nothing else running: 61.2 minutes (06:18:45 to 07:19:59), rc 0,
SIGNOFF OPEN, 21 of 47 spec items passed (every failure on the pending list; loop_lock, loop_lock_tt,
recovery_slope, power, jitter, spurs, lock_time, logic_bench, sampler_hysteresis at every corner,
detector_duty_trip and the watchdog rows met), the planted watchdog fault caught. `make unit` (about
380 tests and the two planted measurement bugs on copies of the project) and the behavioural loop
took under 2 minutes before signoff. Each bench's span, first file to last in its run folders:

| bench | from | to | minutes |
|---|---|---|---|
| osc | 06:19:42 | 06:28:16 | 9 |
| loop (3 corners, the step and the settling runs) | 06:22:41 | 06:53:43 | 31 |
| varpair | 06:23:03 | 06:43:52 | 21 |
| model (3 corners; 25.4, 27.6, 23.8 CPU-minutes) | 06:41:22 | 07:05:12 | 24 |
| logic (71 cases, 447 s) | 06:43:03 | 06:50:30 | 7 |
| retime (12.5 ps step, 3 corners) | 06:43:52 | 06:54:17 | 10 |
| sampler (8 samples at every corner, both ends; 205.7-232.9 CPU-s of ngspice a run, 87.7 CPU-minutes) | 06:50:30 | 07:11:48 | 21 |
| divchain (3 corners and 8 samples at ss_hot; 27.6-34.6 CPU-s a run) | 07:08:40 | 07:10:39 | 2 |
| detector (8 samples at every corner; 36.9-52.4 CPU-s a run, 17.1 CPU-minutes) | 07:10:09 | 07:13:22 | 3 |
| faults (retime on the patched copy at 3 corners, at the 12.5 ps step) | 07:13:22 | 07:19:59 | 7 |

Against the CI run of 3fa3c58 (54.8 minutes): the sampler's rows at every corner add about 66
CPU-minutes (24 runs of 3.4-3.9 against 8 of 2.5), retime's finer step about 6 minutes of span in the
spec and 6 more in the faults, which run after every bench; the loop bench ended sooner (31 against 40
minutes) on a machine with nothing else beside it. The CPU table's lines change so: sampler 84 to
88 (measured), detector 25 to 17 (measured), retime 7 to 20 and the watchdog fault 5 to 20 (375-418
CPU-s a run on branch meas), divchain 40 as planned (6 today: samples at ss_hot only), logic 17 as
before: 1129 to 1157 as sketched, 785 to 813 after the shed plan, over the 800. What sheds it is the
plan above, with the retime step (12.5 ps, the finest that fits its slot, and still not converged:
pending retime_thin_oxide) to be set by a walk that converges rather than by more CPU. The harness's
machine ran the CI run of 3fa3c58 in 2800 s against 54.8 minutes here, so this run would take about
52 minutes there.

### CI run of 555e82b

The same `.ci/run` on a clean clone of 555e82b (the review's mends after f175f10: one reader for a
number in an ngspice log, the tests' shared placeholders, the logic bench's reset check as one task,
the detector's div2 from its cells only; no circuit changed), ../shared beside it,
`env -i` with PATH, PDK_ROOT and an empty HOME, this 8-core machine with nothing else running: 60.3
minutes (14:15:02 to 15:15:18), rc 0, SIGNOFF OPEN, 21 of 47 spec items passed in 3156 s, every
failure on the pending list, the planted watchdog fault caught in 410 s. Read from its values.csv
against the README's table from the CI run of f175f10, these came out the same: thin_oxide_loop,
recovery_slope, power, jitter, spurs, lock_time, retime_thin_oxide, divchain_exact, divchain_fmax,
divchain_fbb and divchain_thin_oxide at each corner; the osc bench's thin_oxide, osc_tank_q and
osc_hbt_vbc and the divider chain's mismatch rows by sample; and the ranges of sampler_offset,
sampler_budget, sampler_hysteresis, sampler_thin_oxide, div8_release, detector_iq_trip and
detector_duty_trip at each corner (the other rows' figures were not compared). Each bench's span, first file to last in its run folders:

| bench | from | to | minutes |
|---|---|---|---|
| osc | 14:15:51 | 14:22:45 | 7 |
| loop (3 corners, the step and the settling runs) | 14:18:37 | 14:49:25 | 31 |
| varpair | 14:18:52 | 14:38:56 | 20 |
| model (3 corners) | 14:36:49 | 15:00:23 | 24 |
| logic (71 cases) | 14:38:34 | 14:46:24 | 8 |
| retime (12.5 ps step, 3 corners) | 14:38:57 | 14:49:18 | 10 |
| sampler (8 samples at every corner, both ends) | 14:46:09 | 15:06:32 | 20 |
| divchain (3 corners and 8 samples at ss_hot) | 15:03:08 | 15:05:29 | 2 |
| detector (8 samples at every corner) | 15:04:59 | 15:08:28 | 3 |
| faults (retime on the patched copy at 3 corners) | 15:08:28 | 15:15:18 | 7 |

### CI run of 4e11728 (the repairs, not landed)

The same `.ci/run` on a clean clone of 4e11728 (six of the repairs of design review R20 and R26 to
R30 merged: bbpd, cml2cmos, retime, the amplitude table, the varactor bias with its quiet supply, the
differential banks; div8's redesign held back), ../shared beside it, `env -i` with PATH, PDK_ROOT and
an empty HOME: 22:02:36 to 23:24:15, 81.6 minutes (a loop bench at ss_hot ran beside it on two cores
from 22:42 to 23:01), rc 2, SIGNOFF FAIL: spec 17 of 47 items passed in 4428 s, the planted watchdog
fault caught in 428 s. The loop bench locked at ff_cold (lock point -0.02 ps, 25.481 mW) but not at
tt (lock point +0.68 ps; after the +10 ps step 14 held edges of the 15 wanted; 22.421 mW); at ss_hot
the loop bench (its tib run open_p18_a40_t34) and the model bench (its whole_1ns deck) found no
operating point, their DC sweeps lost at 24, 30, 60 and 120 steps. The model met jitter, spurs and
lock_time at tt (0.3027 ps, -63.04 dBc, 18.948 us) and ff_cold (0.2169 ps, -47.65 dBc, 18.314 us).
The osc bench's 12 runs: osc_hbt_vce at most 1.6492 V (met), osc_hbt_vbc up to 0.5426 V at ff_cold,
thin_oxide 1.4255-1.5781 V, osc_tank_q 6.660-7.699. main's design went back to 52d91bb's (the design
failures, repairs on the loop's path and the oscillator).
