`timescale 1ps/1fs
// Injection mux: the ring's due edge is replaced by REF when REF comes
// inside SEL, by SEL's own rise when REF is already high, and by the
// backup edge when REF is late, so the ring never stops. START holds the
// ring, and its release waits for a REF rising edge.
module mdll_mux
  import mdll_pkg::*;
(
  input  logic ref_clk,
  input  logic inj,
  input  logic start,
  input  real  period_ps,
  input  logic edge_due,
  input  real  due_ps,
  input  logic in_lock,
  output logic count_start,
  output real  start_ps,
  output logic fbg
);

  real ref_rise_ps = -1.0e12;
  real sel_ps, backup_ps, inject_ps;
  logic from_ref;

  initial begin
    count_start = 1'b0;
    start_ps = 0.0;
    fbg = 1'b0;
  end

  always @(posedge ref_clk) ref_rise_ps = $realtime;

  // release on REF, and hold while START is high
  always @(negedge start) begin
    @(posedge ref_clk);
    if (!start) begin
      start_ps = $realtime;
      count_start = !count_start;
    end
  end

  always @(edge_due) begin
    if (!start) begin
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
          inject_ps = from_ref ? ref_rise_ps : backup_ps;
        end
      end
      if (!start) begin
        start_ps = inject_ps;
        count_start = !count_start;
      end

      // in lock every injected edge is REF's own, inside SEL
      if (inj && in_lock)
        assert (from_ref && SEL_LATE_PS[0] + SEL_LATE_PS[1] * period_ps > 0.0)
          else $error("injected edge at %0.1f ps is not REF inside SEL (%0.1f to %0.1f ps)",
                      inject_ps, sel_ps, backup_ps);
    end
  end

  // FBG: the ring's own edge, passed during SEL
  always @(edge_due) begin
    if (!start) begin
      if (due_ps > $realtime) #(due_ps - $realtime);
      fbg = 1'b1;
      #(0.25 * period_ps);
      fbg = 1'b0;
    end
  end

endmodule
