* xl_rom16x8_b6: written by python3 -m exlatt.slice
* xl_rom16x8_b6_lattice: b d
.subckt xl_rom16x8_b6_lattice X F B D VGND
XMN_0_0 X B c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_0 h_0_0 B c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_0 F B c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_0 w_0 B c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_1 X D c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_1 e_0 D c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_1 F D c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_1 h_0_0 D c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt xl_rom16x8_b6 A A_N B B_N C C_N D D_N CLK G Q VPWR VGND
Xhead CLK Y X VPWR VGND xl_head_x1
Xfoot CLK F VPWR VGND xl_foot_x1
Xout X Y VPWR VGND xl_inv_1
Xlattice X F B D VGND xl_rom16x8_b6_lattice
Xlatch Y G Q VPWR VGND xl_latq_1
.ends xl_rom16x8_b6
