* xl_rom16x8_b2 keeper against its lattice's weakest vector, written by python3 -m exlatt.benches.gate

* the weakest vector 1110 (a b c d) conducts through 4 switches: (0, 0) (1, 0) (2, 0) (3, 0)
Vpwr vpwr 0 {vdd}
Xgate a a_n b b_n c c_n d d_n clk g q vpwr 0 xl_rom16x8_b2
Va a 0 {vdd}
Va_n a_n 0 {0}
Vb b 0 {vdd}
Vb_n b_n 0 {0}
Vc c 0 {vdd}
Vc_n c_n 0 {0}
Vd d 0 {0}
Vd_n d_n 0 {vdd}
Vg g 0 0
Vclk clk 0 {vdd}
Vy xgate.y 0 0

* switching point of a second inverter
Xtrip in out vpwr 0 xl_inv_1
Vin in 0 0

.control
op
let supply = v(vpwr)
let level = v(xgate.x)
echo "x_v = $&level"

dc vin 0 $&supply 0.001
meas dc trip_v find v(in) when v(out)=v(in)
let margin = trip_v - op1.level
echo "margin_v = $&margin"
.endc
.end
