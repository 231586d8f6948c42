* xl_head_x2: precharge and keeper of a footed dynamic gate, X = 1 while CLK = 0, weak 1 while KB = 0, else Z;
* the precharge is two fingers of 1.0 um, twice xl_head_x1's, and the keeper is rated for four switches in series
.subckt xl_head_x2 CLK KB X VPWR VGND
XM1 X CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XM2 X CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XM3 X KB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.85
.ends xl_head_x2
