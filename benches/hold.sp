* xl_head_x1 keeper holding X against an off path, written by python3 -m exlatt.benches.head

Vpwr vpwr 0 {vdd}

* evaluation with all three switches off, the foot on
Xhead vpwr 0 x vpwr 0 xl_head_x1
Xout x y vpwr 0 xl_inv_1
Xt1 x e1 s1 w1 0 0 xl_switch4
Rt1 s1 n2 {tile_extra}
Xt2 n2 e2 s2 w2 0 0 xl_switch4
Rt2 s2 n3 {tile_extra}
Xt3 n3 e3 s3 w3 0 0 xl_switch4
Rt3 s3 foot {tile_extra}
Xfoot vpwr foot vpwr 0 xl_foot_x1

* keeper alone, X held at the edge of the hold margin
Xkeeper vpwr 0 xk vpwr 0 xl_head_x1
Vxk xk 0 {vdd - 0.1}

* contact and arm resistance of both terminals of a test tile, as in the switch4 bench
.param arm_squares = {0.14 / 0.42}
.param tile_extra = {2 * (rcn + rcl1 + arm_squares * rdn)}

* the default gmin of 1e-12 S would put more current across the off path than the devices leak
.option gmin=1e-15

.control
op
let drop = (v(vpwr) - v(x)) * 1000
let budget = i(vxk) * 1e9
echo "hold_drop_mv = $&drop"
echo "budget_na = $&budget"
.endc
.end
