// BONIQ ctrl_cosim: the product logic (rtl/boniq_ctrl.sv and its parts, unchanged) for the model's
// lock runs, through ngspice's XSPICE d_cosim (Icarus: simulation="ivlng", sim_args = the .vvp).
// A bench-side wrapper, not product logic: it only ties boniq_ctrl's ports to the model's nodes.
//
//  in_i  [9] clk_log, [8] rst_n, [7] en, [6] bb1 (earlier), [5] bb0 (later),
//        [4] refok, [3:0] div8's Johnson state s3..s0 (from the model's div8, model/div8.sp)
//  out_o [28:25] the sequencer's state (STATUS[7:4], read inside boniq_ctrl: the lock runs time
//        the band search and count pull-in by it), [24] lock, [23] div8_en, [22:17] pvt (binary),
//        [16:10] acq units, [9:3] tib units, [2:0] tfb units
// ngspice's Icarus shim keeps one 32-bit word a port (rtl/boniq_cosim.sv's header): both ports fit
// one word. Ports are read MSB first, so the instance line lists in_i and out_o from bit 9 and bit 28.
// The banks' thermometer outputs are given as their unit counts: the model's DCO reads a code as a
// number of units (model/dco.va), and a count is what the thermometer's units add up to.
// Tied or left open, each with its reason:
//  - the register port is idle (no write): the registers keep their reset values (trim and
//    re-centre on, GEAR 512, RUNMAX 80), as from enable after power-up;
//  - qdiv and its detectors are not in the model: cmp_di, cmp_dq and cmp_iq come from a divider
//    with no duty or skew error and detectors with no offset, each comparator reading 1 when its
//    trial code is above the null (ni > pi, nq > pq, sq > si), turned over by its chop. trim_seq
//    runs as on the chip (lock waits for it), and its time does not depend on its decisions: a
//    fixed number of trials of a fixed number of clk_log. Tied to 0, the comparators would read
//    every trial as too low in chop 0 and too high in chop 1: each search would end on an end
//    code, a trim that cannot succeed, which keeps lock low (design review R33);
//  - amp, ck_cmp and reg_rdata are left open: the model's DCO has no amplitude, and qdiv is
//    outside the loop.

`timescale 1ps / 1ps

module ctrl_cosim (
  input  logic [9:0]  in_i,
  output logic [28:0] out_o
);

  logic [63:0] acq_t, tib_t;
  logic [7:0]  tfb_t;
  logic [5:0]  pvt;
  logic        lock, div8_en;
  logic        chop_d, chop_q;
  logic [5:0]  si, sq, pi, ni, pq, nq;

  boniq_ctrl u_ctrl (
    .clk_i       (in_i[9]),
    .rst_ni      (in_i[8]),
    .en_i        (in_i[7]),
    .lock_o      (lock),
    .reg_addr_i  (5'd0),
    .reg_wdata_i (16'd0),
    .reg_we_i    (1'b0),
    .reg_rdata_o (),
    .bb_i        (in_i[6:5]),
    .refok_i     (in_i[4]),
    .cnt_state_i (in_i[3:0]),
    .cmp_di_i    (chop_d ^ (ni > pi)),
    .cmp_dq_i    (chop_d ^ (nq > pq)),
    .cmp_iq_i    (chop_q ^ (sq > si)),
    .div8_en_o   (div8_en),
    .amp_o       (),
    .pvt_o       (pvt),
    .acq_o       (acq_t),
    .tib_o       (tib_t),
    .tfb_o       (tfb_t),
    .chop_d_o    (chop_d),
    .chop_q_o    (chop_q),
    .ck_cmp_o    (),
    .si_o        (si),
    .sq_o        (sq),
    .pi_o        (pi),
    .ni_o        (ni),
    .pq_o        (pq),
    .nq_o        (nq)
  );

  assign out_o = {u_ctrl.seq_state, lock, div8_en, pvt, 7'($countones(acq_t)), 7'($countones(tib_t)), 3'($countones(tfb_t))};

endmodule
