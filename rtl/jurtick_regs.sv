`timescale 1ps/1fs
// APB register block on pclk. Settings leave as registered levels and reach
// the REF domain through two-flop synchronisers, where the sequencer takes
// them over once they stand still. Status comes back the same way and is
// taken once two samples agree. An access outside the four registers is
// answered with PSLVERR and reads zero, and a write there, or of the
// reserved ratio code, is refused with PSLVERR and sets ERR. REF activity is
// watched on pclk by a ping that only REF edges can send back.
module jurtick_regs
  import jurtick_pkg::*;
#(
  parameter int REF_TIMEOUT = 32
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  // reserved bits of every register are ignored on a write
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] prdata,
  output logic        pslverr,

  output logic        cfg_enable,
  output logic [1:0]  cfg_ratio,
  output logic        cfg_band_manual,
  output logic [5:0]  cfg_band,
  output logic        cfg_trim_manual,
  output logic [5:0]  cfg_trim,
  output logic        cfg_restart,

  input  logic [5:0]  band_in_use,
  input  logic [5:0]  trim_in_use,
  input  logic [2:0]  state_in,
  input  logic        lol_toggle,
  input  logic        lor,
  output logic        ref_ping,
  input  logic        ref_echo,
  output logic        ref_lost
);

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_BAND   = 4'd1;
  localparam logic [3:0] ADDR_TRIM   = 4'd2;
  localparam logic [3:0] ADDR_STATUS = 4'd3;

  logic       enable;
  logic [1:0] ratio;
  logic       band_manual;
  logic       trim_manual;
  logic [5:0] band_override;
  logic [5:0] trim_override;
  logic       err;
  logic       lol_sticky;
  logic       lor_sticky;

  // status from the REF and DIVCK domains
  logic [14:0] status_s;
  logic [14:0] status_prev;
  logic [14:0] status;
  logic        lol_s;
  logic        lol_prev;
  logic        lor_s;
  logic        echo_s;
  logic        answered;
  logic [5:0]  ref_idle;
  logic [5:0]  ref_idle_next;

  jurtick_sync #(.WIDTH(15), .RESET_VALUE(15'd0)) u_status_sync (
    .clk(pclk), .rst_n(presetn), .d({band_in_use, trim_in_use, state_in}), .q(status_s));
  jurtick_sync #(.WIDTH(1)) u_lol_sync (.clk(pclk), .rst_n(presetn), .d(lol_toggle), .q(lol_s));
  jurtick_sync #(.WIDTH(1)) u_lor_sync (.clk(pclk), .rst_n(presetn), .d(lor), .q(lor_s));
  jurtick_sync #(.WIDTH(1)) u_echo_sync (.clk(pclk), .rst_n(presetn), .d(ref_echo), .q(echo_s));

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      status_prev <= '0;
      status      <= '0;
      lol_prev    <= 1'b0;
    end else begin
      status_prev <= status_s;
      if (status_s == status_prev)
        status <= status_s;
      lol_prev    <= lol_s;
    end
  end

  // REF activity
  // The ping crosses to REF and back through two flops each way and is
  // turned over once it is back, so only REF edges can answer it, whatever
  // the ratio or phase of the two clocks. A round trip takes at most two
  // REF and three pclk periods, so 32 pclk periods without an answer mean
  // REF is lost for any pclk up to 3 GHz.
  assign answered      = (echo_s == ref_ping);
  assign ref_idle_next = answered ? '0 : (ref_idle == 6'(REF_TIMEOUT) ? ref_idle : ref_idle + 6'd1);

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      ref_ping <= 1'b0;
      ref_idle <= '0;
      ref_lost <= 1'b0;
    end else begin
      if (answered)
        ref_ping <= !ref_ping;
      ref_idle <= ref_idle_next;
      ref_lost <= (ref_idle_next == 6'(REF_TIMEOUT));
    end
  end

  logic [5:0] band_status;
  logic [5:0] trim_status;
  logic [2:0] state_status;
  logic       locked;
  logic       cal_fail;

  assign {band_status, trim_status, state_status} = status;
  assign locked   = (state_status == ST_LOCKED);
  assign cal_fail = (state_status == ST_FAIL);

  // register access
  // PRDATA and PSLVERR are registered in the setup phase, so they are valid
  // through the access phase with no wait state.
  logic unknown;
  logic refused;
  logic write;
  logic [15:0] read_value;

  assign unknown = (paddr > ADDR_STATUS);
  assign refused = unknown || ((paddr == ADDR_CTRL) && (pwdata[3:2] == RATIO_RESERVED));
  assign write   = psel && penable && pwrite;

  always_comb begin
    case (paddr)
      ADDR_CTRL:   read_value = {10'b0, trim_manual, band_manual, ratio, 1'b0, enable};
      ADDR_BAND:   read_value = {10'b0, band_status};
      ADDR_TRIM:   read_value = {10'b0, trim_status};
      ADDR_STATUS: read_value = {5'b0, state_status, 2'b0, err, !ref_lost, cal_fail,
                                 lor_sticky, lol_sticky, locked};
      default:     read_value = '0;
    endcase
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      prdata        <= '0;
      pslverr       <= 1'b0;
      enable        <= 1'b1;
      ratio         <= RATIO_16;
      band_manual   <= 1'b0;
      trim_manual   <= 1'b0;
      band_override <= 6'd32;
      trim_override <= 6'd32;
      cfg_restart   <= 1'b0;
      err           <= 1'b0;
      lol_sticky    <= 1'b0;
      lor_sticky    <= 1'b0;
    end else begin
      pslverr <= psel && !penable && (pwrite ? refused : unknown);
      if (psel && !penable && !pwrite)
        prdata <= read_value;

      if (lol_s != lol_prev)
        lol_sticky <= 1'b1;
      if (lor_s || ref_lost)
        lor_sticky <= 1'b1;

      if (write && refused) begin
        err <= 1'b1;
      end else if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable      <= pwdata[0];
            ratio       <= pwdata[3:2];
            band_manual <= pwdata[4];
            trim_manual <= pwdata[5];
            if (pwdata[1])
              cfg_restart <= !cfg_restart;
          end
          ADDR_BAND: band_override <= pwdata[5:0];
          ADDR_TRIM: trim_override <= pwdata[5:0];
          ADDR_STATUS: begin
            if (pwdata[1]) lol_sticky <= 1'b0;
            if (pwdata[2]) lor_sticky <= 1'b0;
            if (pwdata[5]) err        <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // settings towards the REF domain
  // An override value only counts while its manual bit is set, so writing it
  // in automatic mode does not restart the loop.
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      cfg_enable      <= 1'b1;
      cfg_ratio       <= RATIO_16;
      cfg_band_manual <= 1'b0;
      cfg_band        <= 6'd32;
      cfg_trim_manual <= 1'b0;
      cfg_trim        <= 6'd32;
    end else begin
      cfg_enable      <= enable;
      cfg_ratio       <= ratio;
      cfg_band_manual <= band_manual;
      cfg_band        <= band_manual ? band_override : 6'd32;
      cfg_trim_manual <= trim_manual;
      cfg_trim        <= trim_manual ? trim_override : 6'd32;
    end
  end

endmodule
