// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_foot_x1 (
  input CLK,
  output F
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  assign F = ~CLK;

  specify
    // xl12_tt_025C_1v80 cell_rise and cell_fall at the middle input transition (0.15 ns)
    // and at the load nearest 4 xl_inv_1 inputs (0.008 pF for 0.00968 pF)
    (CLK => F) = (0.095, 0.053);
  endspecify
endmodule
