* xl_foot_x1: foot of a footed dynamic gate, F = 0 while CLK = 1, F precharged to 1 while CLK = 0
.subckt xl_foot_x1 CLK F VPWR VGND
XM1 F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XM2 F CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends xl_foot_x1
