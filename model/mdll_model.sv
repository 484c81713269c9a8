`timescale 1ps/1fs
// Real-number model of the MDLL around the control logic. It works cycle by
// cycle of the reference: the ring runs N periods of its fitted period from
// each injected edge, the mux picks the injected edge, the PFD compares REF
// with the ring's own edge and the pump moves VCTRL by the measured charge.
module mdll_model
  import mdll_pkg::*;
(
  input  logic        por_n,
  input  logic        ref_clk,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pslverr,
  input  real         ring_scale,
  input  real         pump_ratio,
  input  real         ripple_v,
  input  real         ripple_hz,
  output logic        divck,
  output real         phase_err_ps,
  output real         vctrl
);

  logic       preset, centre, pump_en, iref_en, inj, start, div_clr, pfd_rstb;
  logic [5:0] band, trim;
  logic [1:0] icp, ratio;
  logic       lead, win;
  logic       count_start, edge_due, fbg, compared, pumped, hold, resume;
  logic       iref_on;
  real        period_ps, start_ps, due_ps, charge_fc;
  int         ratio_n;
  logic       in_lock;

  jurtick_ctrl u_ctrl (
    .por_n, .ref_clk, .divck, .lead, .win, .pclk, .presetn, .psel, .penable, .pwrite,
    .paddr, .pwdata, .prdata, .pslverr, .preset, .centre, .pump_en, .iref_en, .inj, .start,
    .div_clr, .pfd_rstb, .band, .trim, .icp, .ratio);

  always_comb
    case (ratio)
      2'b00:   ratio_n = 12;
      2'b10:   ratio_n = 20;
      default: ratio_n = 16;
    endcase

  mdll_ring u_ring (
    .vctrl, .band, .ring_scale, .ripple_v, .ripple_hz, .period_ps);

  // The reference current starts when IREF_EN rises, unless the bench has
  // told it to hang for a number of tries, as a start-up circuit that fails
  // would; each fall of IREF_EN uses up one try.
  int iref_hung_tries = 0;

  always @(iref_en)
    if (!iref_en && iref_hung_tries > 0) iref_hung_tries--;

  assign iref_on = iref_en && iref_hung_tries == 0;

  mdll_divider u_divider (
    .period_ps, .ratio_n, .count_start, .start_ps, .hold, .resume, .clear(div_clr), .edge_due,
    .due_ps, .divck);

  mdll_mux u_mux (
    .ref_clk, .inj, .start, .iref_en(iref_on), .period_ps, .edge_due, .due_ps, .in_lock, .hold, .resume,
    .count_start, .start_ps, .fbg);

  mdll_pfd u_pfd (
    .ref_clk, .fbg, .rstb(pfd_rstb), .compared, .error_ps(phase_err_ps), .lead, .win);

  mdll_pump u_pump (
    .compared, .error_ps(phase_err_ps), .vctrl, .enable(pump_en && iref_on), .icp, .trim, .pump_ratio,
    .pumped, .charge_fc);

  mdll_lpf u_lpf (
    .pumped, .charge_fc, .preset, .centre, .vctrl);

  // in lock once the sequencer has declared it
  assign in_lock = (u_ctrl.state == jurtick_pkg::ST_LOCKED);

  // A lock point lies inside the control range, where the pump's sides
  // match: checked on every compare inside the lock window while LOCKED.
  always @(compared)
    if (in_lock && phase_err_ps > WIN_LOW_PS && phase_err_ps < WIN_HIGH_PS)
      assert (vctrl >= 0.15 && vctrl <= VDD_V - 0.15)
        else $error("VCTRL %0.3f V outside 0.15 V to VDD - 0.15 V in lock", vctrl);

  // every state of the sequencer is one of its named states
  always @(posedge ref_clk)
    assert (u_ctrl.state inside {jurtick_pkg::ST_OFF, jurtick_pkg::ST_BIAS,
                                 jurtick_pkg::ST_SEARCH, jurtick_pkg::ST_SETTLE,
                                 jurtick_pkg::ST_TRIM, jurtick_pkg::ST_LOCK,
                                 jurtick_pkg::ST_LOCKED, jurtick_pkg::ST_FAIL})
      else $error("sequencer in an undefined state %0d", u_ctrl.state);

endmodule
