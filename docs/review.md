# BONIQ review table

One line for each finding of the design review of the plan (R1 to R11) and of the first cut (R12 to
R18), naming the test or run
that covers it, or the pending row or item (`signoff/pending`) that says it is not covered yet.
"Built" means the circuit or logic carries the fix; "covered" only where a named run judges it.

| finding | fix in the design | covered by | not covered yet (pending) |
|---|---|---|---|
| R1 I-Q detector asymmetry | built: iq_det has two Gilbert XORs with I and Q swapped between ports, summed; its chop (since 949e92f) sends Q through I's input path and -I through Q's, so the two states' mean cancels the paths' delay mismatch as well as DC offsets (swapping q_p/q_n alone left the path skew: design failures, detector bench) | the detector bench on qdiv's drive with each chop state's trip point bracketed (`detector_iq_trip`, chopped trip point within 0.3 degree of the true skew, 8 samples a corner; signoff sim on branch detector at 25e02fb): -0.86..+0.73 degree at tt, -0.87..+0.84 at ss_hot, -0.70..+0.61 at ff_cold, 4 of 8 outside at each corner (before, on ideal phases with a line extrapolated from +-1 degree, 949e92f: -0.10..+0.26 / -0.59..+0.27 / -0.05..+0.17) | `boniq:spec:detector_iq_trip` (iq_det's own mismatch); the qdiv bench's XOR load 2 % off (`qdiv_bench`) |
| R2 cap_cmim loads cannot trim duty | built: qdiv has a differential current DAC across each output pair for duty and cap_cmim loads for skew, both held at mid code | nothing judged yet | `qdiv_bench` (every duty and skew code, planted duty error), `trim_seq`, `boniq:spec:duty_low`, `boniq:spec:duty_high` |
| R3 duty error leaks into edge spacing | not built: needs trim_seq (duty first) and quad_err judged on both edges | nothing | `trim_seq`, `qdiv_bench`, `boniq:spec:quad_err` |
| R4 bang-bang cannot pull in after band search | built: div8 releases on a ref edge (the first cut's window, 3750-4250 ps after the releasing edge at tt, came from a deck that was not kept; the second cut's div8 is measured by the sampler bench: pending `boniq:spec:div8_release`); pi_filter has count pull-in and wide and narrow gears | the behavioural loop test (`make behavioural`: count pull-in, release, bang-bang, four cases, all locked in the CI run of 3fd6186) and the loop bench (div8 released on a ref edge in the whole transistor loop: fb landed 1.0 ps early at tt, +249 ps late at ss_hot, CI run of 3fd6186; `loop_lock_tt` is not met yet) | `model` (lock_time over 3 references x 3 corners x 16 start phases), `band_search`, `seq`, `boniq:spec:lock_time` |
| R5 re-centring slips phase | built: recentre measures the acq unit in tib codes once a lock, steps acq and moves the integral by the measured ratio in the same clk_log cycle (design notes, the logic) | the logic bench (`make logic`, commit 90b4a57: 20 cases, failures = 0), against its behavioural macro: 13 re-centres in a drift ramp, lock never fell, no slip, fb within 4.08 ps | `model` (drift ramp through re-centres on the fitted loop) |
| R6 loop runtime and time-step dependence | built: one pinned maximum step of 2.5 ps (50 a cycle at 8 GHz) in the loop bench, which measures its own codes in the same run, starts near lock (since c3143e4 the closed-loop run sets its reference once to where the released fb lands: design notes, section 9) and runs 50 reference cycles after release | the loop bench (CI run of 6fa0e50: 97651 closed-loop timepoints in 3437 s at tt; fb's first aligned edge within 0.05 ps of ref at every corner, locked at tt and ff_cold); the CI time split (CI time split) | the half-step rerun at tt (CI time, the half-step rerun; loop bench at 0b7e408): the code search takes up the tank's move within 3 kHz, but the move, 8.171 MHz, is 1.157 tib steps more than the predicted 7.896 (R6 asks one); the slope half waits for the step run (`boniq:spec:recovery_slope`, `review_r6_halfstep`) |
| R7 tank cannot drive a DC-coupled buffer | built: dco_buf is AC-coupled by cap_cmim with rppd base bias | the osc bench over its bank states at the logic's amp codes (rows `osc_hbt_vbc`, `osc_hbt_vce`, 4 samples a corner; signoff sim at 655ecb2): forward Vbc up to 0.4314 V at tt and 0.5581 V at ff_cold on the core pair at amp 6 (missed), met at ss_hot; Vce up to 1.7106 V (ff_cold, sample 3; limit 1.7); the loop bench prints the loop's own (no row) | `boniq:spec:osc_hbt_vbc`, `boniq:spec:osc_hbt_vce`, `amp_by_pvt`; qdiv from 6.9 to 9.4 GHz (`qdiv_bench`) |
| R8 band search trusts every count; divider chain untested where the search goes | built: band_search checks each count against the oscillator's range and each pvt step's direction; a failed check raises amp, retries and sets a status bit | the logic bench (`make logic`, commit 90b4a57: 20 cases, failures = 0), against its behavioural macro: a dead DCO and one that drops edges at every amplitude are never locked onto (dco_fail); one that starts at a higher amplitude locks after retries; the divchain bench (commit ba0a685): divide by 32 and the count exact over 6.9-9.4 GHz at tt and ff_cold without mismatch, not at ss_hot (late fb edges from 8.65 GHz) nor under mismatch (cml2cmos's duty) | the range check's values wait for `osc_bench`; the chain at ss_hot and under mismatch (`boniq:spec:divchain_*`, `divchain_samples`) |
| R9 losing the reference leaves lock high | built: retime's fb-clocked watchdog drives refok low (static flops since the second cut: the kit's at 5bb42bf, lean pass-gate flops with weak keepers since 7b9613e); lock_det drops lock on refok without a clk_log edge | the retime bench at every corner (commit 7b9613e): refok falls 3.06-3.13 fb cycles after ref's last edge, never while ref runs, returns 1.55-1.59 fb cycles after ref; the logic bench (`make logic`, commit 90b4a57: 20 cases, failures = 0), against its behavioural macro: lock fell 0.013 us after ref stopped and returned 7.35 us after it came back | the model's reference stop only holds the codes (`model`) |
| R10 a cmim and rppd per unit swamps step, range and Q | built: one cap_cmim and one rppd per tib and tfb bank side; pvt as 6 scaled cells; acq bias resistors in the fixed capacitance and loss | the osc bench (signoff sim, 4 samples a corner, 655ecb2): every bank off 9.283-9.851 GHz (`osc_all_off` met at ss_hot and ff_cold), range and overlap met; tank Q 6.28-7.56 (`osc_tank_q`, missed); the varpair bench (8 samples a corner; e907cb8, 96d9f74, 1de5116): tib steps 187-287 kHz, `tib_step` and `tib_monotonic` met | `boniq:spec:osc_tank_q`, `tank_q` |
| R11 averaging the CML waveform reads swing as duty | built: duty_det squares each phase in a limiter, chopped ahead of the limiter | the detector bench on qdiv's drive (`detector_duty_trip`, chopped duty trip within 0.1 %, 8 samples a corner; signoff sim on branch detector at 25e02fb): -0.044..+0.031 % at tt, -0.079..+0.077 % at ss_hot, -0.017..+0.012 % at ff_cold (met; within 0.031 % on ideal phases at 949e92f) | `qdiv_bench` (one load 2.5 % high), `trim_seq` on transistors |

## Cases of the second review of the plan

Each case below held on reading the plan. Its rule is built in the logic, and the last column names
the run that covers it.

| case | what holds | rule for the part | built, and covered by |
|---|---|---|---|
| 1 loss of lock never returns to band search | restart holds pvt and acq and moves only tib (16 MHz); a 200 MHz reference change or drift past acq's reach leaves count pull-in at a tib end for good | when count pull-in times out, or tib or acq reaches an end, restart from the pvt search with its amplitude and direction checks | built in seq and band_search; the logic bench (`make logic`, commit 90b4a57: 20 cases, failures = 0), against its behavioural macro: after a jump to 256.25 MHz acquisition restarted from the pvt search and relocked 33.2 us later |
| 2 chopped one-bit decisions leave a dead zone as wide as the offset | summing equal counts of sign(x + o) and sign(-x + o) ties for every \|x\| < \|o\|; the detectors' first-cut runs (decks that were not kept) measured the comparator's offset at 7.8 mV rms under the kit's mismatch models, 3.6 degrees of skew | search the code where the comparator flips in each chop state separately and take the mean of the two codes; hold each chop state long enough for the RC average to settle (20-27 ns measured, 4 clk_log cycles or more) | built in trim_seq (flip code in each chop state, the mean; majority of three decisions a trial); the logic bench (`make logic`, commit 90b4a57: 20 cases, failures = 0), against its behavioural macro: with planted offsets of 0.40 % duty and 0.55 degrees of skew the residuals were 0.12 %, 0.05 % and 0.05 degrees; the transistor trim run and the comparator's own offset (`cmp_offset`) are not covered (`qdiv_bench`) |
| 3 lock rises before trim and the acq measurement | nothing in the plan orders trim before `lock`; trim and the deliberate acq step would then disturb live data | raise `lock` only after trim and the acq measurement are done and the loop has settled again; run trim during acquisition; time lock_us to the `lock` port | built in seq; the logic bench (`make logic`, commit 90b4a57: 20 cases, failures = 0), against its behavioural macro: with a slow trim, lock rose at 34.1 us, after trim ended at 32.6 us |
| 4 short early windows send the acq search the wrong way | a 0.13 us first window counts in 31 MHz steps, so a DCO 15 MHz from target can take the wrong half and end beyond tib's +-8 MHz | during count pull-in, step acq one unit toward the target whenever tib comes within 12 codes of an end, until tib is clear | built in band_search; the logic bench (`make logic`, commit 90b4a57: 20 cases, failures = 0), against its behavioural macro: count pull-in stepped acq 6 times with no pvt restart |
| 4a a count of 0 has no sign | the first acq trial read 0, DCO 20-30 MHz fast | acq trials reading 0 count on to 128 clk_log | built in band_search; model bench at 181f3c1, 196 lock runs a corner: met |

## Findings of the review of the first cut (R12 to R18)

| finding | fix in the design | covered by | not covered yet (pending) |
|---|---|---|---|
| R12 the leaf schematics cannot be read | built: every leaf is drawn with wires, supplies at the top, vss at the bottom, differential halves mirrored, labels for ports and nets that cross the sheet | netgen matched the old netlist against the redrawn one, uniquely, for dco_core, swcap, varpair, bias, dco_buf, div2, cml2cmos, cmp, duty_det, iq_det, qdiv and bbpd (each commit message gives its result); div8 and retime were replaced whole by R13 and R14, so no old-to-new match exists for them (retime's old and new circuits were compared in the retime bench instead) | none |
| R13 the sampler decides at a threshold, on a slow edge, with memory | built: bbpd races fb against ref through identical four-inverter chains (design review R20), fbb a matched load; div8 gives fb and fbb from twin flops through identical drivers | the sampler bench with ck through cml2cmos's output stage, 8 samples at every corner (branch sampler at a948b72): hysteresis at most 1.26 ps at every corner (met); without mismatch the decision is at +3.13 / +4.38 / +1.90 ps; the whole loop locks at every corner on it (CI run of 3fa3c58) | offset under mismatch -3.15..+8.75 / -3.13..+13.16 / -3.14..+5.66 ps at tt / ss_hot / ff_cold against +-4 ps (`boniq:spec:sampler_offset`, `bbpd_corners`) |
| R14 dynamic nodes overstress thin oxide | built: retime of static pass-gate flops with weak keepers (127 devices, 7b9613e; the kit's static flops before it), div8 of static transmission-gate flops, bbpd's internal nodes no longer precharged | the retime bench at every corner, the sampler bench's thin-oxide figure | still over 1.32 V: fast edges past the rails (retime 1.4064 V at ff_cold, met at tt and ss_hot; bbpd and div8's nand in the sampler bench) (`boniq:spec:thin_oxide_loop`, `boniq:spec:retime_thin_oxide`, `boniq:spec:sampler_thin_oxide`) |
| R15 one bench takes most of CI | the CPU table (CI time split, "CPU table") from each deck's speed (speed bench) | the CI time split, from the CI run of 6fa0e50 (94.4 minutes; the benches off the loop's path at a lowered priority, done within 42) | the table does not close for the benches as sketched; the loop bench takes 69 minutes at tt and 93 at ff_cold, against R15's 60 (`review_r15_ci_time`) |
| R16 the trims cannot reach their targets | trim_seq takes the mean of each chop state's flip code (built) | the logic bench's planted-offset case (behavioural detectors); the detector bench measures each chop state's trip point, now bracketed, and cmp's offset (6.75-11.42 mV rms a corner under mismatch; signoff sim on branch detector at 25e02fb): each chop state's trip lies up to 6.43 degrees and 2.10 % out at tt, 27.60 degrees and 2.35 % at ss_hot, beyond qdiv's first-cut trim range | qdiv's trim ranges and cmp's offset (`review_r16_trim_ranges`, `cmp_offset`, `qdiv_trim_range`) |
| R17 figures from decks that were not kept | the figures quoted in the sheets say "(first cut; deck not kept)"; new figures name their bench and run | the retime, sampler, model, speed, divchain, osc, varpair and detector benches | the qdiv bench (`review_r17_benches`) |
| R18 the reference watchdog is never judged on transistors | built: the retime bench stops ref for 1 us | the retime bench at every corner (commit 7b9613e): watchdog_fall, watchdog_quiet, watchdog_return met; the planted fault watchdog_on_ref_clock (the samplers on ref's clock) fails watchdog_fall at tt (signoff sim of the retime bench on a patched copy: refok does not fall in the 1 us stop, 250.5 fb cycles printed against 64) | none |

## Findings of the review of the corners (R19 to R23, figures that can fail)

| finding | fix in the design | covered by | not covered yet (pending) |
|---|---|---|---|
| R19 `loop.locked` cannot tell a locked loop from a free-running one | built: the closed loop starts in lock (its reference set to where div8's released fb lands, the reference driver's delay taken out), runs 10 cycles, takes the +10 ps reference step and runs 40; benches/loopjudge.py's verdict: an fb edge beside every ref edge to the end, the step seen and corrected with the right sign, the error back at its lock point (the level it holds at the end) and held within +-10 ps of it and of ref for 15 edges or more with no drift, decisions of both signs and tib moving both ways after the step, every fb period 32 DCO cycles; the settling runs (benches/settle.py: behavioural DCO and dividers fitted to the loop bench's tib runs at the corner, bbpd and retime on transistors, the RTL through d_cosim) from both ends of div8's release window measured at the corner, beside the closed loop; loop.locked = 1 only when the step run's verdict and both settling runs are 1 | the judge's own tests (tests/test_loopjudge.py, cases in tests/cases/: a free-running fb 30 ppm off, an fb that stops 5 edges early, a miscount and a wrong-sign correction print 0, `make unit` prints the verdicts); the loop bench at every corner (CI run of 3fa3c58: locked at tt, ss_hot and ff_cold, recovery_slope 15.92 / 11.67 / 14.52 %) | `settle_logic`, `settle_fb_edge` |
| R20 the reference is an ideal 20 ps edge, and bbpd's ref chain is tuned to it | built: ref from a source of stated transition (50-150 ps 10-90 %, the datasheet's pins) through the kit's sg13g2_buf_4 and its wire (benches/ngspice.py reference_driver) in the loop, sampler and retime benches; bbpd redesigned: ref, fb and fbb through identical four-inverter chains, a StrongARM racing fb against ref, pi and ni held while ref is low | the sampler bench at both ends of the transition (+3.13 / +4.38 / +1.87 ps at tt / ss_hot / ff_cold without mismatch, the ends within 0.01 ps; commit 58757e9); the loop bench at every corner (lock points +1.86 / +2.76 / +0.58 ps); with the old bbpd and the honest ref the loop settled at +18.00 ps at tt (design failures, the loop with its step) | `boniq:spec:sampler_offset` (-3.15..+6.27 ps over 8 samples at tt), `bbpd_corners` (ss_hot and ff_cold under mismatch not run) |
| R21 lock_time is met only with an ideal div8 release | built: the model's lock runs land fb in div8's release window measured at the corner in the same run (sampler.window); boniq_ctrl's slew gear (seq's Slew state, pi_filter's KP_SLEW with the integral held, until the decisions first turn; lock_det resting) pulls the landing in before the wide gear | the model bench at each corner (CI run of 3fa3c58: 18.152 / 15.417 / 15.717 us; 7b00a0b, before the reference driver and bbpd's redesign: 18.152 / 14.445 / 15.741 us with no re-release, against 28.623 us at ff_cold on the old logic); the logic bench's release_early and release_late cases (0 failures of 26) | the slew gear's SLEW_MAX time-out is not exercised by a case |
| R22 the spur row cannot see the reference spur or the kickback | built: the model's DCO carries a reference-rate disturbance measured on the transistors at the corner in the same run (the tank's lag to bbpd and retime clocked against not, and to a tfb bit's toggle; benches/disturb.py) | the model bench at each corner (CI run of 3fa3c58: -64.10 / -65.26 / -63.63 dBc; 6fc935d: -65.68 / -64.82 / -66.77 dBc); benches/disturb.py's tests | a circuit fault that moves spur_dbc; supply and substrate impedance in the disturbance runs (item `model`) |
| R23 the jitter row rests on typed-in sources and a silent fallback | built: the DCO's ISF and `.noise` at every corner (no CPU gate, no fallback), the sampler's, the dividers' and qdiv's noise from `.noise` at their switching points over their slew (benches/edge_noise.py), the tfb step measured on its own bank | the model bench at each corner on the redesigned bbpd (CI run of 3fa3c58: 0.3513 / 0.4309 / 0.2781 ps; branch jitter2 at 648d2e6, before bbpd's redesign: 0.3401 / 0.8707 / 0.2754 ps); benches/edge_noise.py's tests | the StrongARM's own input-referred noise while it decides, the DCO's flicker upconversion (item `model`) |

## Findings of the review of the corners (R24, R25, R31 to R33: measurements, corners, logic)

| finding | fix in the design | covered by | not covered yet (pending) |
|---|---|---|---|
| R24 the project's measurement code has no test | built: every measurement the benches use is a function of its own with a test in tests/ (known answers tight enough for a factor of 2 or a swapped edge or sign, unequal values in both orders wherever a worst is picked, missing, truncated, NaN and garbled inputs that must raise): edges and crossings, transition times, the thin-oxide walk and terminal stress (a NaN stress no longer read as none), raw files (a truncated or garbled one refused), frequency, tank Q and the unit capacitances (osc), retime's watchdog and retiming counts, the sampler's decision-point and release bisections and its aperture fit (an unreliable fit reported as not measured, never printed), the detector's fits, bracketing and comparator offsets, the divider chain's count, fb and fbb checks and fmax, varpair's capacitance fundamental, code search and steps, the model's FFT jitter, tones, DCO fit and noise sizes, the loop bench's power, stress, code search and alignment; the loop judge, model step, settling, edge-noise and disturbance tests as before | `make unit` in CI (tests/test_*.py, about 380 tests in seconds, no ngspice), then `tests/planted.py`: two planted measurement bugs, each a patch applied to a copy of the project (ngspice.crossings mirrored within its step; the periodogram's factor 2 dropped), each caught by the tests, the unpatched copy passing | the measurement code of benches not built yet (qdiv bench) |
| R25 rows judged at one corner, figures inside their own error | built: every project row names its corners (the five sampler rows draw 8 samples at tt, ss_hot and ff_cold); the benches' clocks through real source impedances with real edges: the detector and divider-chain benches and the model's divider run from qdiv's phases as qdiv drives them (its rppd loads fed by its steered tail at qdiv's own edge, loaded as in the IP), the sampler's ck through cml2cmos's output stage and its s0 from a copy of flop 0, retime's fb from div8's output stage and bb from bbpd's output latch with its outputs into the logic's first kit flops; the detector's trip points bracketed by states on both sides of each chop state's trip point (an unbracketed trip point fails the run); thin-oxide walks halved; `make test` with an empty pending list | the sampler bench, 8 samples at every corner (branch sampler at a948b72); the detector bench, 8 samples a corner (branch detector at 25e02fb; halved pairs move the chopped point by at most 0.027 degree); the divider-chain bench (half the step moves its walk less than 0.01 mV, c204d25); the sampler bench (half the step: 0.02-0.03 mV, a948b72); the retime bench at every corner (branch meas at 2684db0) | the retime and osc walks are not shown converged by halving (`boniq:spec:retime_thin_oxide`: 1.2987 to 1.3116 V at tt from 100 to 3.125 ps; `boniq:spec:thin_oxide`: -20.6 mV at half the step); the loop bench's walk is not halved (item `loop_halving`); the rows the corners newly judge are on the list with their figures (`boniq:spec:sampler_*`, `div8_release`, `detector_iq_trip`, `divchain_fbb`) |
| R31 loss of lock trips on the specification's own 10 ps step | built: the run bound is slope x RATIO + offset decisions (RUNMAX, reset 9.75 x RATIO), RATIO the measured acq unit in tib codes, so the bound grows as the tib step shrinks; at least 48 decisions, twice the lock criterion's 24 (the hysteresis); in a register of its own (RUNBOUND) | the logic bench (71 cases, 0 failures; signoff sim on branch logic at 374ac88): +10 and -10 ps reference steps at 187 and 287 kHz of tib step, with seeded repeats at 187, 250 and 287 kHz: the longest recovery 57-70, 67-83 and 73-110 decisions against bounds of 83-86, 95-97 and 128-131, lock held; `run_bound` (a 1 MHz DCO step) drops lock 0.272 us after fb passes 10 ps (limit 0.3) | the margin over the longest recovery is 16-21 %, under the 30 % aimed for: a larger one misses `run_bound`'s 0.3 us (design failures, the logic's run bound) |
| R32 the acq unit is measured while the wide gear still slews | built: the measurement starts once the wide gear is balanced (the last 64 decisions within +-8, after 32 clk_log at least) and averages the integral over whole limit cycles (until the decisions since its start are back within +-2, 64 clk_log at least); no measurement within 8.2 us uses the nominal ratio and sets ERR.ratio_err; acq is decoded from band_search's register as tib from pi_filter's, so at a re-centre both reach the banks on one clk_log edge | the logic bench: measured ratio 13.33 against the bench DCO's 13.36 at 187 kHz and 8.64 against 8.71 at 287 kHz; `recentre_187` 9 of 9 and `recentre_287` 14 of 14 re-centres with acq and tib on the same edge, the phase within 1.96 and 1.79 ps through them; the model bench's lock runs with this boniq_ctrl: lock_time 17.510 / 17.278 / 17.380 us at tt / ss_hot / ff_cold (branch logic at 4b3661c and 9fd05b6) | the drift ramp at 187 kHz (0.15 MHz/us) takes the narrow gear to 82 % of what it follows and lock fell twice in `recentre_187`'s runs while it was tuned (design failures) |
| R33 a trim that cannot succeed is silent, and the reset is never checked for unknowns | built: trim_seq raises fail_o (ERR.trim_duty_range, ERR.trim_skew_range, STATUS.trim_fail) where a search ends on an end code in either chop state, trim_done stays low and lock is held low while trim is enabled; trim words 6 bits a side (+-63 codes); every logic bench case fails on any X or Z output from its reset on | the logic bench: `reset_x` (every input but refok at X through reset from power-up and through a 1 us reset while locked: no unknown output), `trim_beyond` and `trim_chop_end` (the flag set, no claim of trim or lock); a failing verdict of each new case was shown once on a copy with a deliberate bug (not committed) | qdiv's trim ports still take 3-bit loads (`qdiv_trim_range`); the trim run on transistors (`qdiv_bench`) |
| R28, R29 slow crossings: the chain stopped at ss below 125 C, 1.14 V | built: self-biased cml2cmos halves, cross pair; div8's ckp from ckn; release latch C | divchain_cross_*, divchain_ss27_* at 5ad6451; sampler, loop at each corner | `boniq:spec:divchain_thin_oxide` |
