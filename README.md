# BONIQ

BONIQ is the four-phase 4 GHz clock for the quarter-rate serializer of a 16 Gb/s transmit lane on
IHP SG13G2: an 8 GHz HBT LC digitally controlled oscillator with complementary-varactor fine banks,
locked to a 250 MHz reference by a bang-bang digital PLL, a CML quadrature divider that gives I, Q
and their complements at 4 GHz, and on-chip duty and I-Q trim. Every block exists as transistors and every leaf is a drawn xschem
schematic; the whole transistor loop locked at the typical corner on the first cut (the first
milestone, `loop_lock_tt`). Since then: bbpd races fb's rising edge against ref's own through identical
chains (design review R13, R20), div8 and retime are built of static flops (R14), boniq_ctrl (sequencer, band
search, lock detector, re-centre, trim sequencer, registers) is written and passes its bench, and a
fitted phase-domain model, with boniq_ctrl in its loop, gives jitter, spurs and the lock time. What is not met stands in the pending list.

```
 ref 250M ─┬────────────────────────────────────┐
           │   ┌────────┐ bb ┌────────┐ bb1,bb0,clk_log ┌──────────────────────────┐
           └──▶│ bbpd   │───▶│ retime │────────────────▶│ boniq_ctrl (SystemVerilog)│
 fb, fbb 250M ▶│StrongARM│   │ 2:1    │                 │ seq, band_search, pi_filter│
           ▲   └────────┘    └────────┘                 │ mash111, lock_det, recentre│
  ┌────────┴─┐  ┌────────┐  ┌────────┐                  │ trim_seq, regs             │
  │ div8 CMOS│◀─│cml2cmos│◀─│ div2   │◀─ I              └──┬──────┬──────┬──────┬───┘
  └──────────┘  └────────┘  └────────┘                     │pvt   │acq   │tib   │tfb
                                        ┌──────────────────▼──────▼──────▼──────▼───┐
  i_p i_n q_p q_n ◀── qdiv ◀── dco_buf ◀│ dco: npn13G2 core, hv tail, 4 banks        │◀ coil_pi
   (4 GHz CML)        │ ▲               └────────────────────────────────────────────┘  (Q=10)
          duty_det ◀──┤ └── trim loads (held at mid code) ◀── cmp ◀── duty_det, iq_det
          iq_det   ◀──┘
```

## Results

Every figure below names the run that made it: a bench (`benches/`) run by `signoff sim` at one
corner and commit, or the CI run (`.ci/run` on a clean clone, which runs `signoff run
signoff/boniq.toml`: every bench at every corner and sample its rows ask for). Benches: `loop`
(the whole transistor loop), `osc` (the oscillator over its bank states), `varpair` (the tib
steps), `detector` (the trim detectors), `sampler` (bbpd on div8's fb and fbb, ref through the
reference driver at both ends of its stated transition, 50 and 150 ps), `retime` (the reference
watchdog, ref through the same driver at 150 ps), `divchain` (div2, cml2cmos and div8 over the DCO range), `model` (the fitted
phase-domain loop), `logic` (boniq_ctrl's RTL bench).

| row | limit | status | figure | run |
|---|---|---|---|---|
| range_low, range_high | <= 7.8, >= 8.2 GHz, 4 samples a corner | **met** | every bank on 6.432-7.206 GHz, every bank off 9.283-9.851 GHz over the 12 runs | CI run of bf3dbaf |
| band_overlap | >= 0.4 MHz | **met** | 66.97 MHz at least (pvt 62, ss_hot sample 3) | CI run of bf3dbaf |
| track_covers_acq | >= 1 | **met** | 4.343 at least | CI run of bf3dbaf |
| thin_oxide | <= 1.32 V | missed | 1.3622-1.5303 V over the bank states, on tib's varactors at the top of the range (vg not centred) | CI run of bf3dbaf |
| tib_step, tib_monotonic | <= 400 kHz, >= 0, 8 samples a corner | **met** | largest step 286.75 kHz, smallest 187.12 kHz over the 24 runs | CI run of bf3dbaf |
| loop_lock_tt | locked at tt | **met** without mismatch | 1: started in lock, the +10 ps step seen, back at the lock point (+1.90 ps) and held within 2.99 ps of ref; both settling runs (from -769.9 and -271.7 ps, div8's window) settled, at +0.54 and +0.63 ps; without mismatch | loop bench at 5ad6451, signoff sim at each corner |
| loop_lock | locked at every corner | **met** at every corner without mismatch | 1 at tt, ss_hot (lock point +2.76 ps, within 4.07 ps of ref; settling runs from -548.1 and -46.6 ps settled at +2.20 / +2.38 ps) and ff_cold (+0.58 ps, within 2.06 ps; from -905.3 and -405.6 ps, -0.59 / +0.03 ps); without mismatch | loop bench at 5ad6451, signoff sim at each corner |
| power | <= 40 mW at tt | **met** | 22.639 mW: the locked closed loop over its held cycles, both supplies, amp at the logic's code (21.837 mW), plus the trim loop from the tib runs (0.802 mW); the logic, in d_cosim, not counted | loop bench at 5ad6451, signoff sim at each corner |
| thin_oxide_loop | <= 1.32 V | missed | 1.3849 / 1.3472 / 1.4280 V at tt / ss_hot / ff_cold, on a tib driver's kit inverter (tt, ss_hot) and div8's flop B input gate, xmbtn (ff_cold); the walk not halved (item loop_halving) | loop bench at 5ad6451, signoff sim at each corner |
| recovery_slope | <= 20 % | **met** (wide gear) | 15.61 / 11.59 / 14.50 %: after the +10 ps step, 0.646 / 0.640 / 0.618 ps a cycle on transistors against the model's 0.545 / 0.566 / 0.529 (the model's same step at the loop bench's tib step and preset, benches/model_step.py). These are the wide gear's: both close the loop through pi_filter and mash111 in the bench's wrapper (rtl/boniq_cosim.sv, GEAR_CYCLES 0). The narrow gear, which holds lock (GAINS 0x4808: a quarter of the wide gear's proportional step), recovers several times more slowly; its recovery and its agreement with the model are not measured | loop bench at 5ad6451, signoff sim at each corner |
| jitter | <= 1.5 ps | **met** | 0.3302 / 0.5564 / 0.4621 ps at tt / ss_hot / ff_cold, 10 kHz-100 MHz at the 4 GHz phases, every source from device noise at the corner (DCO's ISF and .noise, the sampler's, dividers' and qdiv's crossings from .noise over their slew, the tfb step on its own bank), worst of 243.75, 250 and 256.25 MHz (model); the dividers' part at ss_hot and ff_cold mostly from one node of cml2cmos whose reading is not examined yet (pending, model) | model bench, each corner in its own run (tt at f13d164, ss_hot and ff_cold at 5ad6451) |
| spurs | <= -40 dBc | **met** | -63.99 / -64.48 / -65.05 dBc, with the tank's reference-rate disturbance measured on the transistors at the corner (model) | model bench, each corner in its own run (tt at f13d164, ss_hot and ff_cold at 5ad6451) |
| lock_time | <= 20 us | **met** | 18.185 / 17.588 / 17.572 us from en, band search included, the worst of 49 references from 243.75 to 256.25 MHz x 4 start phases, landing over div8's release window measured at the corner (boniq_ctrl in the model's loop, CTRL at reset, its comparators read from a divider without duty or skew error). The figures assume a trim that converges: in the top as built qdiv's trim ports are tied, every trim search ends on an end code, and lock rises only with CTRL.trim_en cleared (or CTRL.ovr_trim set) after reset | model bench, each corner in its own run, at 181f3c1 |
| logic_bench | 0 failures | **met** | 0 of 71 cases: the release windows' six, a reset with X inputs failing on any X or Z output, trims beyond their range (flagged, no claim of trim or lock), +-10 ps reference steps at 187 and 287 kHz of tib step (lock held), re-centres judged through; verilator clean; yosys without a latch | CI run of f175f10 |
| quad_err, duty_low, duty_high, thin_oxide_qdiv | limits 3, 4 | not built | the qdiv bench's trim run is pending | - |
| flow_setup, flow_hold, flow_drc, flow_antenna | logic flow | not built | - | - |
| qdiv: thin_oxide_qdiv_cell | <= 1.32 V, drawn qdiv alone | not built | qdiv is not drawn yet | - |

The project's own rows (signoff/boniq.toml):

| row | limit | status | figure | run |
|---|---|---|---|---|
| osc_all_off | >= 9.02 GHz at ss_hot and ff_cold | **met** | 9.2833 GHz at least | CI run of bf3dbaf |
| osc_tank_q | >= 8 | missed | 6.956-6.981 at tt (6.28-7.56 over every corner: osc bench, 655ecb2) | CI run of bf3dbaf |
| osc_hbt_vbc, osc_hbt_vce | <= 0.4 V, <= 1.7 V | missed | forward Vbc up to 0.4314 V at tt and 0.5581 V at ff_cold (amp 6 at the top of the range); Vce up to 1.7106 V at ff_cold (osc bench, 655ecb2) | CI run of bf3dbaf (tt), osc bench |
| detector_iq_trip | within +-0.3 degree, 8 samples | missed | on qdiv's drive, each chop state's trip point bracketed: -0.86 to +0.73 degree at tt, -0.87 to +0.84 at ss_hot, -0.70 to +0.61 at ff_cold, 12 of 24 outside (iq_det's own mismatch) | CI run of f175f10 |
| detector_duty_trip | within +-0.1 %, 8 samples | **met** | -0.079 to +0.077 % over every corner (on qdiv's drive, bracketed) | CI run of f175f10 |
| watchdog_fall, watchdog_quiet, watchdog_return, retime_pairs | 64 fb cycles; 0; 64 fb cycles; 0 | **met** at every corner | ref through the reference driver at 150 ps, fb from div8's output stage, bb from bbpd's latch: refok falls 3.075-3.153 fb cycles after ref stops, never in lock, returns 1.547-1.589 fb cycles after ref; the planted fault (the watchdog on ref's clock) is caught | CI run of f175f10 |
| retime_thin_oxide | <= 1.32 V | missed at ff_cold | 1.3058 / 1.241 / 1.3713 V at a 12.5 ps step, not converged by halving (1.2987-1.3116 V at tt from 100 to 3.125 ps) | CI run of f175f10 |
| sampler_offset, sampler_budget | +-4 ps, 8 samples a corner | missed | -5.66 to +8.11 / -8.12 to +10.62 / -5.63 to +5.02 ps at tt / ss_hot / ff_cold (budget up to 8.12 / 10.62 / 5.64), ck through cml2cmos's output stage | sampler bench, signoff sim --samples 8 at each corner at 5ad6451 |
| sampler_hysteresis | <= 8 ps, 8 samples a corner | **met** at every corner | 0 to 1.26 ps (the bisection's step) | sampler bench, signoff sim --samples 8 at each corner at 5ad6451 |
| sampler_thin_oxide, div8_release | 1.32 V; +-250 ps | missed (thin oxide met at ss_hot) | thin oxide 1.3539-1.3635 / 1.2756-1.2829 / 1.4326-1.4433 V, on flop B's input gate; release 740.8-776.9 / 526.0-560.7 / 877.1-911.5 ps at tt / ss_hot / ff_cold (windows one ck period wide, the count half a ck period after latch C's capture) | sampler bench, signoff sim --samples 8 at each corner at 5ad6451 |
| divchain_exact, divchain_fmax, divchain_fbb | 0; >= 9.4 GHz; 0 | **met** at every corner | from qdiv's phases as qdiv drives them: 0 events, 0 late fbb edges, fmax 9.621 / 9.610 / 9.593 GHz at tt / ss_hot / ff_cold; ck2g's duty 49.65-51.59 % | divchain bench at 5ad6451, signoff sim divchain -j 2 |
| the same under mismatch (8 samples at ss_hot; at tt and ff_cold not run on this chain) | the same | exact and fmax missed at ss_hot, fbb **met**; tt and ff_cold not judged | ss_hot: one late fb edge in samples 5 and 6 (fmax 9.318 / 9.274 GHz), none below 8.2 GHz; the other six exact to 9.608-9.654 GHz; no late fbb edge. tt and ff_cold: on this chain with flop C before latch C (db5b219), 8 samples each, every sample exact, fmax 9.5746-9.6204 / 9.5469-9.5928 GHz; on the first cut's chain (ba0a685) every sample at tt and 4 of 8 at ff_cold miscounted | ss_hot: divchain bench at 5ad6451, signoff sim divchain -j 2; tt and ff_cold: signoff sim divchain --samples 8 at 5268cb3 and at ba0a685 |
| divchain_thin_oxide | <= 1.32 V | missed at tt and ff_cold | 1.3509 / 1.2747 / 1.4283 V, on div8's flop B input gate (xmbtn) | divchain bench at 5ad6451, signoff sim divchain -j 2 |
| divchain_cross_exact, divchain_cross_fbb, divchain_ss27_exact, divchain_ss27_fbb | 0 up to 8.2 GHz at each corner's process at -40 and 125 C, vdd 1.14 and 1.26 V, vcc 2.375 and 2.625 V, and at ss at 27 C | **met** | 0 events and 0 late fbb edges up to 8.2 GHz in all 28 runs; the slowest, ss at -40 C and 1.14 V, exact to 8.55 GHz (on the first cut's chain it never counted there) | divchain bench at 5ad6451, signoff sim divchain -j 2 |

CI: the CI run of f175f10 (`.ci/run` on a clean clone with ../shared beside it, `env -i` with an
empty HOME, this 8-core machine with nothing else running) took 61.2 minutes and ended SIGNOFF OPEN:
every item that failed is on the pending list; loop_lock, loop_lock_tt, recovery_slope, power,
jitter, spurs, lock_time, the logic bench, sampler_hysteresis and detector_duty_trip at every corner
and the watchdog rows met, the planted watchdog fault caught, and `make unit`'s two planted
measurement bugs caught by the tests (CI time, the CI run of f175f10). The sampler rows at every
corner and retime's finer step made it 6 minutes longer than the CI run of 3fa3c58; on a machine as
slow as the one of the CI run of bf3dbaf the loop bench would take about 75 minutes at ff_cold (R15
asks 60).
The CI run of 555e82b, after the review's mends (no circuit changed), took 60.3 minutes, rc 0,
SIGNOFF OPEN, with the same verdicts and the same loop, model, sampler, divider-chain, detector and
retime figures as quoted here (CI time, the CI run of 555e82b).
The CI run of 1887f61, on the divider chain of the design notes, section 12, took 55.7 minutes,
rc 0, SIGNOFF OPEN: 29 of 51 spec items passed and every item that failed is on the pending list,
with the same loop, model, sampler, divider-chain and retime figures as the runs the table names.
The CI run of 849079a, with the acq trial's count-on in band_search and 196 lock runs a corner in
the model bench, took 67 minutes (the model bench ending at 55-57), rc 0, SIGNOFF OPEN: 29 of 51
spec items passed, every failed item on the pending list, lock_time 18.185 / 17.588 / 17.572 us and
the other figures as the runs the table names.
The repairs of design review R20 and R26 to R30 (bbpd, cml2cmos, retime, the amplitude table, the
varactor bias and quiet bank supply, the differential banks) were built on branches, each judged by
its own bench, and merged as 4e11728 without div8's redesign; the CI run of 4e11728
ended SIGNOFF FAIL (rc 2): the whole transistor loop did not lock at tt (14 held edges of the 15
wanted after the step), and its ss_hot runs and the model's found no operating point. main went
back to 52d91bb's circuits; the branches stay reachable through the merges, and their record is in
the design failures (repairs on the loop's path and the oscillator) and CI time (the CI run of
4e11728).
Since then cml2cmos, div8's clock and div8's release latch are redesigned (5ad6451, design notes,
section 12): the divider chain stopped counting at ss below 125 C at 1.14 V, which the divider-chain
bench now runs at every crossing of process, temperature and supply. The loop, model, divider-chain
and sampler rows of the table give the runs on that chain, each naming its run; the other rows'
circuits are unchanged.

A repair of div8 (faster clock path, a fourth flop for a release latency equal at every corner)
made the divider chain exact at every corner, but moved bbpd's decision to -19.4 ps at tt and did
not make the loop lock at ss_hot; it was reverted (its commits stay in the history, merged at 19a7232,
reverted at bf3dbaf), with its record in the design failures. With ref from the chip's reference driver
(a source of 50-150 ps through the kit's sg13g2_buf_4 and its wire, design review R20) the old bbpd
decided +17.50 ps late at tt and the whole loop settled at +18 ps, outside its window. bbpd's ref, fb
and fbb now pass identical, identically loaded chains into a StrongARM that races fb against ref: its
decision point is +3.13 / +4.38 / +1.87 ps at tt / ss_hot / ff_cold without mismatch (sampler bench at
58757e9), and the whole loop locks at every corner, ss_hot for the first time.

The behavioural loop (`make behavioural`) locks in all four cases with the logic's pi_filter.

![lock transient at tt](docs/lock_tt.png)
![lock transient at ff_cold](docs/lock_ff_cold.png)
![lock transient at ss_hot](docs/lock_ss_hot.png)
![tuning curve at tt](docs/osc_tuning_tt.png)

The three lock plots are drawn by tools/plot_lock.py from the loop bench's run folders of the
clean-clone CI run of d7356d6 (fb minus ref at each reference edge on transistors and in the model's
same step, the +10 ps step at the dashed line, and the tib code; the loop's figures of that run are
those of the CI run in the table, which ran the same loop bench). The tuning
curve is drawn by tools/plot_osc.py from the osc bench at tt (commit 1c0a4c7).

Rows not met stand in `signoff/pending` with their reasons; CI prints that list.

## Use

Two commands from a fresh clone (IHP SG13G2 under `PDK_ROOT`, with xschem, ngspice, Icarus
Verilog, Verilator, yosys, OpenVAF and `signoff` on the path):

    make loop     # the main job: the whole transistor loop at tt, printing its figures
    make test     # the tests: the measurement tests (make unit), the behavioural loop, then signoff run signoff/boniq.toml

Each bench alone, through `signoff sim`: `make osc` (the oscillator over its bank states: range,
band overlap, tib span, tank Q, stress; tt, no mismatch), `make varpair` (the tib steps: the
varactor pairs' capacitance times the oscillator's df/dC), `make detector` (the duty and I-Q
detectors with their comparators: trip points in each chop state), `make sampler` (bbpd on div8's
fb and fbb, tt, no mismatch), `make retime` (the reference watchdog), `make divchain` (div2,
cml2cmos and div8 swept over the DCO range, tt, no mismatch), `make model` (the fitted
phase-domain loop at tt), `make logic` (boniq_ctrl: lint, synthesis and the Icarus cases).

`make netlists` builds the leaf netlists from the xschem schematics into `build/netlists/`. `make unit` runs the
measurement code's tests (tests/: every measurement the benches use, with known answers, both orders
of a worst, garbled, truncated, NaN and missing inputs; inputs in tests/cases/), prints the loop
judge's verdict on its cases (a free-running fb and an fb that stops print `locked = 0`, with the
reasons), and runs tests/planted.py: each planted measurement bug of tests/planted/ (a patch whose
first lines say it is a deliberate test bug) is applied to a copy of the project, where the tests
must fail while the unpatched copy passes them. `make step_minus` runs the whole loop at tt with a -10 ps reference
step in place of CI's +10 ps.

## Sign-off

BONIQ needs the `signoff` tool: `signoff run signoff/boniq.toml` runs every check of the
configuration, which includes the locked limits (`signoff/boniq.limits.toml`, an equal copy of the
specification's limits). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list, and is not a sign-off.

## Layout of the sources

| where | what |
|---|---|
| `xschem/` | the leaf cells, one xschem schematic each: dco_core, swcap, varpair, bias, dco_buf, qdiv, div2, cml2cmos, div8, bbpd, retime, duty_det, iq_det, cmp |
| `spice/` | the SPICE levels above them: coil_pi, pvt_bank, acq_bank, tib_bank, tfb_bank, bank_drv, dco and the top, boniq |
| `rtl/` | boniq_ctrl and its parts (seq, band_search, pi_filter, mash111, lock_det, recentre, trim_seq, regs), and boniq_cosim (pi_filter and mash111 alone, for the transistor loop's d_cosim) |
| `model/` | the phase-domain model: dco.va, sampler.sp, dividers.sp, div8.sp, loop.sp, lock.sp, ctrl_cosim.sv; dither_budget.py; plot_jitter.py (the generator of `docs/model_jitter_tt.png`: jitter by source at tt, 10 kHz-100 MHz, model bench at def237f, every source from device noise) |
| `benches/` | loop.py (the whole transistor loop), osc.py (the oscillator), varpair.py (the tib steps), detector.py (the trim detectors), sampler.py, divchain.py (the divider chain), retime.sp with retime_post.py, model.py, logic.py with logic/ (the RTL bench), speed.py (each deck's speed, for the CPU table), loop_behavioural.sp and .py (the ideal loop around the real RTL), ngspice.py (shared helpers) |
| `faults/` | the planted faults that signoff applies to a copy of the project (watchdog_on_ref_clock.patch: retime's watchdog on ref's clock, caught by row watchdog_fall) |
| `tests/` | the measurement tests (test_*.py, one a bench or shared module), their inputs and generators (cases/), and the planted measurement bugs (planted/: ngspice.crossings mirrored within its step, the periodogram's factor 2 dropped) with tests/planted.py, which applies each to a copy and expects the tests to catch it |
| `signoff/` | boniq.toml (cells, benches, the project's own rows), boniq.limits.toml and qdiv.limits.toml (locked), pending (open items) |
| `docs/` | datasheet.md, design-notes.md, failures.md, review.md, ci-time.md, and the plots: lock transients, the model's jitter by source, the tuning curve, the tib steps, the detector's trip points |
| `tools/` | the plots' generators: plot_lock.py (`docs/lock_*.png`), plot_osc.py (`docs/osc_tuning_tt.png`), plot_varpair.py (`docs/varpair_steps_tt.png`), plot_detector.py (`docs/detector_brackets_tt.png`, from the detector bench's run folder of tt sample 3 at 25e02fb; `docs/detector_tt.png` is the first cut's, on ideal phases, which it can no longer redraw), with plotting.py, their shared set-up |
