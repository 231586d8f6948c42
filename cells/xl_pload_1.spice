* xl_pload_1: always-on pull-up of X, the load of a pseudo-NMOS gate; the gate is tied to VGND
.subckt xl_pload_1 X VPWR VGND
XM1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.85
.ends xl_pload_1
