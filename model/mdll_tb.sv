`timescale 1ps/1fs
// Lock and step-response runs of the model, one ratio and ring speed a run.
// Plusargs: ratio (12, 16, 20), scale (ring speed), shift (relative change
// of ring speed when SETTLE begins, negative for slower), step (relative
// speeding of the ring once locked, and back 40 cycles later), ripple_mv,
// timeout_us. Prints lock_ps, the lock point, the error of each cycle around
// the two steps and the largest error that the pump took inside the control
// range.
module mdll_tb;

  localparam real TREF_PS = 4000.0;
  localparam real PCLK_HALF_PS = 5000.0;
  localparam real RESET_PS = 20000.0;

  logic        por_n = 1'b0;
  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pslverr;
  real         ring_scale = 1.0;
  real         pump_ratio = 1.0;
  real         ripple_v = 0.0;
  real         ripple_hz = 25.0e6;
  logic        divck;
  real         phase_err_ps;
  real         vctrl;

  int  ratio = 16;
  real scale = 1.0;
  real shift = 0.0;
  real step = 0.0;
  real ripple_mv = 0.0;
  real timeout_us = 6.0;
  real lock_ps;
  logic [15:0] status;

  mdll_model dut (
    .por_n, .ref_clk, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .pslverr, .ring_scale, .pump_ratio, .ripple_v, .ripple_hz, .divck, .phase_err_ps, .vctrl);

  // A REF phase step lengthens or shortens one low half, set during the
  // high half before it.
  real ref_shift_ps = 0.0;

  always begin
    #(TREF_PS / 2.0 + (ref_clk ? 0.0 : ref_shift_ps));
    if (!ref_clk) ref_shift_ps = 0.0;
    ref_clk = !ref_clk;
  end
  always #(PCLK_HALF_PS) pclk = !pclk;

  // APB, driven on pclk falling
  task automatic apb(input logic write, input logic [3:0] address, input logic [15:0] data,
                     output logic [15:0] read);
    @(negedge pclk);
    psel = 1'b1;
    pwrite = write;
    paddr = address;
    pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    read = prdata;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // the ring's speed moves as SETTLE begins, for a start off the search's residual
  initial begin
    wait (dut.u_ctrl.state == jurtick_pkg::ST_SETTLE);
    ring_scale = ring_scale * (1.0 + shift);
  end

  // Largest error of a compare that the pump acts on inside the control
  // range. Beyond the range the ring's period is held at its end, so a loop
  // on a rail only piles up error there, whatever the pump's charge.
  real reach_ps = 0.0;

  always @(dut.compared)
    if (dut.pump_en && dut.iref_on && vctrl >= 0.15 && vctrl <= mdll_pkg::VDD_V - 0.15
        && (phase_err_ps > reach_ps || -phase_err_ps > reach_ps))
      reach_ps = phase_err_ps > 0.0 ? phase_err_ps : -phase_err_ps;

  // every compare, with +trace
  initial begin
    if ($test$plusargs("trace"))
      forever begin
        @(dut.compared);
        $display("trace %0.0f state %0d band %0d trim %0d icp %0d lead %0d win %0d vctrl %0.4f error %0.2f", $realtime,
                 dut.u_ctrl.state, dut.band, dut.trim, dut.icp, dut.lead, dut.win, vctrl, phase_err_ps);
      end
  end

  initial begin
    logic [15:0] unused;
    if ($test$plusargs("lock_band")) wait (1'b0);
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("shift=%f", shift));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("ripple_mv=%f", ripple_mv));
    void'($value$plusargs("timeout_us=%f", timeout_us));
    ring_scale = scale;
    ripple_v = ripple_mv * 1e-3;

    #(RESET_PS);
    por_n = 1'b1;
    presetn = 1'b1;
    if (ratio != 16)
      apb(1'b1, 2'd0, {12'd0, (ratio == 12 ? 2'b00 : 2'b10), 2'b01}, unused);

    // lock, read from STATUS
    status = '0;
    while (!status[0]) begin
      #(40000);
      apb(1'b0, 2'd3, '0, status);
      if (status[3]) $fatal(1, "CAL_FAIL at %0.0f ps", $realtime);
      if ($realtime - RESET_PS > timeout_us * 1e6) $fatal(1, "no lock in %0.1f us", timeout_us);
    end
    lock_ps = $realtime - RESET_PS;
    $display("lock_ps %0.1f", lock_ps);

    // lock point, then the error of each cycle around a step in ring speed
    repeat (100) @(posedge ref_clk);
    $display("point band %0d icp %0d trim %0d vctrl %0.5f", dut.band, dut.icp, dut.trim, vctrl);
    for (int cycle = -10; cycle < 80; cycle++) begin
      @(posedge ref_clk);
      if (cycle == 0) ring_scale = ring_scale * (1.0 + step);
      if (cycle == 40) ring_scale = ring_scale / (1.0 + step);
      #(1500);
      $display("error %0d %0.4f", cycle, phase_err_ps);
    end
    apb(1'b0, 2'd3, '0, status);
    $display("reach_ps %0.1f", reach_ps);
    $display("status lol %0d lock %0d", status[1], status[0]);
    $finish;
  end

  // Runs of the agree bench, on a manual band and trim (+lock_band,
  // +lock_trim). With +cycles the loop is locked and settled first, then
  // each cycle's error and VCTRL are printed, with REF late by ref_step_ps
  // from cycle step_at and back from cycle back_at. With +pull_cycles the
  // first compares of SETTLE are printed instead, from the centred start,
  // with the ring speed that +scale gives.
  int  lock_band = -1;
  int  lock_trim = 32;
  int  cycles = 0;
  int  step_at = 5;
  int  back_at = 12;
  int  pull_cycles = 0;
  real ref_step_ps = 0.0;

  initial begin
    logic [15:0] unused;
    logic [1:0]  ratio_code;
    if ($value$plusargs("lock_band=%d", lock_band)) begin
      void'($value$plusargs("lock_trim=%d", lock_trim));
      void'($value$plusargs("ratio=%d", ratio));
      void'($value$plusargs("scale=%f", scale));
      void'($value$plusargs("cycles=%d", cycles));
      void'($value$plusargs("step_at=%d", step_at));
      void'($value$plusargs("back_at=%d", back_at));
      void'($value$plusargs("ref_step_ps=%f", ref_step_ps));
      void'($value$plusargs("pull_cycles=%d", pull_cycles));
      void'($value$plusargs("timeout_us=%f", timeout_us));
      if ((cycles > 0) == (pull_cycles > 0)) $fatal(1, "give either +cycles or +pull_cycles");
      ring_scale = scale;
      ratio_code = (ratio == 12) ? 2'b00 : ((ratio == 20) ? 2'b10 : 2'b01);

      // manual band and trim, then enable
      #(RESET_PS);
      por_n = 1'b1;
      presetn = 1'b1;
      apb(1'b1, 4'd1, {10'd0, 6'(lock_band)}, unused);
      apb(1'b1, 4'd2, {10'd0, 6'(lock_trim)}, unused);
      apb(1'b1, 4'd0, {10'd0, 1'b1, 1'b1, ratio_code, 2'b01}, unused);

      if (pull_cycles > 0) begin
        // SETTLE's compares from the first with the pump on
        wait (dut.u_ctrl.state == jurtick_pkg::ST_SETTLE);
        wait (dut.pump_en);
        for (int compare = 1; compare <= pull_cycles; compare++) begin
          @(dut.compared);
          #1;
          $display("pull %0d error %0.4f vctrl %0.5f state %0d win %0d", compare, phase_err_ps,
                   vctrl, dut.u_ctrl.state, phase_err_ps > mdll_pkg::WIN_LOW_PS
                   && phase_err_ps < mdll_pkg::WIN_HIGH_PS);
        end
      end else begin
        status = '0;
        while (!status[0]) begin
          #(40000);
          apb(1'b0, 4'd3, '0, status);
          if (status[3]) $fatal(1, "CAL_FAIL at %0.0f ps", $realtime);
          if ($realtime - RESET_PS > timeout_us * 1e6) $fatal(1, "no lock in %0.1f us", timeout_us);
        end
        repeat (100) @(posedge ref_clk);
        $display("point band %0d icp %0d trim %0d vctrl %0.5f", dut.band, dut.icp, dut.trim, vctrl);

        // the error of each compare, read 1.5 ns after its REF edge
        for (int cycle = 0; cycle < cycles; cycle++) begin
          @(posedge ref_clk);
          #(1500);
          $display("cycle %0d error %0.4f vctrl %0.5f", cycle, phase_err_ps, vctrl);
          if (cycle == step_at - 1) ref_shift_ps = ref_step_ps;
          if (cycle == back_at - 1) ref_shift_ps = -ref_step_ps;
        end
        apb(1'b0, 4'd3, '0, status);
        $display("status lol %0d lock %0d", status[1], status[0]);
      end
      $finish;
    end
  end

endmodule
