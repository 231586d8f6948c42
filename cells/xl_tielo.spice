* xl_tielo: constant 0 on LO, which drives no gate; a diode-connected pfet holds PH high under the nfet's gate
.subckt xl_tielo LO VPWR VGND
XMN LO PH VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP PH PH VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.15
.ends xl_tielo
