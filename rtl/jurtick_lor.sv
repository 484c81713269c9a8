`timescale 1ps/1fs
// Loss-of-reference detector, clocked by DIVCK. A Gray count of REF edges is
// taken into the DIVCK domain, and two DIVCK periods without a change raise
// LOR. While the pump is off we allow eight periods, because the band search
// tries bands far from the target and DIVCK may run at several times REF.
// LOR clears once REF has moved in 16 DIVCK periods with no gap of eight
// between them. Gray counts of DIVCK rising and falling edges go the other
// way, so the sequencer can see that the ring runs and how fast.
module jurtick_lor (
  input  logic       divck,
  input  logic       por_n,
  input  logic [2:0] ref_gray,
  input  logic       pump_on,
  output logic       lor,
  output logic [2:0] divck_gray,
  output logic [2:0] divck_fall_gray
);

  localparam logic [3:0] GAP_PUMP_ON  = 4'd2;
  localparam logic [3:0] GAP_PUMP_OFF = 4'd8;

  logic       rst_n;
  logic [2:0] ref_gray_s;
  logic [2:0] ref_gray_d;
  logic       pump_on_s;
  logic [3:0] gap;
  logic [3:0] gap_next;
  logic [3:0] good;
  logic [2:0] divck_count;
  logic [2:0] fall_count;
  logic       moved;

  jurtick_reset_sync u_rst (.clk(divck), .arst_n(por_n), .rst_n(rst_n));

  jurtick_sync #(.WIDTH(3)) u_ref_sync (.clk(divck), .rst_n(rst_n), .d(ref_gray), .q(ref_gray_s));
  jurtick_sync #(.WIDTH(1)) u_pump_sync (.clk(divck), .rst_n(rst_n), .d(pump_on), .q(pump_on_s));

  // REF edges seen since the last DIVCK edge
  assign moved    = (ref_gray_s != ref_gray_d);
  assign gap_next = moved ? 4'd0 : (gap == 4'hf ? gap : gap + 4'd1);

  always_ff @(posedge divck or negedge rst_n) begin
    if (!rst_n) begin
      ref_gray_d <= '0;
      gap        <= '0;
      good       <= '0;
      lor        <= 1'b0;
    end else begin
      ref_gray_d <= ref_gray_s;
      gap        <= gap_next;

      if (!lor) begin
        good <= '0;
        if (gap_next >= (pump_on_s ? GAP_PUMP_ON : GAP_PUMP_OFF))
          lor <= 1'b1;
      end else if (gap_next >= GAP_PUMP_OFF) begin
        good <= '0;
      end else if (moved) begin
        if (good == 4'd15) begin
          lor  <= 1'b0;
          good <= '0;
        end else begin
          good <= good + 4'd1;
        end
      end
    end
  end

  // DIVCK edge count, in Gray code for the crossing
  always_ff @(posedge divck or negedge rst_n) begin
    if (!rst_n) begin
      divck_count <= '0;
      divck_gray  <= '0;
    end else begin
      divck_count <= divck_count + 3'd1;
      divck_gray  <= (divck_count + 3'd1) ^ ((divck_count + 3'd1) >> 1);
    end
  end

  // DIVCK fall count, in Gray code for the search's frequency check
  // Every divider count has exactly one fall, wherever DIVCK rests while the
  // ring is held, so falls count ring cycles of N where rises might not.
  always_ff @(negedge divck or negedge rst_n) begin
    if (!rst_n) begin
      fall_count      <= '0;
      divck_fall_gray <= '0;
    end else begin
      fall_count      <= fall_count + 3'd1;
      divck_fall_gray <= (fall_count + 3'd1) ^ ((fall_count + 3'd1) >> 1);
    end
  end

endmodule
