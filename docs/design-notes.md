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

## 5. The logic (boniq_ctrl)

boniq_ctrl is one clk_log domain (ref/2) of ten files in lowRISC's style: `seq` (the sequencer),
`band_search`, `pi_filter`, `mash111`, `lock_det`, `recentre`, `trim_seq`, `regs` and the top.

**Crossings.** div8's state s3..s0 is a Johnson code: one bit changes a DCO/4 edge, so it is a
Gray code of the position 0..7 and a flop that samples it mid-change returns the old or the new
state. pi_filter holds the one two-flop synchroniser; every count (band search, count pull-in,
lock detector) comes from its `cnt_step_o`, the step of the state over a clk_log, mod 8. A
clk_log holds 16 DCO/4 edges at target, 0 mod 8, so that step read signed is the count error of
the cycle. The band search reads it in -3..+4 (13 to 20 edges a clk_log: the oscillator's 6.9 to
9.4 GHz over 243.75 to 256.25 MHz is 13.5 to 19.3), pull-in and the lock detector in -4..+3.
en and the comparators pass two flops. refok sets a flag asynchronously: when ref stops,
clk_log stops too, so no clocked logic could see it; `lock` is the lock flop and not that flag.

**Acquisition.** pvt: six trials, MSB first, 0.13 us each; acq: six trials with windows 0.13,
0.25, 0.5, 1, 1, 1 us. A window's count is the true error rounded up or down by the DCO/4 phase at
its ends, so a count of 0 says only that the DCO lies within one count of target, either side (31
MHz over the first acq window). The pvt search leaves the DCO at acq 32 up to a pvt step (34-47 MHz)
above target, inside that band, so an acq trial whose count ends at 0 counts on, seamlessly,
doubling its window, until its count is not 0 or it has counted 1 us (ACQ_WIN_MAX); the pvt trials
keep their 0.13 us, since their counts are compared trial to trial for direction. The band search
then ends 5.20 to 6.39 us after en (model bench's lock runs at 181f3c1, 196 a corner). Every count is checked against the range (13.3 to 19.5 edges a clk_log,
parameters to be set from the oscillator bench) and, between pvt trials four or more codes apart,
for its direction: the count must move against the code by at least 0.023 edges a code a clk_log,
a third of the smallest step the frequency plan gives at the bottom of the range. A dead tank
behind a free-running CML divider counts a plausible rate that does not move with the code; a
divider that drops edges at the top reads low where the tank is fast. Either way amp rises one
code and the search restarts (ERR.amp_retry); after four retries ERR.dco_fail and nothing is
locked until en falls. The amplitude follows the pvt code by a table (amp 6 at the top eighth of
the range up to 8 below the middle, a parameter; the values wait for the oscillator bench, pending
`amp_by_pvt`). Count pull-in ends when the count has held within +-1 for 1 us and the integral is
more than 12 codes from either tib end; while the integral is within 12 codes of an end, acq
steps one unit toward the target at most every 64 clk_log, and the count restarts with the step
(case 4). When acq is at its end too, or pull-in passes 16 us, acquisition restarts from the pvt
search (case 1). div8 is then held two clk_log and released on a ref edge.

**Lock.** After the release: the slew gear until the decisions first turn, then the wide gear for
GEAR clk_log (512, 4.1 us) and until the acq unit is measured, then the narrow gear. The slew gear
(design review R21) pulls in where div8's release landed fb, which its latency puts up to 900 ps
off ref at a corner (the sampler bench: -880..-380 ps at ff_cold): pi_filter's proportional step
of 32 tib codes (8 MHz, about 8 ps a clk_log) with the integral held at the count pull-in's
frequency, until fb crosses ref (at most SLEW_MAX, 1023 clk_log, which covers half an fb period at
12 codes of the smallest tib step). The wide gear alone pulled such a landing in on its integral's
ramp and overshot it by hundreds of ps, slipping DCO/4 cycles, so the count tripped loss of lock
or kept lock from rising. lock_det rests through the slew, so its count starts once fb is on ref,
and in the turn's own clk_log the wide gear already acts, so that the slew's 32 codes do not stand
in tib when lock_det starts (it would read tib at an end). `lock` rises when a 1 us window in the narrow gear had runs of
at most 24 equal decisions, a tib span of at most 2 codes and the count within +-1, and trim and
the acq measurement are done (case 3; trim runs during acquisition, from the start of count
pull-in). Loss of lock: the count since the wide gear began leaves +-2, a run longer than the run bound
(RUNBOUND: RUNMAX's slope x RATIO + offset, at least 48 decisions; below) in the narrow gear, tib within 4 codes of an end, or refok low: lock falls, the codes
hold (pi_filter's hold puts out the integral alone) and acquisition restarts from count pull-in.
The run bound must hold the specification's 10 ps reference step and still drop lock within 0.3 us of
a 1 MHz step of the DCO (the first cut's fixed 80 decisions did the latter and tripped on the former:
design review R31; below). After a re-centre the run check rests for 2 us: the narrow gear's integral then takes up
the error of the measured ratio (2.8 % in the bench) in one run of up to 190 decisions, with fb
within 4.1 ps of ref; the count and tib checks go on.

**Re-centre (R5).** Once a lock, in the wide gear: once its decisions balance, average the integral over
whole limit cycles (below), step acq one unit the way that moves tib toward its middle, settle, average; the
difference is the acq unit in tib codes (4 to 24 accepted, else 10 and ERR.ratio_err). In lock,
when tib comes within 12 codes of an end, acq steps one unit and pi_filter loads the integral
moved by the ratio at the same clk_log edge, then 64 clk_log pass before the next.

**Trim (R2, R16, case 2).** Duty of I and of Q side by side, then skew, each by successive
approximation over an offset-binary word, once in each chop state; the result is the mean of the
two flip codes, rounded. Each trial waits 8 clk_log after a change (the detectors' average
settles in 20 to 27 ns) and takes the majority of three comparator decisions. Summing decisions
of both chop states instead would tie for every error smaller than the offset.

**iq_det's chop (R1, R16).** chop_q = 1 exchanges I and Q between the detector's two input paths,
Q onto the path that carries I in chop 0 and -I onto Q's: a delay between the paths then adds to
the phase in both chop states while the skew changes sign, so the mean of the two flip codes
cancels the delay as well as the offsets (swapping only q_p and q_n cancelled the offsets alone).
The detector's sign against skew still turns over with the chop, as trim_seq's `cmp XOR chop`
reads it (detector bench at 949e92f; design failures, I-Q detector's chop).

**The detector bench on qdiv's drive (R25).** The detectors are judged on qdiv's outputs as the IP
has them: each phase its rppd load to vcc fed by qdiv's 1.1 mA tail current, steered so that the
node, loaded by div2, the three detectors and 30 fF, has qdiv's 67-68 ps edge (qdiv on the tank:
68.8-69.9 ps; the bench's swing is 7-19 % under qdiv's). Every trip point is taken on the
simulated skew or duty, between two states that bracket it at most 1.25 degree or 0.625 % apart,
the I-Q detector's with both phases at 50.00 % duty; a trip point not bracketed after two
bracketing runs stops the bench. On that drive the duty detectors' chopped trip stays within
0.08 % at every corner and the I-Q detector's misses +-0.3 degree in 4 of 8 samples at every corner
(detector bench at 25e02fb, 8 samples a corner; design failures, detector bench on qdiv's drive).

![tt sample 3: the I-Q detector's states at 50 % duty, each chop state's trip (x) between its
bracketing pair, and the first run's states at the source's own duty](detector_brackets_tt.png)

**pi_filter** gained `hold_i`, `load_i` and `load_word_i` and exports its integral, its count
step and its count error; boniq_cosim ties the new inputs off, and `make behavioural` still locks
all four cases (see the commit of boniq_ctrl).

**What the logic bench shows and does not.** The bench (`logic`) runs the RTL against a
behavioural macro written in its testbench: the DCO from the frequency plan's steps, div8's
release as drawn, retime's pairing of decisions, and detectors with the gains of their leaves. It
shows the sequence and its checks; it is not the macro's timing (lock times there are not the
`lock_time` row, which is the model bench's). The range, direction and amplitude parameters are
the frequency plan's until the oscillator and divider-chain benches measure them.

Run: `signoff sim signoff/boniq.toml logic` at commit 90b4a57 (run folder
build/signoff/boniq.sim.logic): lint clean, synthesis 4761 cells with 631 flops and no latch,
20 cases passed (`failures = 0`, row logic_bench met), 5.4 minutes wall and 11.7 CPU-minutes.

**Run bound, acq measurement and trim range (design review R31 to R33).** The first cut had a fixed
run bound of 80 decisions, a fixed 1 us of settling before the acq measurement and 3-bit trim words.
- Loss of lock's run bound follows the tib step through the measured ratio: RUNMAX holds a slope
  (decisions a tib code of RATIO, 4.4 fixed point) and an offset, reset to 9.75 x RATIO, and the
  bound in use reads as RUNBOUND: 83-86, 95-97 and 128-131 decisions at 287, 250 and 187 kHz
  (the measured ratio differs a little from run to run). A 10 ps reference step took runs of 57-70,
  67-83 and 73-110 decisions over 14, 12 and 14 seeded runs there, each run at least 1.21, 1.16
  and 1.18 times under its bound (the logic bench's step cases, `signoff sim signoff/boniq.toml
  logic` at 4b3661c: 71 cases, failures = 0); the run_bound case (a 1 MHz step of the
  DCO) still drops lock within 0.3 us of fb passing 10 ps, which leaves no room for more margin
  (design failures, the 10 ps recovery run). The bound never falls under twice the lock
  criterion's run (48), the hysteresis between lock and its loss.
- Lock's "integral settled" is the integral's own span over the 1 us window, at most 0.25 code
  (tib's span, at most 2 codes, read 3 for a settled integral whose fraction straddled an
  integer).
- The acq unit is measured in the wide gear only once its decisions balance (a sliding window of
  64 decisions within +-8, after at least 32 clk_log), over whole limit cycles (the integral
  summed until the decisions since the start are back within +-2 of zero, at least 64 clk_log,
  then divided by the count); at most 8.2 us, else the nominal ratio and ERR.ratio_err. Over the
  bench's cases the ratio lands within 0.8 % of its DCO's own (13.33 against 13.36 at 187 kHz,
  8.64 against 8.71 at 287 kHz), against 7.98 to 10.18 for 10.0 before.
- acq reaches its bank from band_search's register as tib does from pi_filter's, so at a
  re-centre both change at one clk_log edge (the re-centre cases check every one).
- Trim words of 6 bits a side (+-63 codes: +-6.3 % of duty at 0.1 %, +-8 degrees of skew at any
  step from 0.127 degree). A search that ends on an end code in either chop state sets
  ERR.trim_duty_range or ERR.trim_skew_range and STATUS.trim_fail, leaves STATUS.trim_done low,
  and keeps lock low while trim is on (the loop tracks and re-centres meanwhile; CTRL.trim_en
  low or a trim override lets lock rise). The model's lock runs drive the comparators from a
  divider with no error.
- The reset case holds every input but refok at X through reset (from power-up, and for 1 us
  while locked) and finds no X or Z on any output; every case checks the outputs for X or Z from
  its reset on.
- The model bench's lock runs with this logic (`signoff sim signoff/boniq.toml model --corner C`,
  one corner at a time): lock_time 17.510 us at tt (commit 4b3661c), 17.278 us at ss_hot and
  17.380 us at ff_cold (commit 9fd05b6, whose RTL differs from 4b3661c in comments only), the
  worst of 48 runs each, no run releasing div8 more than twice; the CI run of 3fa3c58 gave 18.152
  / 15.417 / 15.717 us. Jitter and spurs (0.3513 / 0.4309 / 0.2781 ps, -64.10 / -65.26 / -63.63
  dBc) are those of runs through boniq_cosim, which these changes do not touch.
- Run: `signoff sim signoff/boniq.toml logic` at 374ac88 (two simulations at a time,
  BONIQ_LOGIC_JOBS=2): lint clean, synthesis 6679 cells with 771 flops and no latch, 71 cases
  passed (`failures = 0`, row logic_bench met), 342 s of bench wall time; every case line the same
  as at 4b3661c but for its seconds.

## 6. The sampler and the fb path (design review R13, R14)

The first cut's bbpd compared fb, delayed by a skewed inverter pair, with a 0.75 V reference, so
its decision instant moved with fb's edge rate, the reference and the corner. The second cut was a
StrongARM that compared fb with its complement fbb through two identical four-inverter chains,
with ref on the tail through a two-inverter chain sized so that, at tt and on an ideal 20 ps ref
edge, the chains' difference equalled the StrongARM's own lag behind its clock (a few tens of ps:
the input pair integrates from the tail's turn-on until the latch takes over). That sizing held
at one edge and one corner only (design review R20).

bbpd is now a StrongARM clocked by ref that races fb's rising edge against ref's own. ref, fb and
fbb each pass the same four inverters (3.6/2.4, 0.45/0.3, 1.2/0.8 and 2.4/0.15 um) into the same
load: refi drives the right input device, the tail and the precharge and equaliser gates; fbi the
left input device and gate dummies of the tail and the pmos gates (2.0 um nmos, 1.3 um pmos, gates
on the rails); fbbi dummies of all of it; refb, the ref chain's third inverter, drives the two nmos
that hold pi and ni, and the other chains' third inverters carry dummies of them. The two halves then differ in nothing but which edge
comes first, and the sampler's lag behind the tail's turn-on is common to both, so it no longer
enters the decision point. The first stage's pmos is 1.5 times its nmos, which puts its DC trip
point at vdd/2 at every corner (0.599, 0.566 and 0.634 V against 0.600, 0.570 and 0.630 V), and it
drives a fanout of 0.2, so it switches within a few ps of its input crossing vdd/2 and follows the
pin's edge as little as it can; the last stage's nmos is the least (0.15 um), so refi and fbi rise
sharply into the pair and fall slowly, which softens the kick of the devices turning off on the
floating internal nodes. fbb is no longer decided on: its chain keeps div8's twin drivers equally
loaded, and fbb carries a dummy of retime's gate load on fb (4.5/2.95 um). ref carries no dummy: a
load on ref slows its edge at the pin, which the first stage follows (design failures, bbpd's input
chains). While ref is low, pi and ni are held at vdd less a threshold by 0.6 um nmos from vdd on refb: they
come on before the tail turns off and go off before it turns on, so neither edge of ref leaves them
floating at a rail to be kicked past it; on and op each load one inverter,
and the inverted outputs set and reset a cross-coupled inverter pair through 1 um nmos, so the
latch has no series node to float. bb keeps its meaning: 1 when fb rose before ref, held until the
next decision.

div8 is a Johnson counter of static master-slave flops (a transmission gate into an inverter held
by a 0.15/0.5 um keeper, no floating node) in place of TSPC. fb and fbb come from twin flops A and
B, which take s0 and not s0 on the same ck edge as flop 1, then through identical two-stage
drivers (2.4/1.2 then 6.4/3.2 um) into the top's 10 fF wire on each. Two things decide whether
the twins really switch together. First, a flop's 1 and 0 must pass equally fast: the slave gate
is 0.4/2.0 um and the output inverter 1.2/1.6 um, because a 1 passes through the gate's pmos and
a falling output needs its nmos. Second, the clock: ck drives one 8/4 um inverter into ckn, and
ckp comes from ckn through a 12/6 um inverter, so ckn leads ckp by an inverter at each edge, which
for the counting flops is hold margin (section 12). The release latch C, open while ck is high,
takes the release on ck's falling edge (section 12). The strong drivers keep
retime's gate load on fb from slowing fb much; bbpd gives fbb a dummy of that load, and what
remains between the twins shows as fbb_skew_ps.

The sampler bench (benches/sampler.py) measures all of this at one corner and one mismatch
sample a run: the chain with retime for fb's edges, the kickback and the landing; div8 alone to
bisect the release boundary; div8's last stage and bbpd for the decision point after a 1 and
after a 0. Its figures, corner by corner, are in the pending list (each with its run).

Since design review R20 every deck of the bench takes ref as the chip gives it: a source whose
10-90 % edges take 50 or 150 ps, the two ends of the ref pin's stated transition (datasheet, ports),
through 500 ohm into the kit's sg13g2_buf_4 on its own supply, then 44 ohm and 20 fF of wire (100 um
of Metal2) to the pin (benches/ngspice.py, reference_driver). The bench runs at both ends and prints
each figure at each end (offset_ps_t50, offset_ps_t150, ...); the rows read the worse of the two
(the larger in magnitude, sign kept, where the row is two-sided). Every edge and error is taken at
the pin. The release is bisected at the 150 ps end; at the 50 ps end two runs at that bisection's
last bracket show whether the count's start jumps in the same 31 ps of ck phase, and only where it
does not is it bisected again (at tt it did in every sample). The decision bracket is +-40 ps with
60 ps preconditioning errors, six runs to 1.25 ps.

At the pin ref is the buffer's own edge, nearly the same at either end: at tt it rises in 69.0-73.7
ps and falls in 55.2-56.7 ps from the 50 ps source, 69.7-74.3 and 56.3-57.8 ps from the 150 ps
source, over the 8 mismatch samples; what the source's transition changes is the driver's delay,
101 and 134 ps without mismatch. bbpd therefore decides at the same point at both ends, within
0.04 ps in every sample. Against the ideal 20 ps edge the second cut's point moved by about +19
ps: -1.88 to +17.50 ps at tt without mismatch; offset_ps +4.37 to +25.01 ps over the 8 samples,
the worse end, against -10.63 to +8.12 with the ideal edge; +35.00 / +34.99 and +15.63 / +15.60 ps
at ss_hot and ff_cold without mismatch (sampler bench at 7c6c7b6; the ideal-edge figures at
6a8ecab and 32aa0ec). That was design review R20's failing case: its ref chain was sized for the
ideal edge at tt.

With the racing StrongARM, its identical chains and its held pi and ni (commit 58757e9, sampler
bench without mismatch) the point is +3.13 ps at tt, +4.38 ps at ss_hot and +1.87 ps at ff_cold,
the same at both ends of ref's transition within 0.01 ps, with a hysteresis of 0.00-0.01 ps and a
kickback into fb and fbb of 0.02-0.03 mV. What is left comes from the edges at the pins, which
bbpd does not set: ref rises in 88.1 / 119.9 / 65.3 ps and fb in 61.4 / 85.0 / 45.3 ps at tt /
ss_hot / ff_cold, and the first stage still switches a little later on the slower edge. The +-4 ps
aim is met at tt and ff_cold and missed at ss_hot by 0.38 ps. bbpd's own worst thin-oxide pair is
1.3220 / 1.2652 / 1.3724 V (1.3475 V at tt before); the bench's largest are div8's, as before.
Over 8 mismatch samples at tt the point lies at -3.15 to +6.27 ps (3 outside +-4 ps; the second cut
gave +4.37 to +25.01), the hysteresis at 0 to 1.26 ps (the bisection's step), bbpd's own worst pair
at 1.3100-1.3324 V (signoff sim --samples 8 -j 3 at 58757e9). The four inverters a chain cost CPU: 184.9 against 150.8 ngspice CPU-seconds
at tt without mismatch. The forms tried on the way are in the design failures (bbpd's input chains).

Both ends cost twice the ideal-edge bench's CPU: 150.8 against 75.6 ngspice CPU-seconds at tt
without mismatch, the two benches run side by side (commits 7c6c7b6 and 6a8ecab), and 148.5-158.3 s
a run under mismatch. The decision bisection (44 s an end) is repeated at both ends; only the
release's is shared. A shorter bisection at the second end, about the first end's point, left the
aperture's fit without spread (design failures, reference driver).

The model bench takes its sampler from the same bisection (sampler.decision_points, at the 150 ps
end), so its offset and hysteresis follow: +17.50 / -1.25, +34.99 / -1.25 and +15.60 / 0 ps at
tt, ss_hot and ff_cold. With them its rows stay met: jitter 0.2302 / 0.2487 / 0.2419 ps, spurs
-58.46 / -55.62 / -66.03 dBc, lock_time 16.841 / 18.223 / 17.567 us (model bench, signoff sim at
each corner at commit 6d37ea3, the benches as at 7c6c7b6).

The bench's clock and s0 (design review R25). div8's ck comes from cml2cmos's own output stage,
its last two inverters (2/1 um each) copied from cml2cmos's netlist, on vdd with ck2g's 10 fF,
from a 25 ps source edge that stands for cml2cmos's first inverter; in the decision runs s0 is flop
0's own output (a copy of flop 0, loaded by a copy of flop 1, its D moved while its master is shut).
At div8's pin ck rises in 63.2-67.7 / 87.8-93.0 / 44.4-48.0 ps and falls in 58.6-62.1 /
84.6-90.0 / 44.8-47.2 ps at tt / ss_hot / ff_cold over 8 samples, against the 20 ps of the ideal
source. Without mismatch at tt (signoff sim --samples 0 at a948b72) the decision point stays at
+3.13 ps, the hysteresis 0.01 ps, the largest thin-oxide pair 1.3445 V (1.3453 before), the aperture
1.407 ps (1.263), and the release window moves to -208.4..+291.6 ps (-228.9..+271.1 at 58757e9):
the stage's delay and slower edge move div8's latency. At ss_hot flop B takes the ck edge after
flop A's, with or without mismatch (fbb_edge_ps 438.9 ps without; design failures, the sampler
bench's sources). The rows at the three corners, 8 samples each (signoff sim --corner C --samples 8
-j 3 at a948b72):

| row (limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| sampler_offset (+-4 ps) | -3.15 to +8.75 (2 outside) | -3.13 to +13.16 (4 outside) | -3.14 to +5.66 (1 outside) |
| sampler_hysteresis (8 ps) | 0 to 1.26 | 0 to 1.25 | 0.01 to 1.26 |
| sampler_budget (4 ps) | 0.63 to 9.37 (3 outside) | 0.63 to 13.16 (5 outside) | 0.62 to 5.66 (2 outside) |
| sampler_thin_oxide (1.32 V) | 1.3406 to 1.3468 | 1.2683 to 1.2801 | 1.5084 to 1.5187 |
| div8_release (250 ps) | 285.9 to 306.8 | 552.8 to 593.0 | 846.2 to 861.2 |

The thin-oxide walk's step is converged: at tt without mismatch the largest pair is 1.344457 /
1.344418 V at the pinned 2.5 ps (land runs at the 50 / 150 ps ends) and 1.344476 / 1.344445 V at
1.25 ps (BONIQ_SAMPLER_HALFSTEP=1), 0.02-0.03 mV apart, with the other figures within the
bisections' steps (offset +3.12 ps, release -208.5..+291.5 ps, aperture 1.427 ps; signoff sim
--samples 0 at a948b72, both). A sample now takes 236-261 ngspice CPU-seconds at tt on a shared
machine (206-216 with fewer runs beside it), against 148.5-158.3 before: the decision runs carry
flops 0 and 1 and the clock stage (decision 77-100 s an end at tt without mismatch).

## 7. retime of lean static flops, and its watchdog (design review R12, R14, R15, R18)

retime keeps its ports, their order and their timing: clk_log = ref/2 toggles on ref's rising
edge; bb0 takes bbpd's decision on ref's falling edge, 2 ns after the decision on the rising
edge, and bb1 takes bb0 on the same edge, so at a clk_log rising edge (bb1, bb0) holds the
decisions of the two ref edges before it; the watchdog samples clk_log on fb's falling edge.

It is drawn of transistors: 127 thin-oxide devices, against about 260 in the seven kit flops
sg13g2_dfrbp_1 and kit gates it replaces (the kit flops' cost and stress: design failures,
retime). Each flop is div8's: a master-slave pair of transmission-gate latches, each latch an
inverter held by a weak keeper inverter (0.15/1.0 um), so every node is driven in both clock
phases and none rests on its charge. The clock phases are made once a clock domain and shared: rn
and rp from ref, fn and fp from fb, each by a least first inverter (0.3/0.15 um) whose load slows
its edge, and a second at L 0.26 um. The pass gates are the least devices (0.15/0.13 um), since a
pass gate that turns off leaves part of its channel charge on the held node. The watchdog's "not
all equal" is ok = (q1 xor q2) or (q2 xor q3), made of pass-gate multiplexers from driven nodes
(q1, q2, its complement, q3) and selected by the flops' true and complement nodes: every node of
it is driven through an open gate at all times, where a static gate of series stacks leaves a
stack node floating (in a first deck of this design, an and-or-invert gate's stack node between
its q1 and q2 devices was kicked to -0.26 V and 1.34 V, 1.60 V across a device at ff_cold; the
deck was not kept). x12b, the complement ok's stage needs, is a multiplexer of its own (q1 xnor q2):
an inverter on x12's fast edge overshot (1.4094 V at ff_cold, retime bench at f9f7dd0). bb, whose
edge in the bench is an ideal 20 ps, meets a least inverter (bbn) before flop A rather than A's held
node (A's master inverter overshot: 1.3435 V at tt, same run); A and B hold the decision inverted,
and bb0 and bb1 come from output inverters of 0.6/0.3 um for the logic's inputs. refok's flop K
is cleared where it costs least: a nand with rsti in its master (K takes 0 on every fb edge in
reset) and a nor with rst at its output (refok low at once), rst and rsti from rst_n through two
least inverters. fb carries gate on the rails (4.2 +
2.8 um) beside the first inverter, so that its load stays near the first cut's inv_4 (7.4 um of
gate) and div8's fb edge and landing stay as the loop was tuned. The sheet was drawn, then
matched by netgen against the deck its sizes were chosen in (Circuits match uniquely, no
property errors).

The watchdog: q1, q2, q3 are the last three samples of clk_log, one an fb cycle. While ref runs,
clk_log changes every fb cycle; refok falls, registered on fb, when the three samples are equal,
that is when the clk_log edges within each of the last two fb cycles were even in number (none
while ref is stopped), and rst_n clears it. By construction (not simulated) it does not fire for
fb between 2/3 and 2 times ref: above 2/3, no fb cycle holds two clk_log edges twice running;
below 2, every two fb cycles hold an edge. The first cut's condition (every pair of samples
alternates) fired on any two equal samples, so at any offset of fb from ref.

Bench retime (benches/retime.sp, post benches/retime_post.py): ref stopped for 1 us and
restarted, fb an ideal 250 MHz clock locked to ref, bb an ideal decision 250 ps after ref. Since
design review R20 ref comes from a source of 150 ps edges (10-90 %, the slower end of the ref pin's
stated transition) through the project's reference driver (500 ohm, the kit's sg13g2_buf_4 on its own
supply, 44 ohm and 20 fF of wire; benches/ngspice.py's reference_driver, written out in the deck,
which signoff runs itself and gives the kit's buffer because the deck instantiates it; a test holds
the deck's lines to the driver's). The source is two pulse trains of 50 and 70 counted pulses in
series, where a gated B source stood. Every ref edge is taken at the pin: the post script finds
ref's last edge before the stop and its first after it there. The source leads fb by 114 ps
(tdrv), so that ref's rising edges at the pin meet fb's 50 % points at tt; the lag left at each
corner is printed. signoff sim at commit 7c6c7b6, one run a corner (the ideal-edge figures of commit
7b9613e in brackets):

| figure | tt | ss_hot | ff_cold | row, limit |
|---|---|---|---|---|
| refok_fall_fb_cycles | 3.097 (3.091) | 3.126 (3.127) | 3.071 (3.059) | watchdog_fall, at most 64 |
| refok_drops_in_lock | 0 | 0 | 0 | watchdog_quiet, 0 |
| refok_return_ns | 6.24 (6.25) | 6.29 (6.36) | 6.19 (6.18) | |
| refok_return_fb_cycles | 1.559 (1.562) | 1.574 (1.589) | 1.548 (1.546) | watchdog_return, 0 to 64 |
| retime_errors | 0 | 0 | 0 | retime_pairs, 0 |
| retime_margin_ns | 1.93 (1.89) | 1.86 (1.89) | 1.97 (1.97) | |
| thin_ox_vmax_v | 1.3141 (1.3174) | 1.2761 (1.2866) | 1.3851 (1.4064) | retime_thin_oxide, at most 1.32: met at tt and ss_hot |
| ref_pin_rise_ps, ref_pin_fall_ps | 85.1, 78.7 | 94.4, 78.4 | 75.2, 73.5 | |
| ref_pin_lag_ps (ref at the pin after fb) | -0.3 | +34.3 | -22.6 | |
| ngspice transient, two corners side by side | 56.3 s | 60.2 s | 42.7 s | |

ref's edges at the pin read slower here than in the sampler bench (71-73 ps rising at tt) because
this deck's step may grow to 200 ps between edges, so its 10-90 % points are interpolated more
coarsely: the tt run's own deck, run alone for its first 40 ns at a 2.5 ps maximum step, gives
65.4 ps rising and 52.0 ps falling, against 85.4 and 78.6 ps at its 200 ps step (ngspice at commit
7b838f1, not kept); with retime's load alone the pin's edge is faster than in the sampler bench,
whose ref also drives div8 and bbpd. The figures are printed, not judged. With the ideal edge the transient took 35.3 s at tt
(signoff sim at 6a8ecab, beside one sampler run); with the driver 45.5 s in the same setting (the
deck with tdrv at 125 ps, just before 7c6c7b6): the buffer's edges hold small steps at every ref edge.

With the kit flops (commit 5bb42bf) the same bench read 1.4586, 1.3787 and 1.5205 V and took 3 min
44 s, 3 min 20 s and 3 min 48 s; the watchdog and retiming figures were within 0.06 fb cycles and
0.1 ns of these.

The sampler bench at tt without mismatch (signoff sim `--samples 0`), with the kit flops
(commit 764d9e4) and with these (7b9613e): fb rises in 51.9 and 48.1 ps and falls in 42.2 and 41.8
ps (10-90 %); at ck phase 0 fb lands +118.2 and +119.8 ps from ref; the decision point is -1.88 ps
in both, hysteresis 0.01 ps; div8's release window -241.9 to +258.1 and -240.4 to +259.6 ps. The
bench's thin-oxide figure fell from 1.4416 V (on the kit flop W1, xret.xw1.xn5) to 1.3452 V, now
on bbpd's input pmos (xbbpd.xmip), with retime's own worst at 1.3157 V (the ref phase inverter
MR2n); at ff_cold (7b9613e only) 1.5127 V on div8's nand (xdiv8.xmg0c), bbpd 1.5021 V (xbbpd.xmpr1),
retime 1.3754 V (MR2n). fb's load, gate on the rails, has no Miller part, so fb rises 3.8 ps faster
than into the inv_4; the landing moved 1.6 ps.

The speed bench at tt (forms retime, sampler, grouped; signoff sim), in timepoints a second, each
pair run back to back on a machine shared with other runs (load 13 to 20 on 8 cores, so only the
ratios within a pair compare):

| pair | grouped (closed loop) | sampler | retime |
|---|---|---|---|
| kit flops 764d9e4, then f9f7dd0 (119 devices) | 22.2, 27.2 | 60.1, 87.5 | 123.0, 306.8 |
| kit flops 764d9e4, then 7b9613e (127 devices) | 36.0, 42.4 | 110.1, 159.1 | 250.1, 512.9 |

The closed loop runs about 1.2 times faster, the sampler form 1.45 times, retime alone 2 to 2.5
times.

Thin oxide is met at tt (by 2.6 mV) and at ss_hot, not at ff_cold, and no node floats any more:
what is left is fast edges past the rails. At tt the largest stress is on MOu, the pmos that pulls
ok up (ok against x12b); at ss_hot and ff_cold on K's master pass gate MKmtn (ok against fp). At
ff_cold fp, from the second fb inverter (L 0.26 um), goes about 0.12 V past the rails, kicked by
the data edges that the overlaps of the pass gates it drives couple into it, and those pass gates
read 1.38 to 1.41 V (a development run of the same netlist, not kept). Larger keepers' gates (L 1.5
um), a series resistor on bb, longer pass gates and a long-channel ok stage were each tried in
development decks (not kept): each moved the peak to another node or broke the toggle or the
watchdog at a corner.

Since design review R25 the retime bench drives fb and bb from the stages that drive them in the IP
and loads retime's outputs with the logic's first stage: fb from a copy of div8's two output
inverters, beside a copy of bbpd's first fb inverter; bb from a copy of bbpd's output latch with its
set and reset drivers; bb1, bb0 and refok into kit flops (sg13g2_dfrbp_1) clocked by clk_log, and
clk_log into a kit sg13g2_buf_4. fb rises in 82.9 / 44.9 ps and falls in 73.1 / 40.8 ps at the pin
(10-90 %), bb in 130.2 / 65.6 and 55.8 / 31.5 ps at ss_hot / ff_cold (ngspice.transition_time on the
run folders of the runs below). With them (signoff sim at each corner, step 12.5 ps, commit 2684db0;
tt from the halving run at 12.5 ps, the same deck but its comments): refok falls 3.108 / 3.153 /
3.075 fb cycles after ref stops and returns in 1.564 / 1.589 / 1.547 at tt / ss_hot / ff_cold, never
drops in lock, no retiming error (margin 1.909 / 1.882 / 1.929 ns); thin_ox_vmax_v 1.3058 / 1.241 /
1.3713 V, at every corner on xmxcp (q3 against q2), against 1.3141 / 1.2761 / 1.3851 V with the
ideal fb and bb at the 200 ps step (commit 1b99992). The step is not shown converged: halving it at
tt from 100 to 3.125 ps read 1.2987, 1.2987, 1.3084, 1.3058, 1.3101 and 1.3116 V (the deck's
comments); from 25 ps down the worst is one race 4.1 ns after ref stops, where q2 dips to -0.07 V as
q3 rises. The planted fault (the watchdog on ref's clock, applied to a copy, the same run at tt)
reads 250.503 fb cycles against watchdog_fall's 64.

## 8. The phase-domain model (bench model)

The model reads as the loop's equations, one block a file under model/ (Kundert's phase-domain
form). The DCO (model/dco.va, Verilog-A through OpenVAF, continuous-time only) integrates its time
ahead of an ideal 8 GHz clock on a capacitor node, adv = 1e12 ∫ (f − fnom)/fnom dt in ps, with
f = 1/sqrt(lc0 + lc_pvt·pvt + lc_acq·acq + lc_tib·tib + lc_tfb·tfb) + nf: the tank's LC product is
linear in each bank's code; the tfb pair is the tib pair's cell on a coupling of its own
(spice/tfb_bank.sp: 8 units on one 3.5 µm cmim), so its step is measured on its own bank, not
taken as tib's (design review R23; until then lc_tib stood for both). The dividers (model/dividers.sp) keep time: lead = adv − tdiv + tshift + n_div. The
sampler (model/sampler.sp, XSPICE) decides bb = [lead + offset + n_ap + kick/2·(2·bb_prev − 1) > 0]
at ref's edge; kick carries the measured hysteresis (the threshold moves toward the last
decision), and retime's two decisions a clk_log and clk_log = ref/2 are XSPICE flops with set
delays. The logic is the RTL through d_cosim (Icarus); the bench's one entry LOGIC names it
(rtl/boniq_cosim.sv for the jitter runs: pi_filter and mash111 with a gear counter; the lock runs, below, run boniq_ctrl). qdiv adds its jitter to the
4 GHz phases outside the loop. Each noise source is its own seeded trrandom.

The bench (benches/model.py) measures at its corner, in this order: the banks' gains and the tib
step on the search top (five open-loop runs of 9 ns, every bank grouped); the sampler (div8,
bbpd and retime on an ideal 2 GHz clock, fb swept through ref up and down in 3 ps steps); the
dividers' delay; 1 ns of the whole top for its speed; and the DCO's phase noise (until design
review R23 only while the CPU budget allowed, with the architecture's target in its place otherwise;
now always, and the bench fails where it is not measured): its impulse sensitivity h(x) = dφ/dq from 24 differential kicks of 5 fC in one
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

With the R13 sampler in the project (bbpd on fb and fbb; the model bench now reads its decision
points through the sampler bench's own bisection, 1.25 ps brackets), the same bench gave, at
9c69f3e (tt, ff_cold) and 051737f (ss_hot), one corner a run:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| sampler offset, hysteresis | −1.88, −0.01 ps | +5.62, 0 ps | +3.12, 0 ps |
| DCO L(1 MHz), ISF and .noise | −108.63 dBc/Hz | −106.73 dBc/Hz | −109.72 dBc/Hz |
| quiet loop (no source) | 0.191 ps | 0.194 ps | 0.179 ps |
| shares: DCO, sampler, dividers, qdiv | 0.051, 0.051, 0.052, 0.141 ps | 0.061, 0.051, 0.053, 0.141 ps | 0.045, 0.048, 0.055, 0.141 ps |
| every source, worst of 243.75, 250, 256.25 MHz, 100 kHz-100 MHz | 0.254 ps | 0.257 ps | 0.255 ps |
| spur_dbc, worst of the three references | −63.74 dBc | −64.92 dBc | −65.69 dBc |
| reference stopped 0.5 µs: fb back from its lock point, cycles to ±10 ps | −9.93 ps, 2 | −6.2 ps, 0 | −5.43 ps, 0 |
| bench CPU | 12.8 min | 15.8 min | 14.1 min |

spurs is then met at every corner. The jitter figure is printed since f01d495 as
jitter_from_record_ps, not jitter_ps, because the 10 us record starts at 100 kHz and the row asks
from 10 kHz: the row stays open until the record or an analytic 10-100 kHz part reaches there.

**The jitter over the row's whole band.** Since bdd8da9 the three runs with every source (one a
reference) record 100 µs after the 2 µs of settling: one Hann-windowed periodogram of the 1 ns
samples, bins of 10 kHz, summed from the bin at 10 kHz to 100 MHz (jitter_f_lo_khz); jitter_ps is
the worst of the three. The window's main lobe is two bins wide each side, so the lowest bin also
takes in part of what lies below 10 kHz: the band's low edge is soft and the figure errs high. The
DCO's source in these runs is its white frequency noise (1/f² in phase, from the ISF and .noise)
down to that bin; its flicker upconversion (1/f³) is not in the model. The share runs (each source
alone, the quiet loop) keep their 10 µs records, from 100 kHz: the 10-100 kHz part of the runs with
every source (jitter_low_part_ps) holds every source and the loop's own quantization at once, and
independent sources add in power, so it bounds each share's 10-100 kHz part; it is below the
smallest share at each corner. qdiv's jitter, outside the loop, is drawn by the bench on the
record's own grid (design failures, the model's jitter). Runs `signoff sim signoff/boniq.toml model
--corner C` at bdd8da9, one corner after another:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps, every source, 10 kHz-100 MHz, worst of 243.75, 250, 256.25 MHz | 0.2444 ps | 0.2495 ps | 0.2365 ps |
| the same at 243.75, 250, 256.25 MHz | 0.2444, 0.2394, 0.2442 ps | 0.2417, 0.2495, 0.2486 ps | 0.2328, 0.2359, 0.2365 ps |
| of it 10-100 kHz (jitter_low_part_ps, the worst reference) | 0.0143 ps | 0.0154 ps | 0.0129 ps |
| bang-bang quantization (quiet run less the dither equation, 100 kHz-100 MHz) | 0.1103 ps | 0.1101 ps | 0.1111 ps |
| tfb dither (the dither equation on the measured step, 10 kHz-100 MHz) | 0.1545 ps | 0.1568 ps | 0.1500 ps |
| DCO, sampler, dividers (own runs at 4 times, 100 kHz-100 MHz) | 0.0494, 0.0507, 0.0514 ps | 0.0611, 0.0529, 0.0484 ps | 0.0445, 0.0497, 0.0513 ps |
| qdiv (10 kHz-100 MHz) | 0.1000 ps | 0.1000 ps | 0.1000 ps |
| reference floor (−150 dBc/Hz, unfiltered), beside the row | 0.292 ps | 0.285 ps | 0.278 ps |
| spur_dbc, worst of the three references | −64.23 dBc | −64.64 dBc | −66.49 dBc |
| reference stopped 0.5 µs: fb back from its lock point, cycles to ±10 ps | +5.15 ps, 0 | +23.88 ps, 98 | +23.56 ps, 102 |
| lock_us (the lock runs unchanged) | 17.840 µs | 18.223 µs | 18.223 µs |
| jitter, spur and stop runs: CPU, simulated µs a CPU second | 9.99 min, 0.552 | 8.55 min, 0.601 | 8.86 min, 0.625 |
| bench CPU (model_cpu_min), of it the lock runs; wall time | 32.50, 15.13 min; 20.2 min | 32.51, 14.19 min; 20.6 min | 34.97, 15.36 min; 23.0 min |

jitter (1.5 ps) is met at every corner, 0.2365-0.2495 ps against the architecture's 0.7 ps
target, and the reference floor that the row leaves out is about as large again (0.28-0.29 ps). The figure still rested on the sampler's, the dividers' and qdiv's
jitter sized from the budget lines, not measured (measured since design review R23, below). The runs without a noise source move with
ngspice's timepoints (the spurs and the reference stop above against the table before), as a
bang-bang loop's trajectory turns on single decisions at its threshold.

**Every jitter source from device noise (design review R23).** Until then the sampler's, the
dividers' and qdiv's jitter were the budget's sizes (0.18, 0.18 and 0.10 ps), the DCO's noise fell
back to the architecture's −112 dBc/Hz when the measurements before it had taken over 11
CPU-minutes, and the tfb step was taken as tib's. Now each comes from this run at its corner, and
the bench fails where one cannot be formed:
- the DCO's ISF and .noise run always (above);
- the tfb step is its own bank's: one more open-loop run on the search top with tfb at 8 against
  the tib 32 run's tfb 3 (lc_tfb in model/dco.va; the dither equation takes it too);
- the sampler's, the dividers' and qdiv's jitter come from one transient of the blocks after the
  tank on their real drive and load (benches/model.py, section 1b): the tank's own voltages from
  the ISF reference run (the search top at the model's codes near 8 GHz, after its 12 ns of
  growth) replayed on tp and tn into dco_buf; qdiv with its 30 fF loads and the duty and I-Q
  detectors on its phases; div2, cml2cmos and div8 (released on a ref edge); bbpd and retime; ref
  through the chip's reference driver; every wire load as in spice/boniq.sp. At each crossing on an
  edge's path the run's node voltages at that instant are the bias point: the crossing's node and
  its stage's inner nodes (tails, emitters, latches off the path) are held there through 10 kH (a
  short at DC, open in .noise), every other node by a source (an AC ground), so that a node's
  noise is its own stage's and each stage is counted once, at its own crossing. .noise, with a
  current into the node as its input, gives the node's noise density and its impedance
  (onoise/inoise); the noise is integrated up to ten times the impedance's −3 dB point (the node's
  own bandwidth; above it the kit's devices give a noise current that rises with frequency), and
  the crossing's jitter is σ = v_n/|dV/dt| with the slew read from the run (benches/edge_noise.py,
  tested in tests/test_edge_noise.py). An edge's nodes add in power: the dividers' along fb's
  rising edge from div2's clock followers to div8's fb driver (12 crossings); the sampler's, on the
  redesigned bbpd (design review R20), from fb's and ref's identical four-inverter chains into its
  input pair: the StrongARM races fbi (net4, the left gate) against refi (the right gate and the
  tail), so the decision lies where the two chains' outputs cross, and each chain's nodes are taken
  at their own crossings, the pair's two gates each at its own switching point, the two chains in
  power (8 crossings; fbb's chain is a matched load and decides nothing). Before the redesign the
  sum was fb's and fbb's chains weighted by their shares of the pair's slew, the pair's gates as
  one differential node and ref's two inverters (9 crossings, the runs below); qdiv's a 4 GHz edge: dco_buf's output crossing and the phase pair's
  (the mean power of two crossings each of ckp-ckn, ip-in and qp-qn), white from edge to edge, so
  its 10 kHz-100 MHz part is σ·sqrt(2·99.99 MHz/4 GHz). The figures are quasi-static estimates
  (ngspice's devices are silent in transient and it has no periodic noise analysis); they leave
  out the StrongARM's own input-referred noise during its regeneration (its bias point at a
  balanced decision is not in the edge run) and the DCO's flicker upconversion.

Runs `signoff sim signoff/boniq.toml model --corner C -j 2`, one corner at a time on a shared
machine: tt at aa18cdf, ss_hot and ff_cold at 648d2e6, which seeds the kit devices' own nodes in the
noise runs (at ss_hot their operating point did not converge without it: design failures, the
jitter sources) and prints bbpd's pair gates each at its own crossing beside the sampler's figure
(two more noise runs, 29 in all). tt again at def237f (the same measurement code; its commit changes a
comment) gave every figure of the tt column to the last digit printed, with 0.99 and 2.80
CPU-minutes for the DCO's noise and the edge runs and 19.01 for the bench (lock runs 8.24), and
again at bbe57fe (whose notes name each source's runs) the same, 1.01, 2.84 and 19.55.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps, every source, 10 kHz-100 MHz, worst of 243.75, 250, 256.25 MHz | 0.3401 ps | 0.8707 ps | 0.2754 ps |
| the same at 243.75, 250, 256.25 MHz | 0.3401, 0.3283, 0.3312 ps | 0.8618, 0.8579, 0.8707 ps | 0.2683, 0.2710, 0.2754 ps |
| of it 10-100 kHz (jitter_low_part_ps) | 0.0448 ps | 0.2694 ps | 0.0285 ps |
| dco_pn_1mhz_dbc (ISF and .noise, white part) | −108.63 dBc/Hz | −106.73 dBc/Hz | −109.72 dBc/Hz |
| sampler_jitter_ps (a decision) | 0.2446 ps | 6.0271 ps | 0.1461 ps |
| dividers_jitter_ps (an fb edge) | 0.9030 ps | 1.4652 ps | 0.5888 ps |
| qdiv_edge_jitter_ps (a 4 GHz edge), qdiv_jitter_ps (its 10 kHz-100 MHz part) | 0.0856, 0.0191 ps | 0.1132, 0.0253 ps | 0.0741, 0.0166 ps |
| tfb_step_khz against tib_step_khz | 236.43 against 238.42 kHz | 237.83 against 242.07 kHz | 231.25 against 231.60 kHz |
| tfb dither (the dither equation on the tfb step) | 0.1532 ps | 0.1541 ps | 0.1498 ps |
| shares at 250 MHz: DCO, sampler, dividers (own runs at 4 times, 100 kHz-100 MHz) | 0.0480, 0.0631, 0.1381 ps | 0.0636, 0.4960, 0.2068 ps | 0.0417, 0.0463, 0.1143 ps |
| spur_dbc; lock_us | −64.15 dBc; 17.840 µs | −66.14 dBc; 18.223 µs | −64.80 dBc; 18.223 µs |
| the R23 additions' CPU: the DCO's noise; the edge run and its 27 (tt) or 29 noise runs; the tfb run | 0.94; 2.62; about 0.2 min | 1.10; 5.11; about 0.2 min | 1.33; 2.93; about 0.2 min |
| bench CPU (model_cpu_min), of it the lock runs | 17.77, 7.51 min | 21.22, 6.89 min | 18.94, 7.61 min |

jitter (1.5 ps) stays met at every corner, and the 1.0 ps stretch row too: 0.3401, 0.8707 and 0.2754 ps at tt, ss_hot and
ff_cold, against 0.2444, 0.2495 and 0.2365 ps in the CI run of bf3dbaf (the budget's sizes). At ss_hot the sampler's 6.03 ps a decision comes
from one node: bbpd's pair, where fbb's falling edge reaches its gate (xbbpd.net8) 182 ps after fb's
rising edge reaches the other (xbbpd.net4), so the pair's differential input sits near zero between
them and crosses it at 0.37 V/ns; 2.2 mV of noise there is 6.0 ps (each gate at its own crossing
gives 0.22 and 0.17 ps). The skew is div8's: in the edge run fbb's falling edge leaves div8 185 ps
after fb's rising edge, its rising edge 14 ps after fb's falling one (the repair that matched A's
and B's output edges was reverted: design failures, divider chain repair); the bang-bang loop
turns it into 0.50 ps of the row's 0.87. The figure takes the pair's decision at a differential of
zero, where the flat input makes v_n/slew largest; a threshold off zero (the StrongARM's offset)
would fall on one of the two edges, where the slew is steep, which is not measured here. The
dividers' 0.90 ps
an fb edge is five times the budget's 0.18: cml2cmos's first inverter (xc2c.net3) gives 0.77 ps
of it at tt, an inverter at its switching point on its AC-coupled input's slow edge (5.2 V/ns at
tt), with a 0.64 GHz bandwidth at that bias point; it is the largest single source on the dividers'
path, and the first place to look if the jitter row ever needs margin. The loop tracks fb's edge
noise within its bandwidth, so the dividers' share of the row is 0.14 ps at tt.

**The sampler's jitter on the redesigned bbpd (design review R20).** The runs above took bbpd
deciding fb against fbb; bbpd now races fb's rising edge against ref's own through identical
four-inverter chains, so the decision lies where fbi and refi cross at the input pair, and the
sampler's figure is fb's chain and ref's chain node by node, each at its own crossing, in power
(section 1c of the model bench). Runs `signoff sim signoff/boniq.toml model --corner C -j 2` at
7d85bd3 (the model bench as merged), tt then ss_hot then ff_cold, one at a time on a shared machine:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps, every source, 10 kHz-100 MHz, worst of 243.75, 250, 256.25 MHz | 0.3487 ps | 0.4330 ps | 0.2788 ps |
| of it 10-100 kHz (jitter_low_part_ps) | 0.0505 ps | 0.0813 ps | 0.0300 ps |
| sampler_jitter_ps (a decision) | 0.3643 ps | 0.6054 ps | 0.2176 ps |
| of it: fb's chain net1, net2, net3, fbi (net4) | 45.6, 216.9, 110.2, 72.8 fs | 78.8, 355.2, 190.2, 124.8 fs | 26.9, 129.8, 61.7, 44.6 fs |
| ref's chain net9, net10, net11, refi | 61.9, 218.7, 110.4, 47.9 fs | 104.7, 357.7, 191.2, 83.4 fs | 36.3, 134.0, 62.1, 29.3 fs |
| the chains' delays in the edge run, fb's and ref's (net1 to net4, net9 to refi) | 100.1, 98.9 ps | 139.5, 138.2 ps | 71.3, 70.1 ps |
| dividers_jitter_ps (an fb edge); qdiv_edge_jitter_ps, qdiv_jitter_ps | 0.9032; 0.0856, 0.0191 ps | 1.4656; 0.1132, 0.0253 ps | 0.5889; 0.0741, 0.0166 ps |
| shares at 250 MHz: quantization, dither, DCO, sampler, dividers, qdiv | 0.1028, 0.1532, 0.0462, 0.0748, 0.1517, 0.0192 ps | 0.1283, 0.1541, 0.0569, 0.1163, 0.2000, 0.0253 ps | 0.1208, 0.1498, 0.0396, 0.0560, 0.1094, 0.0166 ps |
| spur_dbc; reference stop (fb back from its lock point, cycles to +-10 ps) | −65.12 dBc; +5.15 ps, 0 | −64.55 dBc; +8.92 ps, 0 | −64.76 dBc; +8.97 ps, 0 |
| lock_us (243.75, 250, 256.25 MHz); release window | 18.160 µs (15.713, 15.039, 18.160); −228.9 to +271.1 ps | 15.417 µs (15.417, 13.111, 14.547); +36.6 to +536.6 ps | 18.714 µs (15.220, 15.623, 18.714); −870.7 to −370.7 ps |
| bench CPU (model_cpu_min), of it the lock runs, the disturbance runs | 21.97, 7.47, 2.20 min | 25.55, 7.40, 2.43 min | 23.34, 7.52, 2.74 min |

jitter (1.5 ps), spurs (−40 dBc) and lock_time (20 µs) stay met at each corner run here, and the
1.0 ps stretch row too. The sampler's 6.03 ps a decision at ss_hot on the old bbpd came from fb's
and fbb's edges reaching its pair 182 ps apart; the race has no such node: every crossing on both
chains is a full-swing inverter edge of 14-64 V/ns. The largest of them is each chain's second
stage (net2, net10: 0.45/0.3 um driving 1.2/0.8 um at fanout 4.4, the slowest edge of the chain at
14-20 V/ns, 0.22 ps at tt and 0.36 ps at ss_hot each), the price of the fanout-0.2 first stage
that makes the decision follow the pins' edges as little as the kit allows; the two chains add in
power, so ref's chain doubles the power of fb's. The dividers (cml2cmos's first inverter) remain
the largest source of the row.

**Lock runs.** The product logic runs in the model's loop for lock_us: rtl/boniq_ctrl.sv and
its parts, unchanged, through a bench-side wrapper (model/ctrl_cosim.sv: clk_log, rst_n, en, bb1,
bb0, refok and div8's state in; pvt, the unit counts of acq, tib and tfb, lock and div8's enable
out; the register port idle at its reset values; the comparators at 0, since qdiv is not in the
model and trim_seq's time does not depend on its decisions). Its deck (model/lock.sp) starts with
every code at reset and the DCO running, and raises en 30 ns after rst_n. div8
(model/div8.sp) is held until a ref edge finds its enable high: the count of DCO/4 edges since
that edge gives the Johnson state s3..s0 the logic reads, and the release lands fb where the
DCO/4 phase at that edge puts it, within ±250 ps of ref (lead = adv − h + (u − ½)·500 ps, h the
DCO's time held at the release by a capacitor that tracks it while div8 is held). Every ref edge
lies at the same phase of the ideal DCO/4 grid (fnom = 32 f_ref), so the two seeded start phases
(the reference's and the DCO's) enter as that one phase. The sampler is the jitter runs' block,
with the corner's offset and hysteresis; no noise source runs. The bench runs 4 start phases at
each of 49 references 0.26 MHz apart from 243.75 to 256.25 MHz (8.3 MHz of DCO between references,
so that the DCO's offset from target after the pvt search takes every part of a pvt step), each
stopped when lock rises or at 40 µs (a miss, whose figure is then the stop time), and prints each
reference's worst, each run's band search (where it ended, the DCO's offset there, count pull-in's
acq steps) and `lock_us`, the worst of the 196, from en to lock. The tables below that name 48 runs
are of the earlier set, 16 start phases at each of 243.75, 250 and 256.25 MHz. The jitter, spur and reference-stop runs still start from the fitted
preset through rtl/boniq_cosim.sv (the same pi_filter and mash111 with the same gains).

The band search goes past the fit's points. The fit takes pvt 24 and 40, acq 16 and 48 and tib 8
and 32 near 8 GHz, and extends each code's linear 1/f² elsewhere; the search and pull-in visit pvt
8 to 48 and acq 16 to 60, and pull-in drives tib to its ends (table below). The model's DCO covers
what the search visits at every corner (over the pvt codes visited, acq and tib at mid, it runs
7.29–8.54 GHz at tt, 7.50–8.67 at ss_hot and 7.68–8.88 at ff_cold), but the transistors are not
shown to follow the straight 1/f² that far (the oscillator bench is not built): over every code
the fit gives 6.83–9.61 GHz at tt, 6.47–9.34 at ss_hot and 7.22–9.87 at ff_cold, while the range
check of band_search expects the frequency plan's 6.9–9.4 GHz, so a trial near a code boundary may
decide otherwise on the transistors.

Runs `signoff sim signoff/boniq.toml model --corner C` at 08b2c85, one corner at a time (run
folders build/signoff/boniq.sim.model/spec/model/C; raw files are not kept), every figure of the
jitter, spur and reference-stop runs unchanged from the table above:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock from en at 243.75 MHz, 16 start phases | 12.898–15.951 µs | 12.898–18.223 µs | 12.898–18.223 µs |
| at 250 MHz | 12.575–15.223 µs | 12.575–15.423 µs | 12.575–16.167 µs |
| at 256.25 MHz | 12.268–17.840 µs | 12.268–17.333 µs | 12.268–17.333 µs |
| lock_us, the worst of 48 (none missed by 40 µs) | 17.840 µs | 18.223 µs | 18.223 µs |
| fb from ref at lock, the largest of 48 | 2.46 ps | 6.13 ps | 3.54 ps |
| codes visited from en: pvt, acq, tib | 16–48, 16–56, 0–64 | 8–32, 32–60, 3–64 | 16–48, 16–56, 0–64 |
| lock runs: CPU (with the logic's compile), speed | 15.49 min, 0.749 µs/s | 10.47 min, 1.042 µs/s | 16.23 min, 0.691 µs/s |
| bench CPU (model_cpu_min) | 28.47 min | 20.79 min | 28.32 min |

lock_time (20 µs) is met at every corner, with 1.8 µs to spare at the worst. The shortest lock at
each reference is the same at every corner: the sequence's fixed windows set it (from seq's and
band_search's parameters: search 664 clk_log (more since 181f3c1, when an acq trial's count reads 0), pull-in held 128, wide gear 512, one narrow window
of 128, about 1,440 clk_log or 11.5 µs at 250 MHz). The lock runs carry no noise source, so they
repeat exactly: tt again at 6a13246 gave every lock time above, with 27.96 CPU-minutes for the
bench and 15.88 for the lock runs.

Not in the model yet: the watchdog and restarts in the jitter runs (a reference stop there is only
the codes held), re-centre's drift ramp; the StrongARM's own input-referred noise in the sampler's
jitter (the sampler's, the dividers' and qdiv's jitter are measured since design review R23, above);
the DCO's flicker upconversion is not in its noise; the lock runs carry no noise source.

**The lock runs over div8's measured release window (design review R21).** The lock runs land fb
where the transistor div8 lands it at the bench's corner: the bench runs the sampler bench's own
land run (div8, bbpd and retime with their loads) and its bisection of the release boundary
(benches/sampler.py, imported), forms the window as that bench does (ngspice.release_window),
prints it as release_lo_ps and release_hi_ps, and model/div8.sp lands fb at
lo + (1 − u) P after ref at each release, u being the DCO/4 phase there, so the start phases of
each reference spread the landings over the window. Each release's landing is printed. On the
logic before the slew gear the landings at ff_cold, 380 to 880 ps early, cost losses of lock in
the wide gear; with it none (runs `signoff sim signoff/boniq.toml model --corner C`, one corner at
a time; the sampler bench's window in the pending row div8_release is the same circuit's at
32aa0ec):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| release window, fb minus ref | −240.4 to +259.6 ps | −10.1 to +489.9 ps | −879.6 to −379.6 ps |
| lock_us before the slew gear (7b36000) | 17.840 µs (15.951, 15.223, 17.840) | 17.434 µs (13.678, 12.575, 17.434) | 28.623 µs (20.078, 28.623, 17.801 at the three references) |
| runs releasing div8 more than twice (a loss of lock or a restart) | 11 of 48 | 4 of 48 | 5 of 48 (lock_250p00_15: ten releases, +636 ps each) |
| lock_us with the slew gear (7b00a0b) | 18.152 µs (15.713, 15.047, 18.152) | 14.445 µs (14.211, 13.063, 14.445) | 15.741 µs (15.245, 15.655, 15.741) |
| runs releasing div8 more than twice | 0 of 48 | 0 of 48 | 0 of 48 |
| lock runs' CPU, bench CPU (7b00a0b) | 6.95, 15.50 min | 6.85, 16.14 min | 7.31, 15.98 min |

The jitter and spur figures of those runs are the CI run's (0.2444, 0.2495, 0.2365 ps; −64.23, −64.64,
−66.49 dBc). The window is measured with a 2 GHz ck and taken one DCO/4 period wide from its early
end at each reference (12.8 ps wider at 243.75 MHz), which the sampler bench does not measure.
The window's runs (land and the six release runs) add 37.1 s of ngspice CPU at ff_cold and 35.5 s
at ss_hot (release_window() alone on those runs' netlists, one run at a time), beside the sampler's
decision runs, which run at the same time on the other core. The lock times sit well apart from
the limit but move by up to 2 µs with small changes of the fit (a dev script's rerun of the ff_cold
lock runs on a fit from the printed frequencies gave 17.68 µs against the bench's 15.74); at tt the
worst run (lock_256p25_06, 18.152 µs) holds no loss of lock.

**The tank's reference-rate disturbance (design review R22).** Until a3c33ec the spur runs had a
DCO whose frequency depended only on its codes, so nothing in them switched at the reference rate.
The bench now measures, at its corner and in its own run, how far the reference's switching and a
bank driver's switching move the tank, and the model's DCO carries it. The measurement is two
runs of the closed loop's top (every block of the phase-locked loop as transistors, the trim
loop's detectors left out), every bank held and grouped at the 250 MHz run's pvt and acq and tib
32 but tfb unit 3, at the pinned 2.5 ps step, 22.5 ns each. div8 is released by the ref edge at
6 ns; the run stops at fb's first rise and sets the reference's later edges onto it, as in lock
(the reference as the chip gives it: 150 ps source edges through 500 Ω into the kit's
sg13g2_buf_4). In the switched run tfb bit 3 then rises and falls (a 50 ps source edge through
500 Ω into an sg13g2_buf_4 and 10 fF of wire, as a logic output), and after it the reference
clocks bbpd and retime for two periods, one clk_log period; in the quiet run ref stays low after
the releasing edge and the bit stays low. The two runs are the same deck up to the bit's rise.
benches/disturb.py pairs their tank crossings (both polarities) into the lag of the switched
tank; a line fitted to the lag either side of each bit edge (0.1 ns before, 0.3 ns after left
out) gives the step beyond the bit's intended one (the slope between the edges, which the same
run gives as the tib step: −239.09 kHz at tt against the fit's 238.42), and over the clk_log
period from 0.3 ns before the first aligned ref rise the lag's drift and its Fourier parts at 125,
250 and 375 MHz give the reference's waveform. The model (model/loop.sp) adds to the DCO's time
adv, as advd = adv + dis(t) + bit_step·(tib and tfb bits high), the waveform's Fourier series
(there while the reference runs; its period scaled to the model's two reference periods, its
phase set so that the model's clk_log rises where retime's did) and, for the bits, the part of
a toggle's step that turns with its sign; the part that does not (toggle_step, each toggle of
tib's and tfb's thermometers) the bench adds to the record, less its line. The dividers and the
sampler read advd, and every record (spurs, jitter, the reference stop) is advd with it. The
drift across the period (a mean frequency offset, −0.08 fs a clk_log period at tt) is left to the
loop's integral. The bench prints each part (kick_*, drv_*, the method's floor dist_floor_fs, the
charge equivalents at the ISF's rms) and, for each reference, the largest tone of the disturbance
alone on the spur record.

Runs `signoff sim signoff/boniq.toml model --corner C` at 6fc935d, tt, then ff_cold, then ss_hot
(one at a time; the run before them, tt at a3c33ec, kept the periodic terms through the reference
stop and took the period's ends as means: spur_dbc −64.17 dBc, reference stop +34.70 ps and 163
cycles):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| the reference's waveform at the tank over a clk_log period: peak to peak less its drift (kick_pp_fs); drift | 0.7916; −0.0846 fs | 0.3439; −0.0754 fs | 0.4293; +0.5804 fs |
| its parts at 250 MHz (kick_phase_fs), 125 and 375 MHz | 0.1149, 0.2315, 0.1120 fs | 0.0334, 0.1356, 0.0388 fs | 0.0598, 0.1293, 0.0392 fs |
| fb's and fbb's move within 300 ps of a ref rise (the runs against each other, less the tank's lag) | 71.45, 121.55 µV | 55.84, 6.47 µV | 254.98, 280.46 µV |
| tfb bit 3: the tank's step at its rise and fall beyond its intended step (drv_rise_fs, drv_fall_fs) | +0.0967, +0.0255 fs | +0.1892, +0.7514 fs | +0.6037, −1.1305 fs |
| charge equivalents at the ISF's rms (1.517e12, 1.747e12, 1.443e12 rad/C): kick (its peak to peak), bit's rise, fall | 0.0262, 0.0032, 0.0008 fC | 0.0099, 0.0054, 0.0216 fC | 0.0150, 0.0210, −0.0394 fC |
| the bit's intended step in the same run (the fit's tib step); the line fits' largest rms residual | −239.09 kHz (238.42); 0.0607 fs | −240.33 kHz (242.07); 0.0656 fs | −239.15 kHz (231.60); 0.0955 fs |
| the two transistor runs' CPU (dist_cpu_min) | 2.33 min | 2.75 min | 2.60 min |
| reference tone at 243.75, 250, 256.25 MHz (quiet runs, with it) | −117.6, −115.3, −118.1 dBc | −114.6, −111.2, −113.6 dBc | −121.2, −115.4, −120.7 dBc |
| the 125 MHz tone at the same | −111.1, −109.8, −111.1 dBc | −110.0, −107.6, −109.9 dBc | −109.0, −110.7, −110.2 dBc |
| the disturbance alone, its largest tone (its line out; at 0.1-0.3 MHz: the toggles' count, outside the loop) | −98.8, −106.1, −99.7 dBc | −82.4, −75.3, −82.9 dBc | −90.9, −79.9, −86.3 dBc |
| spur_dbc, worst of the three references (the loop's own tones at 25-37 MHz) | −65.68 dBc | −64.82 dBc | −66.77 dBc |
| jitter_ps; reference stop: fb back from its lock point, cycles to ±10 ps | 0.2477 ps; +5.08 ps, 0 | 0.2529 ps; +24.04 ps, 102 | 0.2411 ps; +8.87 ps, 0 |
| lock_us (the lock runs do not carry the disturbance); bench CPU (model_cpu_min) | 17.840 µs; 17.82 min | 18.223 µs; 19.11 min | 18.223 µs; 18.31 min |

The two transistor runs add 2.33-2.75 CPU-minutes a corner. The model's runs keep their
timepoints: a 4 µs run of the same loop deck gave 42,887 timepoints with the disturbance and with
its terms at zero (run alone, not kept), as the terms are smooth functions of time on a node
without a capacitor. These runs saw a lighter machine than CI's (17.8-19.1 CPU-minutes a bench
against 32.5-35.0 at bdd8da9 on a full one).

What it says: the reference reaches the tank through five buffered stages (div8, cml2cmos, div2,
qdiv, dco_buf) and bbpd's own input chains, and in these benches every supply is an ideal
source, so only the devices' capacitances carry it: bbpd's kick moves fb by 6-280 µV, tp and tn
move together (about 4 µV at tt, common mode, which moves no crossing), and the tank's time by
under a femtosecond. The reference and 125 MHz tones in the quiet runs stand at −111 to −121 and
−108 to −111 dBc, over 40 dB under the loop's own largest tone, which still sets spur_dbc: the
disturbance moves only which decisions the bang-bang trajectory takes (−64.23, −64.64, −66.49 dBc
at bdd8da9; −65.68, −64.82, −66.77 here). The largest tone of the disturbance alone, −75.3 dBc at
ss_hot, is the bits' toggle count at 0.1 MHz added outside the loop, which the loop would take in
part out. The steps are a few times the line fits' residual (0.06-0.10 fs), and ss_hot's and
ff_cold's bit steps differ in sign and size from tt's: they are known to about that residual, no
better. A check run alone at tt (not kept: the switched run of 6d50111 with a 0.1 fC differential
charge kick added into tp and out of tn at 12.5 ns, while the bit is high) read the kick as a
2.90 fs step, against 3.02 fs from the ISF's rms (its h spans −2.04e12 to +2.21e12 rad/C over the
cycle, 0 to 4.4 fs); with the bit's high time cut into two segments by it, the bit's own steps read
+0.03 and +0.92 fs against +0.0967 and +0.0255 fs, so the bit's figures also move with how long
the lines either side of it are. A supply or substrate impedance, which no bench here carries, would be the larger path;
it is not modelled.

The phase noise at the 4 GHz phases by source (tt, def237f, every source from device noise; made by
model/plot_jitter.py from that run's folder): docs/model_jitter_tt.png.

Every figure the bench forms is a function of its runs' waves or logs, apart from the runs (design
review R24): the banks' fit and steps, the ISF and the phase noise, the edges' crossings and jitter,
the disturbance and its form in the model, the noise sources' sizes, the jitter over the band and the
row's figure, the tones and the spur figure, the reference stop, a lock run's figures and lock_us.
Each has known-answer tests in tests/test_model.py on synthetic waves (no simulator), with garbled
inputs that must raise; the loop bench's own measurements are tested in tests/test_loop.py.

## 9. The loop bench's start near lock (design review R6)

The whole transistor loop cannot pull in from where div8's release leaves fb: the wide gear slews
about 0.5 ps a reference cycle, and the bench runs 50 cycles. The bench therefore starts the loop
near lock, as R6 asks, and it is the reference that moves: its phase is the bench's to choose.
Until then the bench shifted the whole reference by where its two open-loop tib runs said fb
would land, interpolated to the preset. That failed at ss_hot and ff_cold: shifting the whole
reference moves the release edge against the DCO too, so div8's release caught another part of
its ck period (ss_hot: fb landed at +249.3 ps against the +196.1 ps aimed at), and where the two
runs' DCO phases straddle a step of the release latency the interpolation means nothing (ff_cold:
the runs gave +13.5 and -207.7 ps; both from the loop bench at eef3632).

The closed loop now sets the reference once, inside its own run (benches/loop.py,
aligned_reference): up to and including the edge after the one that releases div8, the reference
is the open-loop runs' own; ngspice stops at T_REL + T_REF / 2 and again at fb's next rising edge
(at its fall first, where div8's held state leaves fb high, as at ss_hot), measures that edge by
interpolation, and from one period after it on the reference's edges cross vdd/2 together with
fb's, 4 ns apart; the logic leaves reset on the first of them. The release itself happens where it
happens, so whatever div8's release latency at a corner, the loop starts with fb on ref. The run
prints where fb landed (landing_ps, against the reference edge after the release) and the first
aligned edge's error (first_err_ps: -0.01 ps at tt in the clean-clone CI run of c3143e4, stopped once its tt and ss_hot loops had ended, where fb landed
-1.81 ps from that edge; the tib runs had put it at -0.9).

What this does not judge: div8's release window itself (the sampler bench's div8_release row) and
the pull-in after a real release (the model's lock runs, lock_time).

## 10. The oscillator bench (design review R6, R7, R10, R17)

The osc bench (benches/osc.py) measures the oscillator on the loop bench's search top (bias, dco,
dco_buf and qdiv as dco_buf's load), with every bank unit its own instance so that each draws its own
mismatch, at the pinned 2.5 ps step. One ngspice run is one corner and one sample, and one circuit,
so everything below shares one mismatch draw:

- **One transient through 12 code states**, each at the amp code the logic would use (the bench
  reads AMP_BY_PVT from rtl/band_search.sv: 6 for pvt 0-15, 7 for 16-31, 8 above), ordered by amp
  code (8, 7, 6) so that it changes twice; 1.4 ns a state (2.2 ns after an amp change, 2.8 ns for the
  start-up), 19.8 ns in all. In each, the frequency is a line fitted to the rising and falling zero
  crossings of tp - tn over the state's last 0.9 ns, and the bench prints the frequency of each half
  of that window, as a check on settling.
- **Measured** in it: f_min_ghz (every bank on), f_max_ghz and f_all_off_ghz (every bank off), the
  tib span at pvt 32, acq 0 (tib 0 against 64), the acq band edges at the two amp-code changes and
  at the range's bottom (overlap at k = 15, 31, 62), and the thin-oxide and HBT stress over the whole
  run (every terminal pair of every thin-oxide device and every HBT as loop.stress_nodes walks them).
- **Modelled**: the overlap at every other pvt code and the largest acq unit step. Three .ac analyses
  after the transient (codes all off, mid, all on, set by DC sources in series with the transient's
  code sources) drive 1 A differentially into the tank; 0 V sources between the tank and each acq
  unit and each pvt bit's cmim give each one's differential capacitance, on and off, at the tank's
  bias, mismatch included. The model is 1/(f^2 + b) = X0 + s_p Cp + s_a Ca + d(amp): capacitance
  linear in 1/f^2 (f = 1/(2 pi sqrt(L C))), b for the tank's series loss (w^2 = 1/(L C) - (R/L)^2;
  the coil alone gives 6.4e17 Hz^2, the fit 1.1e18 to 1.4e18), s_p and s_a converting the .ac's
  capacitances (both fit to an L of 0.56-0.58 nH, against the coil's 0.6), d for amp codes 6 and 7.
  It is fitted to 7 of the 8 band states and checked on the eighth (pvt 62, acq 64), which it was
  not fitted on: -0.76, -1.23 and -0.72 MHz at tt, ss_hot and ff_cold (signoff sim of the osc bench
  without mismatch, tt and ff_cold at commit 1c0a4c7, ss_hot at f251378). A first model, 1/f^2
  without b, missed that state by 5.3 MHz at tt (design failures, oscillator bench).
- **tank_q**: the .ac's tank without the core: Q = w0 / (2 G) dB/dw at the resonance w0 of the whole
  tank (B = 0, the core's susceptance included, since its capacitance is part of the tank), G the
  conductance of all but the core (the core's sensed current taken out): coil, banks, dco_buf, qdiv's
  inputs. The figure is the least of every bank off, mid codes and every bank on.

At tt without mismatch (the same run): 6.808 to 9.575 GHz, the least acq overlap 68.7 MHz (at the
range's bottom, k = 62, measured; the model's least 69.4 MHz there), the tib span 12.95 MHz or 5.77
of the largest acq step (2.24 MHz at pvt 32), tank Q 6.97 (every bank on, 6.71 GHz) to 8.82 (every
bank off, 9.42 GHz). ss_hot: 6.448 to 9.286 GHz; ff_cold: 7.200 to 9.848 GHz. With 4 mismatch samples a corner
(signoff sim --corner tt,ss_hot,ff_cold --samples 4 -j 2 at 655ecb2) the range is 6.432-7.206 to
9.283-9.851 GHz, the least overlap 66.97 MHz (ss_hot, k = 62), the tib span 4.34 to 6.80 acq steps,
and the model misses its check state by -0.07 to -2.64 MHz; the acq units' .ac steps spread by
about +-3 % (374.7 to 398.9 aF in tt sample 2).

![acq bands by pvt code at tt](osc_tuning_tt.png)

The plot is drawn by tools/plot_osc.py from the bench's run folder (signoff sim of the osc bench at
tt, no mismatch, commit 1c0a4c7): each pvt code's acq band as the model gives it, and the measured
states.

Not in the bench yet: df/dC for the varpair bench, and the ISF phase noise (the architecture's
Verification list); a tib span at other codes than pvt 32, acq 0.


## 11. The divider-chain bench's phases (design review R25)

The divchain bench drives div2 as qdiv does in the IP: on each of the four phases, qdiv's own load,
the kit's rppd of its size (w 2 um, l 1.8 um; 270 ohm at tt), is the source impedance, and its share
of qdiv's 1.1 mA tail current (22 times the bias block's 50 uA), steered by the chirp's phase with
edges of about 16 ps, pulls it down. So the swing follows the corner's res as qdiv's does, and the
pins' edges are the steered current's slowed by the load into the pins' capacitance. Each phase is
loaded as in the IP (spice/boniq.sp): 30 fF of serializer input and wire, div2, and the duty and I-Q
detectors through their choppers' switches (chop held low). qdiv's own collectors and skew-trim
loads are the one load left out: qdiv is not in the bench, its tail current being the source. ref
reaches div8 through the reference driver (design review R20). The steering ramps up from the
balanced operating point in 0.2 ns. At c204d25 (`signoff sim divchain`, the bench's cells with
duty_det and iq_det) the phases swing 0.281 / 0.298 / 0.262 V at tt / ss_hot / ff_cold, and I at
div2's pins crosses 8.8-12.4 ps after its steering:

| run | errors | fmax_ghz | fbb_errors | thin_ox_vmax_v | from the ideal phases (CI run of bf3dbaf) |
|---|---|---|---|---|---|
| tt | 0 | 9.5820 | 0 | 1.3428 | 0, 9.624, 0, 1.3443 |
| ss_hot | 5 | 8.7022 | 0 | 1.2692 | 6, 8.648, 1, 1.2711 |
| ff_cold | 0 | 9.5990 | 0 | 1.4171 | 0, 9.551, 0, 1.4133 |
| ss_hot, 8 samples | 4 to 751 | 6.8 to 8.4015 | 0 to 3 | 1.2510 to 1.2728 | 4 to 785, 6.8 to 7.49, 0 or 1, - |

The ss_hot onset (the first fb period late, div8's flops; design failures, divider chain) moves
with the run's timing against the sweep: 8.6533 GHz with 92 events at 63dc92c, whose start was
steered, 8.7022 with 5 at c204d25. Under mismatch at ss_hot the count never starts in samples 2, 4
and 6 and fails from 6.8 GHz in 5 and 7; samples 1, 3 and 8 count to 6.99, 7.47 and 8.40 GHz.

The thin-oxide walk is converged at the pinned 2.5 ps step: at tt the same run at 1.25 ps
(BONIQ_DIVCHAIN_STEP_PS=1.25, 17686 timepoints against 8885) gives 1.34281 V, as at 2.5 ps, both on
div8's xmcqp, and every other figure the same (signoff sim divchain at c204d25; the walk's largest
pair read to five places from both runs' raw files).

The thin-oxide walk at half the pinned step (design review R25; BONIQ_OSC_STEP_SCALE=0.5, signoff
sim of the osc bench at tt without mismatch, commit 686529d, beside the same run at the pinned 2.5
ps): thin_ox_vmax_v 1.4164 V at 2.5 ps (tib's xmb2, 6 ps before the code step at 15.6 ns) and
1.3958 V at 1.25 ps (a tib driver's kit inverter, xdrv.xt9.xn0, 3 ps after the step at 8.4 ns), 134
and 209 CPU-s. The figure moves 20.6 mV with the halving: it is set in the picoseconds round a
code step (the bank drivers' 20 ps edges), which the pinned step does not resolve. Away from the code
steps (100 ps after each) the largest stress, on tib's varpair devices, reads 1.3926 and 1.3937 V
(+1.1 mV). The frequencies move as R6 predicts for trapezoidal steps: f_max 9.5749 to 9.5889 GHz,
f_min 6.8077 to 6.8127 GHz.

## 12. The divider chain at every crossing: cml2cmos, div8's clock and its release latch (design review R28, R29)

The specification runs the 1.2 V and 2.5 V parts each at +-5 % over -40 to 125 C, and the loop
needs fb and the count over the lock range (7.8-8.2 GHz) at every crossing of those, not only at the
three named corners. At 1.14 V the slow devices get slower as the temperature falls (their threshold
rises), so a chain sized at ss_hot alone ran out of speed at ss and 27 C and stopped at ss and -40 C
(design failures, the divider chain at the slow crossings). The divchain bench runs each corner's
process, res, cap and hbt at -40 and 125 C with vdd 1.14 and 1.26 V and vcc 2.375 and 2.625 V, and
ss at 27 C (rows divchain_cross_* and divchain_ss27_*, figure band_errors: every event from the
release up to 8.2 GHz).

**cml2cmos** takes both halves of div2's output. Each half is AC-coupled (4 x 4 um cap_cmim, 24 fF)
into a 4/2 um inverter held at its own switching point by a 54 kohm rhigh from its output to its
input: whatever the corner, the inverter sits where it gains most, and its output's average is
its input's. Two more inverters of the same ratio follow; they switch at the same point, so the
signal stays centred on each of them as it grows to the rails (the first cut set one inverter at a
replica's point and left the later ones to drift: at ss, -40 C, 1.14 V its second inverter's input
sat above its point and ck2g stopped). The two halves' third outputs are tied by a weak
cross-coupled pair (1/0.5 um, a quarter of the inverters), so ck2g's edges are set by ip against in,
not by one half against its own average; a pair on the second outputs latched at ss, -40 C. The ip
half drives the output stage (4/2 then 8/4 um into ck2g); the in half's third output carries the
same gates with their drains on the rails, so both are loaded alike. ck2g keeps the first cut's
polarity (five inversions from ip).

**div8's clock**: ck drives one 8/4 um inverter, whose output is ckn (17 um of flop and latch gates)
and the input of a 12/6 um inverter that gives ckp (10 um). The first cut's ckn came through an
always-on transmission gate from a 2.4/1.2 um inverter that also drove ckp's inverter; at ss, 27 C,
1.14 V ckn then reached only 0.94-0.98 V with a 32-40 % duty at 1.7 GHz and the masters lost their
data. ckn now leads ckp by one inverter: each master's nmos and each slave's pmos move first, which
for the counting flops is hold margin. The inverter into flop B is 1.2/0.6 um (at 0.6/0.3 um fbb
fell a ck period late at 9.36 GHz at ss_hot).

**The release latch C** takes en_r (flop R's output, in ref's domain) into ck's domain. It is open
while ck is high and shut on ck's falling edge: a 0.6/1.0 um transmission gate into a 1.2/0.8 um
inverter (runb), fed back through a 1.0/0.6 um inverter and a 1.0/0.6 um transmission gate that
conducts only while ck is low, and run comes from a 1.6/0.8 um inverter on runb. Flop 0's master is
open while ck is low, so run has the half period of ck low to reach it through the nand, and the
count starts half a ck period after the capture. A master-slave flop C did the same on paper, but its
slave gate, output inverter and the nand took 232 of those 250 ps at tt (sampler bench, tt sample 1,
on the chain of db5b219): flop 0 then caught d0 19 ps before its edge and went metastable, and the
count's start no longer jumped by a whole ck period (the CI failure of 5a199cc). Through the latch d0
falls 184 ps before flop 0's edge in tt sample 1 at 5ad6451. The feedback gate's far side is always driven,
so no node of the loop floats (a clocked inverter there had its stacked inner node kicked to 1.41 V
at tt). The nand's node between its run and s3 devices is held at vss by a 0.3 um nmos on runb while
run is low: floating there, s3's fall as the ring fills drew it 0.24 V below vss against d0 at vdd
(1.4577 V on xmg0c at tt).

The divchain bench on this chain (`signoff sim signoff/boniq.toml divchain -j 2` at 5ad6451, every
row's runs):

| run | errors (band_errors) | fmax_ghz | fbb_errors | ck2g duty, % | thin_ox_vmax_v |
|---|---|---|---|---|---|
| tt | 0 | 9.6205 | 0 | 49.65-50.80 | 1.3509 (div8's xmbtn) |
| ss_hot | 0 | 9.6100 | 0 | 50.12-51.59 | 1.2747 |
| ff_cold | 0 | 9.5926 | 0 | 49.90-50.36 | 1.4283 (div8's xmbtn) |
| ss_hot, 8 samples | 0 or 1 | 9.2738-9.6538 | 0 | 49.35-55.82 | 1.2727-1.2773 |
| the 24 crossings and ss at 27 C (4) | 0 below 8.2 GHz in every run | 8.5506-9.6329 | 0 below 8.2 GHz | | |

The slowest crossing is ss, -40 C, 1.14 V: exact to 8.55 GHz (two fb events above it, none below
8.2 GHz); ss at 27 C and 1.14 V is exact to 9.31 GHz. Before it, on the first cut (7180931 with the
rows, `signoff sim divchain -j 8`): at ss, -40 C, 1.14 V div8 was not full at the release and never
moved (5 events from 6.8 GHz, both vcc levels); at ss, 27 C, 1.14 V 540 and 424 events from 7.19 and
7.54 GHz; at tt, -40 C, 1.14 V fmax 8.80 GHz; at ss_hot fmax 8.669 GHz. The chain's largest
thin-oxide pair is now flop B's input gate nmos (the first cut's was flop C's slave node, 1.3444 and
1.4171 V at tt and ff_cold; pending divchain_thin_oxide); cml2cmos's own largest is its output nmos,
1.3334 V at ff_cold.

The sampler bench on this chain (`signoff sim --samples 8` at each corner at 5ad6451): hysteresis
0 to 1.26 ps at every corner (sampler_hysteresis met); fbb falls 24.5-45.0 ps before fb rises at tt
and ff_cold and 62.0-76.5 ps at ss_hot, so flop B takes fb's ck edge at every corner (on the first
cut's chain it took the next one at ss_hot in 7 of 8 samples); div8's release window -776.9 to
-240.8 / -560.7 to -25.9 / -911.5 to -377.1 ps at tt / ss_hot / ff_cold: the count now starts half a
ck period after the capture at every corner, where the first cut's slow flop C had it a period later
at tt and ss_hot; sampler_thin_oxide 1.2756-1.2829 V at ss_hot (met), 1.3539-1.3635 and
1.4326-1.4433 V at tt and ff_cold, on flop B's input gate nmos in the decision runs' copy.

The whole transistor loop locks on this chain at every corner (loop bench, `signoff sim --corner C`
at 5ad6451): lock points +1.90 / +2.76 / +0.58 ps at tt / ss_hot / ff_cold, held within 2.99 / 4.07 /
2.06 ps of ref after the +10 ps step, recovery_slope 15.61 / 11.59 / 14.50 %, power 22.639 mW at tt;
both settling runs settle at every corner, from div8's window at the corner.
The model bench on it (`signoff sim signoff/boniq.toml model --corner C`, each corner in its own run:
tt at f13d164, ss_hot and ff_cold at 5ad6451) keeps its rows: jitter 0.3302 / 0.5564 / 0.4621 ps,
lock_time 18.137 / 18.399 / 17.255 us over the 48 lock runs of the set then (18.185 / 17.588 /
17.572 us over the present 196, model bench at 181f3c1), spurs -63.99 / -64.48 / -65.05 dBc at tt / ss_hot / ff_cold,
with div8's release window measured in the same runs at -773.0 to -273.0 / -550.3 to -50.3 /
-908.6 to -408.6 ps. The dividers' jitter an fb edge is 0.7747 / 2.5704 / 1.9601 ps, most of it at
ss_hot and ff_cold from cml2cmos's a3, the node of the weak cross-coupled pair, where .noise at the
crossing spreads over a bandwidth of 0.02 GHz; the per-node method's reading of that node is not
examined yet (pending, model).
