# Design failures

Each failure met while building BONIQ, with its cause and its fix. Newest at the end of its block.

## Tools and flow

- **The loop bench's grouped drivers stopped the DC seed** ("Mismatch: 0 formal but 1 actual
  params", loop bench at tt once retime used the kit's cells). Cause: $SIGNOFF_NETLIST gives a kit
  cell's subcircuit after each leaf that uses it, so sg13g2_inv_1 and sg13g2_nor2_1 stood twice
  (cmp and retime); ngspice 45 ignores the second definition with a warning, and then refuses `m=`
  on any instance that holds that cell, directly or inside another subcircuit (a one-inverter deck
  reproduced it; a wrapper of the cell's two transistors took `m=`). Fix: the grouped drivers are
  instances of a renamed copy of the kit's inverter, read from $SIGNOFF_NETLIST (commit c89b307).
- **The divider chain's DC seed failed at ss_hot** (model bench at cb7c4a4: the sweep of vdd lost
  convergence at its second point, 0.095 V, in div2's HBT, once div8 was built of static flops).
  Fix: a sweep that fails is tried again in 120 steps instead of 24 (commit 051737f; a 114-step
  sweep of the same deck converged).

- **Ports dropped from a leaf's netlist.** The qdiv netlist lost its last trim ports. Cause: xschem
  wraps lines past 130 characters into `*+` continuation lines, and the netlist rule restored only
  the commented `**.subckt` line. Fix: the Makefile's netlist rule also restores the `*+` lines of
  the header (and the qdiv trim ports got short names).
- **A supply node read as a parameter.** In the first whole-top run the varactor wells, the vg
  divider and every bank driver sat on a floating node called `{vdd}`; vg read 0 V and the operating
  point needed gmin stepping. Cause: ngspice 45 reads a node named like a `.param` (here `vdd` and
  `vcc`, which the corner header defines) as that parameter when it stands far along a long X line
  (about 90 nodes or more); reproduced on a bare resistor subcircuit with 120 ports. Fix: every
  subcircuit with a long port list takes its supplies first (`boniq`, `dco`, the banks, the drivers).
- **d_cosim hung on a 72-bit output port.** Cause: ngspice's Icarus link keeps one 32-bit word a
  port; 33 bits hang it and 64 bits map wrong bits. Fix: boniq_cosim's output is three ports (32, 32
  and 8 bits) in the order of the old vector, so the instance line is unchanged.
- **No raw file from the behavioural deck.** Cause: `ngspice -b -r` together with a `write` in the
  deck's control block reran the deck. Fix: the behavioural script runs `ngspice -b` and the deck
  writes its own raw file.
- **Bridge delays refused.** Cause: adc_bridge rejects delays below 1 ps. Fix: 1 ps bridges, 10 ps
  d_cosim delay.
- **The behavioural hand-off was not exercised.** fb landed within 19 ps of ref in every case, since
  count pull-in parks the DCO/4 edges at the clk_log sampling instant. Fix: each case starts div8's
  state a different number of DCO/4 cycles late, so fb lands from -222 to +195 ps after release.

- **The whole top's operating point did not converge** (gmin stepping, source stepping and
  ngspice's transient operating point all failed; "temperature limiting function received NaN" in
  the HBT self-heating). Each part converged alone (oscillator with bias, CML chain, CMOS parts);
  the whole failed once the CMOS latches joined. Fix: the loop bench first sweeps vdd from 0 to its
  corner value in a DC analysis (each point starting from the last) and seeds the run's operating
  point with the last point's node voltages as .nodeset; it then converges in about 12 iterations.

- **ngspice's -r raw file slowed every run by about 40 ms a timepoint** (a 9 ns run took 256 s
  against 124 s of transient analysis). Fix: the benches' decks write their raw files themselves
  (`write` in the control block) and ngspice runs without -r.

- **The first tib window check of the grouped closed loop failed at 0 ps** (`BONIQ_LOOP_CYCLES=6`
  run at tt, branch group, 2026-12-20). Cause: the bridges start every tib bit at 0 and the logic's
  reset raises bits 0..preset-1 together 21 ps later, while the check held the bits below the live
  window at 1 from time 0. They equal their group's bit throughout, so the grouped run was exact.
  Fix: each bit outside the window must equal its group's bit at every point, and the bits below it
  must be at 1 from t0's first rise on.

- **The loop bench at tt ran past its 90-minute slot** (`make loop` of commit ec80d5f, the whole top in
  every run, on a machine that gave the whole top's 5 ns run 21 timepoints a second, against 41 and
  27 on the machines of the first cut; signoff stopped it in its closed loop). Cause: 1365 devices
  evaluated at about 405 timepoints a nanosecond. Fix: the grouped banks and the search top of
  commit bdc3846 (design review R15); the same bench at eef3632 took 58 minutes at tt with three
  other runs of the loop bench beside it (the ungrouped tt, ss_hot and ff_cold).

- **CI of commit 764d9e4 ended SIGNOFF FAIL after 96 minutes** (the project's CI, exit 2, the
  printout only in part): the spec check failed with nothing else broken, and 96 minutes is the loop
  bench's 95-minute slot, so the loop bench at tt, the one loop row that is met and not pending
  (loop_lock_tt), had not finished. f959289, whose benches differ from 764d9e4's only in that slot
  (90 minutes then), had ended SIGNOFF OPEN in 91 minutes in a clean-clone run on this machine,
  with tt's loop at 85 minutes. Cause: the closed loop at 24 timepoints a second (the
  new CMOS loop parts: retime's seven kit flops are about 260 of the grouped deck's 993 devices) and
  its open-loop stage at half speed while signoff ran seven other benches beside it (tib runs at 22
  timepoints a second in CI against 44 alone). Fix: retime of lean static flops (design review R14),
  tib's live window 24 to 18 units, and every bench off the loop's path run at a lower priority
  (CI time, "Scheduling"). In the CI run of 6fa0e50 on this machine the loop at tt took 69.3
  minutes (tib runs at 33 timepoints a second against 22, closed loop 3437 s against 4016); ff_cold,
  now the long pole, 93.3 of its 95 (CI time, CI run of 6fa0e50).

- **The settling run stopped at 3.6 ns with no error** (settle bench, first run at tt: "fb never
  rose"). Cause: ngspice keeps a `stop when` condition armed after the `tran` that it stopped, so the
  `resume` after the control block set fb's release stopped again at once; ngspice printed no error
  line and wrote a raw file that ended there. Fix: `delete all` after each stop, as the loop bench
  does.

## The whole transistor loop (loop bench at tt)

- **Attempt 1: the DCO drifted 3 MHz slow within 100 ns of start-up** (dev run before commit
  3fd6186: fb walked 64 ps late in 60 cycles while tib fell from 27 to 20). Cause: under
  oscillation the core's tail gate ng falls about 15 mV below its DC value (the tail's drain swings
  at twice f0), the tail current drops 10 % and the swing from 0.402 to 0.344 V a side; through the
  10 kohm, 2 pF tail filter this took over 100 ns, while the bench measured the frequency for its
  presets in the first 9 ns. Fix: the filter resistor is 1 kohm (ng settles in about 25 ns), div8 is
  released at 38 ns, and the tib preset comes from the frequency measured over 26-46 ns.
- **Attempt 2: the loop walks to -15.5 ps** (CI run of commit 3fd6186: fb lands 1.0 ps early at
  release, then drifts to 16 ps early before bb turns; not locked). Cause, found afterwards on a
  bbpd bench driven by copies of the loop's own ref and fb edges (a deck that was not kept; the
  sampler bench, committed since, measures bbpd on div8's own fb edge):
  div8's fb edge is slow, 205 ps from 10 to 90 %, because the input of div8's output inverter (n2)
  falls only to 0.11 V and creeps back to 0.25 V, so its PMOS is never fully on; bbpd's skewed fb
  inverter then fires late, and bbpd decides between -15.5 and -10.5 ps (5 ps of hysteresis), where
  its own fast-edge bench gave -0.4 ps. Fixed in attempt 3, at the source (div8's output stage);
  widening bbpd's MD1N from 1.8 to 3.3 um instead would have centred the band on 0 with the slow edge
  but put the fast-edge point at +5.5 ps.
- **Attempt 3: div8's fb driven from its static state** (commit ec80d5f). The fb inverter sat on the
  dynamic TSPC node n2, which falls only to about 0.1 V and also carries the s2 inverter. fb now
  comes from s2 (the static, buffered state, the same logic level) through a 1.2/0.6 um predriver and
  a 3.2/1.6 um driver into the 10 fF wire, bbpd and the 17 fb gates of retime's watchdog. Sampler
  bench at tt (`make sampler`, commit ec80d5f): fb rises in 87.9 ps and falls in 76.2 ps (10-90 %);
  bbpd decides at +3.69 ps on the rising sweep and at -1.07 ps on the falling one (offset +1.31 ps,
  hysteresis 4.76 ps); a run of the same chain before the change, on an earlier form of the bench,
  gave a 180 ps rise and a decision at -13.7 ps on the falling sweep. The whole loop then locks at tt
  (loop bench, `make loop` of commit eef3632): fb lands 0.96 ps early at release and stays within
  5.91 ps of ref over the last 40 of 50 cycles (mean +1.54 ps, fitted drift 3.76 ps), turning
  between -2.8 and +5.9 ps, just outside the sampler's decision band, as the tib code swings
  15 to 25. A sharper edge was not chosen: bbpd's inverter pair was sized for div8's edge of about
  95 ps, and an edge near 30 ps moves its decision about 20 ps late (bbpd's first-cut notes, from a
  deck that was not kept);
  the differential sampler of design review R13 removes that dependence (pending).
- **bbpd's StrongARM node pi rises to 1.50 V in the loop** (1.53-1.58 V on the benches; on and op to
  1.32-1.34 V): ref's edge couples it past vdd through the precharge devices, over the 1.32 V
  thin-oxide limit. Not fixed yet.

- **Design review R15: seeding the slow nodes did not shorten the start.** R15 asks for the tail
  bias seeded at its oscillating value, so that div8 could be released sooner than 38 ns. Tried on
  the search top at tt (pvt 28, acq 33, tib 20; two 60 ns runs, a deck that was not kept): the 35
  nodes whose mean moved more than 5 mV between 9-10 ns and the end of a first run were seeded with
  `.ic` at their final means in a second. The DCO still fell from 8.0033 GHz at 6 ns to 7.9999 at
  42 ns (the first run: 8.0043 at 2 ns to 7.9999 at 44 ns), and its swing from 1.60 to 1.39 V peak
  to peak over 2-30 ns, in both runs. Cause: within the first nanosecond the oscillation pumps the
  tail gate ng from its seeded 0.826 V to 0.837 V through the tail devices' gate-drain capacitance
  (the tail drain swings at twice f0), and ng then relaxes through its 1 kohm, 2 pF filter and the
  diode's resistance to 0.821 V over about 40 ns; the HBTs' thermal nodes (5 ns) follow the
  dissipation. A node voltage cannot seed that. Not fixed; a fix in the circuit (a start-up switch
  across the tail filter, closed by the sequencer for the first few nanoseconds) is on the pending
  list under review_r15_ci_time.

- **The CI run of 3fd6186 judged every loop row as not measured.** Cause: the loop bench printed
  `loop.locked = 0`; signoff reads a figure line as `NAME = value` and takes the bench's name from
  the row, so it found no line. Fix: the bench prints `locked = 0` and the rest likewise (checked
  with signoff sim on the bench's 5 ns speed run).

- **At ss_hot and ff_cold the loop never started near lock** (CI run of f959289 and loop bench at
  eef3632). The bench shifted the whole reference by where its two open-loop tib runs said fb would
  land, interpolated to the preset. Cause: shifting the whole reference moved div8's release edge
  against the DCO as well, so the release fell in another part of its ck period (ss_hot: fb landed
  at +249.3 ps against the +196.1 ps aimed at, and stayed near +238 ps); and where the two runs' DCO
  phases straddle a step of the release latency, the interpolation is no prediction (ff_cold: +13.5
  and -207.7 ps; at c3143e4 the same interpolation gave -650.1 ps). Fix (c3143e4): the closed-loop
  run sets the reference itself, once, after the release: it stops at fb's first rising edge,
  measures it and moves the reference's later edges onto it (design notes, section 9). A landing
  run of the closed-loop deck ahead of the lock run was written first and dropped before it ran to
  the end: it measured the same thing for one more run of about 18,000 timepoints a corner.
- **The first in-run alignment measured nothing at ss_hot** (clean-clone CI run of c3143e4:
  "measure fb_first ... out of interval"). Cause: the run stopped when fb was above vdd/2 after
  40 ns, and at ss_hot div8's held state leaves fb high before the release, so it stopped at once
  and no rising edge lay behind it. Fix (6fa0e50): stop at 40 ns, then at fb's fall if it is high,
  then at its rise.

## Oscillator (dco_core, banks, bias)

- **pvt cannot be m-multiples of the acq unit.** The smallest cmim (about 2 fF) limits the acq
  unit's on/off ratio to about 1.6; 63 such units would leave about 1.3 pF a side switched off and
  the top of the range below 8 GHz. Fix: a 40 MHz pvt step cell (26 fF cmim, 31 um switch, 20 kohm)
  of the same form as swcap, scaled by m = 1 to 32 in pvt_bank.
- **acq step 1.3 MHz, not 2.5.** Cause: the 50 kohm bias rppd (97 um) put about 4.7 fF on the
  switch node. Fix: 20 kohm (1.8 fF) and a 1.6 um switch: 2.35 MHz.
- **tfb had the same resistor loss of coupling** (0.71 to 0.58). Fix: 20 kohm and a 3.5 um cmim
  (by calculation; the tfb step is not yet measured).
- **First range 7.04-10.0 GHz** (less fixed capacitance than estimated). Fix: pvt switch 24 to 31 um:
  6.81-9.58 GHz at tt.
- **Tail 11 % high** (4.44 mA at code 8). Fix: the reference diode widened to 11 um: 4.09 mA.
- **Vce reached 1.72 V at 8 GHz.** Fix: base bias vb from 1.88 to 1.96 V: Vce at most 1.615 V,
  forward Vbc 0.217 V.
- **Overstress at the top of the range at amp code 8** (1.396 V thin-oxide, 0.549 V forward Vbc,
  1.726 V Vce with every bank off, 9.58 GHz): the coil's series loss makes the swing grow with
  frequency. Not fixed in the circuit: amp 4 meets the limits there; the band search must lower
  amp at low pvt codes (pending with band_search).
- **Tank Q 7.6 at 8 GHz against the 8 target** (pvt switch on-resistance with its off capacitance,
  and the bias resistors). Not fixed; open.

## CML chain (dco_buf, qdiv, div2, cml2cmos)

- **Operating point failed in the chain bench** ("temperature limiting function received NaN",
  time step too small). Cause: `.ic` on the divider outputs. Fix: no `.ic`; the dividers start on
  their own.
- **qdiv clock pair forward Vbc 0.376 V.** Cause: a 10 fF buffer coupling cap gave 0.335 V a side.
  Fix: 5.4 fF, 0.266 V a side, Vbc 0.32 V.
- **cml2cmos swung only 0.17-0.93 V at 46 % duty.** Cause: a feedback rppd around the first
  inverter, against the coupling cap's 8 kohm at 2 GHz, held its gain near 3. Fix: bias from a
  shorted replica inverter through the rppd, and a third inverter: rail to rail.
- **Duty DAC step 0.016 %.** Cause: hv nmos bits of 0.3/4 um. Fix: 0.3/0.65 um, 0.108 % a step.
- **Skew steps not binary** (0.15 / 0.41 / 0.97 degrees; code 3 to 4 was 0.41 degrees, over the
  0.35 degree step). Cause: the switch node's off-state parasitics take about 0.9 fF from each cap.
  Fix: cmim and switches resized; 0.152 / 0.293 / 0.591 degrees.

## CMOS loop parts (div8, bbpd, retime)

- **div8 release off-centre by +103 ps.** Cause: fb came through two inverters and the reset state
  needed that double inversion. Fix: reset to n = 0000 with a NAND feedback; fb from n2 through one
  inverter.
- **div8 release window still 17 ps early.** Fix: a weak inverter delays the retimed enable by
  about 17 ps; window 3750-4250 ps after the releasing ref edge at tt.
- **bbpd read 1 with fb 100 ps late.** Cause: vref at 0.5 V left the vref-side input device barely
  on, so the sampler was too slow to decide. Fix: vref 0.75 V.
- **retime paired 20 of 22 decisions wrongly.** Cause: a flop's inner node and its output had the
  same net name. Fix: outputs renamed.
- **bbpd decided 47.5 ps late** (bb flipped with fb's crossing 47.5 ps after ref's): a static skew
  the loop would hold in lock. Cause: the StrongARM's sampling instant lags ref's crossing by its
  clock-path and evaluation delay. Fix: fb passes two inverters to the input device (fb -> fbn ->
  fbd) whose delay makes up the lag: -0.4 ps at tt with div8's own output edge, -11.5 ps at ss,
  +0.2 ps at ff (bbpd bench with a copy of div8's output inverter; not yet in the project).
- **bbpd offset fix tuned on the wrong edge.** Cause: the first bench drove fb with 30 ps edges,
  div8 gives about 100 ps, and both the sampler's offset and the inverter pair's delay depend on
  the edge rate (a fix tuned at 30 ps read -20 ps with the real edge). Fix: tune and judge with
  div8's edge.
- **A one-inverter offset fix overstressed its output** (1.42 V, above the 1.32 V thin-oxide
  limit, as fb's edge kicked a weak inverter). Fix: the two-inverter delay.

## Trim detectors (duty_det, iq_det, cmp)

- **cmp held its old state at +-1 mV.** Cause: a NAND latch straight on the StrongARM outputs
  loaded them unequally by its held state. Fix: an inverter on each output, then a NOR latch;
  hysteresis under 0.67 mV.
- **cmp offset 7.8 mV rms under the kit's mismatch models** (8 seeds). Cause not found; it barely
  moved when the input pair grew from 1 to 12 um2. Not fixed: open (see the pending list).
- **Slow return from chop = 1.** Cause: the chop shifter's pull-up (hv pmos 0.3/10 um) took 41 ns.
  Fix: L = 4 um; 14.6 ns, settling 26.5 ns.

## retime: static flops and the watchdog bench (design review R14, R18)

- **The first retime bench would not finish in 10 minutes.** Cause: the deck gave a 2 ps print
  step and a 10 ps maximum step over 1.6 us, and its `run` in the control block plus the `.tran`
  card ran the transient twice in batch mode. Fix: `tran 10p 1402n 0 100p` in the control block
  alone (the step follows the edges), 50 lock cycles instead of 100; 4.2 minutes at tt.
- **Its refok figures read "failed" though they were measured.** Cause: `.meas ... param=` cards
  were evaluated a second time after the control block's transient and failed there. Fix: the
  figures are measured and printed in the control block (`meas`, `let`, `print`).
- **Kit flops still overstress thin oxide: 1.4586 V at tt, 1.3787 V at ss_hot, 1.5205 V at
  ff_cold** (retime bench at 5bb42bf; 1.4917, 1.3998 and 1.5429 V at 711daf9), against 1.708 V
  for the TSPC first cut in the same deck at tt. Cause: sg13g2_dfrbp_1 (like every sequential cell of the
  kit) keeps state in clocked inverters, whose stack nodes between the clock and data devices
  float while both are off; the cell's own clock edges couple them to -0.31 V and +1.50 V
  (xret.xw3.net9, xret.xw1.net3), and the stress is drain to source and gate to source of the
  clock device. Not fixed: open (pending row retime_thin_oxide); the fix needs flops without
  floating stack nodes (transmission-gate latches, driven on both sides).

## Logic (boniq_ctrl, logic bench)

- **The band search never started.** Cause: seq holds band_search's amplitude-boost clear in
  Idle, and the clear also returned band_search to its idle state in the very cycle of the start.
  Fix: the start overrides the clear.
- **Count pull-in never ended, and the loss-of-lock count never tripped.** Cause: signed count
  errors compared with a size cast of an unsigned parameter, so the compare was unsigned (-1 read
  as 65535). Fix: signed local parameters for every such bound.
- **Every healthy pvt search failed its direction check.** Cause: the least count move was scaled
  by the window twice (64 edges asked of a 16-code step that moves 22). Fix: the bound in edges a
  code and a clk_log, a third of the smallest step of the frequency plan.
- **The wide gear lost lock at once after the hand-off.** Cause: count pull-in ended with the
  integral 7 codes from tib's top, where the pull-in's acq step (12 codes) had fired, but the count
  held and ended it; the bang-bang swing then crossed the 4-code guard. Fix: pull-in ends only with
  the integral more than 12 codes from either end, and an acq step restarts the count and the hold.
- **The acq measurement pushed tib toward an end.** Cause: it stepped acq toward acq's middle.
  Fix: it steps the way that moves tib toward tib's middle.
- **Trim landed 1.3 codes off with a planted offset** (skew 0.20 degrees left of 0.20 planted).
  Cause: one comparator decision a trial, and the mean of the two flip codes rounded down. Fix:
  the majority of three decisions a trial, and the mean rounded to the nearest code.
- **Lock fell after every re-centre in the drift ramp.** Cause: the acq unit measured 10.28 tib
  codes against the bench model's 10.0, and the narrow gear's recovery from the 0.28-code step ran
  67 to 190 equal decisions, past the run bound of 64 (then 160), while fb stayed within 4.1 ps of
  ref. First fix, a bound of 224 decisions, let fb run 73.7 ps from ref with lock high for 0.9 us
  after a 1 MHz step of the DCO (case run_bound). Fix: the run check rests for 2 us after a
  re-centre, and the bound is 80 decisions (the ramp's own runs reach 52; lock now falls 0.22 us
  after fb passes 10 ps).
- **Icarus 13 refused parts of the first testbench and RTL**: an enum assigned from a conditional
  expression (needs an if), `before` as a name (a keyword), and strings built in a block's own
  variables (the run stopped with "Net arg not a signal"). Fix: if statements, other names,
  module-level strings.

## Logic: the run bound, the acq measurement and the trim range (design review R31 to R33)

- **The acq measurement waited out a window that never closed** (case random_3: lock 20.18 us,
  the measurement 6.7 us long). Cause: the first form averaged until the decisions since the start
  summed to exactly zero, and a slow wander of the integral kept them off zero for all 255 clk_log;
  its balance test ran on whole windows, each failed one costing 64 clk_log. Fix: a window closes
  within +-2 decisions (the integral within 1/8 code of its start) and the balance test is a
  sliding 32-clk_log window, judged every clk_log (the case then locked at 17.39 us, logic bench
  on the tree of 4b3661c before its seed cases).
- **Lock waited 9 us in the narrow gear** (case random_1: lock 20.54 us). Cause: lock_det's
  "integral settled" test was tib's span over a window, at most 2 codes; tib = integral +
  the proportional step spans 3 codes whenever the integral's fraction straddles an integer,
  however settled (its own span was 0.06-0.11 code). Fix: the integral's own span, at most
  0.25 code (the case then locked at 12.48 us).
- **The 10 ps recovery run is not one figure.** The first form of the run bound (10 x RATIO) was
  set against one run a step (79-86 decisions at 187 kHz); 12 to 14 seeded runs a step ran 73-110
  at 187 kHz, 67-83 at 250 and 57-70 at 287 (the logic bench's step cases, signoff sim at
  4b3661c): the bench's DCO noise (0.1 ps rms a reference cycle) is as large as the narrow gear's
  correction a cycle at 187 kHz (0.094 ps). Fix: 9.75 x RATIO, each run at least 1.16-1.21 times
  under its bound; more
  margin makes case run_bound miss (lock falls (bound - 24) reference cycles after fb passes
  10 ps on a 1 MHz step, against 75 allowed), so the margin stays this small.
- **Lock fell twice in the drift ramp at a 187 kHz tib step** (case recentre_187 at 0.15 MHz a
  us: runs of 115 decisions against the bound's 111). Cause: 0.15 MHz a us is 0.8 tib codes a us
  there, 82 % of what the narrow gear's integral can follow (2^-8 code a decision, 0.98 codes a
  us). Not a design change: the ramp of the tib-step cases is 0.6 codes a us, the 250 kHz case's
  rate in codes (0.112 MHz a us at 187 kHz).
- **The step cases' own check failed a good step** (step_p10_287: moved 10.83 ps over two edges
  against +-0.5). Cause: it read fb's error two reference edges after the step, and the tfb
  dither (-3..+4 pairs) moves the phase up to 0.9 ps a cycle. Fix: read at the stepped edge
  itself, within +-2 ps (a missing or reversed step misses by 10 or 20 ps).
- **The slow-trim case ran out of time** (lock_after_trim: trim not done by 45 us). Cause: 6-bit
  trim words take 28 trials, not 16, at the case's 200 clk_log a trial. Fix: 110 clk_log a trial
  (trim done at 32.9 us, lock at 34.5 us, still after the acquisition).
- **The lock runs' trim would have failed** (found reading model/ctrl_cosim.sv before a run): its
  comparators were tied to 0, so each search ends on an end code, which now keeps lock low. Fix:
  the wrapper's comparators read a divider with no error, turned over by the chop.
- **Icarus 13 refused a method called on a method's result** (`case_name.substr(9, 11).atoreal()`)
  and a conditional expression between a string and a formatted string. Fix: a string variable,
  and if statements.

## Sampler and fb path, second cut (design review R13, R14)

- **The StrongARM decided 33 ps after ref** with fb and fbb straight on its input pair (dev deck,
  not kept, tt). Cause: the pair integrates from the tail's turn-on until the latch takes over.
  Fix: fb and fbb through matched four-inverter chains, ref through two, the first ref stage sized
  on the sampler bench's decision runs at tt.
- **Inverter-chain compensation drifts with the corner** (dev deck, not kept: -7.6 ps at tt,
  -15.6 ps at ss, -3.6 ps at ff for one sizing): the chains' delay and the sampler's lag scale
  differently. Not fixed; the bench's three corners give the figures.
- **The first latch (NAND pair) and the StrongARM's inner nodes were kicked to -0.25 V and
  1.54 V** (dev deck, not kept, tt). Cause: series nodes left floating and pi precharged to vdd.
  Fix: pi and ni no longer precharged; an inverter on each of on and op sets or resets a
  cross-coupled pair through one nmos, no series node.
- **div8 divided by 9 and 10 at ss_hot with a 2.35 GHz clock** (dev deck, not kept). Cause: a NOR
  with stacked pmos in the feedback and small transmission gates. Fix: nand(s3, run) feedback and
  0.6/1.0 um gates.
- **fbb lagged fb by 57 ps, then missed whole edges.** Cause: flop B took not s1 from an inverter
  too late for a half-period retime, a flop passed a 1 more slowly than a 0, and ckp lagged ckn by
  45 ps. Fix: twins retimed a full period (from s0), slave gate 0.4/2.0 um and output 1.2/1.6 um,
  and ckn through an always-on gate that stands for ckp's inverter (dev decks, not kept: 59 to
  -8 ps at tt).
- **Connecting flop B to flop 1's slave node broke the count** (divide by 9 at tt; dev deck, not
  kept). Cause: charge sharing between B's master and the weakly held slave node when both gates
  opened. Fix: B takes not s0 from an inverter.
- **retime's gate load on fb made fb 79 ps against fbb's 45 ps** (sampler bench at tt before commit
  e182764, a run not kept). Fix: drivers doubled (2.4/1.2, 6.4/3.2 um): 51.2 against 37.2 ps (sampler
  bench, tt, commit e182764, no mismatch); the rest remains as fbb_skew_ps (-12.97 ps there).

- **At ff_cold the plain logic misses as well.** The inverter on ref reaches 1.344 V and the kit
  gates with stacks 1.36 to 1.42 V (retime bench at 711daf9, ff_cold; 207 of 260 thin-oxide
  devices above 1.32 V): edges of a few tens of ps kick nodes of a few fF about 0.1 V past the
  rails, and vdd is 1.26 V there. A transmission-gate master-slave flop with no floating node,
  its clock buffered, still put 1.327 V across a device at tt (1.325 V with gear integration) and
  1.421 V at ff_cold (a feasibility deck that was not kept), so it was not drawn. Not fixed: open; static flops do not meet the limit at ff_cold
  as the figure is measured (the peak over every terminal pair at every time point).
- **The static retime moved bbpd's decision by +4.2 ps.** Cause: its fb input was one
  sg13g2_inv_1 (1.9 um of gate) where the first cut's flops put 9.6 um, so div8's fb edge got
  faster and bbpd, tuned on the old edge, read +5.51 ps (sampler bench at 58b2d9a, tt). Fix: an
  sg13g2_inv_4 on fb (7.4 um): +0.99 ps (sampler bench at f2c3a57, tt). The whole loop at tt with
  that light input and the first cut's bbpd and div8 (loop bench, `signoff sim` at c89b307) held fb
  within 9.70 ps of ref over the last 40 of 50 cycles but with a mean of +6.02 ps and a fitted drift
  of 6.73 ps (the bench's bound is 5): locked = 0. Its closed loop took 4328 s (22 timepoints a
  second) on a machine shared with five other benches, 72 minutes, and the whole bench 95.
- **At ss_hot flop B missed its ck edge: fbb fell one ck period late** (sampler bench, ss_hot, commit
  ef270c9, sample 1: no fb-fbb crossing near fb's rising edge). Cause: ckn comes through an
  always-on transmission gate that, at ss_hot, rises slowly and to about 1.0 V, so the master gates
  pass not s0 too slowly; the flops' ck-to-output is about 280 ps there. Not fixed: stronger clock
  drivers (6.4/3.2 um inverters, a 4.8/9.6 um gate) let the twins meet at 2 GHz at ss_hot (dev deck,
  not kept: fbb 48 ps early on fb's rise) but the ring then divides by 9 at 2.35 GHz and the tt
  skew moves to -31.6 ps. The flops need a faster clock path (ckn and ckp from matched inverter
  chains) or smaller clock loads (the 2.0 um slave pmos on ckn).
- **Mismatch moves the decision point by up to about 7.5 ps at tt** (sampler bench, tt, 8 samples):
  more than the 4 ps budget. Cause not yet split between bbpd (1.5 um input pair, the latch) and
  the twin flops and drivers; the bench prints fbb_skew_ps per sample.
- **The release latency changes by a whole ck period with the corner** (sampler bench, 8 samples,
  commit 32aa0ec: the window is -249 to +264 ps at tt and -886 to -376 ps at ff_cold). Cause: flop
  C takes the release on ck's falling edge and run must reach flop 0 through the nand within half a
  ck period; at tt it misses that edge and the count starts a period later, at ff_cold it makes it.
  Not fixed: the half-period path has to go (C on the rising edge and the twins from s1, with the
  window's centre set by a delay that tracks it), or be made to hold at every corner.
- **Thin oxide at ff_cold: 1.51 V in bbpd (precharge pmos MPR1), 1.51 V in div8 (the nand's inner
  nmos MG0c), 1.43 V in flop B** (sampler bench, ff_cold, commit 32aa0ec; limit 1.32 V). Cause:
  static gates still overshoot: a fast input edge couples through the gate-drain overlap before
  the output moves (at ff_cold about 1.1 ps of overlap time constant times the input slew gives
  over 60 mV), and on and op are kicked below vss when fb and ref fall together. Not fixed.
- **The aperture fit ran away in two ss_hot samples** (9.2e7 and 4.7e4 ps; sampler bench, ss_hot,
  commit 288cee3). Cause: the bisection's test points are few and, when they sit far from the
  decision point, the log fit of the regeneration time has almost no slope. Not fixed: the
  aperture needs test points placed round the found point (one more run).

## Phase-domain model (model bench)

- **The model loop ran 0.24 simulated µs a second.** Cause: at a 100 ps maximum step most of its
  timepoints were XSPICE event iterations at each reference edge, not the step. Fix: a 1 ns
  maximum step (the DCO integrates a constant frequency between code changes, and every event is a
  breakpoint) and the noise sources held a reference period: 0.28-0.33 µs a second.
- **Every numeric parameter of the model deck failed to parse** ("Undefined parameter
  [np.float64]"). Cause: the bench wrote numpy floats by their repr. Fix: written as plain numbers.
- **.noise of the held tank aborted** ("Too many iterations without convergence"): the noise
  analysis solves its own operating point, which did not converge from ngspice's start. Fix: the
  loop bench's DC seed (a sweep of vdd from 0) as .nodeset, and the sparse solver (KLU breaks .noise).
- **The DCO's noise current was the same at every bias point of the cycle** (25.6 pA/√Hz at all 8,
  first tt run at a521211). Cause: the core's bases are AC-coupled to the tank, so holding the tank
  alone left the HBTs at their DC bias. Fix: the bases held at their own values of the cycle
  through 1 H (open at 8 GHz): 25.4 pA/√Hz at the zero crossings and 17.8 elsewhere, L(1 MHz)
  −107.1 → −108.6 dBc/Hz.
- **A source's share came out below the quiet loop** (DCO 0.1977 ps alone against 0.1988 ps quiet,
  tt at 344af52). Cause: the quiet loop's own run-to-run spread is larger than a small source's
  share. Fix: each source's own run at 4 times its size, its share scaled back (linear in the source).
- **The first-cut sampler's hysteresis puts the loop in a limit cycle** (model bench, tt at 344af52:
  4.26 ps of hysteresis toward the last decision, 1.39 ps of jitter and a −32.7 dBc tone near 2 MHz
  with no noise source, against 0.20 ps and −65 dBc without it; at a521211 the sweep read 6.90 ps
  and the loop 2.13 ps and −28.6 dBc). Cause: bbpd's StrongARM keeps a memory of its last decision
  (kickback into fb and undecided internal nodes). Fix: open, the sampler of design review R13.
- **The noise sources were not seeded.** The same deck of every source at tt gave 1.3647 ps (run at
  344af52) and 1.3281 ps (d7adff6). Cause: `set rndseed` in the control block comes after ngspice
  has read the netlist, so trrandom drew from an unseeded generator. Fix: `.options seed=N` in the
  deck (two runs of one deck then agree exactly). The runs without a noise source (quiet runs,
  spurs) were never affected.

- **The lock runs ran at 0.64 simulated µs a CPU second** (first lock deck, run alone in build/proto
  on a fit from the tt steps: 156,696 timepoints and 23 CPU-seconds for one lock at 14.3 µs; 48 runs
  would take 18-25 CPU-minutes a corner). Cause: each 1 ps corner of the reference and each XSPICE
  event restarts ngspice's step near 0.1 ps, and about 12 doublings climb back to the 1 ns maximum
  step: the reference's rise and fall and the logic's outputs give ten timepoints a nanosecond.
  An event-driven reference (a nand ring, no analog corners) took a quarter of the timepoints, but
  its edges were no longer analog timepoints, so div8's state and lead were read up to one step
  (1 ns, two DCO/4 edges) before the edge, which is not an exact count; not kept. Fix: the reference
  falls over its whole period (only its rising edge is read): 136,650 timepoints for the same lock,
  at the same clk_log. The rest is open (0.75 µs a second over the 48 runs at tt).
- **A reference pulse of zero width stayed high and the logic never ran** (build/proto: no release
  in 30 µs, acq at 0). Cause: ngspice takes a zero PULSE width as its default, the stop time. Fix:
  a 1 ps width.

- **The step run's first edge was 0.008 ps off ref** (benches/model_step.py at tt, the DCO's time
  started at minus what the reset's codes gain by the first edge, computed from the fit). Cause:
  d_cosim drives the codes only from 11 ps (its 10 ps delay and the bridges), so the DCO ran at
  code 0 until then. A first run to that edge that stopped at its own end time still left 0.0007 ps:
  ngspice's first steps follow the stop time. Fix: a first run of the same deck, halted at the
  first edge by `stop when`, reads the DCO's time there, and the step run starts at minus it
  (0.0000 ps at the first edge).

- **A broken model run gave a figure instead of a failure** (tests of the model bench's measurement
  code, design review R24). Cause: np.fft spreads one NaN over every bin, so band_jitter_ps and
  tones_dbc printed NaN; np.interp holds an end value past its last point, so uniform took a run
  that ended early as a flat record (record checked its end, uniform nothing); fit_dco, codes_for,
  ref_floor_ps and model_disturbance took a NaN or zero input, and dco_time's deck check passed a NaN
  (NaN > tolerance is false). Fix: one resample() that raises outside the run (beyond a part in 1e9
  of its length: ngspice ends a run an ulp before its stop), on a NaN or on time going back; the
  spectra raise on a NaN or a record under 8 points; each fit and check raises on a NaN, zero or flat
  input (tests/test_model.py). On the saved raw files of the clean-clone CI run of 3fa3c58 the model
  bench's functions give the same values to the last bit at tt, ss_hot and ff_cold.
- **A NaN kick read as no kick in the tank's disturbance** (same tests). Cause: the kick on fb and fbb
  was kept by max(0, ...), which drops a NaN; the ISF, the lock runs' figures and the dividers' delay
  read their waves with no NaN check, and lock_us's worst and the spur's worst would skip a NaN the same
  way. Fix: each measurement pulled out of its runs (disturbance_figures, isf_from_runs, lock_figures,
  divider_delay, jitter_figures, quiet_tones, refstop_figures) raises on a NaN or a missing part.
  run_model replayed on that CI run's saved model runs (the lock runs from its own notes, their raw
  files not being kept) prints every figure as that run did at each corner, but the CPU figures.

## The tank's reference-rate disturbance (model bench, design review R22)

- **The tfb bit's fall read -1.48 fs beyond its step, then +0.03 fs** (the bench's disturbance
  runs at tt, run alone on the model bench's deck before a3c33ec). Cause: the bit fell 1 ns after a
  reference rise, where retime's clk_log also switches, so its step took in clk_log's (the lag
  jumps by about 0.6 fs there). Fix: the bit rises and falls before the first aligned reference
  edge, the reference's part is taken over a whole clk_log period on its own.
- **fb's kick read 1.9 mV.** Cause: fb of the switched run against fb of the quiet run, once the
  bit had moved the tank by 0.12 ps: an edge 0.12 ps apart at fb's slew. Fix: the quiet run read
  at each time less the tank's lag (71 uV at tt, a3c33ec).
- **The disturbance alone showed a -83 dBc tone at 500 kHz** (the first model runs with it, by
  hand). Cause: the measured drift across the clk_log period is a mean frequency offset; as a ramp
  on a 2 us record its window leaks into the lowest bins. Fix: the line taken out of the
  disturbance alone (the loop takes out a mean frequency), and the drift left out of the deck.
- **The reference stop's figures moved** (+5.15 ps, 0 cycles at bdd8da9; +34.70 ps, 163 cycles at
  a3c33ec, at tt). Cause, as far as the runs show: the deck kept the disturbance's periodic terms
  through the stop, where the reference no longer switches, and the bang-bang trajectory turns on
  single decisions, so the code held at the stop moves with any change of the deck. Fix: the terms
  gated with the reference (6fc935d: +5.08 ps, 0 cycles at tt; ss_hot +24.04 ps and 102 cycles,
  against +23.88 ps and 98 at bdd8da9).

## retime of lean static flops (design review R14, R15)

- **retime's kit flops cost a quarter of the closed loop and still left nodes floating.** Seven
  sg13g2_dfrbp_1 (34 transistors each) and kit gates made about 260 devices, evaluated at every
  2.5 ps step of the 8 GHz tank (speed bench, tt, at 764d9e4: the retime form 123-250 timepoints a
  second, the grouped closed loop 22-36, on a shared machine); their clocked inverters' stack nodes
  float and were kicked to -0.31 and +1.50 V (retime bench 1.4586, 1.3787, 1.5205 V at tt, ss_hot,
  ff_cold, at 5bb42bf). Fix: retime redrawn of div8's pass-gate flops with weak keepers, clock
  phases made once a domain and shared, "not all equal" of pass-gate multiplexers: 127 devices, no
  floating node (commit 7b9613e; retime bench: every watchdog and retiming row met at tt, ss_hot
  and ff_cold; thin_ox_vmax_v 1.3174, 1.2866, 1.4064 V; 88-100 CPU-seconds a corner against
  200-228; speed bench run back to back with 764d9e4: retime 2.05 times, closed loop 1.18 times the
  timepoints a second). Thin oxide is still missed at ff_cold (pending, retime_thin_oxide).
- **The first sheet of lean flops still overshot at tt (1.3435 V).** In it (commit f9f7dd0, 119
  devices; 1.3435, 1.2760, 1.4094 V) bb's ideal 20 ps edge passed flop A's pass gate straight into a
  held node, whose inverter overshot (tt), and an inverter on the multiplexer output x12 overshot
  (ss_hot, ff_cold). Fix: a least inverter on bb before A, bb0 and bb1 from output inverters, x12b
  from a multiplexer of its own (7b9613e).
- **An and-or-invert gate for "not all equal" floated its stack nodes.** In the first deck of the
  redraw (not kept) the node between the q1 and q2 nmos went to -0.26 and +1.34 V at ff_cold, 1.60 V
  across a device. Cause: a series stack's inner node floats whenever both its neighbours are off,
  and the q edges couple it past the rails. Fix: pass-gate multiplexers, every node driven through an
  open gate at all times.
- **A long-channel first inverter on fb kicked its output to 1.48 and -0.21 V** (same deck, ff_cold),
  tried to keep fb's gate area with less drive (L 0.26 um). Cause: the channel charge of the device
  still on is pushed into the output by fb's 20 ps edge, and a longer channel holds more. Fix: the
  least first inverter at L 0.13 um, fb's load kept by gate on the rails beside it.

## Divider chain (divchain bench, design review R8)

- **div8 is not exact at ss_hot above about 8.6 GHz of DCO** (divchain bench, `signoff sim` at
  ba0a685, ss_hot, no mismatch: fmax_ghz 8.648, 6 events below 9.4 GHz; at tt and ff_cold none,
  fmax_ghz 9.624 and 9.551). Cause: at 1.14 V and 125 C div8's flops take 290-320 ps from ck2g's
  rising edge to a state change (a run of the bench while it was written, at 2 GHz), so as ck2g's
  period falls towards 460 ps a step resolves late (395 ps after its edge), fb's edges come part of
  an input cycle late, then steps are lost; fbb falls 317 ps late at 8.65 GHz. The slow clock path
  of sampler_ss_hot (ckn through an always-on transmission gate). Not fixed (this bench changes no
  circuit): div8's clock buffers and flops must be faster at ss_hot. The onset moves by a few
  tenths of a GHz with the run's timing against the sweep (8.65, 8.78, 9.10 GHz in three runs).
- **Under mismatch the chain fails at every corner, and cml2cmos's duty leaves 50 %** (divchain
  bench at ba0a685, 8 samples a corner: every sample fails at tt and at ss_hot, 4 of 8 at ff_cold;
  at tt ck2g's high time spans 11 to 94 % of its period over the samples and fmax_ghz is 6.8 to
  8.22; at ff_cold samples 1 and 5 fail near 7.8-7.9 GHz with a duty of 52 to 61 %, a cause not
  yet found, and samples 4 and 8 with 17 to 45 %). At ss_hot
  ck2g's high time spans 0.3 to 97.5 % of its period over the samples (49.7 to 53.8 %
  without mismatch) and drifts towards 0 or 100 % as the frequency rises; ck2g stops in 6 of 8
  samples, and with a duty far from 50 % div8's internal ckp and ckn do not swing fully (0.43 to
  1.18 V and 0 to 0.55 V from 1 to 3 ns in sample 2), so flop 1 never takes s0's 1 and div8 is not
  full when released in 5 samples; sample 5 loses fb from its first counting edge, and samples 3
  and 7 count until 7.46-7.49 GHz. Cause (by reading the
  schematic): cml2cmos sets its input inverter at the trip point of a self-shorted replica, and
  the replica's and the inverter's mismatch is a large part of div2's AC-coupled swing.
  Not fixed: the trip-point offset against div2's swing needs a measurement of its own (cml2cmos
  alone over the samples), then a larger swing, larger devices, or a differential stage.
- **Thin oxide on flop C of div8 at tt and ff_cold** (divchain bench at ba0a685: 1.3443 V at tt,
  1.4133 V at ff_cold, on xdiv8.xmcqp; 1.2711 V at ss_hot). At tt flop C's slave node (net33, the
  gate of its output pmos) is kicked to 1.344 V, 0.144 V above vdd, 0.5 ns after the releasing ref
  edge, while run sits at 0 V. The same coupling as the sampler bench's div8 figures (thin oxide at
  ff_cold, above). Not fixed.
- **ngspice's operating point of the chain failed under ss_hot mismatch** (divchain bench at
  2ecb8fe, 8 samples: the HBTs' self-heating read NaN in gmin stepping in samples 1, 4, 6 and 8; the
  loop bench's DC sweep of vdd then failed in sample 1 at 0.4465 V in div2's follower Qf1, and the
  bench gave no figure). Fix (ba0a685): the bench tries ngspice's own operating point, then
  `noopiter` (sample 1), then `rshunt` = 1 Tohm, then the DC sweep in 24 and 120 steps (samples 4,
  6, 8); each failed try costs CPU (samples 4, 6 and 8 took 96-176 CPU-seconds against 53-67).
  `rshunt` rescued none of the 24 samples at tt, ss_hot and ff_cold and was dropped. A ramp of every source from 0 instead was tried in decks run alone
  and dropped: cml2cmos's input coupling settles from zero for 6 to 8 ns (runs not kept).
- **The first bench released div8 before it was full** (the bench while it was written, ss_hot:
  div2 gives its first ck2g edge 0.69 ns after t = 0, and the release at 0.8 ns came during the
  fill). Fix: en rises at 2.9 ns and ref releases at 3.2 ns, and a register not full at the release
  is an event of the run, not a failed run (ba0a685).

## Oscillator bench (osc bench, design review R6, R7, R10, R17)

Figures from signoff sim of the osc bench without mismatch: tt and ff_cold at commit 1c0a4c7,
ss_hot at f251378 (the same figures code; only a note added). The bench changes no circuit. The 4 samples a corner
(signoff sim --corner tt,ss_hot,ff_cold --samples 4 -j 2 at 655ecb2) move none of them much: thin oxide
1.4085-1.4739, 1.3622-1.3736, 1.4757-1.5303 V; forward Vbc 0.3953-0.4314, 0.3250-0.3440,
0.5176-0.5581 V; Vce up to 1.7106 V (ff_cold sample 3, over the 1.7 V of BVceo); tank Q 6.956-6.981,
6.278-6.305, 7.528-7.555 (tt, ss_hot, ff_cold).

- **Thin oxide over 1.32 V on the tib varactors at the top of the range** (1.3926 V at tt and
  1.4846 V at ff_cold away from any code step, every bank off at amp 6, on tib's xmb2 and xma2;
  1.2846 V at ss_hot). Cause: the tib gate nodes sit at vg, about 0.19 V at tt, and swing with the
  tank (0.52 V a side at tt and 0.59 V at ff_cold there, times the coupling's 0.71): gp ran from
  -0.19 to 0.58 V at tt while d, db and the n-well of the units sat at 1.2 V. vg is not centred
  between d's 0 and 1.2 V, and the swing at the top of the range at amp 6 is above the 0.5 V a side
  of the thin-oxide budget. Not fixed: vg nearer the middle (which moves the pair's C-V point and so
  the tib step, for the varpair bench to show), a smaller coupling, or a lower amp code at the top.
- **Thin oxide at the code steps.** bank_drv's kit inverters overshoot vdd when their input steps in
  the bench's 20 ps (the loop bench's bridge edge): db of tib unit 7 reached 1.387 V at tt at the
  tib 0 to 32 step, and at ss_hot the only excess is 1.3529 V on xdrv.xt60's nmos at the tib 0 to 64
  step. Not fixed; the logic's own bit edges are slower than 20 ps and are not measured here.
- **HBT forward Vbc over 0.4 V at the top of the range at amp 6**: 0.4271 V at tt (the core's xq2),
  0.5515 V at ff_cold (0.5485 at pvt 0 tib 32, 0.4704 at pvt 15 acq 64, 0.3745 at pvt 16 at amp 7);
  0.3298 V at ss_hot. Cause: AMP_BY_PVT gives amp 6 to pvt 0-15, and at ff_cold the swing there is
  0.58 V a side. Not fixed: the table (pending amp_by_pvt) needs lower codes at pvt 0-15, which the
  bench can show once it runs those states at other amp codes; Vce stayed within 0.33-1.685 V.
- **Tank Q under 8**: 6.97 (every bank on, 6.71 GHz), 7.53 (mid codes, 7.71 GHz), 8.82 (every bank
  off) at tt; 6.29, 6.94, 8.78 at ss_hot; 7.55, 7.99, 8.95 at ff_cold (the .ac's tank without the
  core). The loss grows with the switched-on capacitance (pvt switch on-resistance), as the first cut
  found (7.6 at 8 GHz). Not fixed.
- **The bench's first netlist had no sg13g2_inv_1.** Cause: $SIGNOFF_NETLIST carries a kit cell only
  after a leaf that uses it, and of the search top's blocks none does; bank_drv (SPICE above the
  leaves) uses it. Fix: the bench lists cmp, the one leaf that uses the cell, and says why.
- **A state right after an amp-code change had not settled** (first cut of the bench, 2 ns states,
  26 ns, a run not kept: 4.4 MHz between the halves of the first amp-8 state's window, and that
  state in the model's fit left residuals of up to 7.9 MHz). Cause: switching the tail's fingers
  moves the tail mirror's gate (1 kohm, 2 pF). Fix: states ordered by amp code (8, 7, 6), so that it
  changes twice, and each state after a change is 2.2 ns (a 1.3 ns wait) against 1.4 ns.
- **1/f^2 linear in the capacitance missed the check state by 5.3 MHz** (tt, a run of the bench
  while it was written; residuals up to +6.4 MHz at the top of the range). Cause: the tank's series
  loss (the coil's R) gives w^2 = 1/(L C) - (R/L)^2. Fix: the model is 1/(f^2 + b), b fitted with
  the rest: -0.76 MHz on the check state at tt.
- **26 ns of states took 348 CPU-seconds at tt** (30 timepoints a second on the shared machine),
  which put ff_cold over the 8 CPU-minute line. Fix: 1.4 ns states (0.5 ns for the tank's time
  constant of about 0.3 ns, then 0.9 ns measured) and a 2.8 ns start: 19.8 ns, 285 to 357
  CPU-seconds.

## The model's jitter over the row's whole band (model bench)

- **The model could not form jitter_ps** (model bench up to 08b2c85: jitter_from_record_ps only).
  Cause: the runs with every source recorded 10 µs, bins of 100 kHz, so 10-100 kHz of the row's
  band was not in them. Fix (bdd8da9): those three runs record 100 µs after the 2 µs of settling,
  one Hann-windowed record whose first bin is 10 kHz; the bench prints jitter_ps only when that bin
  reaches 10 kHz (the record is cut to an exact number of points, so that a point more could not
  put the first bin just below 10 kHz and out of the band).
- **A 100 µs record at the old speed would have added about 18 CPU-minutes a corner** (dev runs
  on a fit made from the tt steps, build/dev, not kept: the old deck with every source ran 6.2
  CPU-seconds for 1.5 µs, 34,417 timepoints). Causes: qdiv's 1 ns trrandom broke the step every
  nanosecond (22,748 timepoints without it); and the noise sources' mid-period change lay about
  30 fs before ref's falling edge, so ngspice restarted its step there from 1e-17 s (16,483
  timepoints with the change an eighth of a period later). Fix (bdd8da9): qdiv's jitter, outside
  the loop, is added by the bench on the record (the same Gaussian each 1 ns, seeded); the sources
  change at 5/8 of the reference period (a subcircuit parameter tlate, 0 in the lock runs, which
  are unchanged). A 102 µs dev run with every source then took 159.6 CPU-seconds (1.56 a µs), and
  the bench's eleven jitter, spur and reference-stop runs 9.99 CPU-minutes at tt. A maximum step of
  2 or 4 ns instead of 1 ns changed nothing (16,487 and 16,501 timepoints).
- **The runs without a noise source moved with the timepoints alone** (the same dev fit: the quiet
  run 0.2502 ps on the old deck, 0.2539 on the new). Cause: the bang-bang loop's trajectory turns
  on decisions at its threshold, and a different set of timepoints changes one of them. Not a
  fault; the bench's spur and reference-stop figures move with it (tt: spur_dbc −63.74 dBc at
  9c69f3e, −64.23 at bdd8da9).
- **qdiv's share read 0.141 ps against the 0.10 ps it is sized to** (model bench at 9c69f3e and
  051737f). Cause: the record was read on the 1 ns grid at the very instants where qdiv's 1 ns
  trrandom changed, so neighbouring samples mixed the same draws (lag-one correlation 0.49 in a dev
  run, build/dev, not kept: 0.136 ps from the grid, 0.098 ps half a step later). Fix (bdd8da9): the
  bench draws qdiv's values on the record's own grid: jitter_qdiv_ps 0.1000 at tt and ss_hot.

## The jitter sources from device noise (model bench, design review R23)

- **cml2cmos's second inverter read 55 mV rms and 4.6 ps of edge jitter** (first form of the noise
  runs, a dev run at tt on a sine tank, /tmp, not kept). Cause: every node was held at its bias
  point only at DC and left free in .noise, so a node's noise held the noise of every stage before
  it at that stage's DC gain (cml2cmos's self-biased input at its switching point: its rppd and
  bias inverter, 0.38 mV on the input, times two inverter gains); the stage cannot pass that gain at
  the edge's speed, and the stage before is counted at its own crossing too. Fix (the bench as
  committed): the node and its stage's inner nodes off any path are free in .noise, every other
  node is held as an AC ground, so each stage's own noise is counted once, at its own crossing
  (xc2c.net4: 3.1 mV, 0.26 ps).
- **A node's noise did not converge with the sweep's top** (the same dev run: div2's output held
  20 % of its power in 100 GHz-1 THz). Cause: the kit's devices give a noise current that rises
  with frequency (6.4 pA/rtHz at 100 MHz, 18.6 at 1 THz on div2's output) while the node's
  impedance has fallen from 2990 ohm to 21. Fix: .noise's input is a current into the node, so
  onoise / inoise is the node's impedance; the node's own bandwidth is its -3 dB point, and its
  noise is integrated up to ten times that (benches/edge_noise.py, node_noise).
- **At ss_hot the noise runs' operating point did not converge** (model bench at 51312e1, ss_hot:
  edge_00 "Transient op failed, timestep too small; trouble with xbuf.xq1", after 3 minutes of
  gmin and source stepping). Cause: with every node of the blocks held, the kit devices' own nodes
  (the HBTs' self-heating node t, the resistors' and capacitors' inner nodes) still start from
  ngspice's guess, and the HBTs' self-heating at 125 °C did not converge from it. Fix (648d2e6):
  a .nodeset of those nodes from the edge run at the crossing: the 27 noise runs on that ss_hot
  edge run, rerun alone (/tmp, not kept), converged in a few seconds each with no singular-matrix
  warning, and the bench at 648d2e6 ran through at ss_hot.
- **The dividers' path took div2's edge a half period early** (the same dev run). Cause: the
  walk back from fb took each node's last crossing before the next node's, and cml2cmos's
  AC-coupled input crosses the middle of its swing 8 ps before div2's pair crosses 0. Fix: a node's
  crossing may lie up to STAGE_LEAD (25 ps) after the next one's.
- **The sampler's jitter took the old bbpd's nodes once bbpd was redesigned** (the merge of the
  jitter sources onto bbpd's redesign, design review R20). Cause: the estimate was written for the
  StrongARM that decided fb against fbb: fb's and fbb's chains weighted by their shares of the pair's
  slew, the pair (net4, net8) as one differential node, and ref's two inverters (net9, refi). In
  the redesigned bbpd net8 is the output of fbb's chain, which drives only dummies, and ref passes
  four inverters (net9, net10, net11, refi) into the right gate and the tail, so the old list would
  have summed a node that decides nothing and left out half of ref's chain. Fix: the decision is
  where fbi (net4) and refi cross; fb's chain and ref's chain are taken node by node, each at its
  own crossing (the two gates each at its own switching point), and added in power (model bench
  at 7d85bd3).
- **The model's step run lost the tfb dither's gain with dco.va's new lc_tfb** (tests/
  test_model_step.py, test_recovers, on the merge: fb 10.77 ps early 10 cycles after the step,
  against the 8 ps of recovery the test asks). Cause: dco.va now carries lc_tfb*V(tfb), its default
  0, and benches/model_step.py set only lc_tib, so tfb moved nothing and the loop lost the
  fraction's part of its gain; benches/settle.py's deck had the same gap. Fix: both set lc_tfb
  (tib's step unless a measured tfb step is passed), with tests of the fit.

## Detector bench (design review R1, R11, R16)

- **Chopping does not cancel the I-Q detector's own skew under mismatch: R1's test is missed**
  (detector bench, `signoff sim --samples 8` at each corner, commit 591d9cf: iq_trip_err_deg -3.40
  to +4.98 degrees at tt, -7.54 to +6.58 at ss_hot, -2.17 to +3.52 at ff_cold, all 24 samples outside
  +-0.3; without mismatch +0.022 at tt, -0.042 at ss_hot, -0.025 at ff_cold, commit ba56de7). The detector alone, without its comparator, trips at
  the same side in both chop states (sample 5: +4.79 and +5.18 degrees; sample 3: +1.98 and +1.51),
  so the error is a skew inside the detector that the chop does not turn over. Cause (from that
  invariance and the schematic; not yet traced to a device): the chop swaps q_p and q_n, which turns
  the XOR into an XNOR and so cancels every offset after it (the loads, the followers, the
  comparator), but a delay difference between the I path (the always-on switches MSI1/MSI2, the
  followers QE1/QE2 and their 20 uA sinks) and the Q path (the chop switches, QE3/QE4) delays Q
  against I alike in both chop states; the two XORs with I and Q swapped between ports cancel a
  port's delay, not a path's. 0.3 degree is 0.2 ps at 4 GHz. Not fixed (this bench changes no
  circuit): a chop state that also exchanges I and Q between the two input paths turns a path's
  delay over with the chop (its XOR output is even in the phase difference), or the paths' delay
  mismatch must be cut to the budget (stronger follower sinks, larger switches).

  ![the detector bench at tt, mismatch sample 5: both chop states' lines meet the comparator's flip
  point near +5 degrees](detector_tt.png)

- **The I-Q detector's gain falls to 0.49 mV a degree at ss_hot, and its output moves with the
  common duty of I and Q** (detector bench at ba56de7, no mismatch: 2.34 mV a degree at tt, 0.49 at
  ss_hot, 3.52 at ff_cold against the ideal 3.3 of 0.3 V over 90 degrees; I and Q both at 49 % or
  51 % duty, their spacing unchanged, move the output by -0.49 mV at tt (0.21 degree), -0.48 mV at
  ss_hot (about 1 degree) and 0.003 mV at ff_cold, where an ideal XOR would not move). Cause (read,
  not traced): the XOR does not switch fully in the 62.5 ps between an I edge and a Q edge, most
  at ss_hot; its level-shift followers discharge the next bases through 20 uA sinks. At ss_hot a
  comparator offset of 8 mV rms is then about 16 degrees in one chop state (design review R16's
  range). Not fixed.
- **The comparator's offset is 8.0 mV rms under mismatch at tt** (detector bench, 8 samples a
  corner, 591d9cf: the three comparators' flip points -20.41 to +13.66 mV at tt, 11.5 mV rms at
  ss_hot, 6.8 at ff_cold; 3.4 degrees rms through the I-Q detector's gain at tt). It cancels in the
  chopped trip points (duty_trip_err_pct within +-0.032 % at every corner) but sets each chop
  state's trip point (iq_trip_worst_chop_deg up to 10.2 degrees at tt, duty up to 4.4 % at ss_hot),
  which the trim ranges must hold (R16). At ss_hot those trip points reach 49.7 degrees on the
  straight line through the +-1 degree states; the bench checks the line only over +-1 degree.
  Not fixed (pending cmp_offset).
- **The bench's first comparator runs read a false 19 mV offset** (the bench while it was written,
  tt without mismatch: 19.2 mV at all three comparators). Cause: the clock was high for 0.5 ns and
  out was read after it fell; cmp's latch regenerates slowly (a and b both near 0.5 V for 0.3 ns
  with 2 mV in, 1.2 ns to resolve 0.1 mV and 1.7 ns for 2 uV at tt), so the SR latch went to its
  both-low state and a race in the reset took the decision. Fix: the clock stays high and a and b
  are read 2.2 ns after its edge (2.2 and 3.2 ns give the same flip points at ss_hot; 1.4 ns moved
  one by 44 uV). trim_seq holds ck_cmp high for a whole clk_log (8 ns), so the loop is not touched.
- **The bench's first states moved skew and duty together** (the I-Q detector's line through its
  three states left 0.14 degree of residual at tt). Cause: the I-Q detector's output moves with the
  common duty (above). Fix: skew states at 50 % duty and duty states at no skew (ba56de7).
- **The bench's far trip points are straight-line extrapolations, and the I-Q detector bends at
  ss_hot** (runs of the bench outside signoff at 31d8aad with wider skew states, the same mismatch draws as
  the signoff runs): at tt sample 8 states over +-12 degrees moved its chop trip points by 0.21 and
  0.05 degree and the chopped point by 0.08 degree from the +-1 degree line's; at ss_hot sample 7
  the detector's gain grows from 0.21 mV a degree near quadrature to about 0.6 at +-40 degrees,
  and states over +-40 degrees put the chop trip points near +22.6 and -21.1 degrees against the
  line's +28.7 and -33.1, the chopped point near +0.8 against -2.17 degrees. So the ss_hot figures
  of iq_trip_* are a few degrees uncertain where the trip points lie far out (the row is missed
  either way); the duty detectors held their lines to +-4 % (0.0035 %). Not fixed: a second run
  with two states round each chop state's trip point (about 12 ns more, 15-20 CPU-seconds).

## I-Q detector's chop across its input paths (design review R1, R16)

- **The chop swapped q_p and q_n on the Q path only, so a delay between iq_det's two input paths
  did not cancel** (detector bench at 591d9cf, above: up to 7.5 degrees). Cause: with I on path A
  and Q on path B, B later by delta, chop 0 measures 90 + theta + delta and the swapped Q gives
  90 - theta - delta; trim_seq's mean of its two flip codes keeps -delta and cancels only the DC
  offsets. Fix (949e92f): chop = 1 puts Q on path A and -I (in, ip) on path B, which measures
  90 - theta + delta, so the mean cancels delta and the offsets alike; every node has one switch
  on ch_h and one on chb_h, every input drives two switches, the sizes unchanged. Result
  (`signoff sim signoff/boniq.toml detector --samples 8 -j 2` at 949e92f): iq_trip_err_deg -0.10
  to +0.26 at tt, -0.59 to +0.27 at ss_hot, -0.05 to +0.17 at ff_cold; -0.0001 at tt without
  mismatch. Met at tt and ff_cold; at ss_hot sample 7 alone lies outside +-0.3. Left (read from
  the schematic, not traced to a device): chop 1 passes the signals through the other four
  switches, so the on-resistance mismatch of the switches into the follower and XOR bases
  (about 1 kohm, 22 ps) does not cancel; the polarity trim_seq reads (op above on when Q lags,
  chop 0; the sign flipped in chop 1) is unchanged. The two chop states now see the detector at
  mirrored phases (90 + theta + delta and 90 - theta + delta), so where the detector bends (ss_hot,
  trip points up to 50 degrees out) both states' lines bend alike and the chopped point keeps
  only what differs between the switches. The sign against skew still turns over with the chop
  (tt without mismatch, `signoff sim --samples 0` at 97048b6, the netlist of 949e92f: +2.338 mV a
  degree in chop 0, -2.331 in chop 1). Not cancelled, as before the change: I and Q both at 49 or
  at 51 % duty move both chop states' trip points by about +0.21 degree at tt (the same run), so
  the chopped point too; the duty trim runs before the skew trim.
  At ss_hot the switches' difference shows as gain as well as delay (rerun at 97048b6, the same
  figures; sample 7): the detector alone sits at -6.2 mV and its slope is +0.232 mV a degree in
  chop 0 and -0.214 in chop 1, so it trips at +26.8 and -28.0 degrees and the mean keeps -0.59.
  Where the trip lies far out, a few % of gain between the chop states is a few tenths of a
  degree: raising the gain at ss_hot (and cutting the detector's own offset) shrinks that term.
- **Switches of 8 um (ng=2) for less of that delay ruined the gain at ss_hot** (signoff sim of the
  detector bench at ss_hot, 8 samples, on an uncommitted edit of 949e92f). First the chop
  shifter's MLS1 (2 um) no longer pulled chb_h below 0.1 vcc within 1.5 ns (0.855 V; every sample
  failed); with MLS1 at 4 um and the ch_h inverter at 1 um the bench ran, but the switches' load on
  the nodes took iq_gain_mv_per_deg to -0.017..+0.69 and iq_trip_err_deg to -0.43..+56 (5 of 8
  outside). Not kept: the 4 um switches stay.

## Detector bench on qdiv's drive, its trip points bracketed (design review R24, R25)

- **The ideal phases hid the chop's disturbance of qdiv's outputs** (the detector bench with qdiv's
  load resistors as the phases' source, signoff sim at tt without mismatch and at ss_hot with 8
  samples while it was written). Cause: while a chop level shifter moves (about 1 ns, 1.5 ns at
  ss_hot), iq_det's switches join I to Q, and through qdiv's 268 ohm loads the phases move by up to
  1.2 degree and 0.5 % of duty; they are steady again 1.7 ns after the change at tt and 2.8 ns at
  ss_hot (sample 1), so the bench's check of steady phases stopped every ss_hot sample. Fix: the
  state after the change is 2 ns longer and its fit and its phases start 3 ns after it. trim_seq
  waits 8 clk_log after a change.
- **qdiv's own load mismatch moves the phases' duty, and the I-Q detector's null moves with it.**
  Under mismatch the phases at a state's 50 % come out up to 0.5 % off at ss_hot (the rppd loads),
  and with I and Q at different duties the XOR nulls the mean of the rising and falling spacings, so
  the rising-edge skew is off by 1.8 degree a % (design review R3): tt sample 3, states with I at
  50.32 % and Q at 49.99 % put the chopped point near -0.26 degree, states at 50.000 % at -0.86.
  The bench's first check allowed 0.1 % and stopped 7 of 8 ss_hot samples. Fix: the I-Q detector's
  trip points come only from states with both phases within 0.01 % of 50 % simulated duty, placed
  through a map from the first run's states to the simulated phases in each chop state; every trip
  point is taken on the simulated skew or duty.
- **The straight line through the +-1 degree states is replaced by states that bracket each chop
  state's trip point** (design review R25). The first run's line (phases at the source's own duty)
  against the bracketed chopped point, tt: -0.31 against -0.50 (sample 1), -0.41 against +0.12
  (4), -1.07 against -0.46 (6); ss_hot: -0.32 against -0.87 (3), +0.47 against +0.08 (8) degree.
  Pairs +-1 degree wide still left 0.083 degree of the detector's bend where its trip lies 27.6
  degrees out (ss_hot sample 8: BONIQ_DETECTOR_HALF=1 against without, signoff sim at 1f3e009),
  so the pairs are +-0.5 degree (0.25 % of duty); halved again (+-0.25, at 25e02fb, 8 samples at
  ss_hot) they moved the chopped I-Q points by at most 0.027 degree, each chop state's by up to 0.061
  (not as the square of the width: what is left is the settled outputs' own error between runs, not
  traced further), and the duty points by at most 0.001 %. States held 10 ns in place of 2.5
  (BONIQ_DETECTOR_HOLD_NS=10, tt samples 1-3, at 81eb75c) gave every trip point within 0.0022
  degree and 0.0004 % of the 2.5 ns states'. Two runs first failed on their own bookkeeping: a
  bracketing run with no chop 0 pair started with its chop source low (00458b8's halved runs), and
  started in chop 1 its operating point was not the first run's (same_sample, ss_hot samples 3 and
  5 at 00458b8): every run now starts from its operating point in chop 0 (25e02fb).
- **detector_iq_trip is missed at every corner on qdiv's drive** (`signoff sim signoff/boniq.toml
  detector --corner C --samples 8 -j 2` at 25e02fb: -0.86 to +0.73 degree at tt, -0.87 to +0.84 at
  ss_hot, -0.70 to +0.61 at ff_cold, 4 of 8 outside +-0.3 at each; the same samples worst at every
  corner, 3 low and 2 high). Cause not traced to a device. Not the source: in tt sample 3's first
  run, with ideal 267.7 ohm resistors beside the rppd loads in place of them (the rppd kept,
  unconnected, so the mismatch draws stay), the detector alone chopped -0.90 degree against -0.86,
  and with the old bench's ideal voltage phases (16 ps, no source impedance) -0.53 (both decks by
  hand from that run folder, not kept). So it is iq_det's own mismatch in this deck's draws, a third
  larger on qdiv's 67 ps edges; the bench at 949e92f (fewer devices ahead of iq_det in its deck, so
  other draws of the same devices) gave -0.10 to +0.26 at tt. Not fixed (pending
  boniq:spec:detector_iq_trip).

## Divider chain repair (divchain bench; design review R8, R13, R14)

- **A slow ckn opened div8's masters late** (divchain at ss_hot while div8 was resized, runs not
  kept: flops of 1.2/1.2 um gates, ckn still through the always-on gate from ck's inverter). ckn's
  edges took 96 ps (20-80 %) against ckp's 44 ps and ckn reached only 0.82 V at 2.4 GHz, so flop 1's
  master took s0's fall 150 ps after it opened and lost a step at 9.7 GHz. Fix (3d9154a): ckn comes
  straight from ck's inverter (10/5 um) and ckp from ckn (8/4 um); ckn leads by one stage, so the
  masters close before the slaves open. div8 alone then counts up to 2.7 GHz at ss_hot with 50 ps
  ck edges (dev deck, not kept).
- **cml2cmos could not drive the larger clock input** (same runs): a second inverter of 3/1.5 um
  loaded the first so that it swung only 0.42 V at 2.35 GHz at ss_hot and ck2g stopped short of the
  rails. Fix: 2/1, then 4/2, then a fourth, 8/4 um inverter into ck2g (ck2g's polarity turns over,
  which no block relies on).
- **Flop D delayed the hold by a ck period** (divchain at ss_hot, run not kept: div8 not full,
  s3 at 0 V, at the bench's release). Flop D after flop C makes the release latency the same whole
  number of ck periods at every corner, but the clearing ref pulse then needs five ck edges to fill
  div8. Fix (3d9154a): d0 = nand(s3, run, runa): runa (flop C) clears at once, run (flop D) releases.
- **The divchain bench counted a step that lay on its own window's edge** (ss_hot, two events
  "read 15 edges in a clk_log, 14 steps", both in windows starting at the first step). The window
  grid began exactly at the first step's crossing, where the interpolated bit is vdd/2 plus
  1.9e-15 V, so the read saw the old state while the step count left the step out. Fix (3d9154a):
  the grid starts half a grid step after the first step.
- **A self-biased first inverter in cml2cmos did not hold the duty under mismatch, and lost the
  loop bench's DC sweep** (3d9154a: divchain at ss_hot, 5 of 8 samples before the run was stopped:
  ck2g's duty 15 to 97 %, drifting with frequency; the loop bench at ss_hot stopped at
  open_p20_a39_t34, its DC sweep of vdd failing at 0.437 V in both 24 and 120 steps, and the same
  deck with the first cut's cml2cmos converged). Cause of the duty: at 2.4 GHz at ss_hot each
  inverter gains about 2, so the swing reaches the rails only at the last stage; the feedback
  resistor cancels the first stage's offset but the later stages' offsets and the slew-limited
  stages' growth of a duty error remain (sample 1: the third inverter's input centred 60 mV off its
  trip point, its output 0 to 0.9 V). A second AC-coupled self-biased stage made the nominal run
  worse (duty 47 to 73 % over the sweep, fmax 8.80 GHz; run not kept). Fix (f76406e): back to the
  replica bias for the nominal chain and the loop; the mismatch fix is the next item.
- **A cross-coupled pair between two replica-biased halves did not hold the duty either**
  (11ac24b). With 1.2/0.6 um against 2/1 um second inverters the pair held yp and yn still from
  17 ns (2.3 GHz, ss_hot, no mismatch; run not kept); at 0.6/0.3 um ck2g's duty fell to 30 % above
  9.2 GHz; with 3/1.5 um inverters and a 0.9/0.45 um pair the nominal chain was exact (fmax 9.689
  GHz) but its duty rose from 53.7 to 65.7 % over the sweep, against 49.6 to 56.2 % for f76406e's
  single-ended chain, and under mismatch (divchain at ss_hot, samples 1 to 5 of 8 before the run was
  stopped) the duty spanned 17 to 51 %, samples 2 and 4 failed from the release (57 and 4 events) and
  samples 1 and 5 gave no figure (the DC sweep of vdd failed at 0.38 and 0.42 V in div2's
  follower). Fix: back to f76406e's cml2cmos. Not fixed: a duty that holds under mismatch needs a
  first stage with more gain at 2.4 GHz at ss_hot than an inverter gives (about 2), or a duty loop
  from ck2g back to the bias; each must also pass the loop bench's DC sweep of vdd.
- **The nand3's inner nodes floated at vss while div8 was held** (divchain at 3522900: 1.4105 V at
  tt on xdiv8.xmg0c, 1.4647 V at ff_cold on xmg0d). With s3 on the bottom nmos and run off, the
  nodes below run hung at vss, and s3's falling edges during the fill pulled them to -0.21 V. Fix
  (a35d020): s3 on the top nmos, next to d0; held, the nodes below it charge from d0.
- **Balanced gates made flops A and B unequal in rise and fall** (sampler bench at ss_hot,
  3522900: fbb_skew_ps 8.05 in the land run, but the decision runs' fb rose 36 ps before fbb fell,
  so bb read 'late' at both preconditioning errors and the bench stopped at dec_0). A twin flop's
  rising and falling outputs must leave together, which the first cut's 0.4/2.0 um slave gate gave
  and balanced 1.2/1.2 um gates do not. Fix (a35d020): A's and B's output inverters 2.4/1.7 um
  (fb and fbb cross within 5 ps at ss_hot and ff_cold, dev deck of div8 alone, not kept).
- **div8's master and slave nodes are still kicked past the rails at ff_cold** (divchain at
  3d9154a: 1.3971 V on xdiv8.xm2tn; dev deck of div8 alone at 2 GHz: 0.12-0.13 V past a rail on the
  flops' nodes). Cause: ckn leads ckp by one inverter, so a closing gate's nmos and pmos turn off one
  after the other and their charges do not cancel. Keepers of 0.3/0.13 um halved the kick on the
  stored nodes but the master inverters' outputs then went 0.10 V below vss (dev deck, not kept).
  Not fixed: ckn and ckp need edges within a few ps of each other at every corner, or gates whose
  clocked devices do not touch the stored node.
- **The loop at ss_hot still walks fb early with div8 repaired** (signoff sim of the loop bench at
  ss_hot, f76406e: locked = 0, mean -12.03 ps, drift 20.47 ps, tib 21 to 14; the closed loop took
  3825 s). div8 now counts to 9.69 GHz there and fbb follows fb within 17 ps, so the remaining cause
  is bbpd's: at ss_hot its fb and fbb chains (four inverters, 0.6/0.3 um first) lag its ref chain
  (two) by about 107 ps (sampler bench's dec_0 at a35d020), so it decides 'fb late' at -40 ps too.
  Not fixed in this branch (bbpd's chains, their delay against ref's at every corner).

- **The repaired div8 moved bbpd's decision point to -19.4 ps at tt, so the repair was reverted**
  (sampler bench, `signoff sim --corner tt --samples 8 -j 4`, and the model bench at tt, both on
  a923035, main with the divider repair merged: every sampler run and the model's sampler
  measurement stopped with "a decision point lies at the edge of the +-20.0 ps bracket", at -19.37
  ps; divchain at ss_hot on the same commit: exact without mismatch, fmax 9.687 GHz, but under
  mismatch 3 of 8 samples lost their operating point and the others miscounted from 6.8-8.4 GHz).
  Cause: flops A's and B's 2.4/1.7 um output inverters (a35d020) and the new clock buffer changed
  fb's and fbb's edges against ref at tt, and bbpd's chains, which already lag ref's at ss_hot
  (above), then put its decision 19 ps early. With the model, the loop at tt and the sampler rows
  resting on that decision point, the repair (div8.sch, cml2cmos.sch and its bench edits) was
  reverted on main before the CI run (bf3dbaf); its commits stay in main's history (merged at
  19a7232), and the items above are its record.
  Next: bbpd's fb, fbb and ref chains matched in delay at every corner, then div8's repair again,
  checked by the sampler bench at tt and ss_hot before the loop.

## Varactor-pair bench (varpair bench, design review R10)

- **A stepped code carried the gate charge of the steps before it** (the bench's first form, commit
  317c957: the tib bank from the ideal tank, its code stepped one a quarter nanosecond, two cycles a
  code). Switching a bit moves A's and B's channel charge, about 2 mV on each gate node a code, and
  the gate's 20 kohm rppd takes it away with the node's 3.2 ns; over the 64 steps the gate means
  moved up to 25 mV from vg, fastest in the first codes. The steps there read 39.0-39.5 aF
  differential against 41.4 in the next form (36.3 against 36.6 at the last code, where the offset
  had stopped moving): up to 6 % low, from the bench, not the bank. Fix (commit 8cbc208): one
  transient a code in one ngspice run, each from the code's own operating point, where the gates sit
  at vg as they do settled; the largest gate offset is then the swing's own rectification, 2.4 mV at
  tt, printed as gate_offset_max_mv. The steps are a smooth line of the code, 41.4 to 36.6 aF at tt.
- **bank_drv's inverter was missing from $SIGNOFF_NETLIST** ("unknown subckt ... sg13g2_inv_1").
  Cause: signoff adds a kit cell after a listed leaf that uses it, and of this bench's leaves none
  does (only cmp). Fix: the bench writes the kit's sg13g2_inv_1 from the kit's standard-cell netlist
  into its run folder and includes it (kit_cells).
- **A 2 ns frequency window failed the loop bench's start check** (loop.frequency asks 20 cycles:
  "only 16 cycles in 1-3 ns"). Fix: the oscillator runs go to 3.75 ns and are measured over 1-3.75
  ns (22 cycles). The oscillator is at full swing within the first nanosecond, and the difference of
  the two runs' frequencies held within 3702-3746 kHz over every 1 ns window from 1 to 10 ns
  (10 ns runs at tt while the bench was written, not kept), while each run's own frequency fell
  5.9 MHz and its swing from 397 to 368 mV: the start-up's drift is common to both runs.

## Lock time over div8's measured release window (model bench, design review R21)

- **lock_time missed at ff_cold once the lock runs landed fb where div8 does** (`signoff sim
  signoff/boniq.toml model --corner ff_cold` at 7b36000: release window -879.6..-379.6 ps, lock_us
  28.623 us; 243.75 MHz 20.078, 250 MHz 28.623, 256.25 MHz 17.801; 5 of 48 runs released div8
  more than twice, lock_250p00_15 ten times, landing +636 ps early each time). The lock runs had
  landed fb within +-250 ps centred on ref, while the sampler bench puts div8's landing 380 to 880
  ps early at ff_cold. Cause: the wide gear pulled the landing in on its integral's ramp (1/8 tib
  step a clk_log): by its gains it reaches ref from 880 ps with about 26 tib codes (6 MHz) of
  frequency error and overshoots by hundreds of ps (design review R32 saw +-200 ps after release),
  so the count since the release slipped past +-2 DCO/4 cycles (loss of lock); a slip of 2 that
  stays in the count also keeps the narrow gear's +-1 window from holding (read from lock_det, not
  traced in a run). Fix (7b00a0b):
  a slew gear after the release (seq's Slew, pi_filter's KP_SLEW of 32 tib codes, the integral
  held) until the decisions first turn, with lock_det resting meanwhile; the logic bench's
  release_early and release_late cases (windows -900..-400 and 0..+500 ps) cover it, and the three
  early cases fail without it (3 to 6 releases, lock at 24.2 and 28.5 us or not at all). With it
  (`signoff sim ... model` at 7b00a0b, each corner): lock_us 18.152, 14.445 and 15.741 us at tt,
  ss_hot and ff_cold, no run releasing div8 more than twice; without it (7b36000) 17.840 and
  17.434 us at tt and ss_hot, with 11 and 4 of 48 runs releasing div8 again after a loss of lock.
- **The first slew left its 32 codes in tib as the wide gear began** (lock runs of the ff_cold
  fit alone, dev script over the bench's own lock_run, not kept: lock_243p75_01 at 21.63 us after
  six releases). In the turn's own clk_log the slew gear still stepped 32 codes the other way, so
  tib stood at 0 (or 64) in the wide gear's first clk_log and lock_det read tib at an end: loss of
  lock four times, the same landing each time (+583 to +641 ps). Fix (7b00a0b): the slew gear
  acts only while the decisions have not turned; in the turn's clk_log the wide gear does. All 48
  runs then released div8 twice (the search and the release), worst 17.68 us on that fit.

## The loop with its step and the chip's reference (loop bench; design review R19, R20)

- **With ref from the chip's reference driver the whole loop settles 14-18 ps late and misses its
  lock window** (loop bench on 03ca2b3, `signoff sim signoff/boniq.toml loop --corner tt` and
  `--corner ff_cold`, run folders of 2026-12-21 23:14, judged again by BONIQ_LOOP_REJUDGE with the
  judge of cb3e655). The closed loop starts with fb on ref at the pin and walks later at 0.6-0.8 ps a
  cycle: before the +10 ps step it is at +5.96 ps (tt) and +5.32 ps (ff_cold), after it the error
  climbs to its lock point, +18.00 ps at tt and +14.24 ps at ff_cold, which it holds within 0.55 and
  1.25 ps; locked = 0 at both ("after recovering the error leaves +-10 ps: 18.53 ps from ref").
  Cause: design review R20. bbpd's two-stage ref chain and four-stage fb chain were set for the
  ideal 20 ps ref edge; ref from the kit's sg13g2_buf_4 through its wire reaches the pin with the
  buffer's own edge, ref's chain is slower, and bbpd turns over with fb later: the sampler bench
  with the same driver reads +17.50 ps at tt, +35.00 at ss_hot and +15.60 at ff_cold, the same at
  both ends of the stated transition (sampler bench without mismatch on branch refdrv at 7c6c7b6).
  The same loop with the ideal edge (the bench as it was, in a scratch copy that was not kept, with
  the new judge and step: loop bench at tt, run folder of 2026-12-22 00:03) locked: lock point
  -4.51 ps, within 5.36 ps of ref after recovering at cycle 17, slope 0.568 ps a cycle against the
  model's 0.476 (16.19 %). Fix: bbpd's ref, fb and fbb chains identical and identically loaded
  (design review R20); see below for what landed.

- **A NaN stress read as no stress in the loop's own figures** (tests of the loop bench's
  measurement code, design review R24). Cause: the thin-oxide and HBT walks kept the largest by
  `peak > vmax`, which is false for a NaN, so a device whose terminal went NaN dropped out of
  thin_ox_vmax_v; supply_power gave a negative power for a swapped current sign and an IndexError
  for an empty window. Fix: stress_figures raises on a NaN or on no device; window_mean raises on an
  unsaved current, fewer than two timepoints or a NaN; the supplies' power must come out positive
  (tests/test_loop.py). BONIQ_LOOP_REJUDGE=1 on the closed loops of the clean-clone CI run of
  3fa3c58 prints the same figures at tt, ss_hot and ff_cold.
- **The closed loop's reference was set onto fb by two meas that nothing checked.** A meas that
  fails leaves no vector or keeps an old one (kit notes), and the reference would then sit off fb:
  the judge would see a loop that did not start in lock and say nothing of why. Fix:
  check_alignment reads fb_first and ref_delay from the closed loop's log, holds them to the waves'
  own to 0.1 ps, and checks that the source's first aligned edge lies on fb_first - ref_delay + T_REF
  (-41.9, -13.1 and +18.1 fs at tt, ss_hot and ff_cold on that CI run's closed loops).

## Reference driver in the sampler and retime benches (design review R20)

- **bbpd's decision point moved by about +19 ps once ref came through the kit's buffer** (sampler
  bench at tt, commit 7c6c7b6: offset_ps +4.37 to +25.01 ps over 8 mismatch samples, against
  -10.63 to +8.12 with the ideal 20 ps edge at 32aa0ec). Cause: at the pin ref is the buffer's own
  edge, 69-74 ps rising and 55-58 ps falling, and bbpd's two-inverter ref chain was sized against
  fb's four-stage chain for an ideal 20 ps edge. The source's transition does not matter: the 50
  and 150 ps ends gave the same point within 0.04 ps in every sample. Fix: not in this change;
  design review R20's identical, identically loaded ref, fb and fbb chains inside bbpd
  (sampler_offset and sampler_budget stay pending).
- **The bench's decision bisection would have stopped at its bracket.** Its brackets started at
  +-20 ps, and under mismatch the point now lies at up to +25.6 ps (decide_after0_ps, sample 2),
  where the bench raised "a decision point lies at the edge of the bracket" and no row could be
  judged. Fix: brackets of +-40 ps and preconditioning errors of +-60 ps, six runs to the same
  1.25 ps (commit 7c6c7b6).
- **div8's release window moved later** (release_ps 264.0-297.4 ps at tt over the 8 samples,
  against 250.5-262.6 in the CI run of 6fa0e50): the count's start now jumps at a ck phase of
  about 486 ps after ref's edge at the pin, against 452 ps after the ideal edge (tt, no mismatch).
  Cause, as read from the runs and not traced to a device: with ref's slower edge at the pin the
  release flop's decision moves 34 ps of ck phase against ref's 50 % point. Fix: none here
  (div8_release stays pending; design review R21).
- **A shorter decision bisection at the second end broke the aperture fit.** To save CPU, the 50 ps
  end's brackets were started +-5 ps about the 150 ps end's points (three runs to the same 1.25 ps);
  at tt without mismatch the points came out the same, but every test error then lay within 2.5 ps
  of the point, and the aperture's fit of the regeneration time against ln|e - e_branch| no longer
  grew towards it ("aperture: the regeneration time does not grow towards the decision point"), so
  the run failed (sampler bench at tt on a change after 7c6c7b6, not kept). Fix: both ends take the
  full six-run bisection from +-40 ps; only the release's bisection is shared (two check runs).

## bbpd's input chains (design review R20)

- **Identical chains alone leave a StrongARM clocked by ref deciding at its own lag.** With ref on
  the tail and fb and fbb on the input pair, all three through the same chain, the chains cancel,
  but the pair still integrates from the tail's turn-on until the latch takes over (33 ps after ref
  at tt with fb and fbb straight on the pair; second cut, above), a lag that moves with the corner
  as the old chains' difference did. This form was not drawn. Fix: the pair races fb's rising edge
  against ref's own: fbi on the left input, refi on the right input, on the tail and on the
  precharge and equaliser gates, and fbi and fbbi carrying gate dummies of the rest, so the two
  halves differ only in which edge comes first and the sampler's lag is common mode; fbb, no
  longer decided on, drives a chain into dummies so that div8's twin drivers stay equally loaded.
- **Identical two-inverter chains still put the decision at +15.62 ps at tt, +21.88 ps at ss_hot
  and +10.63 ps at ff_cold** (sampler bench without mismatch, both ends alike, on a form of this
  change that was not committed: each chain 0.8/0.4 then 2.4/1.2 um, 3.6/2.5 um of dummy gate on
  ref and 4.5/2.95 um on fbb; hysteresis 0.00-0.01 ps). Cause: the chains match, the edges at the
  pins do not: ref rose in 84.5 ps at the pin at tt and fb in about 48 ps, and a first stage loaded
  at fanout 3 starts to move only once its input is past 0.75-0.85 V, later the slower its input:
  the decision runs' waveforms gave 60.2 ps from ref's 50 % point to the first stage's, 44.6 ps from
  fb's, and 36.2 against 36.8 ps for the second stage. Neither the stage's pmos-to-nmos ratio
  (1.5 to 3) nor a fanout-1 first stage changed that by more than 2.5 ps (dev decks on the decision
  run's deck, not kept). Fix: a first stage of 3.6/2.4 um into 0.45/0.3 um (fanout 0.2), which
  switches within a few ps of its input crossing its trip point, that trip point at vdd/2 at every
  corner (pmos 1.5 times the nmos: 0.599 / 0.566 / 0.634 V against vdd/2 = 0.600 / 0.570 / 0.630 V
  at tt / ss_hot / ff_cold, a DC sweep not kept), then 1.2/0.8 and 2.4/0.15 um to drive the pair.
- **A dummy load on ref moved the decision a further 2.5 to 3.5 ps late.** Giving ref 3.6/2.5 um of
  gate, so that its pin carries what retime puts on fb, slows ref's edge at the pin (72.7 to 84.5
  ps at tt) and the first stage follows it: the chains' difference was 7.45 / 10.67 / 4.79 ps with
  that dummy and 4.96 / 7.17 / 3.12 ps without it at tt / ss_hot / ff_cold (dev decks of the fast
  first stage, not kept). Fix: ref carries no dummy; ref and fb are driven by different drivers
  (the kit's buffer through its wire, div8's 6.4/3.2 um inverter), so an equal gate load would not
  give them equal edges. fbb keeps its dummy of retime's load on fb (4.5/2.95 um): div8's twin
  drivers do see equal loads.
- **The race kicks the StrongARM's floating nodes harder than fb against fbb did.** With the
  two-inverter chains above: 1.6336 V at tt, 1.5211 V at ss_hot and 1.7024 V at ff_cold on xmxn1
  (on against pi), against 1.3475 V with fbb on the right input (7c6c7b6). Cause: when ref falls,
  the tail, the right input device and the equaliser turn off on refi's falling edge and the left
  input on fbi's, so their channel charge lands with one sign on pi and the tail, discharged and
  left floating by the decision (-0.41 V at tt), where fbb's rising edge on the old right input
  cancelled part of it. Partial fix: the chains' last nmos is the least (0.15 um), so refi and fbi
  fall slowly and the devices turn off slowly (dev decks: 1.636 to 1.481 V at tt, 1.737 to 1.541
  V at ff_cold). Tried and not kept: pi and ni precharged to vdd or to on and op (pi then rose to
  1.48-1.52 V on ref's rising edge), and 2 to 4 um MOS capacitors on pi, ni and the tail (1.434 and
  1.398 V at tt, but the chains' difference grew by about 1 ps). Not fixed: bbpd's worst pair is
  1.4787 / 1.3582 / 1.5400 V at tt / ss_hot / ff_cold (sampler bench at 2cf9392, no mismatch), the
  largest of the bench's blocks at every corner. Fix (58757e9): pi and ni held at vdd less a
  threshold while ref is low, by 0.6 um nmos from vdd gated by refb, the ref chain's third inverter,
  which comes on before the tail turns off and goes off before it turns on; the equaliser goes, and
  the fb and fbb chains' third inverters carry 1.2 um nmos dummies of the holds (a dev deck first:
  1.313 V at tt, 1.368 V at ff_cold, where on and op still reach 1.366 V). bbpd's worst pair is now
  1.3220 V at tt (the output latch, xmlap), 1.2652 V at ss_hot (xmxn2) and 1.3724 V at ff_cold
  (xmxn1), against 1.3475 V at tt with fbb on the right input (sampler bench at 58757e9, no
  mismatch); over 1.32 V still at tt and ff_cold. The bench's largest pairs are div8's, as before
  (1.3453 / 1.5127 V at tt / ff_cold).
- **With the fast first stage the decision point lay at +5.63 ps at tt, +6.88 ps at ss_hot and
  +3.12 ps at ff_cold** (sampler bench at 2cf9392 without mismatch, both ends within 0.01 ps;
  hysteresis 0.00-0.01 ps), and +1.87 to +8.13 ps over 8 mismatch samples at tt (same commit).
  With pi and ni held (58757e9) it is +3.13 / +4.38 / +1.87 ps at tt / ss_hot / ff_cold (sampler
  bench without mismatch; both ends within 0.01 ps), and -3.15 to +6.27 ps over 8 mismatch samples
  at tt (3 outside +-4 ps), against +17.50 / +35.00 / +15.63 ps and +4.37 to +25.01 ps with the
  second-cut bbpd (7c6c7b6). Cause of what is left: the first stage's dependence on its input's
  edge: at the pin ref rises in 88.1 / 119.9 / 65.3 ps and fb in 61.4 / 85.0 / 45.3 ps, and the
  first stage still switches a little later on the slower edge; its 6 um of gate slows both pins
  (ref 72.7 to 88.1 ps, fb 48.2 to 61.4 ps at tt) without closing the gap. Not fixed: the +-4 ps aim
  is missed at ss_hot by 0.38 ps; it needs the pins' edges matched where they are driven, or a
  first stage that decides at vdd/2 in less time than the edges' difference.
- **A drawing slip left refb's chain open.** When stage four moved right to make room for the
  third inverter's dummies, the wire from the third inverter stopped 20 units short of the fourth's
  gate (540 against 560), so xschem netlisted the fourth stage's gate as a net of its own and
  returned 10. Caught in the netlist before any run; fixed in the schematic (58757e9).

  largest of the bench's blocks at every corner (div8's own, 1.3453 / 1.2717 / 1.5127 V, unchanged).
  The floating pi and tail need a path that holds them while the devices turn off, or charge of
  the other sign on the same edge (a MOS capacitor on the tail gated by fbbi, which rises as fbi
  falls, and a matched one for refi), on the same dummies in every chain.
- **The decision point still lies +5.63 ps at tt, +6.88 ps at ss_hot and +3.12 ps at ff_cold**
  (sampler bench at 2cf9392 without mismatch, both ends within 0.01 ps; hysteresis 0.00-0.01 ps),
  and +1.87 to +8.13 ps over 8 mismatch samples at tt (same commit, 3 samples outside +-4 ps).
  Cause: what is left of the first stage's dependence on its input's edge: at the pin ref rises in
  88.1 / 119.9 / 65.3 ps and fb in 61.4 / 85.0 / 45.3 ps at tt / ss_hot / ff_cold, and the fast first
  stage still switches a little later on the slower edge. The first stage's 6 um of gate slows both
  pins (ref 72.7 to 88.1 ps, fb 48.2 to 61.4 ps at tt) without closing the gap. Not fixed: the
  +-4 ps aim is missed at tt and ss_hot; it needs the pins' edges matched where they are driven, or
  a first stage that decides at vdd/2 in less time than the edges' difference.

## Settling run (settle bench, design review R19)

Runs of the development entry `settle` (signoff sim, one corner each; benches/settle.py names the
figures each corner was fitted to).

- **The loop settles 11-17 ps away from ref at tt and ss_hot** (tt: lock points -12.63 and -11.03 ps
  from landings of -249.5 and +252.4 ps; ss_hot: -16.86 and -17.27 ps; ff_cold -6.91 and -6.50 ps;
  commit f3086fd): with ref from the chip's driver (150 ps source transition into the kit's
  sg13g2_buf_4 and its wire) and fb's 40-52 ps edge, bbpd turns over with fb 11-17 ps ahead of ref,
  outside loop_lock's +-10 ps of ref, though every run holds within 1.1-2.4 ps of its own lock
  point. Cause: bbpd's ref chain (two stages) and fb chain (four) differ, so the decision point
  moves with ref's edge and the corner (design review R20). Not repaired here: R20's equal, equally
  loaded chains in bbpd.
- **From the far ends of the release window the pull-in rails tib and takes 1000-1900 cycles**
  (commit f3086fd; ss_hot, landing +498.1 ps: tib from its preset 21.49 down to 0 for 50 cycles,
  265-314, an overshoot to -257 ps, settled at cycle 1061, 423 CPU-s; ff_cold, landing -883.8 ps:
  tib from 22.48 up to 53, an overshoot to +493.7 ps, tib at its floor 0 for 30 cycles on the way
  back (1149-1178), a second overshoot to -228.7 ps, settled at cycle 1908, 938 CPU-s; against the 5
  CPU-minutes a run aimed at). Cause: in the wide gear the integral moves 1/16 code a cycle for as
  long as the decisions keep one sign, and a code moves fb by about 0.12 ps a cycle, so 500 ps take
  about 300 cycles, by which the integral has gone some 18 codes and the proportional 4 more: at
  ss_hot the preset's 21.5 codes below it run out, and the loop overshoots by about half the
  landing; div8's release window reaches +496 ps at ss_hot and -886 ps at ff_cold (design review
  R21). Not repaired here: R21's release within +-250 ps, or a count pull-in, would shorten it.
- **The settling runs' window run found no sg13g2_buf_4** (loop bench at tt on 3cfb240, `signoff sim`,
  run folder of 2026-12-22 01:32: land_t150 stopped at "unknown subckt ... sg13g2_buf_4"). Cause:
  the window's runs (sampler.window, in the settling thread) and the closed loop's deck both write the
  run folder's kit_cells.sp, and the land run read it while the closed loop's deck rewrote it; in the
  run before (01:02) the two had not met. Fix: ngspice.kit_cells writes the file whole under a name
  of its own writer and renames it over kit_cells.sp (200 writes from 8 threads in a check run alone: one whole
  file).
- **The model bench stopped at every corner in the clean-clone CI run of d7356d6** ("no crossing of
  0.6033 V between 6.3868 and 6.6868 ns"). Cause: the jitter sources named bbpd's ref chain by
  xschem's net numbers as the first form of bbpd's redesign had them (net9, net10, net11, refi); the
  final form's pi and ni holds renumbered them, and net11 became pi, which does not cross there. The
  branch's own model runs were on the first form. Fix: the chains read from the netlist by the
  stages' device names (XMF1N..XMF4N, XMR1N..XMR4N: net1-net4 and net9, net10, refb, refi).

## The divider-chain bench's measurements and source (divchain bench, design review R24, R25)

- **A clk_log window sampled on the first step's crossing read one edge too many** (divchain bench
  at 88d610e, ss_hot, no mismatch: "read 15 edges in a clk_log, 14 steps" at 12.933 and 13.333 ns,
  fmax_ghz 8.0714 where the first late fb period is at 8.6533 GHz). Cause: the windows' sample
  instants started on the first step's own interpolated crossing, where s0 reads vdd/2 plus 3e-15 V
  and so the state before the step, while the window's count left that step out. On exact synthetic
  chains it happened in 57 of 400 start phases. Fix (63dc92c): the instants start half a grid step
  (10 ps) after the first step; no figure of tt or ff_cold moves but count_windows (974 to 972 at
  ff_cold); tests/test_divchain.py holds one of those start phases.
- **A garbled or truncated run gave figures, not a failure.** Cause: the checks read the run as it
  came: a NaN in fb or s0..s3 reads as low (NaN > vdd/2 is false), so fb seemed to stop or the
  count to miss, and a run ending before 22 ns read as fb stopping, each a figure of the row. Fix (88d610e): every measurement checks its vectors first (present, finite, as long as
  time, time rising from 0 and, in judge, reaching the run's end) and raises.
- **The source check would have failed a real source** (design review R25: qdiv's load as the
  source impedance). Cause: it held I's crossings at div2's pins within 2 ps of the phase function,
  and through qdiv's 270 ohm into the pins' load they lie 10.4-12.8 ps later (tt, ss_hot, ff_cold at
  88d610e). Fix: the phase function is checked on the current's steering (node dri), and pin_delay
  checks that every steering crossing has its crossing at the pins within a quarter cycle, printing
  the delay.
- **With the detectors on the phases, half the ss_hot samples found no operating point** (divchain
  bench at 63dc92c, `signoff sim --samples 8`: samples 1, 3, 4 and 6 failed from ngspice's own
  start, from noopiter and in the DC sweep of vdd, each at "trouble with xddi.xql1", the duty
  detector's limiter HBT, at the sweep's first point). Cause: the run started with every phase
  steered to one side, the detectors' limiters fully switched, and the HBTs' self-heating lost
  gmin stepping there under mismatch. Fix (c204d25): the steering's amplitude ramps up from 0 in
  0.2 ns, so the operating point is found with every phase at its mid level, as the detector bench
  starts. It moves the chain's start by a ck2g cycle at tt (the count starts 910 ps after the
  releasing ref edge against 1203), and fmax_ghz with it (9.5820 against 9.6271 GHz).
- **A chain whose fb never moved stopped the bench** (samples 2 and 7 of the same run: "phase's
  time: empty or not finite"). Cause: the new input checks took an empty array of fb edges for a
  garbled input. Fix (c204d25): no edge is no value; a chain that never counts prints its failing
  verdict (tests/test_divchain.py).

## The sampler bench's sources and corners (sampler bench; design review R24, R25)
- **At ss_hot div8's flop B takes the ck edge after flop A's once ck comes from cml2cmos's output
  stage** (signoff sim --corner ss_hot --samples 8 at a948b72): fbb falls 422.0-450.9 ps after fb
  rises in 7 of the 8 samples (fbb_edge_ps; 88.2 ps in sample 6), where the ideal 25 ps clock showed
  it in 2 of 8 (pending item sampler_ss_hot, commit 288cee3). ck at div8's pin rises in 87.8-93.0 ps
  and falls in 84.6-90.0 ps there. Cause: flop 0 takes about 300 ps from ck to s0 at ss_hot (s0
  rises 307 ps after ck's edge in the land run of sample 2 at f8ed20e), and s0b, through the
  0.6/0.3 um inverter, falls about 100 ps later still, inside flop B's setup before the next ck edge
  500 ps on. Not repaired here (div8 is not the bench's to change); bbpd no longer decides on fbb,
  whose late fall only moves its matched load.
- **The land run stopped on it, or printed its record's end as fbb's skew** (signoff sim --corner
  ss_hot --samples 8 at f8ed20e): five samples stopped at "fb and fbb did not cross" and two printed fbb_skew_ps 227.65 and
  227.90 ps, the crossing of fb and fbb at the run's last points (it ended 0.6 ns after the ref edge
  that fb lands on, before fbb fell). Fix (a948b72): the land run goes on 1.6 ns past that edge, a
  record that ends within two ck periods of fb's landing edge fails, fbb's own edge against fb's is
  printed (fbb_edge_ps), and where the twins took different ck edges fbb_skew_ps is said not
  measured in a note, so the sample's rows keep their figures. The other figures are as before:
  at tt 429 printed figures of 8 samples equal (60981ab, its samples 4-8 on f8ed20e's bench, against
  a948b72), ck_pin_fall_ps 59.8 against 59.7 ps in one sample (the longer record's extra ck edges);
  at ff_cold all 432 equal (f8ed20e against a948b72).
- **Mismatch moves bbpd's decision point past the 4 ps budget at ss_hot too** (signoff sim --samples 8
  at a948b72): offset_ps -3.13 to +13.16 ps at ss_hot (4 of 8 outside +-4 ps), -3.15 to +8.75 at tt
  (2 outside), with the hysteresis at most 1.26 ps at every corner. Not repaired here.
- **The aperture's runaway fit** (9.2e7 and 4.7e4 ps at ss_hot, commit 288cee3, above): the fit is
  now refused where it does not rest on its test errors (a slope that does not grow towards the
  point, a half-window beyond the farthest test or under a tenth of the nearest), and aperture_ps is
  then said not measured (tests/test_sampler.py). In the runs at a948b72 every sample's fit rested on
  its tests: 3.690-6.298 ps at ss_hot.

## Measurement code and the retime bench's sources (design review R24, R25)

- **A NaN read as no stress, and NaN capacitances and Q passed as figures.** ngspice.terminal_stress
  returned NaN where a terminal's voltage was NaN, and retime_post's `stress.max() > worst` skipped
  the device; osc.stress skipped an HBT whose Vbc or Vce was NaN the same way; a NaN unit
  capacitance passed the osc bench's "every unit adds capacitance" check (NaN <= 0 is false), and
  tank_q returned a NaN Q for a NaN conductance; crossings found false edges next to a NaN, and
  after_rises returned NaN figures. Cause: every comparison with NaN is false. Fix: each of them
  raises ValueError (RuntimeError in tank_q) on a value that is not finite; crossings also on unequal
  lengths or time that runs backwards (tests/test_ngspice.py, tests/test_osc.py, which fail on the
  functions as they were: 12 of 40 cases).
- **A garbled raw file read as numbers.** read_raw stopped with a TypeError on a header without its
  counts (not the bench's failure message) and read a file with a second analysis after the first as
  the first alone; read_complex_raw likewise. Fix: ngspice.raw_header checks the header's flags,
  counts and variable list and that the values are exactly points x variables long; every one of
  the 2363 raw files of a clean clone's CI run folder passes it.
- **The retime bench with the logic's kit flops stopped at its 200 ps step** (retime at tt, trap,
  "Timestep too small; time = 9.86652e-08 ... trouble with node xrefbuf.net1", then "refdrv_in").
  Cause: with sg13g2_dfrbp_1 on bb1, bb0 and refok clocked by clk_log (design review R25: each
  output into its next stage), trap at a 200 ps maximum step loses its step (the cause inside the
  flop was not found): a 110 ns cut of the deck (development decks, not kept) ran without the flops
  and with the flop on bb0 or refok alone, stopped at 90.6 ns with the flop on bb1 alone, and ran
  with it at 100 ps or under gear. Fix: the step of the halving study (the deck's comments), never
  200 ps.
- **Thin-oxide figures inside their own step error** (design review R25). retime at tt, its maximum
  step halved from 100 to 3.125 ps (the retime deck's comments): 1.2987, 1.2987, 1.3084, 1.3058,
  1.3101, 1.3116 V; from 25 ps down the worst is one race 4.1 ns after ref stops (xmxcp, q2 dipping to
  -0.07 V as q3 rises), whose overlap moves with the step, and 100 and 50 ps missed it. The osc
  bench at tt: 1.4164 V at its pinned 2.5 ps, 1.3958 V at 1.25 ps, at code steps; 1.3926 and
  1.3937 V away from them. Not repaired: no step within the retime bench's 10-minute slot shows
  1 mV (6.25 ps ran 712 CPU-s and timed out there; 6.25 to 3.125 ps, 1350 CPU-s, still moved
  +1.5 mV); retime is pinned at 12.5 ps with its halving's 4.3 mV stated, and the osc bench keeps
  R6's pinned step.

## Repairs on the loop's path and the oscillator (design review R20, R26 to R30, R14)

Each block was redesigned on a branch of its own and judged there by its bench, with the other
blocks as they were before; the figures name those runs. None of them is in main's design: the six
that were merged without div8's (commit 4e11728) failed the CI run of 4e11728 (below), and main's
circuits, benches and tests are back at those of 52d91bb. Every branch's commits stay reachable from
main through the merges (4e11728's history and the merge that records the merge with div8).

- **The six repairs together: the whole transistor loop did not lock at tt, and its ss_hot run had no
  operating point** (the CI run of 4e11728, `.ci/run` on a clean clone). At tt the closed loop
  started in lock (lock point +0.68 ps) and recovered from the +10 ps step but held its error for 14
  edges where 15 are wanted (locked = 0; the same on the merge with div8 as well, recovery_slope
  26.21 % there); so the cause lies in the six, not in div8's redesign, and was not found in this
  session. At ss_hot the DC seed of the tib run open_p18_a40_t34 (the whole top, the first cut's div8)
  lost the sweep at 24, 30, 60 and 120 steps (at 0.57 V of vdd, on the core's HBTs); the same deck
  run by ngspice alone walked through at 48, 72 and 96 steps and lost it at 160 and 240. With a 48-step
  sweep added to loop.dc_seed (f765158, reverted with the rest) the loop bench at ss_hot walked
  through that seed and reached its closed loop, where it was stopped to give the CI run its cores
  (not judged). Not landed:
  a loop that does not lock is not a repair. The next step is to merge the six one by one with the
  loop bench at every corner after each (c2c alone locked at tt at 87f210c).

### bbpd (design review R20)

- **Mismatch moved the point by -3 to +10 ps, mostly in the chains** (dev decks of bbpd alone, not
  kept, tt, mismatch per device group). Cause: the devices that pass the deciding rising edge at minimum
  length: 2 nm of length on stage two's and stage four's pmos moved the point 1.26 and 1.02 ps, 10 mV on
  stage three's 1.2 um nmos 1.25 ps. Fix (2695da0, 74413fe): those pmos 0.18 um long (0.49 ps each for
  2 nm), stage three's nmos 2.4 um (0.75 ps for 10 mV). The bench's spread did not visibly shrink:
  -5.62..+3.75 ps over 8 samples at tt (sampler bench at 74413fe), against -3.15..+8.75 at a948b72. Not fixed.
- **The nominal point sat where ref's slower pin edge put it** (+3.13 / +4.38 / +1.90 ps, a948b72). Cause:
  ref rises in 88 ps at the pin, fb in about 61 ps, and a first stage switches later on a slower edge.
  Fix (2695da0): 1.6/1.1 um of 0.5 um gate on fb and on fbb, so that fb's edge at the pin (74.4 ps) comes
  near ref's (88.5 ps): +0.64 / +0.63 ps at tt / ss_hot (sampler bench at 74413fe). The sampler bench's
  decision runs, which held no retime, now load fb with retime's gate load as the IP does.
- **A 3 um input pair and 3 um latch nmos put 1.40-1.41 V across xmxn2** (sampler bench, tt, 8 samples at
  2695da0; offset -4.37..+2.50 ps). Cause: refi's sharper rise couples through the larger devices onto ni,
  which the 0.6 um holds have just released: ni reaches 1.40 V. Fix (74413fe): back to 1.5 and 1 um.
- **Stage four's 4.8 um pmos kicks refi below vss** (1.3603 V across xmr4p at tt, sampler bench at
  74413fe without mismatch; 1.3220 V for bbpd's worst pair before). Cause: refb overshoots to 1.28 V as
  stage three's input rises, and the overshoot couples through the pmos's gate-drain overlap onto refi,
  held low only by the 0.15 um nmos: refi dips to -0.16 V. Not fixed: a narrower stage-four pmos or a
  wider nmos (its slow fall protects pi and ni; see above).

### cml2cmos (design review R28)

- **cml2cmos's duty under mismatch, repaired** (design review R28). The first cut (single-ended
  from d2p, a replica-biased first inverter) gave ck2g 0.3-97.5 % duty over the ss_hot samples and
  11-94 % at tt (ba0a685). Cause: the replica's and the inverter's mismatch against div2's
  AC-coupled swing; each later inverter gains about 2 at 2.4 GHz at ss_hot. Fix (32c4eb2): both
  halves AC-coupled into an nmos pair (6/0.2 um) with a pmos mirror, which steers its whole tail at
  +-0.1 V on the gates, and the duty held by o's and mid's RC averages biasing the pair's gates.
  divchain at 32c4eb2, 8 samples a corner: every tt and ff_cold sample exact (fmax 9.5915-9.6370
  and 9.5635-9.6091 GHz), ck2g's duty 45.41-54.07 % over every run at every corner.
- **Under ss_hot mismatch div8 is not full at the release in two samples** (divchain at 32c4eb2,
  samples 5 and 6: fmax 6.8 GHz, 27 and 15 events). The operating point has div8's release flop C
  at run = 1, so div8 counts until the clearing ref edge reaches run on the second falling ck2g
  edge (1.4 ns in sample 5), and the refill reaches s3 one ck2g edge after the 3.2 ns release.
  A .nodeset of xdiv8.run at 0 (a deck of sample 5 run by hand, not kept) left the operating point
  at run = 1 and was dropped. Not fixed: the bench's clearing (one ref pulse at 0.1 ns, the release
  at 3.2 ns) rests on the DC state of div8's latches and its ss_hot speed; en low for more ref
  pulses, or a later release, would not.

### div8 (design review R29, R14, R21)

- **div8's redesign is not landed.** Merged with the other repairs (a merge at 7f97260 on a branch
  not landed), the whole transistor loop did not lock at tt and ss_hot (loop bench at each corner,
  signoff sim): at ss_hot its lock point sat at -5.41 ps on the whole deck against +2.69 and +1.82 ps
  in the settling runs (behavioural fb), 38 of 40 decisions 'fb early' and the +10 ps step seen as
  -2.25 ps; at tt it recovered from the step at cycle 26 and held 14 of the 15 edges wanted
  (recovery_slope 26.21 %). The divider chain there counted no event above 9.4 GHz at any corner but
  26 at ss_hot's start (div8 not full at the bench's release at 3.2 ns). Cause, as far as read: the
  new div8's fb edge differs from the one bbpd's fb load was matched to (bbpd was sized on the first
  cut's div8), and the settling runs' behavioural fb does not carry it. The entries below are the
  branch's record (branch div8, commits 6f978e5 to 9a23444); the design stays the first cut's until
  the loop locks with it.
- **div8's flops too slow at ss_hot** (first cut: about 300 ps from ck to output at 1.14 V, 125 C;
  divchain 8.6693 GHz, 5 events; fbb_edge_ps 438.9 ps). Cause: ckn through an always-on gate from a
  2.4/1.2 um inverter into every flop's clock gates, 0.4/2.0 um slave gates against keepers. Fix
  (6f978e5): div8's own 3/1.5 -> 12/6 um clock buffer with ckn's 12/6 um inverter beside ckp's 6/12 um
  always-on gate, balanced 0.6/1.2 um gates, clocked feedback: 0 events to 9.7631 GHz at ss_hot,
  fbb_edge_ps 5.5 ps (divchain and sampler benches at 20e910b).
- **A clocked inverter's inner node kicked above vdd** (the first feedback form, a stack of data and
  clocked devices: 1.3487 V at ss_hot on xm3jp, the node between the data pmos and the clocked pmos
  at 1.35 V; divchain at ss_hot on a tree not committed). Cause: with the data device off the inner node
  floats at vdd and the clock's edge couples into it. Fix: an inverter through a clocked
  transmission gate (every node driven): 1.2459 V at ss_hot (same, not committed).
- **The feedback inverter's output kicked past the rails** (0.4/0.3 um inverter into a 0.3/0.4 um gate:
  1.3684 V at ff_cold on xm3jn; 1.0/0.5 um: 1.3669 V; divchain, trees not committed). Cause: its
  input's fast edge couples through its own overlap into an output that loads nothing else (Miller);
  a bigger inverter scales both. Fix: 0.3/0.15 um into a 0.6/0.4 um gate (the flops' feedback nodes
  1.326-1.335 V at ff_cold; not committed); what was left at ff_cold is in the release and thin-oxide figures of 20e910b above (main's pending list holds the first cut's).
- **flop R's master node kicked to 1.371 V at ff_cold** (divchain, not committed). Cause: rfn from ref's
  first inverter, rfp one inverter later, so R's gates did not cross together. Fix: rfn through an
  always-on gate beside rfp's inverter; then en's 20 ps bench edge kicked rfn through R's input gate
  (1.3783 V), so R's input gate is 0.3/0.6 um and the always-on gate 1.2/2.4 um.
- **A nand3 (s3, runa, run) left its inner node floating** (1.4076 V at ff_cold on xmg0e, runa rising
  while run was low; divchain, not committed). Fix: back to nand(s3, run) with run from flop D.
- **The nand's node below s3 kicked below vss** (1.5143 V at tt on xmg0c at 6f978e5, 1.3992 V at 4bae2fc,
  sampler bench): in the fill (run low) s3's falling edges pulled it to -0.19 V. Fix (20e910b): a 0.3 um
  pmos on run holds it at vdd while run is low: div8's largest 1.2987 V at tt (sampler bench). Still
  in divchain at tt: -0.168 V when run falls (1.3676 V on xmg0e).
- **The release window one period late with both release flops on ck's rising edge** (+13.8..+513.8 ps at
  tt, sampler bench at 6f978e5). Fix (4bae2fc): flop C on the falling edge: -268.5..+231.5 ps.
- **The benches' clearing ref pulse did not reach the pin at ss_hot** (0.25 ns at the source peaked at
  0.52 V through the reference driver; divchain: the count ran from the operating point and passed the
  1111 check by chance; sampler: 'release window: inputs out of range' at 4bae2fc). Cause: the first
  cut's flop R came up cleared from the operating point; the new one came up set. Fix: 0.5 ns pulses
  (6f978e5 divchain, 20e910b sampler).
- **The divchain bench releases before div8 has filled** (tt and ff_cold at 20e910b: 20 and 9 events,
  s0..s3 1, 1, 0, 0 at 3.2 ns). A release at 4.0 / 4.1 ns ended the ss_hot run at its last point
  (ngspice: timestep too small at 22 ns; e9be45a, c0c0b80), so 3.2 ns is kept (9a23444). Not fixed.

### retime's phase lines and held nodes (design review R14, R25)

phase lines and held nodes (design review R14, R25)")

- **retime's thin oxide was not converged in its step, and missed at ff_cold (1.3713 V on xmxcp,
  q3-q2).** Tried first (the pending row's reading): a race between q2 and q3 at 204.1 ns. Cause,
  read from every node of the ff_cold run (retime bench at 52d91bb): not one race but 34 of 41 inner
  nodes kicked 50-97 mV past a rail, 110 of 127 devices over 1.32 V. R2 and F2 at L 0.26 um coupled rn's and fn's fast edges through their channel
  into rp and fp (95 and 82 mV past vdd), and the phases' fast fall then kicked every held node
  as its pass gate closed (q2 to -0.07 V as q3 rose; B's master 97 mV under vss; K's master 97 mV
  over vdd); bbpd's latch kicked bb 74 mV under vss; rst_n's edge kicked rst 61 mV. Whether q2's dip
  met q3's peak depended on the step, hence no convergence. Fix (commit de3fede): gate capacitance on
  vss on rn, rp, fn, fp (1 um2 each), R2 and F2 at L 0.13 um and 0.6/0.3 um; bb 1 um2 on each rail;
  0.25-0.5 um2 on Amo, ok, rst, rsti, W2's and W3's slave nodes, km and kmo. Retime bench at de3fede:
  1.2616 / 1.2033 / 1.3159 V at tt / ss_hot / ff_cold, 1.3164 V at ff_cold at half the step; every
  watchdog and retiming row met.
- **Development attempts on the way (ff_cold, the bench's deck with a 60 ns stop, 25 ps step, ngspice
  alone; decks not kept).** The first inverters R1, F1 at L 0.39 with R2, F2 at L 0.13: 1.3933 V, rn
  and fn 130 mV past the rails (a long first inverter takes the same Miller charge from ref's and
  fb's fast edges). 0.25 um2 of gate on every one of 43 nodes, phases unchanged: 1.3349 V, bb now the
  worst (bbpd's latch). 1 um2 on the four phase lines and on bb, R2 and F2 at L 0.13 alone: 1.3285 V
  (rst, ok, Amo, W3's slave node left). bb's gates at 0.36 um2: 1.3238 V (bbn, IB's output, kicked by
  bb's faster edge); kept at 1 um2.

### The held amplitude (design review R26)

- **The amp table by the first-order rule overstressed the top of the range at ff_cold.** Tried
  AMP_BY_PVT 32'hBA98_7643: amp 3 at pvt 0-7, each code from swing proportional to the tail current. A
  working run was made at ff_cold without mismatch, with the bench as at 19afb65 and that table; the table
  was not committed. Result: 0.474-0.517 V a side in entry 0 and forward Vbc 0.446 V on the core every bank
  off. Cause: the swing falls only about as the square root of the tail current at the top of the range
  (amp 6 to 3, 3.5 to 2.75 mA: 0.588 to 0.517 V). Fix: amp 1 there, giving 0.390-0.428 V and core forward
  Vbc at most 0.259 V (osc bench, ff_cold, 4 samples, 19afb65).
- **The base bias was set for a swing the table did not give.** At 19afb65 vb was lowered 22 mV (0.793 vcc)
  for equal margins at an expected 0.47 V a side at ff_cold. The table's amp 1 gave at most 0.428 V, which
  left the core 0.14 V of forward-Vbc margin and 0.043 V of Vce margin (Vce 1.6569 V; osc bench, ff_cold,
  4 samples, 19afb65). Cause: the margins were set before the table's figures. Fix: vb 0.811 vcc
  (4.4 k over 18.7 k, 93eee2b): the core's forward Vbc at most 0.281 V and Vce 1.5935 V at ff_cold, margins
  0.119 and 0.107 V (osc bench without mismatch at 93eee2b).
- **A table by pvt code cannot hold 0.40-0.45 V a side over corners.** At one code the swing is 1.35 to
  2.0 times higher at ff_cold than at ss_hot (osc bench without mismatch, 52d91bb), against the window's
  1.125. Above about 4 mA the swing at the bottom of the range does not grow with the tail (working run,
  not kept). With the table the swing spans 0.179 V (ss_hot, every bank on) to 0.428 V (ff_cold, every bank
  off) (19afb65, 4 samples). Not fixed: a peak detector and an amplitude search (pending amp_by_pvt).
- **A state right after an amp step reads low.** In a working run (ff_cold, every bank on, amp 10 to 11,
  the bench's deck extended to 80 ns, not kept) the swing read 0.341 V in the bench's wait and 0.369 V
  after 40 ns, with a time constant of about 8 ns. Cause: the tail's fingers switching dip the tail
  mirror's gate, which a 50 uA diode drives into 2 pF plus 115 fingers' gates. Not fixed (pending
  osc_amp_settle).

### The varactor bias, the quiet supply and the bit drivers (design review R27)

- **Thin oxide over 1.32 V on the tib varactors at the top of the range** (fixed). Was: 1.3926 V at
  tt and 1.4846 V at ff_cold away from the code steps, vg about 0.19 V, gp from -0.19 to 0.58 V
  against d, db and the n-well at 1.2 V (osc bench, 655ecb2). Cause: vg not centred between 0 and
  vdd. Fix (79e3913): vg = vdd/2 from two equal rppd; the worst pair is then vdd/2 + k A, 0.69 V of
  gate swing allowed at 1.26 V. Osc bench at fe082e7, no mismatch: 1.2442 / 1.1918 / 1.2985 V, on
  qdiv's devices, none on a varactor.
- **The pair's step fell at the centred vg** (79e3913): 181.86-199.28 kHz at tt, 31.75 aF a code
  (varpair bench, tt, no mismatch), against the first cut's 234 kHz. Cause: at vg = vdd/2 the A
  device with d at vdd is less deeply inverted, so each unit's on-off difference is smaller. Fix
  (fe082e7): A 0.40 -> 0.46 um (dW 0.31 um) and the cmims 9.0 / 3.8 um for k 0.70: 225.38-250.03 kHz
  without mismatch; 8 samples a corner 195.38-281.98 kHz.
- **Thin oxide at the code steps** (fixed). Was: bank_drv's kit inverters, driven by a 20 ps bit,
  overshot vdd (db of tib unit 7 1.387 V at tt in the osc bench; xdrv.xt0_9.xn0 1.3849 V in the loop
  bench). Cause: the inverter's own Miller charge from a fast input edge into a small load. Fix
  (79e3913): bit_drv: 20 k rppd into a weak inverter (L 0.4 um) making db, an inverter making d; the
  bank's devices at most 1.2955 V at ff_cold at the bench's 20 ps step (osc bench, fe082e7, read from
  the waveforms), 24 mV under the limit (22 mV in the 4-sample run), where db is still pulled below 0 by g1's falling edge.
- **The osc bench's tib span reads low after the redesign** (not a design failure; a measurement
  note): 9.511 MHz at tt (149 kHz a code at 7.89 GHz) against the varpair bench's 225-250 kHz at
  8 GHz. Cause: its states step tib by 64 codes 1.4 ns apart, which pull vddq down by up to 51 mV
  (10 ns to recover) and leave the gate nodes unsettled (3.5 ns). Not changed: track_covers_acq
  holds (2.966 at ss_hot); a span state after a longer wait would read the settled step.

### The tank's Q (design review R30)

- Differential bank units with the plate switches on the bit itself (72a4f92). Tried: one switch across the two
  bottom plates and a small switch from each plate to vss, all three gated by the bit, no bias resistor, so that the
  off plates float. Figure: the .ac read Q 10.77 every bank off, 8.37 mid, 7.20 on at tt, but in the transient every
  bank off ran at 7.99 GHz (9.46 expected), the swing fell to 23 mV a side, and the off plates sat at -0.36 to -0.43 V
  (osc bench, tt, samples 0, at 72a4f92). Cause: at a turn-off the main switch's channel charge went onto the floating
  plates, which the junctions clamped; nothing brought them back within nanoseconds, and the main switch, its gate at
  0 V, was half on. Fix: the plate switches on the bit delayed by two least inverters (71-95 ps at tt), so they drain
  the main switch's charge to vss before they let go: plates at -0.04 and +0.02 V after a turn-off (bank_units deck),
  every bank off at 9.46 GHz (osc bench at 55c4464).
- osc_tank_q out of reach with every bank on (three attempts: single-ended units with rppd 6.96-6.98 at tt at
  655ecb2; differential units on the bit itself, above; differential units with delayed plate switches 7.21-7.23 at tt
  at 3c8e83e). Cause: the coil's fixed series R; its Q alone is 8.2 at the range's bottom at tt and 7.9 at ss_hot.
  Not fixed: a better coil or a narrower range (the frequency plan's corners) would be needed.
- The code-step thin-oxide peak on the pvt plate switches (1.52-1.55 V at tt): the main switch's charge dips the
  plate 0.3 V below vss for about 20 ps while g is high. Open.

## The divider chain at the slow crossings (divchain bench; design review R28, R29)

- **The chain stopped counting at ss below 125 C at 1.14 V, so the loop could not lock there**
  (divchain bench with rows at the crossings of each corner's process with -40 and 125 C and both
  levels of each supply, and ss at 27 C: `signoff sim signoff/boniq.toml divchain -j 8` on 7180931
  with the rows added, run folders not kept). At ss, -40 C, 1.14 V div8 was not full at the release
  and its state never moved (5 events from 6.8 GHz); at ss, 27 C, 1.14 V 540 and 424 events from
  7.19 and 7.54 GHz (vcc 2.375 and 2.625 V), 4 of them below 8.2 GHz; at tt, -40 C, 1.14 V fmax 8.80
  GHz; every run at vdd 1.26 V and every ff run was exact. The benches had run the chain at tt,
  ss_hot and ff_cold only. Causes, read from those runs' waveforms: at -40 C cml2cmos's ck2g stopped
  high 3 ns into the run (its first inverter, set at a replica's switching point, put out a swing
  its second inverter no longer centred on); at 27 C ck2g was rail to rail at 54-63 % duty, but
  div8's ckn, through an always-on gate from a 2.4/1.2 um inverter that also drove ckp's inverter,
  reached only 0.94-0.98 V at a 32-40 % duty at 1.7 GHz, and the masters lost their data. Repair
  (db5b219, landed with the release latch of the last item): cml2cmos from both halves, each AC-coupled
  (4 x 4 um cap_cmim) into a 4/2 um inverter held at its own switching point by a 54 kohm rhigh from
  its output, two inverters of the same ratio, a weak 1/0.5 um cross-coupled pair on the third
  outputs, output stage 4/2 then 8/4 um, the in half's output inverter a gate-only load; div8's ckn
  from an 8/4 um inverter on ck and ckp from a 12/6 um inverter on ckn, the inverter into flop B
  1.2/0.6 um. On it (divchain at db5b219, every row's runs) every crossing was exact up to 8.2 GHz
  (ss, -40 C, 1.14 V to 8.66 GHz), the named corners exact to 9.620 / 9.699 / 9.593 GHz with no late
  fbb edge, ck2g's duty 49.65-51.59 %; 8 samples at tt and ff_cold every one exact, at ss_hot two
  with one late fb edge at 9.36-9.37 GHz (5268cb3). The whole loop locked at every corner (loop bench
  at db5b219: lock points +1.50 / +2.53 / +0.58 ps, recovery_slope 17.28 / 12.39 / 14.47 %, power
  22.640 mW), the model at tt kept its rows (jitter 0.3323 ps, lock_time 17.52 us, spurs -64.03 dBc,
  5268cb3), retime's figures did not move. With latch C (5ad6451, the last items) the chain's, the
  sampler's, the loop's and the model's figures are those of the design notes, section 12.
- **Forms tried on the way** (the divchain bench's deck of the ss, -40 C run with the two cells
  replaced, run by ngspice alone and judged by the bench's judge; decks not kept): the self-biased
  halves with the cross-coupled pair on the second outputs latched at ss, -40 C (738 events from
  6.8 GHz); without any pair, ck2g's duty rose to 54 % at 8 GHz and 64 % at 9.4 GHz there; div8's
  clock of a 3/1.5 then 12/6 um buffer with ckp through an always-on gate (6/12 or 12/24 um) gave ckp
  slow edges and failed at ss, 27 C from 7.74-7.83 GHz, and doubling the masters' gates did not mend
  it; the redesigned div8 of branch div8 (9a23444) counted fast but was not full at the bench's
  release at ss 27 C, ss 125 C and tt -40 C (1 to 11 events at 6.8 GHz).
- **The new dummy load kicked past the rails** (divchain at ff_cold before db5b219, run not kept:
  1.3543 V on xc2c.xm8n). The in half's output inverter drove nothing, so its drain followed its
  input's edge past the rail. Fix (db5b219): that inverter's drains on the rails, its gates alone
  b3's load.
- **Left on the repair**: flop C's slave node is kicked harder with ckn leading ckp (divchain_thin_oxide 1.4028 /
  1.4803 V at tt / ff_cold against 1.3444 / 1.4171 V; met at ss_hot, 1.3016 V); cml2cmos's output
  nmos reaches 1.3334 V at ff_cold; under mismatch at ss_hot two of 8 samples have one fb event
  between 9.36 and 9.4 GHz (divchain at db5b219).
- **The repair failed the sampler bench's release bisection**  (the CI
  run of 5a199cc, `.ci/run` on a clean clone, 63.8 minutes, SIGNOFF FAIL: sampler_hysteresis,
  sampler_offset, sampler_budget, sampler_thin_oxide and div8_release gave no value in tt samples 1
  and 2: "the count starts 796.1 and 647.3 ps after the ck edge at the two ends of a ck period, not one
  period apart"). Cause, by reading the schematic: with ckn a whole inverter ahead of ckp every flop
  is transparent master to slave for that inverter's delay at each ck edge; for the counting flops
  that is hold margin, but flop C takes the ref-domain release at any ck phase, and a release inside
  that overlap passes part of the way at once, so the count's start no longer jumps by a whole ck
  period at the boundary, and in those two samples the boundary lay at the bisection's ends. The same
  overlap kicked flop C's slave node (thin oxide above). Without mismatch the sampler bench had run at
  every corner (5268cb3: offset +3.13 / +4.38 / +1.90 ps as before, flop B on fb's edge at ss_hot,
  sampler_thin_oxide 1.3275 V at ss_hot, which the first cut's chain met). main's cml2cmos, div8,
  sampler bench and its test cells went back to 7180931's (933bc7f) until the item below.
- **The release bisection's failure was flop 0 going metastable, not flop C's overlap** (the reading
  above was wrong). The release runs of tt sample 1 on the chain of db5b219 (signoff sim sampler
  --samples 2, run folders not kept) show flop C capturing en_r cleanly on ck's falling edge, then
  its slave gate, output inverter and the nand taking 232 of the 250 ps to flop 0's next rising edge:
  d0 fell 19 ps before it, flop 0's clk-to-s0 stretched to 296 ps in one run and past the next edge
  in the other, so the count's start moved by 149 ps instead of a ck period, at either end of the
  bisection. The first cut's flop C path was as slow; there flop 0 took the next edge at tt and
  ss_hot, which is why its release window sat a ck period later than at ff_cold. Fix (5ad6451): latch
  C, open while ck is high and shut on its falling edge (a gate into an inverter, fed back through an
  inverter and a gate that conducts while ck is low, run from an inverter): d0 falls 184 ps before
  flop 0's edge in tt sample 1 at 5ad6451; 8 samples at every corner pass the bisection (design notes,
  section 12).
- **A clocked-inverter feedback in latch C kicked its stacked inner node to 1.41-1.47 V** (sampler
  bench, 2 samples a corner, not committed: 1.4796 V at tt with the clocked devices at the rails,
  1.4128 V with them at the latch node; xmcfp and xmcgp). Cause: the node between the two pmos floats
  whenever either is off, and the gates' edges couple into it. Fix (5ad6451): an inverter driving a
  transmission gate, whose far side is always driven.
- **The nand's inner node floated below vss while run was low** (sampler bench, 2 samples a corner,
  not committed: 1.4577 V at tt and 1.5393 V at ff_cold on xmg0c, -0.24 V against d0 at vdd, after
  s3 fell as the ring filled). Fix (5ad6451): a 0.3 um nmos on runb holds it at vss while run is low.
  The sampler bench's largest pair is now flop B's input gate nmos (1.3539-1.3635 / 1.2756-1.2829 /
  1.4326-1.4433 V at tt / ss_hot / ff_cold, 8 samples, pending sampler_thin_oxide).
- **The model bench's disturbance runs at tt lost their DC sweeps** (model bench at 5ad6451, tt: the
  sweeps of vdd in 24 and 120 steps stopped at 0.53 V, 'Timestep too small', reported on the
  DCO's HBT; the deck by ngspice alone: 50 and 97 steps stop there too, 240 walk through, as do 120
  steps with latch C's feedback gate held off or the nand's clamp's gate tied to vss). Fix
  (f13d164): the loop bench's DC seed tries 240 steps after 120; the model at tt then ran whole.

## Lock from enable when an acq trial's count reads 0 (model bench, lock_time)

- **Lock took 20.25 us at ff_cold** (model bench at 05ab2d3, `signoff sim signoff/boniq.toml model
  --corner ff_cold`: lock_time missed, 1 of 196 lock runs over 20 us; 49 references 0.26 MHz apart
  with 4 start phases each). The lock runs had used 3 references a corner: the DCO's offset from
  target after the pvt search then takes three values a corner, none in the band where the early
  acq windows misread, and lock_time read met (17.255 us at ff_cold, 5ad6451). Cause, read from
  the runs' printed band searches: a window's count is the error rounded up or down by the DCO/4
  phase at its ends, and a trial keeps its bit only on a count above 0. The pvt search leaves the
  DCO at acq 32 up to a pvt step (34-47 MHz) above target, and the first acq window (16 clk_log,
  31 MHz a count) then reads 0 or 1 by the phase; read 0, bit 5 was dropped with the DCO fast, the
  search ended on acq 31 (31 of 196 runs) and count pull-in walked acq up one unit each 64 clk_log,
  up to 13 steps. The worst run (247.40 MHz, start phase 0) misread the second trial the same way
  (32 clk_log): the search ended 16.7 MHz fast, 9 pull-in steps.
- **Fix** (181f3c1, band_search): an acq trial whose count ends at 0 counts on, seamlessly, as long
  again, until its count is not 0 or its window reaches 128 clk_log; a count that is not 0 has the
  error's sign. The pvt trials keep their window (their counts are compared for direction). On it
  (model bench at 181f3c1, each corner in its own run): lock_time 18.185 / 17.588 / 17.572 us at tt
  / ss_hot / ff_cold, at most 3 pull-in steps, the band search 5.20-6.39 us from en (5.20-5.47
  at ff_cold before), jitter and spurs unchanged; the logic bench 71 cases, failures = 0 (`signoff sim
  signoff/boniq.toml logic` at 181f3c1).
