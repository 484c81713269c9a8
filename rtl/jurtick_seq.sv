`timescale 1ps/1fs
// Start-up sequencer, band search, trim and lock detector, clocked by REF.
// BIAS starts the ring and waits for DIVCK, SEARCH picks the band by a SAR
// on LEAD and a count of DIVCK falls with the pump off and VCTRL at VPRE,
// SETTLE moves VCTRL to the band's centre (VCEN) and closes the loop until
// WIN holds, TRIM nulls the pump mismatch by a second SAR on LEAD, and LOCK
// waits for 64 cycles of WIN in a row. Every analog control changes on REF
// falling, so a restart is always released by the mux's flop on a REF rising
// edge, and LEAD and WIN are read on REF falling, well after the PFD has made
// them.
module jurtick_seq
  import jurtick_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cfg_rst_n,
  input  logic       lead,
  input  logic       win,
  input  logic [2:0] divck_gray,
  input  logic [2:0] divck_fall_gray,

  input  logic       cfg_enable,
  input  logic [1:0] cfg_ratio,
  input  logic       cfg_band_manual,
  input  logic [5:0] cfg_band,
  input  logic       cfg_trim_manual,
  input  logic [5:0] cfg_trim,
  input  logic       cfg_restart,

  output logic       preset,
  output logic       centre,
  output logic       pump_en,
  output logic       iref_en,
  output logic       inj,
  output logic       start,
  output logic       div_clr,
  output logic       pfd_rstb,
  output logic [5:0] band,
  output logic [5:0] trim,
  output logic [1:0] icp,
  output logic [1:0] ratio,
  output state_t     state,
  output logic       lol_toggle
);

  localparam int CFG_BITS = 17;

  // configuration taken over once it has stood still for a cycle
  logic [CFG_BITS-1:0] cfg_now;
  logic [CFG_BITS-1:0] cfg_prev;
  logic [CFG_BITS-1:0] cfg_used;
  logic                restart_prev;
  logic                restart_req;
  logic                enable;
  logic                band_manual;
  logic                trim_manual;
  logic [5:0]          band_value;
  logic [5:0]          trim_value;

  assign cfg_now = {cfg_enable, cfg_ratio, cfg_band_manual, cfg_band, cfg_trim_manual, cfg_trim};
  assign {enable, ratio, band_manual, band_value, trim_manual, trim_value} = cfg_used;

  always_ff @(posedge clk or negedge cfg_rst_n) begin
    if (!cfg_rst_n) begin
      cfg_prev     <= {1'b1, RATIO_16, 1'b0, 6'd32, 1'b0, 6'd32};
      cfg_used     <= {1'b1, RATIO_16, 1'b0, 6'd32, 1'b0, 6'd32};
      restart_prev <= 1'b0;
      restart_req  <= 1'b0;
    end else begin
      cfg_prev     <= cfg_now;
      restart_prev <= cfg_restart;
      restart_req  <= 1'b0;
      if (cfg_now == cfg_prev && cfg_now != cfg_used) begin
        cfg_used    <= cfg_now;
        restart_req <= 1'b1;
      end
      if (cfg_restart != restart_prev)
        restart_req <= 1'b1;
    end
  end

  // LEAD and WIN on REF falling
  // They settle within about 1 ns of a REF rising edge and hold until the
  // next one, so this is a timed path and needs no synchroniser.
  logic lead_fall;
  logic win_fall;

  always_ff @(negedge clk or negedge cfg_rst_n) begin
    if (!cfg_rst_n) begin
      lead_fall <= 1'b0;
      win_fall  <= 1'b0;
    end else begin
      lead_fall <= lead;
      win_fall  <= win;
    end
  end

  // DIVCK edges
  logic [2:0] divck_bin;
  logic [2:0] divck_prev;
  logic [2:0] divck_delta;
  logic [1:0] divck_edges;
  logic [3:0] divck_sum;

  assign divck_bin   = {divck_gray[2], divck_gray[2] ^ divck_gray[1], ^divck_gray};
  assign divck_delta = divck_bin - divck_prev;
  assign divck_sum   = {2'b0, divck_edges} + {1'b0, divck_delta};

  // DIVCK falls in a search vote
  logic [2:0] fall_bin;
  logic [2:0] fall_base;
  logic [2:0] vote_falls;

  assign fall_bin   = {divck_fall_gray[2], divck_fall_gray[2] ^ divck_fall_gray[1], ^divck_fall_gray};
  assign vote_falls = fall_bin - fall_base;

  // sequencer registers
  logic [8:0]  count;
  logic [1:0]  retries;
  logic        iref_retry;
  logic        lost;
  logic        relock;
  logic [1:0]  phase;
  logic        first_vote;
  logic [1:0]  vote;
  logic [1:0]  slow;
  logic [2:0]  sar_bit;
  logic [6:0]  win_run;
  logic [15:0] win_history;
  logic [5:0]  trim_count;
  logic [3:0]  trim_slow;
  logic        trim_check;
  logic        end_pull;
  logic        pulling;
  logic        centring;

  logic [5:0]  band_d;
  logic [5:0]  trim_d;

  // decisions of this cycle
  logic       bias_done;
  logic       bias_timeout;
  logic       vote_in;
  logic       vote_fast;
  logic [1:0] slow_sum;
  logic       search_bit_done;
  logic       search_bit_slow;
  logic       search_end_pull;
  logic       settled;
  logic       end_code_pulling;
  logic [5:0] trim_votes_end;
  logic [3:0] trim_slow_sum;
  logic       trim_bit_done;
  logic       trim_bit_slow;
  logic       trim_end_fails;
  logic       locked_now;
  logic [4:0] win_lows;
  logic       loss;
  logic [5:0] sar_mask;
  logic [5:0] trim_mask;

  assign bias_done    = (state == ST_BIAS) && (count >= 9'd8) && (divck_edges == 2'd3);
  assign bias_timeout = (state == ST_BIAS) && (count == 9'd15) && !bias_done;

  // A vote's LEAD reaches lead_fall in the phase-0 cycle of the next vote.
  assign vote_in         = (state == ST_SEARCH) && (phase == 2'd0) && !first_vote;

  // Frequency check of a vote. The PFD ignores the ring until half a cycle
  // after the restart, so on a ring about twice too fast it misses the first
  // count's edge, and the second, pushed out by the backup edge, can land just
  // after the compared REF edge and read slow. Two DIVCK falls from the REF
  // edge before the restart to the compared one mean that a whole count of
  // N ring cycles ended before the compared edge, so that vote is fast
  // whatever LEAD says.
  assign vote_fast       = (vote_falls >= 3'd2);
  assign slow_sum        = slow + {1'b0, lead_fall && !vote_fast};
  assign search_bit_done = vote_in && (vote == 2'd2);
  assign search_bit_slow = (slow_sum >= 2'd2);
  assign search_end_pull = (band_d == 6'd0 && search_bit_slow) || (band_d == 6'd63 && !search_bit_slow);
  assign sar_mask        = 6'd1 << sar_bit;

  assign settled = (state == ST_SETTLE) && win_fall && (win_run >= 7'd7);

  // An end code with LEAD still pointing past it may only be pulling in from
  // VPRE, so its retries keep pumping in SETTLE rather than searching again.
  // CAL_FAIL then means the code failed at the end of its control range.
  // A search that ends on an end code with its last vote pointing past it
  // leaves a residual far beyond the injection range, and the pull-in from
  // VPRE rings, so LEAD alone can't tell it apart from a failure there.
  assign end_code_pulling = end_pull || (band == 6'd0 && lead_fall) || (band == 6'd63 && !lead_fall);

  // A larger TRIM gives more DN current, because the trim DAC adds to the
  // pump's P replica that the DN bias follows. A ring that stays late (LEAD
  // high) therefore has too much DN, and the trial bit is cleared.
  assign trim_votes_end = trim_wait(sar_bit) + (sar_bit >= 3'd3 ? 6'd7 : 6'd9);
  assign trim_slow_sum  = trim_slow + {3'b0, lead_fall};
  assign trim_bit_done  = (state == ST_TRIM) && (trim_count == trim_votes_end);
  assign trim_bit_slow  = (sar_bit >= 3'd3) ? (trim_slow_sum > 4'd4) : (trim_slow_sum > 4'd5);
  assign trim_mask      = 6'd1 << sar_bit;

  // A trim that ends at an end code is voted once more there, and fails if
  // LEAD still asks to go past it.
  assign trim_end_fails = (trim == 6'd63 && !trim_bit_slow) || (trim == 6'd0 && trim_bit_slow);

  assign locked_now = (state == ST_LOCK) && win_fall && (win_run >= 7'd63);

  always_comb begin
    win_lows = '0;
    for (int i = 0; i < 15; i++)
      win_lows = win_lows + {4'b0, !win_history[i]};
    win_lows = win_lows + {4'b0, !win_fall};
  end

  assign loss = (state == ST_LOCKED) && (win_lows >= 5'd8);

  // band and trim
  // They keep their values through loss of reference, so the ring holds its
  // frequency while the sequencer is held in reset.
  always_comb begin
    band_d = band;
    trim_d = trim;

    // BIAS runs the fastest band, so DIVCK shows soonest on a slow ring
    if (state == ST_BIAS && count == 9'd0)
      band_d = 6'd0;
    if (bias_done) begin
      band_d = band_manual ? band_value : 6'd32;
      trim_d = trim_manual ? trim_value : 6'd32;
    end
    if (search_bit_done) begin
      band_d = search_bit_slow ? (band & ~sar_mask) : band;
      if (sar_bit != 3'd0)
        band_d = band_d | (sar_mask >> 1);
    end
    if (trim_bit_done && !trim_check) begin
      trim_d = trim_bit_slow ? (trim & ~trim_mask) : trim;
      if (sar_bit != 3'd0)
        trim_d = trim_d | (trim_mask >> 1);
    end
    if (loss && lost && !band_manual) begin
      band_d = 6'd32;
      trim_d = trim_manual ? trim_value : 6'd32;
    end
  end

  always_ff @(posedge clk or negedge cfg_rst_n) begin
    if (!cfg_rst_n) begin
      band <= 6'd32;
      trim <= 6'd32;
      icp  <= 2'b01;
    end else begin
      band <= band_d;
      trim <= trim_d;
      icp  <= icp_for(band_d[5:3], ratio);
    end
  end

  // state machine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= ST_OFF;
      count       <= '0;
      retries     <= '0;
      iref_retry  <= 1'b0;
      lost        <= 1'b0;
      relock      <= 1'b0;
      phase       <= '0;
      first_vote  <= 1'b1;
      vote        <= '0;
      slow        <= '0;
      sar_bit     <= 3'd5;
      win_run     <= '0;
      win_history <= '1;
      trim_count  <= '0;
      trim_slow   <= '0;
      trim_check  <= 1'b0;
      end_pull    <= 1'b0;
      pulling     <= 1'b0;
      centring    <= 1'b0;
      divck_prev  <= '0;
      divck_edges <= '0;
      fall_base   <= '0;
      lol_toggle  <= 1'b0;
    end else if (restart_req) begin
      state      <= ST_OFF;
      count      <= '0;
      retries    <= '0;
      iref_retry <= 1'b0;
      lost       <= 1'b0;
    end else begin
      count       <= count + 9'd1;
      divck_prev  <= divck_bin;
      divck_edges <= (divck_sum >= 4'd3) ? 2'd3 : divck_sum[1:0];
      win_run     <= win_fall ? (win_run == 7'd127 ? win_run : win_run + 7'd1) : 7'd0;

      unique case (state)
        ST_OFF: begin
          if (enable) begin
            state      <= ST_BIAS;
            count      <= '0;
            iref_retry <= 1'b0;
          end
        end

        ST_BIAS: begin
          if (count <= 9'd4)
            divck_edges <= '0;
          if (bias_done) begin
            count    <= '0;
            relock   <= 1'b0;
            win_run  <= '0;
            end_pull <= 1'b0;
            if (band_manual) begin
              state    <= ST_SETTLE;
              pulling  <= 1'b1;
              centring <= 1'b1;
            end else begin
              state      <= ST_SEARCH;
              phase      <= '0;
              first_vote <= 1'b1;
              vote       <= '0;
              slow       <= '0;
              sar_bit    <= 3'd5;
            end
          end else if (bias_timeout) begin
            count <= '0;
            if (retries == 2'd2) begin
              state <= ST_FAIL;
            end else begin
              retries    <= retries + 2'd1;
              iref_retry <= 1'b1;
            end
          end
        end

        ST_SEARCH: begin
          phase <= (phase == 2'd2) ? 2'd0 : phase + 2'd1;
          if (phase == 2'd0)
            first_vote <= 1'b0;

          // count taken on the last REF edge, with the ring held
          if (phase == 2'd1)
            fall_base <= fall_bin;
          if (vote_in) begin
            if (vote == 2'd2) begin
              vote <= '0;
              slow <= '0;
              if (sar_bit == 3'd0) begin
                state    <= ST_SETTLE;
                count    <= '0;
                relock   <= 1'b0;
                win_run  <= '0;
                end_pull <= search_end_pull;
                pulling  <= 1'b1;
                centring <= 1'b1;
              end else begin
                sar_bit <= sar_bit - 3'd1;
              end
            end else begin
              vote <= vote + 2'd1;
              slow <= slow_sum;
            end
          end
        end

        ST_SETTLE: begin
          if (count == 9'd1)
            centring <= 1'b0;
          if (pulling && count[1:0] == 2'd3 && win_fall) begin
            pulling <= 1'b0;
            count   <= '0;
            win_run <= '0;
          end else if (settled) begin
            count   <= '0;
            win_run <= '0;
            if (relock || trim_manual) begin
              state <= ST_LOCK;
            end else begin
              state      <= ST_TRIM;
              sar_bit    <= 3'd5;
              trim_count <= '0;
              trim_slow  <= '0;
              trim_check <= 1'b0;
            end
          end else if (count == 9'd63) begin
            count   <= '0;
            win_run <= '0;
            if (retries == 2'd2) begin
              state <= ST_FAIL;
            end else begin
              retries <= retries + 2'd1;
              if (!end_code_pulling) begin
                state      <= ST_BIAS;
                iref_retry <= 1'b0;
              end
            end
          end
        end

        ST_TRIM: begin
          trim_count <= trim_count + 6'd1;
          if (trim_count >= trim_wait(sar_bit))
            trim_slow <= trim_slow_sum;
          if (trim_bit_done) begin
            trim_count <= '0;
            trim_slow  <= '0;
            if (trim_check) begin
              if (trim_end_fails) state <= ST_FAIL;
              else                state <= ST_LOCK;
              count   <= '0;
              win_run <= '0;
            end else if (sar_bit != 3'd0) begin
              sar_bit <= sar_bit - 3'd1;
            end else if (trim_d == 6'd0 || trim_d == 6'd63) begin
              trim_check <= 1'b1;
            end else begin
              state   <= ST_LOCK;
              count   <= '0;
              win_run <= '0;
            end
          end
        end

        ST_LOCK: begin
          if (locked_now) begin
            state       <= ST_LOCKED;
            retries     <= '0;
            win_history <= '1;
          end else if (count == 9'd255) begin
            count <= '0;
            if (retries == 2'd2) begin
              state <= ST_FAIL;
            end else begin
              state      <= ST_BIAS;
              retries    <= retries + 2'd1;
              iref_retry <= 1'b0;
            end
          end
        end

        ST_LOCKED: begin
          win_history <= {win_history[14:0], win_fall};
          if (loss) begin
            lol_toggle <= !lol_toggle;
            count      <= '0;
            win_run    <= '0;
            if (!lost || band_manual) begin
              state   <= ST_SETTLE;
              lost    <= 1'b1;
              relock  <= 1'b1;
              pulling <= 1'b1;
            end else begin
              state      <= ST_SEARCH;
              lost       <= 1'b0;
              phase      <= '0;
              first_vote <= 1'b1;
              vote       <= '0;
              slow       <= '0;
              sar_bit    <= 3'd5;
            end
          end
        end

        ST_FAIL: ;

        default: state <= ST_OFF;
      endcase
    end
  end

  // analog controls, launched on REF falling
  logic preset_d, centre_d, pump_en_d, iref_en_d, inj_d, start_d, div_clr_d, pfd_rstb_d;

  always_comb begin
    preset_d   = 1'b0;
    centre_d   = 1'b0;
    pump_en_d  = 1'b0;
    iref_en_d  = 1'b1;
    inj_d      = 1'b0;
    start_d    = 1'b0;
    div_clr_d  = 1'b0;
    pfd_rstb_d = 1'b0;
    unique case (state)
      ST_OFF: begin
        if (!enable) begin
          iref_en_d = 1'b0;
          preset_d  = 1'b1;
          start_d   = 1'b1;
          div_clr_d = 1'b1;
        end
      end
      ST_BIAS: begin
        preset_d  = 1'b1;
        iref_en_d = !(iref_retry && count < 9'd4);
        start_d   = (count < 9'd4);
        div_clr_d = (count < 9'd4);
      end
      // A vote takes three cycles: START and CLR high across one REF edge,
      // the ring released on the next, and the PFD let go half a cycle later
      // so it skips that edge, which has no ring edge to pair with. DIVCK
      // falls are counted from the REF edge before the release to the
      // compared one.
      ST_SEARCH: begin
        preset_d   = 1'b1;
        inj_d      = 1'b1;
        start_d    = (phase == 2'd0);
        div_clr_d  = (phase == 2'd0);
        pfd_rstb_d = (phase == 2'd2);
      end
      // The ring restarts on a REF edge that has no ring edge to pair with,
      // so the PFD stays cleared through it, as in every search vote.
      // Every SETTLE begins with a pull-in: the ring restarts every four
      // cycles and the pump takes two compares between restarts, so it
      // follows the frequency error and not the phase that piles up outside
      // the injection range. Once the first compare after a restart is
      // inside WIN, the count starts again and the ring restarts once more
      // with injection on.
      // INJ stays low through the pull-in. A REF edge that comes before the
      // window opens cuts the ring's previous edge short in the first stage,
      // which then fights its own window tap, and the ring stands still until
      // REF falls, half a reference period of phase.
      // Coming from VPRE, VCTRL is first moved to VCEN, about half a band step
      // slower, and let go as the pump takes its first compare. A relock,
      // a pull-in restart or a retry that keeps pumping starts from where
      // the pump left VCTRL.
      ST_SETTLE: begin
        inj_d    = !pulling;
        centre_d = centring && (count < 9'd2);
        if (pulling) begin
          start_d    = (count[1:0] == 2'd0);
          div_clr_d  = (count[1:0] == 2'd0);
          pump_en_d  = count[1];
          pfd_rstb_d = count[1];
        end else begin
          start_d    = (count == 9'd0);
          div_clr_d  = (count == 9'd0);
          pump_en_d  = (count >= 9'd2);
          pfd_rstb_d = (count >= 9'd2);
        end
      end
      ST_TRIM, ST_LOCK, ST_LOCKED: begin
        pump_en_d  = 1'b1;
        inj_d      = 1'b1;
        pfd_rstb_d = 1'b1;
      end
      ST_FAIL: begin
        preset_d = 1'b1;
        inj_d    = 1'b1;
      end
      default: ;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset   <= 1'b0;
      centre   <= 1'b0;
      pump_en  <= 1'b0;
      iref_en  <= 1'b1;
      inj      <= 1'b0;
      start    <= 1'b0;
      div_clr  <= 1'b0;
      pfd_rstb <= 1'b0;
    end else begin
      preset   <= preset_d;
      centre   <= centre_d;
      pump_en  <= pump_en_d;
      iref_en  <= iref_en_d;
      inj      <= inj_d;
      start    <= start_d;
      div_clr  <= div_clr_d;
      pfd_rstb <= pfd_rstb_d;
    end
  end

  // checks
  always_ff @(posedge clk) begin
    assert (!$isunknown(state));
    assert (!(preset && pump_en));
    assert (!(centre && preset));
    assert (!(centre && pump_en));
  end

  assert property (@(posedge clk) !(state == ST_SEARCH && pump_en));
  assert property (@(posedge clk) !(start && pump_en));

endmodule
