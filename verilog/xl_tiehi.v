// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_tiehi (
  output HI
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  assign HI = 1'b1;
endmodule
