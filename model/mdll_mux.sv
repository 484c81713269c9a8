`timescale 1ps/1fs
// Injection mux: the ring's due edge is replaced by REF when REF comes
// inside SEL (less the measured carry of partial injection), by SEL's own
// rise when REF is already high, and by the backup edge when REF is late,
// so the ring never stops. START holds the ring, and the hold ends on a REF
// rising edge with START low, or once REF has had no edge for HOLD_LIMIT_PS,
// even with START still high, so a reference lost inside a hold can't stop
// the ring. Without the reference
// current (IREF_EN low) the starved stages stop too, and the ring starts
// again as soon as the current returns.
module mdll_mux
  import mdll_pkg::*;
#(
  // self-timed limit of the transistor mux's hold, measured at 2 to 4 ns
  parameter real HOLD_LIMIT_PS = 3000.0
)
(
  input  logic ref_clk,
  input  logic inj,
  input  logic start,
  input  logic iref_en,
  input  real  period_ps,
  input  logic edge_due,
  input  real  due_ps,
  input  logic in_lock,
  output logic hold,
  output logic resume,
  output logic count_start,
  output real  start_ps,
  output logic fbg
);

  real ref_rise_ps = -1.0e12;
  real ref_edge_ps = -1.0e12;
  real sel_ps, backup_ps, inject_ps;
  logic from_ref;
  logic timed_out = 1'b0;

  assign hold = (start && !timed_out) || !iref_en;

  initial begin
    count_start = 1'b0;
    resume = 1'b0;
    start_ps = 0.0;
    fbg = 1'b0;
  end

  always @(posedge ref_clk) ref_rise_ps = $realtime;
  always @(posedge ref_clk or negedge ref_clk) ref_edge_ps = $realtime;

  task automatic release_ring();
    start_ps = $realtime;
    resume = 1'b1;
    count_start = !count_start;
  endtask

  // release on REF, and hold while START is high
  always @(negedge start) begin
    @(posedge ref_clk);
    if (!hold) release_ring();
  end

  // self-timed release: REF quiet for the limit ends the hold, each REF edge
  // starting the limit again
  always @(posedge start) timed_out = 1'b0;

  always begin
    wait (start && !timed_out);
    while (start && !timed_out && ref_edge_ps + HOLD_LIMIT_PS > $realtime)
      #(ref_edge_ps + HOLD_LIMIT_PS - $realtime);
    if (start && !timed_out) begin
      timed_out = 1'b1;
      if (iref_en) release_ring();
    end
  end

  // the current returning with START already low restarts the ring at once
  always @(posedge iref_en) begin
    if (!hold) release_ring();
  end

  always @(edge_due) begin
    if (!hold) begin
      sel_ps = due_ps - (SEL_EARLY_PS[0] + SEL_EARLY_PS[1] * period_ps);
      backup_ps = due_ps + BACKUP_PS[0] + BACKUP_PS[1] * period_ps;
      from_ref = 1'b0;
      if (!inj) begin
        if (due_ps > $realtime) #(due_ps - $realtime);
        inject_ps = due_ps;
      end else begin
        if (sel_ps > $realtime) #(sel_ps - $realtime);
        if (ref_clk) begin
          inject_ps = sel_ps;
        end else begin
          if (backup_ps > $realtime) #(backup_ps - $realtime);
          from_ref = ref_rise_ps > sel_ps;
          // a REF edge inside the window lands only part of the way from the
          // ring's own edge, by the measured carry
          inject_ps = from_ref ? ref_rise_ps + carry_ps(due_ps - ref_rise_ps, period_ps)
                               : backup_ps;
        end
      end
      if (!hold) begin
        start_ps = inject_ps;
        resume = 1'b0;
        count_start = !count_start;
      end
    end
  end

  // What the transistors assume in lock: a REF edge inside the lock window
  // of the ring's due edge falls between SEL's rise and the backup edge, so
  // it is the edge injected, and SEL falls after it. A REF edge further off,
  // or none at all once REF stops, is left to the backup edge, and while the
  // loop acquires that is its normal pull-in.
  real check_due_ps, check_end_ps, check_sel_ps, check_backup_ps;

  always @(edge_due) begin
    if (!hold && inj && in_lock) begin
      check_due_ps = due_ps;
      check_sel_ps = due_ps - (SEL_EARLY_PS[0] + SEL_EARLY_PS[1] * period_ps);
      check_backup_ps = due_ps + BACKUP_PS[0] + BACKUP_PS[1] * period_ps;
      check_end_ps = check_due_ps - WIN_LOW_PS;
      if (check_backup_ps > check_end_ps) check_end_ps = check_backup_ps;
      if (check_end_ps > $realtime) #(check_end_ps - $realtime + 1.0);
      if (inj && in_lock && ref_rise_ps > check_due_ps - WIN_HIGH_PS && ref_rise_ps < check_due_ps - WIN_LOW_PS)
        assert (ref_rise_ps > check_sel_ps && ref_rise_ps < check_backup_ps
                && SEL_LATE_PS[0] + SEL_LATE_PS[1] * period_ps > 0.0)
          else $error("REF at %0.1f ps, %0.1f ps from the ring's due edge, is not inside SEL (%0.1f to %0.1f ps)",
                      ref_rise_ps, check_due_ps - ref_rise_ps, check_sel_ps, check_backup_ps);
    end
  end

  // FBG: the ring's own edge, passed during SEL
  always @(edge_due) begin
    if (!hold) begin
      if (due_ps > $realtime) #(due_ps - $realtime);
      fbg = 1'b1;
      #(0.25 * period_ps);
      fbg = 1'b0;
    end
  end

endmodule
