* xl_rom16x8_b2: written by python3 -m exlatt.slice
* xl_rom16x8_b2_lattice: a b' / a a' / b d' / 1 c'
.subckt xl_rom16x8_b2_lattice X F A B A_N B_N C_N D_N VPWR VGND
XMN_0_0 X A c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_0 h_0_0 A c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_0 v_0_0 A c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_0 w_0 A c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_1 X B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_1 e_0 B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_1 v_0_1 B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_1 h_0_0 B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_0 v_0_0 A c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_0 h_1_0 A c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_0 v_1_0 A c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_0 w_1 A c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_1 v_0_1 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_1 e_1 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_1 v_1_1 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_1 h_1_0 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_0 v_1_0 B c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_0 h_2_0 B c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_0 v_2_0 B c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_0 w_2 B c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_1 v_1_1 D_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_1 e_2 D_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_1 v_2_1 D_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_1 h_2_0 D_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_3_0 v_2_0 VPWR c_3_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_3_0 h_3_0 VPWR c_3_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_3_0 F VPWR c_3_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_3_0 w_3 VPWR c_3_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_3_1 v_2_1 C_N c_3_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_3_1 e_3 C_N c_3_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_3_1 F C_N c_3_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_3_1 h_3_0 C_N c_3_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt xl_rom16x8_b2 A A_N B B_N C C_N D D_N CLK G Q VPWR VGND
Xhead CLK Y X VPWR VGND xl_head_x2
Xfoot CLK F VPWR VGND xl_foot_x1
Xout X Y VPWR VGND xl_inv_1
Xlattice X F A B A_N B_N C_N D_N VPWR VGND xl_rom16x8_b2_lattice
Xlatch Y G Q VPWR VGND xl_latq_1
.ends xl_rom16x8_b2
