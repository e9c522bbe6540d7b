// BONIQ regs: the register map of boniq_ctrl, on the macro's register port (clk_log domain).
//
// reg_rdata_o is registered: it shows the register at reg_addr_i one clk_log after the address.
// A write (reg_we_i) to a read-only or an unknown address changes nothing and sets ERR.bad_write.
// ERR bits are sticky; writing 1 to a bit clears it (a write to ERR itself is valid).
// The map (the datasheet's register map lists every field):
//   0x00 CTRL      rw  [0] trim_en [1] recentre_en [2] ovr_band [3] ovr_fine [4] ovr_trim
//                      [5] restart (write 1: acquisition restarts from the band search; reads 0)
//   0x01 STATUS    ro  [0] lock [1] refok [2] trim_done [3] meas_done [7:4] seq state [8] dco_fail
//                      [9] trim_fail
//   0x02 ERR       w1c [0] bad_write [1] amp_retry [2] dco_fail [3] ratio_err [4] loss_of_lock
//                      [5] pvt_restart [6] ref_lost [7] acq_pull [8] trim_duty_range
//                      [9] trim_skew_range
//   0x03 BAND      ro  [5:0] pvt [14:8] acq
//   0x04 FINE      ro  [6:0] tib [10:8] tfb [15:12] amp
//   0x05 FRAC      ro  [15:0] integral fraction (Q.16 tib steps)
//   0x06 RATIO     ro  [15:0] acq unit in tib codes, Q8.8
//   0x07 TRIM      ro  [6:0] duty_i [14:8] duty_q (two's complement)
//   0x08 OVR_BAND  rw  [5:0] pvt [14:8] acq            (used while CTRL.ovr_band)
//   0x09 OVR_FINE  rw  [6:0] tib [10:8] tfb [15:12] amp (tib, tfb while CTRL.ovr_fine; amp while ovr_band)
//   0x0A OVR_TRIM  rw  as TRIM                          (used while CTRL.ovr_trim)
//   0x0B GEAR      rw  [11:0] wide-gear clk_log cycles after div8's release
//   0x0C RUNMAX    rw  run bound of loss of lock (narrow gear): [7:0] slope, decisions a tib
//                      code of RATIO (4.4 fixed point), [15:8] offset, decisions: the bound is
//                      slope x RATIO + offset decisions (RUNBOUND)
//   0x0D GAINS     ro  [7:0] Kp narrow (eighths of a tib step) [11:8] Ki narrow shift [15:12] Ki wide shift
//   0x0E BOOST     ro  [2:0] amp codes added by retries
//   0x0F ID        ro  ID_VALUE
//   0x10 SKEW      ro  [6:0] skew (two's complement)
//   0x11 OVR_SKEW  rw  as SKEW                          (used while CTRL.ovr_trim)
//   0x12 RUNBOUND  ro  [9:0] the run bound in decisions now in use

module regs #(
  parameter logic [15:0] ID_VALUE        = 16'hB010,
  parameter logic [15:0] GEAR_RESET      = 16'd512,
  parameter logic [15:0] RUNMAX_RESET    = 16'h009C,    // 9.75 x RATIO + 0 decisions
  parameter logic [15:0] GAINS_VALUE     = 16'h4808,
  localparam int unsigned AddrW          = 5,
  localparam int unsigned DataW          = 16,
  localparam int unsigned ErrN           = 10
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [AddrW-1:0] reg_addr_i,
  input  logic [DataW-1:0] reg_wdata_i,
  input  logic             reg_we_i,
  output logic [DataW-1:0] reg_rdata_o,
  // read-only views
  input  logic [DataW-1:0] status_i,
  input  logic [DataW-1:0] band_i,
  input  logic [DataW-1:0] fine_i,
  input  logic [DataW-1:0] frac_i,
  input  logic [DataW-1:0] ratio_i,
  input  logic [DataW-1:0] trim_i,
  input  logic [DataW-1:0] boost_i,
  input  logic [DataW-1:0] skew_i,
  input  logic [DataW-1:0] runbound_i,
  input  logic [ErrN-1:1]  err_set_i,    // events that set ERR bits 1..9
  // control
  output logic             trim_en_o,
  output logic             recentre_en_o,
  output logic             ovr_band_o,
  output logic             ovr_fine_o,
  output logic             ovr_trim_o,
  output logic             restart_o,    // pulse
  output logic [DataW-1:0] ovr_band_val_o,
  output logic [DataW-1:0] ovr_fine_val_o,
  output logic [DataW-1:0] ovr_trim_val_o,
  output logic [DataW-1:0] ovr_skew_val_o,
  output logic [11:0]      gear_o,
  output logic [15:0]      run_max_o,
  output logic [ErrN-1:0]  err_o
);

  localparam logic [AddrW-1:0] AdCtrl    = 5'h00;
  localparam logic [AddrW-1:0] AdStatus  = 5'h01;
  localparam logic [AddrW-1:0] AdErr     = 5'h02;
  localparam logic [AddrW-1:0] AdBand    = 5'h03;
  localparam logic [AddrW-1:0] AdFine    = 5'h04;
  localparam logic [AddrW-1:0] AdFrac    = 5'h05;
  localparam logic [AddrW-1:0] AdRatio   = 5'h06;
  localparam logic [AddrW-1:0] AdTrim    = 5'h07;
  localparam logic [AddrW-1:0] AdOvrBand = 5'h08;
  localparam logic [AddrW-1:0] AdOvrFine = 5'h09;
  localparam logic [AddrW-1:0] AdOvrTrim = 5'h0A;
  localparam logic [AddrW-1:0] AdGear    = 5'h0B;
  localparam logic [AddrW-1:0] AdRunMax  = 5'h0C;
  localparam logic [AddrW-1:0] AdGains   = 5'h0D;
  localparam logic [AddrW-1:0] AdBoost   = 5'h0E;
  localparam logic [AddrW-1:0] AdId      = 5'h0F;
  localparam logic [AddrW-1:0] AdSkew    = 5'h10;
  localparam logic [AddrW-1:0] AdOvrSkew = 5'h11;
  localparam logic [AddrW-1:0] AdRunBnd  = 5'h12;

  localparam logic [DataW-1:0] CtrlReset = 16'h0003;   // trim and re-centre on
  localparam logic [DataW-1:0] CtrlMask  = 16'h001F;   // stored bits; bit 5 is the restart pulse
  localparam int unsigned      RestartBit = 5;
  localparam int unsigned      BadWrite   = 0;
  localparam logic [DataW-1:0] BandMask  = 16'h7F3F;
  localparam logic [DataW-1:0] FineMask  = 16'hF77F;
  localparam logic [DataW-1:0] TrimMask  = 16'h7F7F;
  localparam logic [DataW-1:0] SkewMask  = 16'h007F;
  localparam logic [DataW-1:0] GearMask  = 16'h0FFF;
  localparam logic [DataW-1:0] RunMask   = 16'hFFFF;

  logic [DataW-1:0] ctrl_d, ctrl_q, ob_d, ob_q, of_d, of_q, ot_d, ot_q, os_d, os_q, gear_d, gear_q;
  logic [DataW-1:0] run_d, run_q, rdata_d, rdata_q;
  logic [ErrN-1:0]  err_d, err_q;
  logic             restart_d, restart_q;

  always_comb begin
    ctrl_d    = ctrl_q;
    ob_d      = ob_q;
    of_d      = of_q;
    ot_d      = ot_q;
    os_d      = os_q;
    gear_d    = gear_q;
    run_d     = run_q;
    restart_d = 1'b0;
    err_d     = err_q | {err_set_i, 1'b0};
    if (reg_we_i) begin
      unique case (reg_addr_i)
        AdCtrl: begin
          ctrl_d    = reg_wdata_i & CtrlMask;
          restart_d = reg_wdata_i[RestartBit];
        end
        AdErr:     err_d  = (err_q & ~reg_wdata_i[ErrN-1:0]) | {err_set_i, 1'b0};
        AdOvrBand: ob_d   = reg_wdata_i & BandMask;
        AdOvrFine: of_d   = reg_wdata_i & FineMask;
        AdOvrTrim: ot_d   = reg_wdata_i & TrimMask;
        AdOvrSkew: os_d   = reg_wdata_i & SkewMask;
        AdGear:    gear_d = reg_wdata_i & GearMask;
        AdRunMax:  run_d  = reg_wdata_i & RunMask;
        default:   err_d[BadWrite] = 1'b1;     // read-only or unknown: nothing else changes
      endcase
    end
  end

  always_comb begin
    unique case (reg_addr_i)
      AdCtrl:    rdata_d = ctrl_q;
      AdStatus:  rdata_d = status_i;
      AdErr:     rdata_d = DataW'(err_q);
      AdBand:    rdata_d = band_i;
      AdFine:    rdata_d = fine_i;
      AdFrac:    rdata_d = frac_i;
      AdRatio:   rdata_d = ratio_i;
      AdTrim:    rdata_d = trim_i;
      AdOvrBand: rdata_d = ob_q;
      AdOvrFine: rdata_d = of_q;
      AdOvrTrim: rdata_d = ot_q;
      AdGear:    rdata_d = gear_q;
      AdRunMax:  rdata_d = run_q;
      AdGains:   rdata_d = GAINS_VALUE;
      AdBoost:   rdata_d = boost_i;
      AdId:      rdata_d = ID_VALUE;
      AdSkew:    rdata_d = skew_i;
      AdOvrSkew: rdata_d = os_q;
      AdRunBnd:  rdata_d = runbound_i;
      default:   rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q    <= CtrlReset;
      ob_q      <= '0;
      of_q      <= '0;
      ot_q      <= '0;
      os_q      <= '0;
      gear_q    <= GEAR_RESET & GearMask;
      run_q     <= RUNMAX_RESET & RunMask;
      err_q     <= '0;
      restart_q <= 1'b0;
      rdata_q   <= '0;
    end else begin
      ctrl_q    <= ctrl_d;
      ob_q      <= ob_d;
      of_q      <= of_d;
      ot_q      <= ot_d;
      os_q      <= os_d;
      gear_q    <= gear_d;
      run_q     <= run_d;
      err_q     <= err_d;
      restart_q <= restart_d;
      rdata_q   <= rdata_d;
    end
  end

  assign reg_rdata_o   = rdata_q;
  assign trim_en_o     = ctrl_q[0];
  assign recentre_en_o = ctrl_q[1];
  assign ovr_band_o    = ctrl_q[2];
  assign ovr_fine_o    = ctrl_q[3];
  assign ovr_trim_o    = ctrl_q[4];
  assign restart_o     = restart_q;
  assign ovr_band_val_o  = ob_q;
  assign ovr_fine_val_o  = of_q;
  assign ovr_trim_val_o  = ot_q;
  assign ovr_skew_val_o  = os_q;
  assign gear_o        = gear_q[11:0];
  assign run_max_o     = run_q;
  assign err_o         = err_q;

endmodule
