# BONIQ datasheet

BONIQ is a four-phase 4 GHz clock macro for the quarter-rate serializer of a 16 Gb/s lane on IHP
SG13G2: an 8 GHz HBT LC DCO with a binary PVT bank, a 64-unit acquisition bank and two banks of
complementary sg13_lv PMOS varactor pairs (integer and MASH-dithered fractional tracking), locked
to a 250 MHz reference by a bang-bang digital PLL (divide by 32: CML /2, CML /2, CMOS /8), and a
CML quadrature divider with duty and skew trim loads. It is simulated on schematics only; nothing
is drawn in layout yet.

The block diagram is in the README.

## Characteristics

Conditions: typical corner (tt models, 27 C, vdd 1.2 V, vcc 2.5 V), 250 MHz reference, schematic
netlists, one 2.5 ps maximum time step. "Run" names the run that gave the figure.

| characteristic | min | typ | max | unit | run |
|---|---|---|---|---|---|
| DCO frequency at pvt 28, acq 33, tib 10 (settled, 26-46 ns) | | 8.00256 | | GHz | loop bench at tt, commit eef3632, open loop |
| tib step near 8 GHz (tib 10 to 34, mean) | | 237.98 | | kHz | same |
| acq step near 8 GHz (acq 16 to 48, mean) | | 2.315 | | MHz | same |
| tank swing, a side, amp code 8 | | 349 | | mV | same |
| oscillator range, every bank on to every bank off (at the logic's amp codes) | 6.808 | | 9.575 | GHz | osc bench at tt, commit 1c0a4c7 (no mismatch) |
| fb edge from div8 into bbpd, retime and 10 fF, 10-90 % (rise / fall) | | 87.9 / 76.2 | | ps | sampler bench at tt, commit ec80d5f |
| bbpd decision point, fb against ref, rising / falling sweep | -1.07 | +1.31 | +3.69 | ps | same |
| phase error over the last 40 of 50 reference cycles, locked | -2.77 | +1.54 | +5.91 | ps | loop bench at tt, commit eef3632, closed loop |
| tib code in lock (preset 20.742) | 15 | | 25 | | same |
| power, both supplies, whole analog macro, last 40 reference cycles | | 22.73 | | mW | same |
| largest forward Vbc of any HBT, closed loop | | | 0.3275 | V | same |
| Vce of any HBT, closed loop | 0.387 | | 1.606 | V | same |
| largest voltage on a thin-oxide terminal pair, closed loop | | | 1.557 | V | same (limit 1.32 V: missed) |

### Block benches since the first cut

Conditions as above, at each corner named; mismatch samples where the row has them.

| characteristic | tt | ss_hot | ff_cold | unit | run |
|---|---|---|---|---|---|
| ref at the pin through the reference driver, 10-90 % rise / fall, from the 50 ps and the 150 ps source | 72.1 / 55.7 and 72.7 / 56.7 | 99.0 / 79.1 and 99.2 / 79.4 | 52.4 / 41.9 and 54.3 / 44.7 | ps | sampler bench without mismatch, commit 7c6c7b6 (land runs) |
| the same over 8 mismatch samples | 69.0-73.7 / 55.2-56.7 and 69.7-74.3 / 56.3-57.8 | | | ps | sampler bench, 8 samples at tt, commit 7c6c7b6 |
| second-cut bbpd (fb against fbb, ref's chain sized on the ideal edge): decision point (offset_ps), fb against ref at the pin, 50 / 150 ps ends, no mismatch | +17.50 / +17.50 | +35.00 / +34.99 | +15.63 / +15.60 | ps | sampler bench without mismatch, commit 7c6c7b6 |
| the same, 8 mismatch samples (the rows read the worse end) | +4.37 to +25.01 / +4.35 to +24.99 | | | ps | sampler bench, 8 samples at tt, commit 7c6c7b6 |
| bbpd hysteresis, 50 / 150 ps ends | 0 to 1.25 / 0 to 1.26 (8 samples); 1.24 / 1.25 without | 1.24 / 1.25 (no mismatch) | 0.01 / 0 (no mismatch) | ps | same runs |
| fb rise / fall from div8 (10-90 %), no mismatch | 48.2 / 41.8 | 67.0 / 58.6 | 35.7 / 31.5 | ps | sampler bench without mismatch, commit 7c6c7b6 |
| div8's release window against ref at the pin, 50 / 150 ps ends | -206.9 to +293.1 at both (8 samples: -236.0 to +297.4) | +24.1 to +524.1 at both | -864.8 to -364.8 / -861.9 to -361.9 | ps | sampler bench, commit 7c6c7b6, without mismatch and 8 samples at tt |
| largest thin-oxide pair of div8, bbpd and retime, sampler bench (limit 1.32) | 1.3475 (8 samples: 1.3443-1.3520) | 1.3130 | 1.5127 | V | same |
| bbpd racing fb against ref through identical chains: decision point (offset_ps), 50 / 150 ps ends, no mismatch | +3.13 / +3.13 | +4.38 / +4.38 | +1.87 / +1.87 | ps | sampler bench without mismatch, commit 58757e9 |
| the same: hysteresis, 50 / 150 ps ends, no mismatch | 0.01 / 0.01 | 0.01 / 0.00 | 0.01 / 0.00 | ps | same |
| the same, 8 mismatch samples (the worse end): decision point; hysteresis; thin-oxide pair | -3.15 to +6.27; 0 to 1.26; 1.3428-1.3493 (bbpd's own 1.3100-1.3324) | | | ps; ps; V | sampler bench, 8 samples at tt, commit 58757e9 |
| the same: ref at the pin, 10-90 % rise / fall, 150 ps source; fb rise / fall | 88.1 / 69.1; 61.4 / 52.3 | 119.9 / 96.6; 85.0 / 72.9 | 65.3 / 54.2; 45.3 / 40.1 | ps | sampler bench without mismatch, commit 58757e9 |
| the same: kickback into fb and fbb; aperture | 0.02; 1.263 | 0.02; 4.033 | 0.03; 0.287 | mV; ps | same |
| the same: div8's release window against ref at the pin (both ends) | -228.9 to +271.1 | +36.6 to +536.6 | -870.7 to -370.7 | ps | same |
| the same: largest thin-oxide pair of div8, bbpd and retime (limit 1.32); bbpd's own | 1.3453 (div8 xmcqp); 1.3220 (xmlap) | 1.3130 (xlast xms0bn); 1.2652 (xmxn2) | 1.5127 (div8 xmg0c); 1.3724 (xmxn1) | V | same |
| with div8's ck through cml2cmos's output stage and the decision runs' s0 from a copy of flop 0 (design review R25): decision point (offset_ps), 8 mismatch samples, the worse end | -3.15 to +8.75 | -3.13 to +13.16 | -3.14 to +5.66 | ps | sampler bench, 8 samples a corner, branch sampler at a948b72 |
| the same without mismatch: decision point; hysteresis | +3.13; 0.01 | +4.38; 0.01 | +1.90; 0.00 | ps | sampler bench without mismatch, a948b72 |
| the same, 8 samples: hysteresis (sampler_hysteresis <= 8: met) | 0 to 1.26 | 0 to 1.25 | 0 to 1.26 | ps | sampler bench, 8 samples a corner, a948b72 |
| the same, 8 samples: div8's release window against ref at the pin | -214.1 to +306.8 | +52.8 to +593.0 | -861.2 to -346.2 | ps | same |
| the same, 8 samples: largest thin-oxide pair of div8, bbpd and retime (limit 1.32) | 1.3406-1.3468 | 1.2683-1.2801 | 1.5084-1.5187 | V | same (half the step at tt moves it 0.02-0.03 mV) |
| the same, 8 samples: aperture | 1.051-2.386 | 3.690-6.298 | 0.267-0.630 | ps | same |
| the same: fbb's fall after fb's rise (flop B a ck edge late at ss_hot) | | 422.0-450.9 in 7 of 8 samples; 438.9 without mismatch | | ps | same |
| the divider chain of the design notes, section 12, no mismatch: fmax (divchain_fmax >= 9.4); ck2g's duty; thin oxide of div2, cml2cmos and div8 (limit 1.32) | 9.621; 49.65-50.80; 1.3509 | 9.610; 50.12-51.59; 1.2747 | 9.593; 49.90-50.36; 1.4283 | GHz; %; V | divchain bench at 5ad6451, signoff sim divchain -j 2 |
| the same at the corner's process at -40 and 125 C, vdd 1.14 and 1.26 V, vcc 2.375 and 2.625 V (and ss at 27 C): fb, count and fbb events up to 8.2 GHz; least fmax | 0 in 8 runs; 9.591 | 0 in 12 runs; 8.551 (-40 C, 1.14 V) | 0 in 8 runs; 9.592 | events; GHz | same |
| the same, 8 samples at ss_hot: fmax; ck2g's duty | | 9.274-9.654; 49.35-55.82 | | GHz; % | same |
| sampler bench on that chain, 8 samples: decision point; hysteresis; div8's release window; largest thin-oxide pair of div8, bbpd and retime; fbb's fall after fb's rise | -5.66 to +8.11; 0 to 1.26; -776.9 to -240.8; 1.3539-1.3635; -45.0 to -32.2 | -8.12 to +10.62; 0 to 1.25; -560.7 to -25.9; 1.2756-1.2829; -76.5 to -62.0 | -5.63 to +5.02; 0 to 1.26; -911.5 to -377.1; 1.4326-1.4433; -34.0 to -24.5 | ps; ps; ps; V; ps | sampler bench, signoff sim --samples 8 at each corner at 5ad6451 |
| with the ideal 20 ps ref edge: bbpd decision point, no mismatch | -1.87 | | | ps | sampler bench, commit e182764 |
| with the ideal edge: bbpd decision point, 8 mismatch samples | -10.63 to +8.12 | -5.00 to +9.38 (7 samples) | -3.14 to +9.37 | ps | sampler bench, commits 32aa0ec, 288cee3 |
| with the ideal edge: bbpd hysteresis, 8 samples | 0 to 1.25 | 0 to 1.25 (7 samples) | 0 to 0.01 | ps | same |
| with the ideal edge: fb rise / fall from div8 (10-90 %) | 48-51 / 47-49 | 68-71 / 65-67 | 36-39 / 34-37 | ps | same |
| with the ideal edge: div8's release window against ref | -249 to +264 | -19 to +496 | -886 to -376 | ps | same |
| oscillator, every bank on (f_min; range_low <= 7.8) | 6.808 | 6.448 | 7.200 | GHz | osc bench without mismatch, commits 1c0a4c7 (tt, ff_cold), f251378 (ss_hot) |
| oscillator, every bank off (f_max; range_high >= 8.2, osc_all_off >= 9.02) | 9.575 | 9.286 | 9.848 | GHz | same |
| the same over 4 mismatch samples a corner: f_min / f_max | | 6.432-7.206 / 9.283-9.851 (all corners) | | GHz | osc bench, 4 samples a corner, commit 655ecb2 |
| least overlap of neighbouring pvt codes' acq bands (band_overlap >= 0.4) | 68.70 | 67.15 | 69.74 | MHz | osc bench without mismatch (as above); 66.97 at least over the samples (655ecb2) |
| tib span over the largest acq step (track_covers_acq >= 1) | 5.77 | 4.54 | 6.94 | | same; 4.34 at least over the samples |
| tank Q with the banks, least of three bank states (project row, >= 8: missed) | 6.97 | 6.29 | 7.55 | | same |
| largest thin-oxide terminal pair over the bank states (thin_oxide <= 1.32: missed) | 1.416 | 1.353 | 1.486 | V | same; up to 1.530 over the samples |
| integer tracking step, the largest / smallest of 64, no mismatch (tib_step <= 400 kHz, tib_monotonic >= 0) | 248.48 / 219.85 | 250.87 / 225.32 | 241.61 / 210.06 | kHz | varpair bench, commit 8cbc208 |
| the same over 8 mismatch samples | 257.24-283.33 / 194.26-207.22 | 262.44-286.75 / 198.60-212.64 | 249.22-275.16 / 187.12-199.23 | kHz | varpair bench, 8 samples a corner, commits e907cb8, 96d9f74, 1de5116 |
| oscillator df/dC near 8 GHz | 6.007 | 6.109 | 5.895 | kHz/aF | varpair bench, commit 8cbc208 |
| iq_det's chopped trip point less the true skew, on qdiv's drive (its rppd loads fed by its steered tail, 67-68 ps edges, loaded as in the IP), each chop state's trip point between two states that bracket it, 8 samples (project row, within +-0.3: missed) | -0.86 to +0.73 | -0.87 to +0.84 | -0.70 to +0.61 | degree | detector bench, 8 samples a corner, branch detector at 25e02fb (ideal phases and a line from the +-1 degree states at 949e92f: -0.10 to +0.26 / -0.59 to +0.27 / -0.05 to +0.17) |
| duty_det's chopped trip point less 50 %, the same (project row, within +-0.1) | -0.044 to +0.031 | -0.079 to +0.077 | -0.017 to +0.012 | % | same (ideal phases, 591d9cf: -0.013 to +0.022 / -0.018 to +0.031 / -0.010 to +0.017) |
| each chop state's I-Q trip point, the farthest of 8 samples | 6.43 | 27.60 | 4.20 | degree | same |
| cmp's own offset over its three instances, 8 samples (rms) | 7.95 | 11.42 | 6.75 | mV | same (591d9cf: 8.0, 11.5, 6.8) |
| the phases at the detectors, differential 10-90 %; swing a side | 67.4; 0.247-0.252 | 66.7; 0.264-0.269 | 67.8; 0.234-0.238 | ps; V | same (qdiv on the tank: 69.87 / 69.88 / 68.77 ps, tools/qdiv_edge.py on the model bench's edge run of the CI run of 3fa3c58) |
| refok falls after ref's last edge at the pin, ref through the reference driver (150 ps), fb from a copy of div8's output stage, bb from a copy of bbpd's output latch, retime's outputs into the logic's kit flops (design review R25), step 12.5 ps | 3.108 | 3.153 | 3.075 | fb cycles | retime bench, branch meas at 2684db0 (ideal fb and bb at 7c6c7b6: 3.097, 3.126, 3.071) |
| refok returns after ref's first edge at the pin | 1.564 | 1.589 | 1.547 | fb cycles | same (7c6c7b6: 1.559, 1.574, 1.548) |
| retime's largest thin-oxide pair (retime_thin_oxide <= 1.32) | 1.3058 | 1.241 | 1.3713 | V | same (7c6c7b6: 1.3141, 1.2761, 1.3851); the walk is not converged by halving: 1.2987, 1.2987, 1.3084, 1.3058, 1.3101, 1.3116 V at tt from 100 to 3.125 ps |
| DCO phase noise at 1 MHz from 8 GHz (ISF and .noise, white part; measured at every corner in every run) | -108.63 | -106.73 | -109.72 | dBc/Hz | model bench at 7d85bd3 (the same at aa18cdf, 648d2e6) |
| tib step near 8 GHz (fit) | 238.4 | 242.1 | 231.6 | kHz | model bench, commits 9c69f3e, 051737f (the same at 6fc935d: 238.42, 242.07, 231.60) |
| tfb step near 8 GHz (its own bank, tfb 3 against 8) | 236.43 | 237.83 | 231.25 | kHz | same |
| largest spur at the 4 GHz phases, model, with the tank's reference-rate disturbance measured at the corner (spurs <= -40) | -65.12 | -64.55 | -64.76 | dBc | model bench at 7d85bd3, each corner in its own run (-65.68, -64.82, -66.77 at 6fc935d, before the jitter sources and bbpd's redesign) |
| of it: the reference tone, worst of 243.75, 250, 256.25 MHz / the 125 MHz tone | -115.3 / -109.8 | -111.2 / -107.6 | -115.4 / -109.0 | dBc | model bench at 6fc935d |
| the reference's disturbance of the tank's time at 250 MHz / 125 MHz (bbpd and retime clocked, ideal supplies) | 0.1149 / 0.2315 | 0.0334 / 0.1356 | 0.0598 / 0.1293 | fs | model bench at 6fc935d |
| a tfb bit's rise / fall, the tank's step beyond its intended step (line fits' residual 0.06-0.10 fs) | +0.0967 / +0.0255 | +0.1892 / +0.7514 | +0.6037 / -1.1305 | fs | model bench at 6fc935d |
| bbpd's kick on fb / fbb at a decision, in the loop's top | 71 / 122 | 56 / 6 | 255 / 280 | uV | model bench at 6fc935d |
| jitter at the 4 GHz phases, 10 kHz-100 MHz, every source, worst of 243.75, 250, 256.25 MHz (model; every source from device noise at the corner) | 0.3487 | 0.4330 | 0.2788 | ps | model bench at 7d85bd3, each corner in its own run (on the bbpd before its redesign 0.3401, 0.8707, 0.2754 at aa18cdf, 648d2e6) |
| of it 10-100 kHz | 0.0505 | 0.0813 | 0.0300 | ps | same |
| jitter by source at 250 MHz: bang-bang quantization (100 kHz-100 MHz) | 0.1028 | 0.1283 | 0.1208 | ps | same |
| tfb dither (the dither equation on the tfb step) | 0.1532 | 0.1541 | 0.1498 | ps | same |
| DCO (white frequency noise from the ISF and .noise; flicker not modelled; 100 kHz-100 MHz) | 0.0462 | 0.0569 | 0.0396 | ps | same |
| sampler (100 kHz-100 MHz) | 0.0748 | 0.1163 | 0.0560 | ps | same |
| dividers (100 kHz-100 MHz) | 0.1517 | 0.2000 | 0.1094 | ps | same |
| qdiv (10 kHz-100 MHz) | 0.0192 | 0.0253 | 0.0166 | ps | same |
| the sources, from .noise at each crossing of an edge's path over its slew: sampler, rms a decision (bbpd's fb and ref chains, four inverters each, into its input pair, each node at its own crossing, in power; not the StrongARM's own noise) | 0.3643 | 0.6054 | 0.2176 | ps | same |
| dividers, rms an fb edge (div2's clock followers to div8's fb driver) | 0.9032 | 1.4656 | 0.5889 | ps | same |
| qdiv, rms a 4 GHz edge (dco_buf's and qdiv's crossings) | 0.0856 | 0.1132 | 0.0741 | ps | same |
| reference floor beside the row (−150 dBc/Hz, unfiltered; the row's reference is ideal) | 0.292 | 0.278 | 0.278 | ps | model bench, tt at aa18cdf, ss_hot and ff_cold at 648d2e6 |
| on the divider chain of the design notes, section 12: jitter as above (every source) / spurs / the dividers, rms an fb edge | 0.3302 / -63.99 / 0.7747 | 0.5564 / -64.48 / 2.5704 | 0.4621 / -65.05 / 1.9601 | ps / dBc / ps | model bench, each corner in its own run: tt at f13d164, ss_hot and ff_cold at 5ad6451; the dividers' figure at ss_hot and ff_cold mostly from cml2cmos's a3, whose reading by the per-node method is not examined yet |
| whole transistor loop, started in lock, after the +10 ps reference step: lock point (the level held at the end) / largest fb minus ref once back at it; without mismatch | +1.90 / 2.99 (locked) | +2.76 / 4.07 (locked) | +0.58 / 2.06 (locked) | ps | loop bench at 5ad6451 (the divider chain of the design notes, section 12), signoff sim at each corner (closed loop without the trim loop; ref through the reference driver at 150 ps) |
| fb landing after div8's release, against the reference edge after it (before the bench sets its reference to it) | -364.77 | -317.35 | -868.75 | ps | same |
| tib code after the release (preset 19.014 / 28.962 / 22.490) | 14 to 23 | 24 to 33 | 18 to 27 | | same |
| power, both supplies: the locked closed loop over its held cycles (amp at the logic's code) plus the trim loop from the tib runs (the row is at tt only; the logic not counted) | 22.639 | 20.459 | 25.760 | mW | same |
| largest voltage on a thin-oxide terminal pair, closed loop (limit 1.32: missed) | 1.3849 (a tib driver) | 1.3472 (a tib driver) | 1.4280 (div8's xmbtn) | V | same |
| recovery slope after the +10 ps step, transistors / model (from the step back to the lock point), the wide gear's: both close the loop through pi_filter and mash111 in the bench's wrapper (rtl/boniq_cosim.sv, GEAR_CYCLES 0, wide gear only). The narrow gear, which holds lock (GAINS 0x4808: a quarter of the wide gear's proportional step, a sixteenth of its integral gain), recovers several times more slowly; its recovery and its agreement with the model are not measured | 0.646 / 0.545 | 0.640 / 0.566 | 0.618 / 0.529 | ps a cycle | same |
| their difference, recovery_slope (<= 20 %), the wide gear's in the bench's wrapper (the row above) | 15.61 | 11.59 | 14.50 | % | same |
| the settling runs (behavioural DCO and dividers, transistor bbpd and retime): from the ends of div8's release window, settled from cycle / lock point | -769.9 ps: 1655 / +0.54; -271.7 ps: 514 / +0.63 | -548.1 ps: 1116 / +2.20; -46.6 ps: 59 / +2.38 | -905.3 ps: 1973 / -0.59; -405.6 ps: 890 / +0.03 | cycle / ps | same |
| lock from en, band search included, worst of 49 references from 243.75 to 256.25 MHz x 4 start phases (model, boniq_ctrl in its loop with CTRL at reset and comparators read from a divider without duty or skew error; fb landing in div8's release window below; none missed). The figure assumes a trim that converges: in the top as built, with qdiv's trim ports tied, lock rises only with CTRL.trim_en cleared or CTRL.ovr_trim set | 18.185 | 17.588 | 17.572 | us | model bench, each corner in its own run, at 181f3c1 |
| the same runs: the band search's end from en; runs in which count pull-in stepped acq (ERR.acq_pull), and their steps | 5.209-6.392; 26 of 196, 1-3 | 5.204-6.257; 27 of 196, 1-3 | 5.215-6.317; 9 of 196, 1-3 | us; runs, steps | same |
| div8's release window against ref as the model bench measures it for its lock runs (the sampler bench's land and release runs, in the same run) | -773.0 to -273.0 | -550.3 to -50.3 | -908.6 to -408.6 | ps | same (-228.9 to +271.1, +36.6 to +536.6, -870.7 to -370.7 on the first cut's chain at 7d85bd3) |

### The settling run

The specification's settling run (design review R19), in the loop bench beside its closed loop: the
DCO (model/dco.va) and the dividers behavioural, fitted to the loop bench's own tib runs at the
corner (tib step, preset, fb's 20-80 % edge), bbpd and retime on transistors with the top's wire
loads, ref from the chip's driver at its 150 ps end, pi_filter and mash111 (the RTL) through d_cosim;
one run from each end of div8's release window, measured at the corner in the same run
(sampler.window). Settled: the last 40 cycles within +-10 ps of their mean (the lock point), drift at
most 5 ps, decisions of both signs with at least 4 changes; the run stops once the last 80 cycles
hold (the phase within 10 ps, its two halves' means within 1 ps, tib moving 7 codes or more) or at
2400 cycles. Figures: the rows above (CI run of 3fa3c58). The development entry's earlier runs (settle.py at
f3086fd, the old bbpd) put the lock point 11-17 ps from ref at tt and ss_hot; on the redesigned bbpd
the settling runs and the whole transistor deck agree within 2.3 ps at every corner.

## Ports

| port | what |
|---|---|
| ref | reference, 1.2 V CMOS, 243.75-256.25 MHz; stated input transition 50-150 ps (10-90 %) of the chip's clock net into its last buffer before the pin. The benches drive it so (design review R20; benches/ngspice.py, reference_driver): a source of either end of that transition through 500 ohm into the kit's sg13g2_buf_4 on its own supply, then 44 ohm and 20 fF of wire (100 um of Metal2) to the pin; every edge and error is taken at the pin, where ref is the buffer's own edge: at tt it rises in 72.1 / 72.7 ps and falls in 55.7 / 56.7 ps from the 50 / 150 ps source without mismatch, 69.0-74.3 and 55.2-57.8 ps over 8 samples (sampler bench, commit 7c6c7b6). The sampler bench runs at both ends, the retime bench at 150 ps |
| en, rst_n | enable (div8's release, on a ref edge) and reset of the logic and retime |
| iref | 50 uA drawn out of the pin by the chip's bias |
| ip in qp qn | the four 4 GHz CML phases, each into 30 fF |
| clk_log | ref/2, the logic's clock |
| lock | high once the loop holds lock, after trim and the acq measurement have settled (boniq_ctrl). While qdiv's trim ports are tied in the top (spice/boniq.sp: no trim code reaches a load), every trim search ends on an end code and sets STATUS.trim_fail, so lock rises only with CTRL.trim_en cleared (or CTRL.ovr_trim set) after reset; with CTRL at its reset value lock never rises |
| reg_addr[4:0] reg_wdata[15:0] reg_we reg_rdata[15:0] | register port, synchronous to clk_log (Register map, below) |
| vcc, vdd, vss | 2.5 V (HBT and CML), 1.2 V (CMOS, banks), ground |

`lock` and the register port are boniq_ctrl's (rtl/boniq_ctrl.sv). The logic bench runs it against a
behavioural macro (logic bench, `signoff sim signoff/boniq.toml logic` on branch logic at 374ac88 and again at 181f3c1: 71 cases, failures = 0: six landing fb 400-900 ps early or 0-500 ps late after div8's release; a reset case that fails on any X or Z output; trims beyond their range, flagged with no claim of trim or lock; +10 and -10 ps reference steps at 187 and 287 kHz of tib step, lock held (the longest recovery 110 decisions against a run bound of 128-131 at 187 kHz); re-centres with acq and tib on one clk_log edge, the phase within 1.96 ps) and the model's lock runs
run it in the phase-domain loop (model/ctrl_cosim.sv); the transistor loop bench still closes the
loop through pi_filter and mash111 alone (rtl/boniq_cosim.sv), from a preset.

## Plots

- `lock_tt.png`, `lock_ff_cold.png`, `lock_ss_hot.png`: the whole transistor loop at each corner:
  fb minus ref at each reference edge, and the tib code, against time (generated by
  `tools/plot_lock.py` from the loop bench's run folders in the CI run of bf3dbaf); locked at tt
  and ff_cold, walking early at ss_hot.
- `settle_tt.png`, `settle_ss_hot.png`, `settle_ff_cold.png`: the settling runs at each corner (the
  table above), fb minus ref and the tib code against the reference cycle from each landing, with
  +-10 ps about each run's lock point (generated by `tools/plot_settle.py` from the settle bench's run
  folders at commit f3086fd).
- `model_jitter_tt.png`: phase noise at the 4 GHz phases by source at 250 MHz, tt, from 10 kHz
  (the run with every source, 100 us) and 200 kHz (the 10 us runs), from `signoff sim` of the model
  bench at tt, commit def237f, every source from device noise (generated by `model/plot_jitter.py`).

- `osc_tuning_tt.png`: the tuning curve at tt: each pvt code's acq band (acq 0 to 64) from the osc
  bench's capacitance model, its measured states as points, and 7.8-8.2 GHz (generated by
  `tools/plot_osc.py` from `signoff sim` of the osc bench at tt, commit 1c0a4c7). Only tt is drawn;
  the other corners' range and overlap are in the table above.
- `varpair_steps_tt.png`: the 64 integer tracking steps at tt, without mismatch and in 8 samples,
  with the 400 kHz limit (generated by `tools/plot_varpair.py` from the varpair bench's run folders
  at tt, commit e907cb8).
- `detector_tt.png`: iq_det's and duty_det's settled outputs over the skew and duty states in each
  chop state, tt sample 5 (generated by `tools/plot_detector.py` from the detector bench at tt, commit
  591d9cf: iq_det's chop before 949e92f, so its two chop states still share the path skew).

## Register map (boniq_ctrl)

The register port (`reg_addr[4:0] reg_wdata[15:0] reg_we reg_rdata[15:0]`) is synchronous to
`clk_log`: a write takes effect at the `clk_log` edge that samples `reg_we`, and `reg_rdata`
shows the register at `reg_addr` one `clk_log` cycle after the address. A write to a read-only or
an unknown address changes nothing and sets ERR.bad_write. Unused bits read 0. Reset values are
those after `rst_n`.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0003 | [0] trim_en: run trim after each band search, lock waits for it (while qdiv's trim ports are tied in the top no trim converges and lock stays low with this bit set: clear it, or set ovr_trim, after reset); [1] recentre_en: tracking re-centre in lock; [2] ovr_band: pvt, acq and amp ports from OVR_BAND and OVR_FINE; [3] ovr_fine: tib and tfb ports from OVR_FINE; [4] ovr_trim: qdiv trim ports from OVR_TRIM and OVR_SKEW; [5] restart: writing 1 restarts acquisition from the band search (reads 0) |
| 0x01 | STATUS | ro | | [0] lock; [1] refok; [2] trim_done (both trims ended inside their range); [3] meas_done (acq unit measured); [7:4] sequencer state (0 idle, 1 band search, 2 count pull-in, 3-4 div8 release, 10 slew gear (the release's landing pulled in), 5 wide gear, 6 narrow gear, 7 locked, 8 waiting for the reference, 9 failed); [8] dco_fail; [9] trim_fail (a trim search ended on an end code: lock is held low while CTRL.trim_en is set and CTRL.ovr_trim is not; the loop still tracks and re-centres) |
| 0x02 | ERR | r/w1c | 0x0000 | sticky, writing 1 clears a bit: [0] bad_write; [1] amp_retry (a count failed the range or direction check, amp raised, R8); [2] dco_fail (retries exhausted: nothing is locked until en falls); [3] ratio_err (the acq measurement was implausible, the nominal ratio is used); [4] loss_of_lock; [5] pvt_restart (count pull-in could not reach, acquisition restarted from the pvt search); [6] ref_lost (refok fell); [7] acq_pull (count pull-in stepped acq: the acq search left the DCO farther from target than tib holds clear of its ends, 4.5 to 6.3 MHz fast in the model's lock runs; the acq windows are 16, 32, 64, 128, 128 and 128 clk_log, and a trial whose count reads 0 counts on, doubling, to 128; set in 9 to 27 of the model's 196 lock runs a corner, with 1 to 3 steps, within the lock time above); [8] trim_duty_range and [9] trim_skew_range (that trim's search ended on an end code in a chop state: the error lies beyond the trim's range, design review R33) |
| 0x03 | BAND | ro | | [5:0] pvt code; [14:8] acq code (0-64) |
| 0x04 | FINE | ro | | [6:0] tib code (0-64); [10:8] tfb code; [15:12] amp code |
| 0x05 | FRAC | ro | | [15:0] fraction of the integral (1/65536 tib step) |
| 0x06 | RATIO | ro | 0x0A00 | [15:0] acq unit in tib codes, 8.8 fixed point |
| 0x07 | TRIM | ro | 0x0000 | [6:0] duty of I, [14:8] duty of Q (two's complement, -63..+63, + raises the duty) |
| 0x08 | OVR_BAND | rw | 0x0000 | [5:0] pvt; [14:8] acq |
| 0x09 | OVR_FINE | rw | 0x0000 | [6:0] tib; [10:8] tfb; [15:12] amp |
| 0x0A | OVR_TRIM | rw | 0x0000 | as TRIM |
| 0x0B | GEAR | rw | 0x0200 | [11:0] wide-gear clk_log cycles after div8's release (the wide gear also lasts until the acq unit is measured) |
| 0x0C | RUNMAX | rw | 0x009C | the run of equal bang-bang decisions that counts as loss of lock in the narrow gear: [7:0] slope, decisions a tib code of RATIO (4.4 fixed point, 9.75), [15:8] offset, decisions; bound = slope x RATIO + offset, at least 48 (twice the lock criterion's 24: the hysteresis), so it grows as the tib step shrinks (design review R31; not checked for 2 us after a re-centre) |
| 0x0D | GAINS | ro | 0x4808 | [7:0] narrow-gear proportional step in eighths of a tib step; [11:8] narrow-gear integral shift (2^-n tib steps a decision); [15:12] wide-gear integral shift |
| 0x0E | BOOST | ro | | [2:0] amplitude codes added by retries since en rose |
| 0x0F | ID | ro | 0xB010 | identification |
| 0x10 | SKEW | ro | 0x0000 | [6:0] skew (Q load minus I load, two's complement, + delays Q) |
| 0x11 | OVR_SKEW | rw | 0x0000 | as SKEW (used while CTRL.ovr_trim) |
| 0x12 | RUNBOUND | ro | | [9:0] the run bound in use, decisions |
| 0x13-0x1F | | | | unknown: read 0; a write sets ERR.bad_write |

The overrides drive the ports only; the sequencer does not see them (they serve bench and
debug work with `en` low). `lock` falls with refok without a `clk_log` edge (the reference and
`clk_log` stop together). The logic bench (bench `logic`, `signoff sim signoff/boniq.toml
logic`) writes every read-write field, writes to 0x01, 0x0D, 0x0F, 0x10, 0x12, 0x13 and 0x1F and finds no
register changed and ERR.bad_write set; it runs boniq_ctrl against a behavioural macro, so its
lock times are not the macro's (the model bench's `lock_time` row is).
