`timescale 1ps/1fs
// Divider: counts N ring periods from each injected edge and names the
// expected time of the edge that injection replaces. DIVCK is high for the
// first half of the count.
module mdll_divider (
  input  real        period_ps,
  input  int         ratio_n,
  input  logic       count_start,
  input  real        start_ps,
  output logic       edge_due,
  output real        due_ps,
  output logic       divck
);

  int starts = 0;
  int counting = 0;
  real edge_ps;

  initial begin
    edge_due = 1'b0;
    due_ps = 0.0;
    divck = 1'b0;
  end

  always @(count_start) starts++;

  // A new start ends the count in progress, as the clear does.
  always begin
    wait (starts != counting);
    counting = starts;
    edge_ps = start_ps;
    divck = 1'b1;
    for (int cycle = 1; cycle < ratio_n && starts == counting; cycle++) begin
      edge_ps += period_ps;
      if (edge_ps > $realtime) #(edge_ps - $realtime);
      if (cycle == ratio_n / 2) divck = 1'b0;
    end
    if (starts == counting) begin
      due_ps = edge_ps + period_ps;
      edge_due = !edge_due;
    end
  end

endmodule
