`timescale 1ps/1fs
// Pump: the measured charge of each compare at the control voltage, scaled
// by ICP, TRIM and the UP to DN ratio
module mdll_pump
  import mdll_pkg::*;
(
  input  logic       compared,
  input  real        error_ps,
  input  real        vctrl,
  input  logic       enable,
  input  logic [1:0] icp,
  input  logic [5:0] trim,
  input  real        pump_ratio,
  output logic       pumped,
  output real        charge_fc
);

  initial begin
    pumped = 1'b0;
    charge_fc = 0.0;
  end

  always @(compared) begin
    if (enable) begin
      charge_fc = pump_charge_fc(error_ps, vctrl, icp, trim, pump_ratio);
      pumped = !pumped;
    end
  end

endmodule
