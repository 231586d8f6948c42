module xl_inv_1 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND,
`endif
  input A,
  output Y
);
  assign Y = ~A;
endmodule
