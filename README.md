# BONIQ

BONIQ is the four-phase 4 GHz clock for the quarter-rate serializer of a 16 Gb/s transmit lane on
IHP SG13G2: an 8 GHz HBT LC digitally controlled oscillator with complementary-varactor fine banks,
locked to a 250 MHz reference by a bang-bang digital PLL, a CML quadrature divider that gives I, Q
and their complements at 4 GHz, and on-chip duty and I-Q trim. Every block exists as transistors and every leaf is a drawn xschem
schematic; the whole transistor loop locked at the typical corner on the first cut (the first
milestone, `loop_lock_tt`). Since then: bbpd samples fb against its complement at their crossing
(design review R13), div8 and retime are built of static flops (R14), boniq_ctrl (sequencer, band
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
(the whole transistor loop), `sampler` (bbpd on div8's fb and fbb), `retime` (the reference
watchdog), `divchain` (div2, cml2cmos and div8 over the DCO range), `model` (the fitted
phase-domain loop), `logic` (boniq_ctrl's RTL bench).

| row | limit | status | figure | run |
|---|---|---|---|---|
| loop_lock_tt | locked at tt | **met** | 1: fb within 5.69 ps of ref over the last 40 of 50 cycles (mean -4.27 ps, drift 0.55 ps) | CI run of 6fa0e50 |
| loop_lock | locked at every corner | missed at ss_hot | 1 at tt and at ff_cold (within 1.66 ps, mean 0.00 ps, drift 0.43 ps); 0 at ss_hot: fb starts on ref and walks early about 0.47 ps a cycle, bb saying 'late' at every decision, to -23.2 ps at cycle 50 (bbpd at ss_hot) | CI run of 6fa0e50 |
| power | <= 40 mW at tt | **met** | 22.967 mW from vcc and vdd over the last 40 reference cycles (the logic, in d_cosim, not counted) | CI run of 6fa0e50 |
| thin_oxide_loop | <= 1.32 V | missed | 1.5080 / 1.4892 / 1.5121 V at tt / ss_hot / ff_cold, on bbpd's xmxn1 (tt, ss_hot) and div8's xmg0c (ff_cold) | CI run of 6fa0e50 |
| recovery_slope | <= 20 % | not built | the 10 ps step run and the model's slope beside it are not written | - |
| jitter | <= 1.5 ps | not formed | 0.2541 / 0.2573 / 0.2553 ps at tt / ss_hot / ff_cold over 100 kHz-100 MHz (the record does not reach 10 kHz yet) | CI run of 6fa0e50 |
| spurs | <= -40 dBc | **met** | -63.74 / -64.92 / -65.69 dBc | CI run of 6fa0e50 |
| lock_time | <= 20 us | **met** | 17.840 / 18.223 / 18.223 us at tt / ss_hot / ff_cold: from en, band search included, the worst of 243.75, 250 and 256.25 MHz with 16 seeded start phases each (boniq_ctrl in the model's loop) | CI run of 6fa0e50 (the same figures: model, commit 08b2c85) |
| logic_bench | 0 failures | **met** | 0 of 20 cases (hand-off, R5, R8, R9, the four review cases, registers); verilator clean; yosys 4761 cells, 631 flops, no latch | CI run of 6fa0e50 |
| range_low, range_high, band_overlap, track_covers_acq, thin_oxide | limit 1, tank | not built | the oscillator bench is pending (its budget: CI time split, CPU table) | - |
| tib_step, tib_monotonic | <= 400 kHz, >= 0 | not built | the varpair bench is pending (model's fit near 8 GHz: 238.4 kHz at tt) | model tt, 9c69f3e |
| quad_err, duty_low, duty_high, thin_oxide_qdiv | limits 3, 4 | not built | the qdiv bench's trim run is pending | - |
| flow_setup, flow_hold, flow_drc, flow_antenna | logic flow | not built | - | - |
| qdiv: thin_oxide_qdiv_cell | <= 1.32 V, drawn qdiv alone | not built | qdiv is not drawn yet | - |

The project's own rows (signoff/boniq.toml):

| row | limit | status | figure | run |
|---|---|---|---|---|
| watchdog_fall, watchdog_quiet, watchdog_return, retime_pairs | 64 fb cycles; 0; 64 fb cycles; 0 | met at every corner | refok falls 3.06-3.13 fb cycles after ref stops, never in lock, returns 1.55-1.59 fb cycles after ref (lean static flops) | retime, commit 7b9613e |
| retime_thin_oxide | <= 1.32 V | met at tt and ss_hot, missed at ff_cold | 1.3174 / 1.2866 / 1.4064 V (fast edges past the rails at ff_cold; the kit flops read 1.4586 / 1.3787 / 1.5205 V at 5bb42bf) | retime, commit 7b9613e |
| sampler_offset, sampler_budget | +-4 ps | missed | -10.63 to +8.12 ps at tt under mismatch (8 samples; -1.87 ps without, sampler at 32aa0ec) | CI run of 6fa0e50 |
| sampler_hysteresis | <= 8 ps | **met** (judged at tt) | 0 to 1.25 ps (the bisection's step); at ss_hot one sample found no point (sampler at 288cee3) | CI run of 6fa0e50 |
| sampler_thin_oxide, div8_release | 1.32 V; +-250 ps | missed | 1.3449-1.4385 V at tt (lean retime; 1.51-1.58 with the kit flops); release 250.5-262.6 ps at tt, and the window moves a whole ck period with the corner (sampler at 32aa0ec, 288cee3) | CI run of 6fa0e50 |
| divchain_exact, divchain_fmax, divchain_fbb | 0; >= 9.4 GHz; 0 | met at tt and ff_cold, missed at ss_hot | 0 / 6 / 0 events; fmax 9.624 / 8.648 / 9.551 GHz at tt / ss_hot / ff_cold (div8's flops too slow at ss_hot from 8.65 GHz) | divchain, commit ba0a685; the same in the CI run of 6fa0e50 |
| the same under mismatch (8 samples at ss_hot) | the same | missed | 4 to 785 events, fmax 6.8 to 7.49 GHz: cml2cmos's duty leaves 50 % (0.3 to 97.5 %) and ck2g stops in 6 of 8 samples; outside CI, 8 and 4 of 8 samples fail at tt and ff_cold too | divchain, commit ba0a685 |
| divchain_thin_oxide | <= 1.32 V | missed at tt and ff_cold | 1.3443 / 1.2711 / 1.4133 V (flop C of div8) | divchain, commit ba0a685 |

CI: the CI run of 6fa0e50 (`.ci/run` on a clean clone of that commit with ../shared beside it, empty HOME, this
8-core machine; 94.4 minutes) ended SIGNOFF OPEN, 10 of 41 spec items passed: loop_lock_tt, power,
spurs, lock_time, logic_bench, the four watchdog and retime rows, sampler_hysteresis. The whole
transistor loop locked at tt and, for the first time, at ff_cold; at ss_hot it walks away (above).
The loop bench took about 70 minutes at tt and 93 at ff_cold, of its 95-minute slot (CI time).

Also printed, no row: every HBT's forward Vbc at most 0.3596 V (ff_cold, the core's xq1) and Vce
0.276 to 1.637 V over the three corners' loop runs; fb landed -0.30, +76.05 and -649.53 ps from the
reference edge after div8's release at tt, ss_hot and ff_cold, before the closed loop set its
reference to it (CI run of 6fa0e50).
The behavioural loop (`make behavioural`) locks in all four cases with the logic's pi_filter
(`make behavioural` at 27b2c3b: behavioural.failures = 0).

![lock transient at tt](docs/lock_tt.png)
![lock transient at ff_cold](docs/lock_ff_cold.png)
![the loop at ss_hot, walking early](docs/lock_ss_hot.png)

The three plots are drawn by tools/plot_lock.py from the loop bench's run folders of the CI run of
6fa0e50 (fb minus ref at each reference edge, the judged last 40 cycles right of the dashed line,
and the tib code).

Rows not met stand in `signoff/pending` with their reasons; CI prints that list.

## Use

Two commands from a fresh clone (IHP SG13G2 under `PDK_ROOT`, with xschem, ngspice, Icarus
Verilog, Verilator, yosys, OpenVAF and `signoff` on the path):

    make loop     # the main job: the whole transistor loop at tt, printing its figures
    make test     # the tests: the behavioural loop, then signoff run signoff/boniq.toml

Each bench alone, through `signoff sim`: `make osc` (the oscillator over its bank states: range,
band overlap, tib span, tank Q, stress; tt, no mismatch), `make varpair` (the tib steps: the
varactor pairs' capacitance times the oscillator's df/dC), `make detector` (the duty and I-Q
detectors with their comparators: trip points in each chop state), `make sampler` (bbpd on div8's
fb and fbb, tt, no mismatch), `make retime` (the reference watchdog), `make divchain` (div2,
cml2cmos and div8 swept over the DCO range, tt, no mismatch), `make model` (the fitted
phase-domain loop at tt), `make logic` (boniq_ctrl: lint, synthesis and the Icarus cases).

`make netlists` builds the leaf netlists from the xschem schematics into `build/netlists/`.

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
| `model/` | the phase-domain model: dco.va, sampler.sp, dividers.sp, div8.sp, loop.sp, lock.sp, ctrl_cosim.sv; dither_budget.py; plot_jitter.py (the generator of `docs/model_jitter_tt.png`: jitter by source at tt, 10 kHz-100 MHz, model bench at bdd8da9) |
| `benches/` | loop.py (the whole transistor loop), osc.py (the oscillator), varpair.py (the tib steps), detector.py (the trim detectors), sampler.py, divchain.py (the divider chain), retime.sp with retime_post.py, model.py, logic.py with logic/ (the RTL bench), speed.py (each deck's speed, for the CPU table), loop_behavioural.sp and .py (the ideal loop around the real RTL), ngspice.py (shared helpers) |
| `faults/` | the planted faults that signoff applies to a copy of the project (watchdog_on_ref_clock.patch: retime's watchdog on ref's clock, caught by row watchdog_fall) |
| `signoff/` | boniq.toml (cells, benches, the project's own rows), boniq.limits.toml and qdiv.limits.toml (locked), pending (open items) |
| `docs/` | datasheet.md, design-notes.md, failures.md, review.md, ci-time.md, and the plots: lock transients, the model's jitter by source, the tuning curve, the tib steps, the detector's trip points |
| `tools/` | the plots' generators: plot_lock.py (`docs/lock_*.png`), plot_osc.py (`docs/osc_tuning_tt.png`), plot_varpair.py (`docs/varpair_steps_tt.png`), plot_detector.py (`docs/detector_tt.png`), with plotting.py, their shared set-up |
