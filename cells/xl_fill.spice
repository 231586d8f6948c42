* xl_fill: fill of one site
.subckt xl_fill VPWR VGND
.ends xl_fill
