`timescale 1ps/1fs
// Divider: counts N ring periods from each injected edge and names the
// expected time of the edge that injection replaces. DIVCK is high for the
// first half of the count. While the ring is held the count stands still,
// and it starts again from zero on release only if CLR came meanwhile.
module mdll_divider (
  input  real        period_ps,
  input  int         ratio_n,
  input  logic       count_start,
  input  real        start_ps,
  input  logic       hold,
  input  logic       resume,
  input  logic       clear,
  output logic       edge_due,
  output real        due_ps,
  output logic       divck
);

  int starts = 0;
  int counting = 0;
  int first;
  int position = 0;
  logic cleared = 1'b1;
  real edge_ps;

  initial begin
    edge_due = 1'b0;
    due_ps = 0.0;
    divck = 1'b0;
  end

  always @(count_start) starts++;

  always @(posedge clear) begin
    cleared = 1'b1;
    position = 0;
  end

  // A new start ends the count in progress, as an injected edge does.
  always begin
    wait (starts != counting);
    counting = starts;
    edge_ps = start_ps;
    first = (resume && !cleared) ? position : 0;
    cleared = 1'b0;
    position = first;
    divck = (first < ratio_n / 2);
    for (int cycle = first + 1; cycle < ratio_n && starts == counting && !hold; cycle++) begin
      edge_ps += period_ps;
      if (edge_ps > $realtime) #(edge_ps - $realtime);
      if (hold || starts != counting) break;
      position = cycle;
      if (cycle == ratio_n / 2) divck = 1'b0;
    end
    if (starts == counting && !hold) begin
      due_ps = edge_ps + period_ps;
      edge_due = !edge_due;
    end
  end

endmodule
