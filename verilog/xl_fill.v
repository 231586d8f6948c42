module xl_fill (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);
endmodule
