`timescale 1ps/1fs
// Behavioural delay line and divider for the loop bench's settling run: the
// ring period from VCTRL, the injection mux's window and the divider, with
// every value fitted at the corner and read from ring_fit.txt in the run
// folder. It follows the transistor mux: the ring's due edge is replaced by
// REF when REF rises inside the window, by the window's opening when REF is
// already high, and by the backup edge when REF comes later, and FBG is the
// ring's own edge. START holds the ring, which a REF rising edge releases
// with the count cleared. The reference timer of a hold is left out, because
// REF never stops in the settling run.
/* verilator lint_off ZERODLY */
module jurtick_ring (
  input  logic [18:0] bench_in,
  output logic [2:0]  bench_out
);

  // VCTRL arrives in steps of 50 uV, each taken at its middle
  localparam real LSB_V = 50.0e-6;

  logic        ref_in;
  logic        start;
  logic        inj;
  logic [1:0]  ratio;
  logic [13:0] vctrl_code;

  assign {ref_in, start, inj, ratio, vctrl_code} = bench_in;

  logic refg = 1'b0;
  logic fbg = 1'b0;
  logic divck = 1'b0;

  assign bench_out = {refg, fbg, divck};

  // fit of the corner
  real level_v [4];
  real period_ps [4];
  real sel_early_ps;
  real backup_ps;
  real leg_ps;

  initial begin
    int file;
    int got;
    file = $fopen("ring_fit.txt", "r");
    if (file == 0) $fatal(1, "jurtick_ring: no ring_fit.txt in the run folder");
    got = $fscanf(file, "levels_v %f %f %f %f\n", level_v[0], level_v[1], level_v[2], level_v[3]);
    got += $fscanf(file, "periods_ps %f %f %f %f\n", period_ps[0], period_ps[1], period_ps[2], period_ps[3]);
    got += $fscanf(file, "sel_early_ps %f\n", sel_early_ps);
    got += $fscanf(file, "backup_ps %f\n", backup_ps);
    got += $fscanf(file, "ref_leg_ps %f\n", leg_ps);
    $fclose(file);
    if (got != 11) $fatal(1, "jurtick_ring: ring_fit.txt has %0d of its 11 values", got);
  end

  // period at the present VCTRL, linear between the fitted levels and along
  // the end segments beyond them
  function automatic real period_now();
    real vctrl;
    int k;
    vctrl = LSB_V * (real'(vctrl_code) + 0.5);
    k = (vctrl > level_v[2]) ? 2 : ((vctrl > level_v[1]) ? 1 : 0);
    return period_ps[k] + (period_ps[k + 1] - period_ps[k]) * (vctrl - level_v[k]) / (level_v[k + 1] - level_v[k]);
  endfunction

  function automatic int ratio_n();
    case (ratio)
      2'b00:   return 12;
      2'b10:   return 20;
      default: return 16;
    endcase
  endfunction

  // REF leg
  real ref_rise_ps = -1.0e12;

  always @(posedge ref_in) begin
    ref_rise_ps = $realtime;
    refg <= #(leg_ps) 1'b1;
  end

  always @(negedge ref_in) refg <= #(leg_ps) 1'b0;

  // ring: held by START, released on a REF rising edge with the count
  // cleared, then N periods from each injected edge
  logic held = 1'b1;
  real  edge_ps;
  real  due_ps;
  real  open_ps;
  real  late_ps;
  real  period;
  int   restarts = 0;
  int   counting;

  always @(posedge ref_in) begin
    if (start) begin
      if (!held) restarts++;
      held = 1'b1;
    end else if (held) begin
      held = 1'b0;
      edge_ps = $realtime;
      restarts++;
    end
  end

  always begin
    wait (!held);
    counting = restarts;
    divck = 1'b1;
    for (int cycle = 1; cycle < ratio_n() && counting == restarts; cycle++) begin
      edge_ps += period_now();
      if (edge_ps > $realtime) #(edge_ps - $realtime);
      if (cycle == ratio_n() / 2) divck = 1'b0;
    end
    if (counting == restarts) begin
      period = period_now();
      due_ps = edge_ps + period;
      open_ps = due_ps - sel_early_ps;
      late_ps = due_ps + backup_ps;
      fbg <= #(due_ps + leg_ps - $realtime) 1'b1;
      fbg <= #(due_ps + leg_ps + period / 2.0 - $realtime) 1'b0;

      // The decision waits in steps of 1 ps, but the injected edge takes the
      // exact time of the REF edge or of the window's bound.
      if (!inj) begin
        if (due_ps > $realtime) #(due_ps - $realtime);
        edge_ps = due_ps;
      end else begin
        if (open_ps > $realtime) #(open_ps - $realtime);
        if (ref_in) begin
          edge_ps = open_ps;
        end else begin
          while ($realtime < late_ps && ref_rise_ps < open_ps) #1;
          edge_ps = (ref_rise_ps >= open_ps && ref_rise_ps <= late_ps) ? ref_rise_ps : late_ps;
        end
      end
    end
  end

endmodule
