* xl_rom16x8_b4: written by python3 -m exlatt.slice
* xl_rom16x8_b4_lattice: c c d / d b b
.subckt xl_rom16x8_b4_lattice X F B C D VGND
XMN_0_0 X C c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_0 h_0_0 C c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_0 v_0_0 C c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_0 w_0 C c_0_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_1 X C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_1 h_0_1 C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_1 v_0_1 C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_1 h_0_0 C c_0_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_0_2 X D c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_0_2 e_0 D c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_0_2 v_0_2 D c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_0_2 h_0_1 D c_0_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_0 v_0_0 D c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_0 h_1_0 D c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_0 F D c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_0 w_1 D c_1_0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_1 v_0_1 B c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_1 h_1_1 B c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_1 F B c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_1 h_1_0 B c_1_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_1_2 v_0_2 B c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME_1_2 e_1 B c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS_1_2 F B c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW_1_2 h_1_1 B c_1_2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt xl_rom16x8_b4 A A_N B B_N C C_N D D_N CLK G Q VPWR VGND
Xhead CLK Y X VPWR VGND xl_head_x1
Xfoot CLK F VPWR VGND xl_foot_x1
Xout X Y VPWR VGND xl_inv_1
Xlattice X F B C D VGND xl_rom16x8_b4_lattice
Xlatch Y G Q VPWR VGND xl_latq_1
.ends xl_rom16x8_b4
