* xl_gate_paper charge sharing, the last vector after CLK rises, written by python3 -m exlatt.benches.sharing

* sequences of addresses (a b c d) while CLK is low, one access a phase, each after a walk of every address
* 1: 1100 / 0011 1101; 1101 joins 11 discharged nodes, 11.48 fF extracted
* each last vector moves 0.15 ns after CLK rises; earlier addresses move as CLK falls
Vpwr vpwr 0 {vdd}
Xgate a b c d clk y vpwr 0 xl_gate_paper
Va a 0 pwl(0 {0} 3.9500n {0} 4.0500n {vdd} 11.9500n {vdd} 12.0500n {0} 12.9500n {0} 13.0500n {vdd})
Vb b 0 pwl(0 {0} 1.9500n {0} 2.0500n {vdd} 3.9500n {vdd} 4.0500n {0} 5.9500n {0} 6.0500n {vdd} 11.9500n {vdd} 12.0500n {0} 12.9500n {0} 13.0500n {vdd})
Vc c 0 pwl(0 {0} 0.9500n {0} 1.0500n {vdd} 1.9500n {vdd} 2.0500n {0} 2.9500n {0} 3.0500n {vdd} 3.9500n {vdd} 4.0500n {0} 4.9500n {0} 5.0500n {vdd} 5.9500n {vdd} 6.0500n {0} 6.9500n {0} 7.0500n {vdd} 7.9500n {vdd} 8.0500n {0} 11.9500n {0} 12.0500n {vdd} 12.9500n {vdd} 13.0500n {0})
Vd d 0 pwl(0 {0} 0.4500n {0} 0.5500n {vdd} 0.9500n {vdd} 1.0500n {0} 1.4500n {0} 1.5500n {vdd} 1.9500n {vdd} 2.0500n {0} 2.4500n {0} 2.5500n {vdd} 2.9500n {vdd} 3.0500n {0} 3.4500n {0} 3.5500n {vdd} 3.9500n {vdd} 4.0500n {0} 4.4500n {0} 4.5500n {vdd} 4.9500n {vdd} 5.0500n {0} 5.4500n {0} 5.5500n {vdd} 5.9500n {vdd} 6.0500n {0} 6.4500n {0} 6.5500n {vdd} 6.9500n {vdd} 7.0500n {0} 7.4500n {0} 7.5500n {vdd} 7.9500n {vdd} 8.0500n {0} 11.9500n {0} 12.0500n {vdd})
Vclk clk 0 pwl(0 {0} 8.9500n {0} 9.0500n {vdd} 11.9500n {vdd} 12.0500n {0} 12.8000n {0} 12.9000n {vdd})
Cy y 0 10f

* switching point of a second inverter
Xtrip in out vpwr 0 xl_inv_1
Vin in 0 0

.control
op
set supply = $&v(vpwr)
destroy all

* sequence 1
tran 5p 15.850n
meas tran x_low_v_1 min v(xgate.x) from=12.9000n to=15.850n
meas tran x_recovered_v_1 find v(xgate.x) at=14.8500n
meas tran y_high_v_1 max v(y) from=12.8500n to=15.850n
set low_1 = $&x_low_v_1
set recovered_1 = $&x_recovered_v_1
destroy all

compose lows values $low_1
compose recovered values $recovered_1
let x_low_v = vecmin(lows)
let x_recovered_pct = 100 * vecmin(recovered) / $supply
echo "x_low_v = $&x_low_v"
echo "x_recovered_pct = $&x_recovered_pct"

dc vin 0 $supply 0.005
meas dc trip_v find v(in) when v(out)=v(in)
let margin_1 = $low_1 - trip_v
echo "margin_v_1 = $&margin_1"
let margin = x_low_v - trip_v
echo "margin_v = $&margin"
.endc
.end
