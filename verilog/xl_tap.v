module xl_tap (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);
endmodule
