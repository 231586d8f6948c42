* xl_gate_paper keeper against its lattice's weakest vector, written by python3 -m exlatt.benches.gate

* the weakest vector 0000 (a b c d) conducts through 3 switches: (0, 0) (1, 0) (2, 0)
Vpwr vpwr 0 {vdd}
Xgate a b c d clk y vpwr 0 xl_gate_paper
Va a 0 {0}
Vb b 0 {0}
Vc c 0 {0}
Vd d 0 {0}
Vclk clk 0 {vdd}
Vy y 0 0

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
