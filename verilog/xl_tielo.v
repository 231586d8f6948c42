// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_tielo (
  output LO
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  assign LO = 1'b0;
endmodule
