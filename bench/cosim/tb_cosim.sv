`timescale 1ps/1fs
// Check of the d_cosim wrapper's starts, with the loop deck's bench clocks and
// an ideal loop (DIVCK on REF once the ring is released, WIN high, LEAD low).
// +mode=N and +band=N choose the start; it prints failures = N.
module tb_cosim;

  localparam int TREF = 4000;

  logic        por_n = 1'b0;
  logic        roll_clk = 1'b0;
  logic        pclk_in = 1'b0;
  logic        ref_in = 1'b0;
  logic        divck_in = 1'b0;
  logic        lead_in = 1'b0;
  logic        win_in = 1'b1;
  logic [1:0]  mode;
  logic [1:0]  ratio_in = 2'b01;
  logic [5:0]  band_in;
  logic [5:0]  trim_in = 6'd30;
  logic [30:0] bench_out;

  jurtick_cosim dut (
    .bench_in({por_n, roll_clk, pclk_in, ref_in, divck_in, lead_in, win_in, mode, ratio_in, band_in, trim_in}),
    .bench_out);

  wire        preset   = bench_out[30];
  wire        centre   = bench_out[29];
  wire        pump_en  = bench_out[28];
  wire        iref_en  = bench_out[27];
  wire        inj      = bench_out[26];
  wire        start    = bench_out[25];
  wire        div_clr  = bench_out[24];
  wire        pfd_rstb = bench_out[23];
  wire [5:0]  band     = bench_out[22:17];
  wire [5:0]  trim     = bench_out[16:11];
  wire [1:0]  icp      = bench_out[10:9];
  wire [1:0]  ratio    = bench_out[8:7];
  wire [2:0]  state    = bench_out[6:4];
  wire        locked   = bench_out[3];
  wire        lol      = bench_out[2];
  wire        lor      = bench_out[1];
  wire        handed   = bench_out[0];

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL mode %0d band %0d: %s", mode, band_in, what);
    end
  endtask

  // bench clocks as in the loop deck
  initial begin
    #550;
    repeat (120) begin
      roll_clk = 1'b1; #10;
      roll_clk = 1'b0; #10;
    end
  end
  initial #650 por_n = 1'b1;
  always #500 pclk_in = !pclk_in;
  initial begin
    #1200;
    forever begin
      ref_in = 1'b1; #(TREF/2);
      ref_in = 1'b0; #(TREF/2);
    end
  end

  // ideal ring: held while START is high at a REF rising edge
  logic ring_on = 1'b0;
  always @(posedge ref_in) ring_on <= !start;
  always @(ref_in) divck_in <= #100 (ring_on && ref_in);

  task automatic wait_falls(input int n);
    repeat (n) @(negedge ref_in);
    #100;
  endtask

  // STATUS must reach the state within a number of REF cycles
  task automatic reach(input logic [2:0] wanted, input int cycles, input string what);
    int k;
    for (k = 0; k < cycles && state != wanted; k++)
      wait_falls(1);
    check(state == wanted, what);
  endtask

  int mode_arg;
  int band_arg;
  int restarts;

  initial begin
    if (!$value$plusargs("mode=%d", mode_arg)) mode_arg = 2;
    if (!$value$plusargs("band=%d", band_arg)) band_arg = 20;
    mode    = 2'(mode_arg);
    band_in = 6'(band_arg);

    unique case (mode)
      // LOCK: ring released on the first fall, logic on the second, LOCKED within
      // four compares and read back within one more
      2'd2: begin
        wait_falls(1);
        check(!handed && !start && !div_clr && !pump_en && inj && !preset && iref_en, "ring released, pump off");
        check(band == band_in && trim == trim_in && ratio == ratio_in && icp == jurtick_pkg::icp_for(band_in[5:3], ratio_in),
              "codes held");
        wait_falls(1);
        check(handed && pump_en && pfd_rstb && inj && !start && !preset && !centre, "handed over with the pump on");
        check(dut.u_ctrl.u_seq.state == jurtick_pkg::ST_LOCK, "sequencer in LOCK");
        wait_falls(4);
        check(dut.u_ctrl.u_seq.state == jurtick_pkg::ST_LOCKED, "LOCKED after four compares");
        wait_falls(2);
        check(state == jurtick_pkg::ST_LOCKED && locked && !lol && !lor, "STATUS reads LOCKED");
      end

      // SETTLE and a steered search: SETTLE's first cycle on the first fall, the
      // release a cycle later and the pump a cycle after that, all with injection
      // off for the pull-in, then LOCK
      2'd1, 2'd3: begin
        wait_falls(1);
        check(handed && centre && start && div_clr && !inj && !preset && !pump_en, "handed over in SETTLE's first cycle");
        check(band == band_in && trim == trim_in && icp == jurtick_pkg::icp_for(band_in[5:3], ratio_in), "codes from the logic");
        check(dut.u_ctrl.u_seq.state == jurtick_pkg::ST_SETTLE && dut.u_ctrl.u_seq.count == 0, "sequencer at SETTLE's start");
        wait_falls(1);
        check(!start && centre && !pump_en && !inj, "ring released after one cycle");
        wait_falls(1);
        check(dut.u_ctrl.u_seq.pulling, "pull-in acting");
        check(!start && !centre && pump_en && pfd_rstb && !inj, "pump on a cycle before the first compare");
        if (mode == 2'd3 && (band_in == 6'd0 || band_in == 6'd63)) begin
          // WIN held low for three restarts, so the pull-in goes on
          win_in   = 1'b0;
          restarts = 0;
          for (int k = 0; k < 12; k++) begin
            wait_falls(1);
            restarts += int'(start);
            check(!(start && pump_en), "no pumping through a restart");
            check(!inj, "injection off through the pull-in");
          end
          check(restarts == 3, "a restart every four cycles");
          win_in = 1'b1;
          reach(jurtick_pkg::ST_LOCK, 40, "LOCK after the pull-in");
        end else begin
          // WIN at the first compare ends the pull-in after its second, and the
          // ring restarts once more with injection on
          wait_falls(1);
          check(pump_en && !start && !inj, "second compare of the pull-in");
          wait_falls(1);
          check(!dut.u_ctrl.u_seq.pulling && start && div_clr && inj && !pump_en, "restart with injection on");
          reach(jurtick_pkg::ST_LOCK, 16, "LOCK once WIN holds");
        end
        reach(jurtick_pkg::ST_LOCKED, 72, "LOCKED");
      end

      // cold start: band search and trim on the ideal loop, which can't decide a
      // band, so only the sequence up to SEARCH is checked
      default: begin
        wait_falls(1);
        check(handed, "handed over on the first fall");
        reach(jurtick_pkg::ST_SEARCH, 30, "SEARCH after BIAS");
      end
    endcase

    $display("mode %0d band %0d: STATUS state %0d locked %0d lol %0d lor %0d", mode, band_in, state, locked, lol, lor);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
