// written by python3 -m exlatt.slice
`timescale 1ns / 1ps

// Y is f of the address while CLK is high and 0 while CLK is low; the address must hold while CLK is high
module xl_gate_paper (
  input A,
  input B,
  input C,
  input D,
  input CLK,
  output Y
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  assign Y = CLK & ((A & B & C) | (~A & ~B & C) | (A & ~C & ~D) | (~A & ~C & ~D));
endmodule
