* xl_rom16x8_b2 charge sharing at the least address setup, written by python3 -m exlatt.benches.sharing

* addresses (a b c d) while CLK is low, one access a phase: 0000 / 0100 0010
* the last vector 0010 joins 12 discharged nodes, 10.89 fF extracted: h_0_0 e_0 v_0_1 c_0_1 h_1_0 e_1 v_1_1 c_1_1 h_2_0 e_2 v_2_1 c_2_1
* it moves 0.2 ns before CLK rises at 13.20 ns; earlier addresses move as CLK falls
Vpwr vpwr 0 {vdd}
Xgate a a_n b b_n c c_n d d_n clk g q vpwr 0 xl_rom16x8_b2
Va a 0 pwl(0 {0} 3.9500n {0} 4.0500n {vdd} 7.9500n {vdd} 8.0500n {0})
Va_n a_n 0 pwl(0 {vdd} 3.9500n {vdd} 4.0500n {0} 7.9500n {0} 8.0500n {vdd})
Vb b 0 pwl(0 {0} 1.9500n {0} 2.0500n {vdd} 3.9500n {vdd} 4.0500n {0} 5.9500n {0} 6.0500n {vdd} 7.9500n {vdd} 8.0500n {0} 11.9500n {0} 12.0500n {vdd} 12.9500n {vdd} 13.0500n {0})
Vb_n b_n 0 pwl(0 {vdd} 1.9500n {vdd} 2.0500n {0} 3.9500n {0} 4.0500n {vdd} 5.9500n {vdd} 6.0500n {0} 7.9500n {0} 8.0500n {vdd} 11.9500n {vdd} 12.0500n {0} 12.9500n {0} 13.0500n {vdd})
Vc c 0 pwl(0 {0} 0.9500n {0} 1.0500n {vdd} 1.9500n {vdd} 2.0500n {0} 2.9500n {0} 3.0500n {vdd} 3.9500n {vdd} 4.0500n {0} 4.9500n {0} 5.0500n {vdd} 5.9500n {vdd} 6.0500n {0} 6.9500n {0} 7.0500n {vdd} 7.9500n {vdd} 8.0500n {0} 12.9500n {0} 13.0500n {vdd})
Vc_n c_n 0 pwl(0 {vdd} 0.9500n {vdd} 1.0500n {0} 1.9500n {0} 2.0500n {vdd} 2.9500n {vdd} 3.0500n {0} 3.9500n {0} 4.0500n {vdd} 4.9500n {vdd} 5.0500n {0} 5.9500n {0} 6.0500n {vdd} 6.9500n {vdd} 7.0500n {0} 7.9500n {0} 8.0500n {vdd} 12.9500n {vdd} 13.0500n {0})
Vd d 0 pwl(0 {0} 0.4500n {0} 0.5500n {vdd} 0.9500n {vdd} 1.0500n {0} 1.4500n {0} 1.5500n {vdd} 1.9500n {vdd} 2.0500n {0} 2.4500n {0} 2.5500n {vdd} 2.9500n {vdd} 3.0500n {0} 3.4500n {0} 3.5500n {vdd} 3.9500n {vdd} 4.0500n {0} 4.4500n {0} 4.5500n {vdd} 4.9500n {vdd} 5.0500n {0} 5.4500n {0} 5.5500n {vdd} 5.9500n {vdd} 6.0500n {0} 6.4500n {0} 6.5500n {vdd} 6.9500n {vdd} 7.0500n {0} 7.4500n {0} 7.5500n {vdd} 7.9500n {vdd} 8.0500n {0})
Vd_n d_n 0 pwl(0 {vdd} 0.4500n {vdd} 0.5500n {0} 0.9500n {0} 1.0500n {vdd} 1.4500n {vdd} 1.5500n {0} 1.9500n {0} 2.0500n {vdd} 2.4500n {vdd} 2.5500n {0} 2.9500n {0} 3.0500n {vdd} 3.4500n {vdd} 3.5500n {0} 3.9500n {0} 4.0500n {vdd} 4.4500n {vdd} 4.5500n {0} 4.9500n {0} 5.0500n {vdd} 5.4500n {vdd} 5.5500n {0} 5.9500n {0} 6.0500n {vdd} 6.4500n {vdd} 6.5500n {0} 6.9500n {0} 7.0500n {vdd} 7.4500n {vdd} 7.5500n {0} 7.9500n {0} 8.0500n {vdd})
Vg g 0 0
Vclk clk 0 pwl(0 {0} 8.9500n {0} 9.0500n {vdd} 11.9500n {vdd} 12.0500n {0} 13.1500n {0} 13.2500n {vdd})
* Y drives the latch inside the slice, its only load

* switching point of a second inverter
Xtrip in out vpwr 0 xl_inv_1
Vin in 0 0

.control
tran 5p 16.200n
let supply = v(vpwr)[0]
meas tran x_low_v min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v find v(xgate.x) at=15.2000n
meas tran y_high_v max v(xgate.y) from=13.2000n to=16.200n
let recovered = 100 * x_recovered_v / supply
echo "x_recovered_pct = $&recovered"

dc vin 0 $&supply 0.005
meas dc trip_v find v(in) when v(out)=v(in)
let margin = tran1.x_low_v - trip_v
echo "margin_v = $&margin"
.endc
.end
