# BONIQ

BONIQ is the four-phase 4 GHz clock for the quarter-rate serializer of a 16 Gb/s transmit lane on
IHP SG13G2: an 8 GHz HBT LC digitally controlled oscillator with complementary-varactor fine banks,
locked to a 250 MHz reference by a bang-bang digital PLL, a CML quadrature divider that gives I, Q
and their complements at 4 GHz, and on-chip duty and I-Q trim. This is the first cut: every block
exists as transistors, and the whole transistor loop locks at the typical corner; the logic's
sequencer, band search and trim, the phase-domain model, the other corners and the drawn divider
come next (see the pending list).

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
`make loop`) at the typical corner, signed off by `signoff run signoff/boniq.toml`.

RESULTS_TABLE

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
| `docs/` | design-notes.md, failures.md, review.md, ci-time.md, and the lock plot |
| `tools/` | plot_lock.py, the generator of `docs/lock_tt.png` |
