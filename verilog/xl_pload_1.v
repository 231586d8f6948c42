// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_pload_1 (
  output X
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  pullup (X);
endmodule
