* xl_tap: well and substrate tap
.subckt xl_tap VPWR VGND
.ends xl_tap
