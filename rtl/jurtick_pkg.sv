`timescale 1ps/1fs
// Jurtick control: shared types and tables
package jurtick_pkg;

  typedef enum logic [2:0] {
    ST_OFF    = 3'd0,
    ST_BIAS   = 3'd1,
    ST_SEARCH = 3'd2,
    ST_SETTLE = 3'd3,
    ST_TRIM   = 3'd4,
    ST_LOCK   = 3'd5,
    ST_LOCKED = 3'd6,
    ST_FAIL   = 3'd7
  } state_t;

  // ratio codes
  localparam logic [1:0] RATIO_12       = 2'b00;
  localparam logic [1:0] RATIO_16       = 2'b01;
  localparam logic [1:0] RATIO_20       = 2'b10;
  localparam logic [1:0] RATIO_RESERVED = 2'b11;

  // Pump range code against band and ratio, one 2-bit entry for each group
  // of eight bands (band[5:3]), group 0 in the low bits. A ratio's band
  // tells the corner's ring speed over its capacitance, so the fast bands
  // take the small currents. Chosen from the model bench's G of both error
  // signs at tt, ss and ff, with the carry of partial injection, to hold G
  // within 0.12 to 0.26 where the smallest code allows.
  //                                          group 7  6  5  4  3  2  1  0
  localparam logic [15:0] ICP_RATIO_12 = 16'h002B;  // 00 00 00 00 00 10 10 11
  localparam logic [15:0] ICP_RATIO_16 = 16'h000A;  // 00 00 00 00 00 00 10 10
  localparam logic [15:0] ICP_RATIO_20 = 16'h0002;  // 00 00 00 00 00 00 00 10

  function automatic logic [1:0] icp_for(input logic [2:0] band_group, input logic [1:0] ratio);
    logic [15:0] row;
    case (ratio)
      RATIO_12: row = ICP_RATIO_12;
      RATIO_20: row = ICP_RATIO_20;
      default:  row = ICP_RATIO_16;
    endcase
    return row[{band_group, 1'b0} +: 2];
  endfunction

  // Trim settling before the votes of bit b: ln(2^(b+2)) / G_min reference
  // cycles at G_min = 0.096, rounded to the nearest cycle.
  function automatic logic [5:0] trim_wait(input logic [2:0] bit_index);
    case (bit_index)
      3'd5:    return 6'd51;
      3'd4:    return 6'd43;
      3'd3:    return 6'd36;
      3'd2:    return 6'd29;
      3'd1:    return 6'd22;
      default: return 6'd14;
    endcase
  endfunction

endpackage
