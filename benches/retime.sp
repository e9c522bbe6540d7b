* BONIQ retime bench: the reference watchdog and the retiming, on retime's transistors (design review R18)
*
* retime alone, from ideal sources at the loop's rates: ref at 250 MHz (20 ps edges), fb an ideal
* 250 MHz clock locked to ref (its rising edges on ref's), bb an ideal decision that changes 250 ps
* after each ref rising edge (bbpd's decision delay) with a 7-cycle pattern. rst_n rises at 20 ns.
* ref runs 50 cycles (lock), stops for 1 us (held low after its falling edge at 200.02 ns), and
* runs again from 1202 ns for 70 cycles (more than the 64 of watchdog_return, so a refok that
* never rises again prints a bound that fails the row); fb runs throughout, as the DCO does when ref is lost.
* The figures are printed, as "name = number", by benches/retime_post.py from the waveforms
* (retime.raw, every node of retime):
*   refok_fall_fb_cycles    fb cycles from ref's last edge to refok's fall (50 % of vdd)
*   refok_return_ns         from ref's first edge after the stop to refok's rise
*   refok_return_fb_cycles  the same in fb cycles
*   refok_drops_in_lock     refok falls from its first rise to the stop, and after its return
*   retime_errors           clk_log rising edges at which (bb1, bb0) is not the pair of decisions
*                           of the two ref rising edges before, or clk_log is not ref/2
*   retime_margin_ns        the least time between a change of bb1 or bb0 and a clk_log rising edge
*   thin_ox_vmax_v          the largest voltage across any terminal pair of any thin-oxide device
*                           of retime over the whole run
* Run by `signoff sim signoff/boniq.toml retime --corner C` (signoff gives vdd, the models, the
* temperature and the cells); by hand, beside the kit's .spiceinit with PDK=ihp-sg13g2, after
* including the models and build/netlists/retime.spice.

.param vdd   = 1.2
.param tref  = 4n                 ; 250 MHz
.param tfirst = 2n                ; ref's and fb's first rising edge
.param tlast = 200.02n            ; ref's last edge before the stop (the falling edge of its 50th cycle)
.param tback = 1202n              ; ref's first edge after the stop: 1 us after tlast
.param tstop = 1482n              ; 70 cycles after tback

* ---- sources
Vvdd  vdd 0 {vdd}
Vrefa refa 0 pulse(0 1 {tfirst} 20p 20p {tref/2-20p} {tref})
* ref is gated while low (between its 200.02 ns fall and its 1202 ns rise), so it stops without a glitch
Vgate gate 0 pwl(0 1 201n 1 201.01n 0 1201n 0 1201.01n 1)
Bref  ref 0 v = {vdd}*v(refa)*v(gate)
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
