`timescale 1ps/1fs
// Bench wrapper that puts jurtick_ctrl into an ngspice deck through d_cosim.
// vlnggen reorders ports, so the deck sees one input vector and one output
// vector, and the d_cosim instance lists each vector's bits from the MSB down.
//
// A transistor run can't afford the sequencer's own way into SETTLE or LOCK
// (BIAS alone takes eight reference cycles), so the wrapper first clocks the
// logic on a fast pre-roll clock from the deck, with WIN, LEAD and DIVCK
// played by the wrapper, while it holds the loop's controls at the values
// that the start needs. The band, trim and ratio are written over the APB
// port as firmware would write them. Once the logic stands where the start
// mode wants it, its clock stops, and on a later REF falling edge the
// bridges take over its inputs and its own outputs drive the loop. The
// logic's state, LOCKED, LOL and LOR are read back from STATUS all the time.
module jurtick_cosim
  import jurtick_pkg::*;
(
  input  logic [22:0] bench_in,
  output logic [30:0] bench_out
);

  // start modes
  localparam logic [1:0] MODE_COLD   = 2'd0;  // from reset on REF, band search and trim
  localparam logic [1:0] MODE_SETTLE = 2'd1;  // SETTLE's first cycle, manual band and trim
  localparam logic [1:0] MODE_LOCK   = 2'd2;  // LOCK with its count near the end, manual band and trim
  localparam logic [1:0] MODE_PULL   = 2'd3;  // SETTLE after a search steered to the band input

  // Cycles of the pre-roll spent in LOCK after STATUS first shows it. With the
  // status path's latency this leaves the lock detector's count at 60 of the 64
  // cycles of WIN that LOCKED needs, so LOCKED falls inside a ten-cycle run.
  localparam int LOCK_CYCLES = 55;

  logic       por_n;
  logic       roll_clk;
  logic       pclk_in;
  logic       ref_in;
  logic       divck_in;
  logic       lead_in;
  logic       win_in;
  logic [1:0] mode;
  logic [1:0] ratio_in;
  logic [5:0] band_in;
  logic [5:0] trim_in;

  assign {por_n, roll_clk, pclk_in, ref_in, divck_in, lead_in, win_in, mode, ratio_in, band_in, trim_in} = bench_in;

  logic        ref_clk;
  logic        pclk;
  logic        divck;
  logic        lead;
  logic        win;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [3:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pslverr;
  logic        preset;
  logic        centre;
  logic        pump_en;
  logic        iref_en;
  logic        inj;
  logic        start;
  logic        div_clr;
  logic        pfd_rstb;
  logic [5:0]  band;
  logic [5:0]  trim;
  logic [1:0]  icp;
  logic [1:0]  ratio;

  jurtick_ctrl u_ctrl (
    .por_n, .ref_clk, .divck, .lead, .win, .pclk, .presetn(por_n), .psel, .penable, .pwrite,
    .paddr, .pwdata, .prdata, .pslverr, .preset, .centre, .pump_en, .iref_en, .inj, .start, .div_clr,
    .pfd_rstb, .band, .trim, .icp, .ratio);

  // pre-roll and handover
  // The pre-roll clock also runs through reset, so every flop of the logic
  // takes its reset value on a clock edge (Verilator starts two-state at zero
  // and sees no falling edge of POR).
  logic       rolled;
  logic       handed;
  logic [1:0] ref_falls;
  logic [6:0] lock_cycles;
  logic [2:0] status_state;

  always_comb begin
    unique case (mode)
      MODE_COLD:   rolled = por_n;
      MODE_LOCK:   rolled = (lock_cycles == 7'(LOCK_CYCLES));
      default:     rolled = centre;
    endcase
  end

  // The logic's clock stops low after a falling edge, and REF takes over on a
  // falling edge, so the switch makes no edge of its own.
  assign ref_clk = handed ? ref_in : (roll_clk && !rolled);

  // The register port runs on its own bench clock once handed over, four
  // times REF's rate, so STATUS follows the sequencer within two REF cycles.
  assign pclk = handed ? pclk_in : (roll_clk && !rolled);

  always_ff @(negedge roll_clk or negedge por_n) begin
    if (!por_n)
      lock_cycles <= '0;
    else if (mode == MODE_LOCK && status_state == ST_LOCK && !rolled)
      lock_cycles <= lock_cycles + 7'd1;
  end

  // A LOCK start releases the ring on the first REF falling edge and hands
  // over on the second, so the pump is on a cycle before the first compare.
  always_ff @(negedge ref_in or negedge por_n) begin
    if (!por_n) begin
      ref_falls <= '0;
      handed    <= 1'b0;
    end else if (rolled && !handed) begin
      ref_falls <= ref_falls + 2'd1;
      if (ref_falls == (mode == MODE_LOCK ? 2'd1 : 2'd0))
        handed <= 1'b1;
    end
  end

  // inputs played during the pre-roll
  // DIVCK toggles so that BIAS sees the ring, and stops in a search so that
  // no vote reads fast. A steered search reads LEAD from the band input, one
  // bit for each three votes from bit 5 down: LEAD high votes slow, which
  // clears the bit.
  logic       roll_divck;
  logic [4:0] votes;
  logic [2:0] vote_bit;

  assign vote_bit = 3'd5 - 3'((votes - 5'd1) / 5'd3);

  always_ff @(posedge roll_clk or negedge por_n) begin
    if (!por_n) begin
      roll_divck <= 1'b0;
      votes      <= '0;
    end else if (!rolled) begin
      if (!(inj && preset))
        roll_divck <= !roll_divck;
      if (start && inj && preset && votes != 5'd31)
        votes <= votes + 5'd1;
    end
  end

  assign divck = handed ? divck_in : roll_divck;
  assign lead  = handed ? lead_in  : (mode == MODE_PULL && votes != 0 && vote_bit <= 3'd5 && !band_in[vote_bit]);
  assign win   = handed ? win_in   : 1'b1;

  // register writes, then STATUS read in a loop
  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_BAND   = 4'd1;
  localparam logic [3:0] ADDR_TRIM   = 4'd2;
  localparam logic [3:0] ADDR_STATUS = 4'd3;

  logic        band_manual;
  logic        trim_manual;
  logic [1:0]  transfer;
  logic [15:0] status;

  assign band_manual = (mode == MODE_SETTLE || mode == MODE_LOCK);
  assign trim_manual = (mode != MODE_COLD);

  // The overrides go first, while the manual bits are still clear, so the
  // sequencer sees one change of its settings.
  always_comb begin
    unique case (transfer)
      2'd0:    begin paddr = ADDR_BAND;   pwdata = {10'b0, band_in}; end
      2'd1:    begin paddr = ADDR_TRIM;   pwdata = {10'b0, trim_in}; end
      2'd2:    begin paddr = ADDR_CTRL;   pwdata = {10'b0, trim_manual, band_manual, ratio_in, 1'b0, 1'b1}; end
      default: begin paddr = ADDR_STATUS; pwdata = '0; end
    endcase
    pwrite = (transfer != 2'd3);
  end

  always_ff @(posedge pclk or negedge por_n) begin
    if (!por_n) begin
      transfer <= '0;
      psel     <= 1'b0;
      penable  <= 1'b0;
      status   <= '0;
    end else if (!psel) begin
      psel <= 1'b1;
    end else if (!penable) begin
      penable <= 1'b1;
    end else begin
      penable <= 1'b0;
      if (transfer == 2'd3)
        status <= prdata;
      else
        transfer <= transfer + 2'd1;
    end
  end

  assign status_state = status[10:8];

  // controls towards the loop
  // Until the handover they hold the start's values: the ring held by START
  // and CLR, the pump and the PFD off, and VCTRL at VPRE for a SETTLE start
  // (as in BIAS) or left at its initial condition for a LOCK start.
  logic [7:0] controls;
  logic [7:0] held;
  logic       hold_ring;

  assign hold_ring = (mode != MODE_LOCK) || (ref_falls == 2'd0);

  always_comb begin
    unique case (mode)
      MODE_COLD: held = {preset, centre, pump_en, iref_en, inj, start, div_clr, pfd_rstb};
      MODE_LOCK: held = {1'b0, 1'b0, 1'b0, 1'b1, 1'b1, hold_ring, hold_ring, 1'b0};
      default:   held = {1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0};
    endcase
  end

  assign controls = handed ? {preset, centre, pump_en, iref_en, inj, start, div_clr, pfd_rstb} : held;

  assign bench_out = {controls,
                      handed ? band  : band_in,
                      handed ? trim  : trim_in,
                      handed ? icp   : icp_for(band_in[5:3], ratio_in),
                      handed ? ratio : ratio_in,
                      status_state, status[0], status[1], status[2], handed};

  // pslverr is unused: every transfer of the wrapper is to a register that exists
  logic unused;
  assign unused = pslverr;

endmodule
