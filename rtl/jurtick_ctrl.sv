`timescale 1ps/1fs
// Jurtick control logic: sequencer on REF, loss-of-reference detector on
// DIVCK and register block on pclk. Loss of reference, seen on DIVCK or on
// pclk, turns the pump and injection off at once and holds the sequencer in
// reset, and the start runs again from BIAS once REF is back. Only DIVCK and
// REF release that reset, so a slow or stopped pclk can't hold it.
module jurtick_ctrl
  import jurtick_pkg::*;
(
  input  logic        por_n,
  input  logic        ref_clk,
  input  logic        divck,
  input  logic        lead,
  input  logic        win,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pslverr,
  output logic        preset,
  output logic        centre,
  output logic        pump_en,
  output logic        iref_en,
  output logic        inj,
  output logic        start,
  output logic        div_clr,
  output logic        pfd_rstb,
  output logic [5:0]  band,
  output logic [5:0]  trim,
  output logic [1:0]  icp,
  output logic [1:0]  ratio
);

  logic       lor;
  logic       ref_lost;
  logic       ref_lost_prev;
  logic       ref_ping;
  logic       ref_echo;
  logic       lost_toggle;
  logic       lost_seen;
  logic       lost_wait;
  logic       ref_por_n;
  logic       ref_run_n;
  logic [2:0] ref_count;
  logic [2:0] ref_gray;
  logic [2:0] divck_gray;
  logic [2:0] divck_gray_s;
  logic [2:0] divck_fall_gray;
  logic [2:0] divck_fall_meta;
  logic [2:0] divck_fall_s;
  logic       seq_pump_en;
  logic       seq_inj;
  state_t     state;
  logic       lol_toggle;

  logic       cfg_enable,      cfg_enable_s;
  logic [1:0] cfg_ratio,       cfg_ratio_s;
  logic       cfg_band_manual, cfg_band_manual_s;
  logic [5:0] cfg_band,        cfg_band_s;
  logic       cfg_trim_manual, cfg_trim_manual_s;
  logic [5:0] cfg_trim,        cfg_trim_s;
  logic       cfg_restart,     cfg_restart_s;

  // REF domain resets
  jurtick_reset_sync u_ref_por (.clk(ref_clk), .arst_n(por_n), .rst_n(ref_por_n));
  jurtick_reset_sync u_ref_run (.clk(ref_clk), .arst_n(por_n && !lor && !lost_wait), .rst_n(ref_run_n));

  // loss of REF seen on pclk
  // Each loss turns lost_toggle over, and the sequencer stays in reset until
  // REF itself has taken the new value in, so REF's return releases it
  // whether pclk runs or not. The toggle changes only while REF is silent and
  // lost_seen only while REF runs, so the compare can't glitch. Both sides
  // take POR, not presetn, so a register-block reset alone can't part them.
  always_ff @(posedge pclk or negedge por_n) begin
    if (!por_n) begin
      ref_lost_prev <= 1'b0;
      lost_toggle   <= 1'b0;
    end else begin
      ref_lost_prev <= ref_lost;
      if (ref_lost && !ref_lost_prev)
        lost_toggle <= !lost_toggle;
    end
  end

  jurtick_sync #(.WIDTH(1)) u_lost_sync (.clk(ref_clk), .rst_n(ref_por_n), .d(lost_toggle), .q(lost_seen));
  assign lost_wait = (lost_toggle != lost_seen);

  // REF's answer to the register block's ping
  jurtick_sync #(.WIDTH(1)) u_ping_sync (.clk(ref_clk), .rst_n(ref_por_n), .d(ref_ping), .q(ref_echo));

  // REF edge count, in Gray code for the DIVCK domain
  always_ff @(posedge ref_clk or negedge ref_por_n) begin
    if (!ref_por_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count + 3'd1;
      ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
    end
  end

  jurtick_lor u_lor (
    .divck(divck), .por_n(por_n), .ref_gray(ref_gray), .pump_on(seq_pump_en),
    .lor(lor), .divck_gray(divck_gray), .divck_fall_gray(divck_fall_gray));

  // crossings into the REF domain
  jurtick_sync #(.WIDTH(3)) u_divck_sync (
    .clk(ref_clk), .rst_n(ref_por_n), .d(divck_gray), .q(divck_gray_s));
  jurtick_sync #(.WIDTH(18), .RESET_VALUE({1'b1, RATIO_16, 1'b0, 6'd32, 1'b0, 6'd32, 1'b0})) u_cfg_sync (
    .clk(ref_clk), .rst_n(ref_por_n),
    .d({cfg_enable, cfg_ratio, cfg_band_manual, cfg_band, cfg_trim_manual, cfg_trim, cfg_restart}),
    .q({cfg_enable_s, cfg_ratio_s, cfg_band_manual_s, cfg_band_s, cfg_trim_manual_s, cfg_trim_s,
        cfg_restart_s}));

  // DIVCK falls, first stage on REF rising and second on REF falling
  // The search's frequency check needs the count taken on the compared REF
  // edge by the next rising edge, when the vote is taken. Half a reference
  // period (2 ns) is still ample time for the first stage to resolve.
  always_ff @(posedge ref_clk or negedge ref_por_n) begin
    if (!ref_por_n) divck_fall_meta <= '0;
    else            divck_fall_meta <= divck_fall_gray;
  end

  always_ff @(negedge ref_clk or negedge ref_por_n) begin
    if (!ref_por_n) divck_fall_s <= '0;
    else            divck_fall_s <= divck_fall_meta;
  end

  jurtick_seq u_seq (
    .clk(ref_clk), .rst_n(ref_run_n), .cfg_rst_n(ref_por_n),
    .lead(lead), .win(win), .divck_gray(divck_gray_s), .divck_fall_gray(divck_fall_s),
    .cfg_enable(cfg_enable_s), .cfg_ratio(cfg_ratio_s),
    .cfg_band_manual(cfg_band_manual_s), .cfg_band(cfg_band_s),
    .cfg_trim_manual(cfg_trim_manual_s), .cfg_trim(cfg_trim_s), .cfg_restart(cfg_restart_s),
    .preset(preset), .centre(centre), .pump_en(seq_pump_en), .iref_en(iref_en), .inj(seq_inj),
    .start(start), .div_clr(div_clr), .pfd_rstb(pfd_rstb), .band(band), .trim(trim), .icp(icp), .ratio(ratio),
    .state(state), .lol_toggle(lol_toggle));

  jurtick_regs u_regs (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pslverr(pslverr),
    .cfg_enable(cfg_enable), .cfg_ratio(cfg_ratio), .cfg_band_manual(cfg_band_manual),
    .cfg_band(cfg_band), .cfg_trim_manual(cfg_trim_manual), .cfg_trim(cfg_trim),
    .cfg_restart(cfg_restart),
    .band_in_use(band), .trim_in_use(trim), .state_in(state), .lol_toggle(lol_toggle),
    .lor(lor), .ref_ping(ref_ping), .ref_echo(ref_echo), .ref_lost(ref_lost));

  // loss of reference on DIVCK overrides the sequencer
  assign pump_en = seq_pump_en && !lor;
  assign inj     = seq_inj && !lor;

endmodule
