* xl_rom16x8_b3: written by python3 -m exlatt.slice
* xl_rom16x8_b3_lattice: d' b' b' d / b c' c b / c' d d' c
.subckt xl_rom16x8_b3_lattice X F B C D B_N C_N D_N VGND
XMN_0_0 X D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_0 h_0_0 D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_0 v_0_0 D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_0 w_0 D_N c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_1 X B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_1 h_0_1 B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_1 v_0_1 B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_1 h_0_0 B_N c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_2 X B_N c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_2 h_0_2 B_N c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_2 v_0_2 B_N c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_2 h_0_1 B_N c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_3 X D c_0_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_3 e_0 D c_0_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_3 v_0_3 D c_0_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_3 h_0_2 D c_0_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_0 v_0_0 B c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_0 h_1_0 B c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_0 v_1_0 B c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_0 w_1 B c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_1 v_0_1 C_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_1 h_1_1 C_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_1 v_1_1 C_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_1 h_1_0 C_N c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_2 v_0_2 C c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_2 h_1_2 C c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_2 v_1_2 C c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_2 h_1_1 C c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_3 v_0_3 B c_1_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_3 e_1 B c_1_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_3 v_1_3 B c_1_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_3 h_1_2 B c_1_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_0 v_1_0 C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_0 h_2_0 C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_0 F C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_0 w_2 C_N c_2_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_1 v_1_1 D c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_1 h_2_1 D c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_1 F D c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_1 h_2_0 D c_2_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_2 v_1_2 D_N c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_2 h_2_2 D_N c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_2 F D_N c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_2 h_2_1 D_N c_2_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_2_3 v_1_3 C c_2_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_2_3 e_2 C c_2_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_2_3 F C c_2_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_2_3 h_2_2 C c_2_3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt xl_rom16x8_b3 A A_N B B_N C C_N D D_N CLK G Q VPWR VGND
Xhead CLK Y X VPWR VGND xl_head_x1
Xfoot CLK F VPWR VGND xl_foot_x1
Xout X Y VPWR VGND xl_inv_1
Xlattice X F B C D B_N C_N D_N VGND xl_rom16x8_b3_lattice
Xlatch Y G Q VPWR VGND xl_latq_1
.ends xl_rom16x8_b3
