package icp_case;
  localparam logic [15:0] ICP_RATIO_12 = 16'hFFFF;
  localparam logic [15:0] ICP_RATIO_16 = 16'h1B4E;  // 00 01 10 11 01 00 11 10
  localparam logic [15:0] ICP_RATIO_20 = 16'h0000;
endpackage
