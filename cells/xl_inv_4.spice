* xl_inv_4: inverter of four fingers, Y = !A
.subckt xl_inv_4 A Y VPWR VGND
XM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM5 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM6 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM7 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM8 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends xl_inv_4
