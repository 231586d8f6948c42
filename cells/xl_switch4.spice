* xl_switch4: four-terminal switch test tile
.subckt xl_switch4 N E S W G VGND
XMN N G centre VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME E G centre VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS S G centre VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMW W G centre VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
