// written by python3 -m exlatt.slice
`timescale 1ns / 1ps

// Y is f of the address while CLK is high and 0 while CLK is low, and Q takes Y while G is high;
// the address must hold while CLK is high, and G opens after Y is valid and closes before Y falls
module xl_slice_paper (
  input A,
  input B,
  input C,
  input D,
  input CLK,
  input G,
  output Q
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  wire Y = CLK & ((A & B & C) | (~A & ~B & C) | (A & ~C & ~D) | (~A & ~C & ~D));
  reg IQ;

  always @(G or Y)
    if (G) IQ = Y;

  assign Q = IQ;
endmodule
