// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_and2_1 (
  input A,
  input B,
  output X
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  assign X = A & B;

  specify
    // xl12_tt_025C_1v80 cell_rise and cell_fall at the middle input transition (0.15 ns)
    // and at the load nearest 4 xl_inv_1 inputs (0.008 pF for 0.00968 pF)
    (A => X) = (0.170, 0.149);
    (B => X) = (0.171, 0.161);
  endspecify
endmodule
