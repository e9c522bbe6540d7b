# BONIQ

BONIQ is the four-phase 4 GHz clock for the quarter-rate serializer of a 16 Gb/s transmit lane on
IHP SG13G2: an 8 GHz HBT LC digitally controlled oscillator with complementary-varactor fine banks,
locked to a 250 MHz reference by a bang-bang digital PLL, a CML quadrature divider that gives I, Q
and their complements at 4 GHz, and on-chip duty and I-Q trim. This is the first cut: every block
exists as transistors and the whole transistor loop runs at the typical corner; the logic's
sequencer, band search and trim, the phase-domain model, the other corners and the drawn divider
come next (see the pending list). The first milestone is not met yet: the whole transistor loop
runs at typical but walks to the bang-bang sampler's in-loop decision point, 15.5 ps from the
reference (div8's fb edge is too slow for the sampler's delay match), and does not hold within
+-10 ps (Design failures, "The whole transistor loop").

```
 ref 250M ─┬────────────────────────────────────┐
           │   ┌────────┐ bb ┌────────┐ bb1,bb0,clk_log ┌──────────────────────────┐
           └──▶│ bbpd   │───▶│ retime │────────────────▶│ logic (SystemVerilog):    │
   fb 250M ───▶│StrongARM│   │ 2:1    │                 │ pi_filter, mash111 (built)│
           ▲   └────────┘    └────────┘                 │ seq, band_search, lock_det│
  ┌────────┴─┐  ┌────────┐  ┌────────┐                  │ trim_seq, regs (pending)  │
  │ div8 CMOS│◀─│cml2cmos│◀─│ div2   │◀─ I              └──┬──────┬──────┬──────┬───┘
  └──────────┘  └────────┘  └────────┘                     │pvt   │acq   │tib   │tfb
                                        ┌──────────────────▼──────▼──────▼──────▼───┐
  i_p i_n q_p q_n ◀── qdiv ◀── dco_buf ◀│ dco: npn13G2 core, hv tail, 4 banks        │◀ coil_pi
   (4 GHz CML)        │ ▲               └────────────────────────────────────────────┘  (Q=10)
          duty_det ◀──┤ └── trim loads (held at mid code) ◀── cmp ◀── duty_det, iq_det
          iq_det   ◀──┘
```

## Results

Every figure below names the run that made it. `loop tt` is the loop bench (`benches/loop.py`,
`make loop`) at the typical corner, run by `signoff run signoff/boniq.toml` in CI. In the CI run of
3fd6186 the bench printed its figures as `loop.NAME = value`, which signoff does not read, so that
run judged every loop row as not measured; the figures below are the ones it printed, and the bench
now prints `NAME = value`.

| row | limit | status | figure | run |
|---|---|---|---|---|
| loop_lock_tt | locked at tt | **missed** | 0: fb within 16.05 ps of ref over the last 40 of 50 cycles (mean -10.1 ps, drift 13.7 ps) | CI run of 3fd6186, loop tt |
| loop_lock | locked at every corner | missed | 0 at tt, ss_hot (fb +238 ps from ref) and ff_cold (fb landed -250 ps from ref) | CI run of 3fd6186, loop tt, ss_hot, ff_cold |
| power | <= 40 mW at tt | met | 22.72 mW from vcc and vdd over the last 40 reference cycles (the logic, in d_cosim, not counted) | CI run of 3fd6186, loop tt |
| thin_oxide_loop | <= 1.32 V | missed | 1.556 V at tt (retime's TSPC nodes), 1.463 V at ss_hot, 1.623 V at ff_cold | CI run of 3fd6186, loop tt, ss_hot |
| recovery_slope | <= 20 % | not built | the 10 ps step and the model are pending | - |
| range_low, range_high, band_overlap, track_covers_acq, thin_oxide | limit 1, tank | not built | the oscillator bench is pending | - |
| tib_step, tib_monotonic | <= 400 kHz, >= 0 | not built | the varpair bench is pending (the loop bench's open-loop step near 8 GHz: 237.98 kHz, printed, no row) | CI run of 3fd6186, loop tt |
| quad_err, duty_low, duty_high, thin_oxide_qdiv | limits 3, 4 | not built | the qdiv bench and trim_seq are pending | - |
| jitter, lock_time, spurs | limits 5, 6, 7 | not built | the model is pending | - |
| logic_bench, flow_setup, flow_hold, flow_drc, flow_antenna | logic | not built | the RTL bench and the flow are pending | - |
| quad_err_stretch, jitter_stretch, quad_err_untrimmed, duty_untrimmed | printed only | not built | - | - |

Printed by the loop bench at tt, no row (CI run of 3fd6186): pvt 28, acq 33, tib preset 20.742;
acq step 2.315 MHz; every HBT's forward Vbc at most 0.3275 V (div2), Vce 0.387 to 1.606 V. The
behavioural loop (`make behavioural`, same CI run) locks in all four cases (+-3 MHz, +-2 ns), with
the last 40 reference cycles within 0.47 ps.

![lock transient at tt](docs/lock_tt.png)

Rows not met stand in `signoff/pending` with their reasons; CI prints that list.

## Use

Two commands from a fresh clone (IHP SG13G2 under `PDK_ROOT`, with xschem, ngspice, Icarus
Verilog and `signoff` on the path):

    make loop     # the main job: the whole transistor loop at tt, printing its figures
    make test     # the tests: the behavioural loop, then signoff run signoff/boniq.toml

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
| `rtl/` | pi_filter, mash111, and boniq_cosim (their wrapper for ngspice's d_cosim) |
| `benches/` | loop.py (the whole transistor loop), loop_behavioural.sp and .py (the ideal loop around the real RTL), ngspice.py (shared helpers) |
| `signoff/` | boniq.toml (cells and benches), boniq.limits.toml (locked), pending (open items) |
| `docs/` | datasheet.md, design-notes.md, failures.md, review.md, ci-time.md, and the lock plot |
| `tools/` | plot_lock.py, the generator of `docs/lock_tt.png` |
