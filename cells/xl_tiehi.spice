* xl_tiehi: constant 1 on HI, which drives no gate; a diode-connected nfet holds NL low under the pfet's gate
.subckt xl_tiehi HI VPWR VGND
XMN NL NL VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI NL VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends xl_tiehi
