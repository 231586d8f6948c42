* xl_latq_1: positive-level latch, Q = D while G = 1, held while G = 0
* GB = !G; a clocked inverter drives M = !D while G is high, a second one holds M from N = !M while G is low,
* and the output inverter gives Q = !M, so Q stays off the storage loop
.subckt xl_latq_1 D G Q VPWR VGND
XMGN GB G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGP GB G VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMDN1 DN D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDN2 M G DN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDP1 DP D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMDP2 M GB DP VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMFN1 FN N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFN2 M GB FN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP1 FP N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMFP2 M G FP VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMSN N M VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP N M VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMQN Q M VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMQP Q M VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends xl_latq_1
