`timescale 1ps/1fs
// PFD: pairs each REF edge with the ring's own edge and gives their error,
// positive when the ring is late. LEAD and WIN keep their old values until
// 1 ns after the later edge. RSTB low clears it, with LEAD high and WIN low.
module mdll_pfd
  import mdll_pkg::*;
(
  input  logic ref_clk,
  input  logic fbg,
  input  logic rstb,
  output logic compared,
  output real  error_ps,
  output logic lead,
  output logic win
);

  logic ref_waiting = 1'b0;
  logic ring_waiting = 1'b0;
  real ref_ps, ring_ps;
  logic decided = 1'b0;

  initial begin
    compared = 1'b0;
    error_ps = 0.0;
    lead = 1'b1;
    win = 1'b0;
  end

  task automatic compare(input real error);
    error_ps = error;
    compared = !compared;
    decided = !decided;
  endtask

  // A side that waits a whole reference period keeps its pump on all that
  // time, so it is paid out then and waits again from the new edge.
  always @(posedge ref_clk) begin
    if (rstb) begin
      if (ring_waiting) begin
        ring_waiting = 1'b0;
        compare(ring_ps - $realtime);
      end else if (ref_waiting) begin
        compare($realtime - ref_ps);
        ref_ps = $realtime;
      end else begin
        ref_waiting = 1'b1;
        ref_ps = $realtime;
      end
    end
  end

  always @(posedge fbg) begin
    if (rstb) begin
      if (ref_waiting) begin
        ref_waiting = 1'b0;
        compare($realtime - ref_ps);
      end else if (ring_waiting) begin
        compare(ring_ps - $realtime);
        ring_ps = $realtime;
      end else begin
        ring_waiting = 1'b1;
        ring_ps = $realtime;
      end
    end
  end

  always @(decided) begin
    real error;
    error = error_ps;
    #(PFD_HOLD_PS);
    if (rstb) begin
      lead = error > LEAD_OFFSET_PS;
      win = error > WIN_LOW_PS && error < WIN_HIGH_PS;
    end
  end

  always @(negedge rstb) begin
    ref_waiting = 1'b0;
    ring_waiting = 1'b0;
    #(PFD_CLEAR_PS);
    lead = 1'b1;
    win = 1'b0;
  end

endmodule
