// written by python3 -m exlatt.slice
`timescale 1ns / 1ps

// Y is f of the address while CLK is high and 0 while CLK is low, and Q takes Y while G is high;
// the address must hold while CLK is high, and G opens after Y is valid and closes before Y falls
// A_N to D_N carry the complements of A to D from the driver row, so the model reads A to D only
module xl_rom16x8_b0 (
  input A,
  input A_N,
  input B,
  input B_N,
  input C,
  input C_N,
  input D,
  input D_N,
  input CLK,
  input G,
  output Q
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);
  wire Y = CLK & ((~C & ~D) | (A & B & C) | (~A & ~B & C));
  reg IQ;

  always @(G or Y)
    if (G) IQ = Y;

  assign Q = IQ;
endmodule
