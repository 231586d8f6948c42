* xl_rom16x8_b0: written by python3 -m exlatt.slice
* xl_rom16x8_b0_lattice: d' c b / 1 a' a / c' b' c
.subckt xl_rom16x8_b0_lattice X F A B C A_N B_N C_N D_N VPWR VGND
XMN_0_0 X D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_0 h_0_0 D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_0 v_0_0 D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_0 w_0 D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_1 X C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_1 h_0_1 C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_1 v_0_1 C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_1 h_0_0 C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_2 X B c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_2 e_0 B c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_2 v_0_2 B c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_2 h_0_1 B c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_0 v_0_0 VPWR c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_0 h_1_0 VPWR c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_0 v_1_0 VPWR c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_0 w_1 VPWR c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_1 v_0_1 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_1 h_1_1 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_1 v_1_1 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_1 h_1_0 A_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_2 v_0_2 A c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_2 e_1 A c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_2 v_1_2 A c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_2 h_1_1 A c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_0 v_1_0 C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_0 h_2_0 C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_0 F C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_0 w_2 C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_1 v_1_1 B_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_1 h_2_1 B_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_1 F B_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_1 h_2_0 B_N c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_2 v_1_2 C c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_2 e_2 C c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_2 F C c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_2 h_2_1 C c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt xl_rom16x8_b0 A A_N B B_N C C_N D D_N CLK G Q VPWR VGND
Xhead CLK Y X VPWR VGND xl_head_x1
Xfoot CLK F VPWR VGND xl_foot_x1
Xout X Y VPWR VGND xl_inv_1
Xlattice X F A B C A_N B_N C_N D_N VPWR VGND xl_rom16x8_b0_lattice
Xlatch Y G Q VPWR VGND xl_latq_1
.ends xl_rom16x8_b0
