* BONIQ retime bench: the reference watchdog and the retiming, on retime's transistors (design review R18)
*
* retime alone, at the loop's rates. ref comes as the chip gives it (design review R20): a source of
* the slower end of ref's stated transition (150 ps, 10-90 %) through the project's reference driver
* into retime's ref pin (node ref). fb is an ideal 250 MHz clock locked to ref at the pin (its rising
* edges on the pin's, the source leading them by tdrv), bb an ideal decision that changes 250 ps after
* each ref rising edge at the pin (bbpd's decision delay) with a 7-cycle pattern. rst_n rises at 20 ns.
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
*                           of retime over the whole run (the driver's kit buffer is not walked)
*   ref_pin_rise_ps, ref_pin_fall_ps, ref_pin_lag_ps  ref's 10-90 % edges at the pin, and how far
*                           its rising edges lag fb's (tdrv set at tt; printed at every corner)
* Run by `signoff sim signoff/boniq.toml retime --corner C` (signoff gives vdd, the models, the
* temperature and the cells: retime's netlist and, as the deck instantiates it, the kit's
* sg13g2_buf_4); by hand, beside the kit's .spiceinit with PDK=ihp-sg13g2, after including the
* models, build/netlists/retime.spice and the kit's sg13g2_stdcell.spice.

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
Vfb   fb 0 pulse(0 {vdd} {tfirst} 20p 20p {tref/2-20p} {tref})
* bb: 1 1 1 0 0 1 0, a bit a ref cycle, each valid from 250 ps after its ref rising edge
Vbb   bb 0 pwl(0 0 2.25n 0 2.27n {vdd} 14.25n {vdd} 14.27n 0 22.25n 0 22.27n {vdd} 26.25n {vdd}
+           26.27n 0 30.25n 0) r=2.25n
Vrst  rst_n 0 pwl(0 0 20n 0 20.02n {vdd})

* ---- retime as in spice/boniq.sp, with the top's wire loads and the logic's inputs
Xret ref fb bb rst_n bb1 bb0 clk_log refok vdd 0 retime
Cw_ref ref 0 10f
Cw_fb  fb 0 10f
Cw_bb  bb 0 2f
* the logic's inputs and their wires (about a few gates each)
Cl_bb1 bb1 0 5f
Cl_bb0 bb0 0 5f
Cl_clk clk_log 0 10f
Cl_ok  refok 0 5f


.options method=trap
* The transient runs in the control block (a .tran card would run a second time in batch mode),
* to tstop; its step follows the edges, at most 200 ps between them (at tt, f2c3a57: 3.7 CPU minutes
* against 5.2 at 100 ps; every figure the same but thin_ox_vmax_v, 1.4586 V against 1.4655 V).
.control
set num_threads=1
tran 10p 1482n 0 200p
write retime.raw
rusage totiter traniter tranpoints trantime
.endc
.end
