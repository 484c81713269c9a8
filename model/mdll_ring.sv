`timescale 1ps/1fs
// Ring period from the band fit, the ring speed and the supply ripple
module mdll_ring
  import mdll_pkg::*;
(
  input  real        vctrl,
  input  logic [5:0] band,
  input  real        ring_scale,
  input  real        ripple_v,
  input  real        ripple_hz,
  output real        period_ps
);

  real supply_v;

  // ripple sampled every 100 ps, a small fraction of its period at 25 MHz
  always begin
    supply_v = ripple_v * $sin(2.0 * 3.14159265358979 * ripple_hz * $realtime * 1e-12);
    #100;
  end

  // a higher supply shortens the period by the supply sensitivity S
  always_comb
    period_ps = ring_period_ps(vctrl, band) / ring_scale * (1.0 - SUPPLY_SENS * supply_v / VDD_V);

endmodule
