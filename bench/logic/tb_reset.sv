`timescale 1ps/1fs
// Reset test of the control logic in Icarus: every output known after reset
module tb_reset;

  logic        por_n, ref_clk, divck, lead, win;
  logic        pclk, presetn, psel, penable, pwrite;
  logic [3:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pslverr, preset, centre, pump_en, iref_en, inj, start, div_clr, pfd_rstb;
  logic [5:0]  band, trim;
  logic [1:0]  icp, ratio;

  jurtick_ctrl dut (
    .por_n, .ref_clk, .divck, .lead, .win, .pclk, .presetn, .psel, .penable, .pwrite, .paddr,
    .pwdata, .prdata, .pslverr, .preset, .centre, .pump_en, .iref_en, .inj, .start, .div_clr, .pfd_rstb,
    .band, .trim, .icp, .ratio);

  localparam int OUTPUT_BITS = 41;
  wire [OUTPUT_BITS-1:0] outputs = {prdata, pslverr, preset, centre, pump_en, iref_en, inj, start, div_clr,
                                    pfd_rstb, band, trim, icp, ratio};

  int unknown_outputs = 0;
  logic clocks_on = 1'b0;

  // clocks, unknown until switched on
  initial begin
    ref_clk = 1'bx;
    pclk    = 1'bx;
    divck   = 1'bx;
    wait (clocks_on);
    ref_clk = 1'b0;
    pclk    = 1'b0;
    divck   = 1'b0;
  end
  always #2000 if (clocks_on) ref_clk = !ref_clk;
  always #5150 if (clocks_on) pclk = !pclk;
  always #1990 if (clocks_on) divck = !divck;

  task automatic count_unknown(input string when);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    $display("%-44s %0d unknown output bits (%b)", when, count, outputs);
    unknown_outputs += count;
  endtask

  initial begin
    // everything unknown
    por_n   = 1'bx;
    presetn = 1'bx;
    {lead, win, psel, penable, pwrite, paddr, pwdata} = 'x;
    #10000;

    // reset with clocks and inputs unknown
    por_n   = 1'b0;
    presetn = 1'b0;
    #10000;
    count_unknown("reset, clocks and inputs unknown:");

    // reset with clocks running and inputs unknown
    clocks_on = 1'b1;
    #100000;
    count_unknown("reset, clocks running, inputs unknown:");

    // out of reset with the inputs idle
    {lead, win, psel, penable, pwrite, paddr, pwdata} = '0;
    #10000;
    por_n   = 1'b1;
    presetn = 1'b1;
    #400000;
    count_unknown("100 reference cycles after reset:");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
