// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_head_x2 (
  input CLK,
  input KB,
  output X
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  assign X = (CLK & KB) ? 1'bz : ~(CLK & KB);

  specify
    // xl12_tt_025C_1v80 the enable arcs' delay tables at the middle input transition (0.15 ns)
    // and at the load nearest 4 xl_inv_1 inputs (0.008 pF for 0.00968 pF)
    // each enable delay stands for every edge of its path, as the model gives no disable delay
    (CLK => X) = 0.063;
    (KB => X) = 0.874;
  endspecify
endmodule
