# Design failures

Each failure met while building BONIQ, with its cause and its fix. Newest at the end of its block.

## Tools and flow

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
- **bbpd decided 47.5 ps late** (fb's crossing had to lead by 47.5 ps less than ref's for a 0): a
  static skew the loop would hold in lock. Cause: the StrongARM's sampling instant lags ref's
  crossing by its clock-path and evaluation delay. Fix: see the bbpd leaf.

## Trim detectors (duty_det, iq_det, cmp)

- **cmp held its old state at +-1 mV.** Cause: a NAND latch straight on the StrongARM outputs
  loaded them unequally by its held state. Fix: an inverter on each output, then a NOR latch;
  hysteresis under 0.67 mV.
- **cmp offset 7.8 mV rms under the kit's mismatch models** (8 seeds). Cause not found; it barely
  moved when the input pair grew from 1 to 12 um2. Not fixed: open (see the pending list).
- **Slow return from chop = 1.** Cause: the chop shifter's pull-up (hv pmos 0.3/10 um) took 41 ns.
  Fix: L = 4 um; 14.6 ns, settling 26.5 ns.
