* xl_and2_1: two-input AND, X = A&B; a NAND2 gives N = !(A&B) and an inverter X = !N
.subckt xl_and2_1 A B X VPWR VGND
XMNA N A NB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB NB B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA N A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPB N B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMXN X N VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMXP X N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends xl_and2_1
