// written by python3 -m exlatt.views.verilog
`timescale 1ns / 1ps

module xl_fill (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);
endmodule
