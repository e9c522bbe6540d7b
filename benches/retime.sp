* BONIQ retime bench: the reference watchdog and the retiming, on retime's transistors (design review R18)
*
* retime alone, at the loop's rates. ref comes as the chip gives it (design review R20): a source of
* the slower end of ref's stated transition (150 ps, 10-90 %) through the project's reference driver
* into retime's ref pin (node ref). fb and bb come from copies of the output stages that drive them in
* the IP (design review R25), never from an ideal edge: fb, 250 MHz locked to ref at the pin, from div8's
* two output inverters, and loaded by bbpd's first fb inverter as in the IP; bb, a decision a ref cycle
* in a 7-cycle pattern, about 250 ps after each ref rising edge at the pin, from bbpd's output latch and
* its set and reset drivers. retime's outputs drive the logic's first stage: a kit flop on each of bb1,
* bb0 and refok, clocked by clk_log, and the kit clock buffer at the root of the logic's clock tree.
* rst_n rises at 20 ns.
* ref runs 50 cycles (lock), stops for 1 us (low after the falling edge of its 50th cycle, near
* 200 ns at the pin), and runs again from 1202 ns for 70 cycles (more than the 64 of watchdog_return,
* so a refok that never rises again prints a bound that fails the row); fb runs throughout, as the
* DCO does when ref is lost.
* The figures are printed, as "name = number", by benches/retime_post.py from the waveforms
* (retime.raw, every node of retime); every ref edge is taken at the pin (node ref):
*   refok_fall_fb_cycles    fb cycles from ref's last edge to refok's fall (50 % of vdd)
*   refok_return_ns         from ref's first edge after the stop to refok's rise
*   refok_return_fb_cycles  the same in fb cycles
*   refok_drops_in_lock     refok falls from its first rise to the stop, and after its return
*   retime_errors           clk_log rising edges at which (bb1, bb0) is not the pair of decisions
*                           of the two ref rising edges before, or clk_log is not ref/2
*   retime_margin_ns        the least time between a change of bb1 or bb0 and a clk_log rising edge
*   thin_ox_vmax_v          the largest voltage across any terminal pair of any thin-oxide device
*                           of retime over the whole run (the reference driver's kit buffer, the
*                           copies of div8's and bbpd's output stages and the logic's flops are
*                           not walked)
*   ref_pin_rise_ps, ref_pin_fall_ps, ref_pin_lag_ps  ref's 10-90 % edges at the pin, and how far
*                           its rising edges lag fb's (tdrv set at tt; printed at every corner)
* Run by `signoff sim signoff/boniq.toml retime --corner C` (signoff gives vdd, the models, the
* temperature and the cells: retime's netlist and, as the deck instantiates it, the kit's
* sg13g2_buf_4 and sg13g2_dfrbp_1); outside signoff, beside the kit's .spiceinit with PDK=ihp-sg13g2, after
* including the models, build/netlists/retime.spice and the kit's sg13g2_stdcell.spice.

.param vdd   = 1.2
.param tref  = 4n                 ; 250 MHz
.param tfirst = 2n                ; ref's and fb's first rising edge
.param tlast = 200n               ; ref's last edge before the stop (the falling edge of its 50th cycle)
.param tback = 1202n              ; ref's first edge after the stop
.param tstop = 1482n              ; 70 cycles after tback

* ---- sources
Vvdd  vdd 0 {vdd}
* ref's source: 0 to vdd with linear edges of 150 ps from 10 to 90 % (tramp, 0-100 %), its 50 %
* points tdrv before the pin's. Two pulse trains of a counted number of pulses in series, 50 before
* the stop and 70 after it, so that ref stops and restarts without a gated source.
.param tramp = 187.5p             ; REF_SLOW / 0.8 (ref_ramp of 150 ps)
.param tdrv = 114p                ; the source leads fb by this: ref's rising edges at the pin then meet fb's 50 % points at tt
Vrefa refa 0 pulse(0 {vdd} {tfirst-tdrv-tramp/2} {tramp} {tramp} {tref/2-tramp} {tref} 50)
Vrefb ref_src refa pulse(0 {vdd} {tback-tdrv-tramp/2} {tramp} {tramp} {tref/2-tramp} {tref} 70)
* ref into the IP (design review R20): 500 ohm source, the kit's sg13g2_buf_4 on its own supply, 44 ohm and 20 fF of wire
* (benches/ngspice.py's reference_driver("ref_src", "ref") written out: REF_SOURCE_OHM, REF_BUFFER on
* its own supply at vdd, REF_WIRE_OHM, REF_WIRE_F as a pi; tests/test_reference.py checks that they agree)
Rrefsrc ref_src refdrv_in 500
Xrefbuf refdrv_out refdrv_in vdd_refbuf 0 sg13g2_buf_4
Vvdd_refbuf vdd_refbuf 0 {vdd}
Cwref1 refdrv_out 0 1e-14
Rwref refdrv_out ref 44
Cwref2 ref 0 1e-14
* fb as div8 drives it (xschem div8: MFPP/MFPN 2.4/1.2 um, then MFDP/MFDN 6.4/3.2 um, L 0.13 um): the
* two inverters are div8's own output stage, so fb's source impedance and edges at the pin are div8's.
* Their input is a ramp of 60 ps (0-100 %), about the edge of div8's twin flop B into the 2.4/1.2 um
* stage; its 50 % points lead the pin's by tfbd, the two stages' delay at tt, so that fb's rising
* edges at the pin meet ref's there (ref_pin_lag_ps prints the difference at each corner).
.param tfbr = 60p
.param tfbd = 71p
Vfbs  fb_src 0 pulse(0 {vdd} {tfirst-tfbd-tfbr/2} {tfbr} {tfbr} {tref/2-tfbr} {tref})
XMFPP fb_mid fb_src vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMFPN fb_mid fb_src 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMFDP fb fb_mid vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 m=1
XMFDN fb fb_mid 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 m=1
* fb's other load in the IP: bbpd's first fb inverter (MF1P/MF1N 3.6/2.4 um), into its second (0.45/0.3 um)
XMF1P fb_bbpd fb vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMF1N fb_bbpd fb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMF2P fb_bbpd2 fb_bbpd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMF2N fb_bbpd2 fb_bbpd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bb as bbpd drives it (xschem bbpd: MO1/MO2 0.6/0.3 um inverters on the sense outputs on and op, set
* and reset MS/MR 1 um, the latch MLA/MLB 0.4/0.3 um): bb's rising edge is the 0.4 um latch pmos, its
* falling edge MR with the latch nmos, as in the IP. on and op stand for the sense stage's outputs:
* each falls (50 ps) 200 ps after a ref rising edge at the pin to decide 1 (on) or 0 (op), and rises as
* ref falls (its precharge); bb then changes about 250 ps after the ref edge. The pattern, one bit a
* ref cycle from 2 ns: 1 1 1 0 0 1 0, repeated; each of on and op is vdd less a pulse train of 28 ns
* for each bit it decides, in series.
.param tdec = 200p                ; from a ref rising edge at the pin to on or op falling
.param tpat = 28n                 ; 7 ref cycles
Von0  on on_1 pulse(0 {-vdd} {tfirst+tdec} 50p 50p {tref/2-50p} {tpat})
Von1  on_1 on_2 pulse(0 {-vdd} {tfirst+tdec+tref} 50p 50p {tref/2-50p} {tpat})
Von2  on_2 on_3 pulse(0 {-vdd} {tfirst+tdec+2*tref} 50p 50p {tref/2-50p} {tpat})
Von5  on_3 on_4 pulse(0 {-vdd} {tfirst+tdec+5*tref} 50p 50p {tref/2-50p} {tpat})
Von   on_4 0 {vdd}
Vop3  op op_1 pulse(0 {-vdd} {tfirst+tdec+3*tref} 50p 50p {tref/2-50p} {tpat})
Vop4  op_1 op_2 pulse(0 {-vdd} {tfirst+tdec+4*tref} 50p 50p {tref/2-50p} {tpat})
Vop6  op_2 op_3 pulse(0 {-vdd} {tfirst+tdec+6*tref} 50p 50p {tref/2-50p} {tpat})
Vop   op_3 0 {vdd}
XMO1P bbset on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMO1N bbset on 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMO2P bbreset op vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMO2N bbreset op 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS   bbn bbset 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMR   bb bbreset 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLAP bb bbn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMLAN bb bbn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLBP bbn bb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMLBN bbn bb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Vrst  rst_n 0 pwl(0 0 20n 0 20.02n {vdd})

* ---- retime as in spice/boniq.sp, with the top's wire loads and the logic's first stage
Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime
Cw_ref ref 0 10f
Cw_fb  fb 0 10f
Cw_bb  bb 0 2f
* the logic's inputs: each of bb1, bb0 and refok into a kit flop clocked by clk_log (the logic's first
* register on it), clk_log into those flops' clocks and the kit buffer at the root of the logic's clock
* tree (its tree's 20 fF beyond it); a few fF of wire on each
Xlq1   lq1 lq1n clk_log bb1 rst_n vdd 0 sg13g2_dfrbp_1
Xlq0   lq0 lq0n clk_log bb0 rst_n vdd 0 sg13g2_dfrbp_1
Xlqok  lqok lqokn clk_log refok rst_n vdd 0 sg13g2_dfrbp_1
Xlclk  clk_tree clk_log vdd 0 sg13g2_buf_4
Cl_tree clk_tree 0 20f
Cl_bb1 bb1 0 5f
Cl_bb0 bb0 0 5f
Cl_clk clk_log 0 10f
Cl_ok  refok 0 5f


.options method=trap
* The transient runs in the control block (a .tran card would run a second time in batch mode),
* to tstop; its step follows the edges, at most 12.5 ps between them. The maximum step, halved at tt
* from 100 ps (signoff sim of this deck, its step alone changed; 6.25 and 3.125 ps by ngspice alone on the
* same run.sp, as the bench's 10-minute slot stopped them), thin_ox_vmax_v, its device, timepoints,
* CPU seconds:
*   100 ps   1.2987 V  xmr2n (rp-0)     33227  130.2
*    50 ps   1.2987 V  xmr2n (rp-0)     43993  165.2
*    25 ps   1.3084 V  xmxcp (q3-q2)    69875  213.0
*    12.5 ps 1.3058 V  xmxcp (q3-q2)   129147  374.6
*    6.25 ps 1.3101 V  xmxcp (q3-q2)   247966  712.3
*   3.125 ps 1.3116 V  xmxcp (q3-q2)   484825 1350.3
* From 25 ps down the worst is one event 4.1 ns after ref stops (204.12 ns at tt), where xmxcp's q2
* dips to -0.07 V while q3 rises: a race whose overlap moves with the step (the same device's
* repeated events read 1.3014 V at 6.25 ps). No halving down to 3.125 ps moved the figure by less
* than 1 mV (25 to 12.5 ps: -2.6 mV; 12.5 to 6.25 ps: +4.3 mV; 6.25 to 3.125 ps: +1.5 mV):
* the step is not shown converged.
* 12.5 ps, the finest step that runs within the slot, is pinned, with its own halving's 4.3 mV as
* its figure's step error. The watchdog and retiming figures agree from 25 ps down
* (3.108 fb cycles, 1.564 fb cycles, margin 1.9091-1.9094 ns). At 200 ps the run stops (timestep too
* small) with the logic's flops on retime's outputs.
.control
set num_threads=1
tran 10p 1482n 0 12.5p
write retime.raw
rusage totiter traniter tranpoints trantime
.endc
.end
