// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_latq_1 (
  input D,
  input G,
  output Q
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  reg IQ;

  always @(G or D)
    if (G) IQ = D;

  assign Q = IQ;

  specify
    // xl12_tt_025C_1v80 cell_rise and cell_fall at the middle input transition (0.15 ns)
    // and at the load nearest 4 xl_inv_1 inputs (0.008 pF for 0.00968 pF)
    (D => Q) = (0.211, 0.316);
    (posedge G => (Q +: D)) = (0.201, 0.321);
    // the larger of rise_constraint and fall_constraint at the middle transitions of G (0.15 ns) and D (0.15 ns)
    $setuphold(negedge G, D, 0.192, -0.132);
  endspecify
endmodule
