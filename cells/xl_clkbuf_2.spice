* xl_clkbuf_2: clock buffer, X = A; an input inverter gives AN = !A, and two fingers drive X = !AN
* both pfets are about three times as wide as their nfets, so that the rise and fall delays of A to X agree
.subckt xl_clkbuf_2 A X VPWR VGND
XM1 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XM2 AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15
XM3 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 X AN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XM6 X AN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends xl_clkbuf_2
