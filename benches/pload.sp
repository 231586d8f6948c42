* xl_pload_1 against a three-switch path with no foot, written by python3 -m exlatt.benches.head

Vpwr vpwr 0 {vdd}

* X low: the load over three test tiles N to S, the last S at ground
Xload x vload 0 xl_pload_1
Vload vpwr vload 0
Xout x y vpwr 0 xl_inv_1
Xt1 x e1 s1 w1 vpwr 0 xl_switch4
Rt1 s1 n2 {tile_extra}
Xt2 n2 e2 s2 w2 vpwr 0 xl_switch4
Rt2 s2 n3 {tile_extra}
Xt3 n3 e3 s3 w3 vpwr 0 xl_switch4
Rt3 s3 0 {tile_extra}

* the chain alone, 50 mV across
.param vtest = 0.05
Xct1 xc ce1 cs1 cw1 vpwr 0 xl_switch4
Rct1 cs1 cn2 {tile_extra}
Xct2 cn2 ce2 cs2 cw2 vpwr 0 xl_switch4
Rct2 cs2 cn3 {tile_extra}
Xct3 cn3 ce3 cs3 cw3 vpwr 0 xl_switch4
Rct3 cs3 0 {tile_extra}
Vxc xc 0 {vtest}

* the load alone, X held at ground
Xalone xa vpwr 0 xl_pload_1
Vxa xa 0 0

* X rising into 10 fF once the chain's gates fall at 1 ns with a 60 ps edge from 20 % to 80 %
Xrise xr vpwr 0 xl_pload_1
Cr xr 0 10f
Xrt1 xr re1 rs1 rw1 g 0 xl_switch4
Rrt1 rs1 rn2 {tile_extra}
Xrt2 rn2 re2 rs2 rw2 g 0 xl_switch4
Rrt2 rs2 rn3 {tile_extra}
Xrt3 rn3 re3 rs3 rw3 g 0 xl_switch4
Rrt3 rs3 0 {tile_extra}
Vg g 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* contact and arm resistance of both terminals of a test tile, as in the switch4 bench
.param arm_squares = {0.14 / 0.42}
.param tile_extra = {2 * (rcn + rcl1 + arm_squares * rdn)}

.control
op
let level = v(x)
let chain = v(xc) / (-i(vxc)) / 1000
let load = v(vpwr) / i(vxa) / 1000
let static = i(vload) * 1e6
echo "x_low_v = $&level"
echo "static_ua = $&static"
echo "chain_kohm = $&chain"
echo "load_kohm = $&load"

tran 5p 20n
let supply = v(vpwr)[0]
let half = supply / 2
let high = 0.9 * supply
meas tran gate_fall when v(g)=$&half fall=1
meas tran x_high when v(xr)=$&high rise=1
let rise = (x_high - gate_fall) * 1e9
echo "rise_ns = $&rise"
.endc
.end
