* xl_head_x1 keeper against a three-switch path, written by python3 -m exlatt.benches.head

Vpwr vpwr 0 {vdd}

* evaluation with the keeper on: three test tiles N to S over the foot
Xhead vpwr 0 x vpwr 0 xl_head_x1
Xout x y vpwr 0 xl_inv_1
Xt1 x e1 s1 w1 vpwr 0 xl_switch4
Rt1 s1 n2 {tile_extra}
Xt2 n2 e2 s2 w2 vpwr 0 xl_switch4
Rt2 s2 n3 {tile_extra}
Xt3 n3 e3 s3 w3 vpwr 0 xl_switch4
Rt3 s3 foot {tile_extra}
Xfoot vpwr foot vpwr 0 xl_foot_x1

* keeper alone, X held at ground
Xkeeper vpwr 0 xk vpwr 0 xl_head_x1
Vxk xk 0 0

* switching point of a second inverter
Xtrip in out vpwr 0 xl_inv_1
Vin in 0 0

* contact and arm resistance of both terminals of a test tile, as in the switch4 bench
.param arm_squares = {0.14 / 0.42}
.param tile_extra = {2 * (rcn + rcl1 + arm_squares * rdn)}

.control
op
let supply = v(vpwr)
let level = v(x)
echo "x_v = $&level"
let keeper = supply / i(vxk) / 1000
echo "keeper_kohm = $&keeper"

dc vin 0 $&supply 0.001
meas dc trip_v find v(in) when v(out)=v(in)
let margin = trip_v - op1.level
echo "margin_v = $&margin"
.endc
.end
