* xl_foot_x1: foot of a footed dynamic gate, F = 0 while CLK = 1, else Z
.subckt xl_foot_x1 CLK F VPWR VGND
XM1 F CLK VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends xl_foot_x1
