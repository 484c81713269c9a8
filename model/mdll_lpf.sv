`timescale 1ps/1fs
// Loop capacitor: each compare's charge over C_f, held at VPRE by PRESET and
// at VCEN by CENTRE
module mdll_lpf
  import mdll_pkg::*;
(
  input  logic pumped,
  input  real  charge_fc,
  input  logic preset,
  input  logic centre,
  output real  vctrl
);

  initial vctrl = VPRE_V;

  always @(pumped) begin
    if (!preset && !centre) begin
      vctrl = vctrl + charge_fc / CF_FF;
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > VDD_V) vctrl = VDD_V;
    end
  end

  always @(posedge preset) vctrl = VPRE_V;
  always @(posedge centre) vctrl = VCEN_V;

endmodule
