* xl_rom16x8_b7: written by python3 -m exlatt.slice
* xl_rom16x8_b7_lattice: c'
.subckt xl_rom16x8_b7_lattice X F C_N VGND
XMN_0_0 X C_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_0 e_0 C_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_0 F C_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_0 w_0 C_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt xl_rom16x8_b7 A A_N B B_N C C_N D D_N CLK G Q VPWR VGND
Xhead CLK Y X VPWR VGND xl_head_x1
Xfoot CLK F VPWR VGND xl_foot_x1
Xout X Y VPWR VGND xl_inv_1
Xlattice X F C_N VGND xl_rom16x8_b7_lattice
Xlatch Y G Q VPWR VGND xl_latq_1
.ends xl_rom16x8_b7
