`timescale 1ps/1fs
// Loop capacitor: each compare's charge over C_f, held at VPRE by PRESET
module mdll_lpf
  import mdll_pkg::*;
(
  input  logic pumped,
  input  real  charge_fc,
  input  logic preset,
  output real  vctrl
);

  initial vctrl = VPRE_V;

  always @(pumped) begin
    if (!preset) begin
      vctrl = vctrl + charge_fc / CF_FF;
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > VDD_V) vctrl = VDD_V;
    end
  end

  always @(posedge preset) vctrl = VPRE_V;

endmodule
