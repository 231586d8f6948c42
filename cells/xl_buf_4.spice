* xl_buf_4: buffer, X = A; an input inverter gives AN = !A, and four fingers drive X = !AN
.subckt xl_buf_4 A X VPWR VGND
XM1 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 AN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM3 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM4 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM5 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM6 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM7 X AN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM8 X AN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM9 X AN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM10 X AN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends xl_buf_4
