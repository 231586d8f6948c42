* xl_inv_1: inverter, Y = !A
.subckt xl_inv_1 A Y VPWR VGND
XM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends xl_inv_1
