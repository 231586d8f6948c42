* xl_slice_paper: written by python3 -m exlatt.slice
.subckt xl_slice_paper A B C D CLK G Q VPWR VGND
Xhead CLK Y X VPWR VGND xl_head_x1
Xfoot CLK F VPWR VGND xl_foot_x1
Xout X Y VPWR VGND xl_inv_1
Xliteral_a A A_N VPWR VGND xl_inv_1
Xliteral_b B B_N VPWR VGND xl_inv_1
Xliteral_c C C_N VPWR VGND xl_inv_1
Xliteral_d D D_N VPWR VGND xl_inv_1
Xlattice X F A B C A_N B_N C_N D_N VPWR VGND xl_lattice_paper
Xlatch Y G Q VPWR VGND xl_latq_1
.ends xl_slice_paper
