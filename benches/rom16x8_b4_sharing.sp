* xl_rom16x8_b4 charge sharing at the least address setup, written by python3 -m exlatt.benches.sharing

* sequences of addresses (a b c d) while CLK is low, one access a phase, each after a walk of every address
* 1: 0011 / 0000 0001; 0001 joins 4 discharged nodes, 3.64 fF extracted
* 2: 0011 / 0100 0001; 0001 joins 3 discharged nodes, 2.90 fF extracted
* 3: 0011 / 0000 0010; 0010 joins 7 discharged nodes, 6.89 fF extracted
* 4: 0011 / 0100 0010; 0010 joins 6 discharged nodes, 6.15 fF extracted
* 5: 0011 / 0000 1001; 1001 joins 4 discharged nodes, 3.64 fF extracted
* 6: 0011 / 0100 1001; 1001 joins 3 discharged nodes, 2.90 fF extracted
* 7: 0011 / 0000 1010; 1010 joins 7 discharged nodes, 6.89 fF extracted
* 8: 0011 / 0100 1010; 1010 joins 6 discharged nodes, 6.15 fF extracted
* each last vector moves 0.2 ns before CLK rises; earlier addresses move as CLK falls
Vpwr vpwr 0 {vdd}
Xgate a a_n b b_n c c_n d d_n clk g q vpwr 0 xl_rom16x8_b4
Va a 0 pwl(0 {0} 3.9500n {0} 4.0500n {vdd} 7.9500n {vdd} 8.0500n {0})
Va_n a_n 0 pwl(0 {vdd} 3.9500n {vdd} 4.0500n {0} 7.9500n {0} 8.0500n {vdd})
Vb b 0 pwl(0 {0} 1.9500n {0} 2.0500n {vdd} 3.9500n {vdd} 4.0500n {0} 5.9500n {0} 6.0500n {vdd} 7.9500n {vdd} 8.0500n {0})
Vb_n b_n 0 pwl(0 {vdd} 1.9500n {vdd} 2.0500n {0} 3.9500n {0} 4.0500n {vdd} 5.9500n {vdd} 6.0500n {0} 7.9500n {0} 8.0500n {vdd})
Vc c 0 pwl(0 {0} 0.9500n {0} 1.0500n {vdd} 1.9500n {vdd} 2.0500n {0} 2.9500n {0} 3.0500n {vdd} 3.9500n {vdd} 4.0500n {0} 4.9500n {0} 5.0500n {vdd} 5.9500n {vdd} 6.0500n {0} 6.9500n {0} 7.0500n {vdd} 11.9500n {vdd} 12.0500n {0})
Vc_n c_n 0 pwl(0 {vdd} 0.9500n {vdd} 1.0500n {0} 1.9500n {0} 2.0500n {vdd} 2.9500n {vdd} 3.0500n {0} 3.9500n {0} 4.0500n {vdd} 4.9500n {vdd} 5.0500n {0} 5.9500n {0} 6.0500n {vdd} 6.9500n {vdd} 7.0500n {0} 11.9500n {0} 12.0500n {vdd})
Vd d 0 pwl(0 {0} 0.4500n {0} 0.5500n {vdd} 0.9500n {vdd} 1.0500n {0} 1.4500n {0} 1.5500n {vdd} 1.9500n {vdd} 2.0500n {0} 2.4500n {0} 2.5500n {vdd} 2.9500n {vdd} 3.0500n {0} 3.4500n {0} 3.5500n {vdd} 3.9500n {vdd} 4.0500n {0} 4.4500n {0} 4.5500n {vdd} 4.9500n {vdd} 5.0500n {0} 5.4500n {0} 5.5500n {vdd} 5.9500n {vdd} 6.0500n {0} 6.4500n {0} 6.5500n {vdd} 6.9500n {vdd} 7.0500n {0} 7.4500n {0} 7.5500n {vdd} 11.9500n {vdd} 12.0500n {0} 12.9500n {0} 13.0500n {vdd})
Vd_n d_n 0 pwl(0 {vdd} 0.4500n {vdd} 0.5500n {0} 0.9500n {0} 1.0500n {vdd} 1.4500n {vdd} 1.5500n {0} 1.9500n {0} 2.0500n {vdd} 2.4500n {vdd} 2.5500n {0} 2.9500n {0} 3.0500n {vdd} 3.4500n {vdd} 3.5500n {0} 3.9500n {0} 4.0500n {vdd} 4.4500n {vdd} 4.5500n {0} 4.9500n {0} 5.0500n {vdd} 5.4500n {vdd} 5.5500n {0} 5.9500n {0} 6.0500n {vdd} 6.4500n {vdd} 6.5500n {0} 6.9500n {0} 7.0500n {vdd} 7.4500n {vdd} 7.5500n {0} 11.9500n {0} 12.0500n {vdd} 12.9500n {vdd} 13.0500n {0})
Vg g 0 0
Vclk clk 0 pwl(0 {0} 8.9500n {0} 9.0500n {vdd} 11.9500n {vdd} 12.0500n {0} 13.1500n {0} 13.2500n {vdd})
* Y drives the latch inside the slice, its only load

* switching point of a second inverter
Xtrip in out vpwr 0 xl_inv_1
Vin in 0 0

.control
op
set supply = $&v(vpwr)
destroy all

* sequence 1
tran 5p 16.200n
meas tran x_low_v_1 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_1 find v(xgate.x) at=15.2000n
meas tran y_high_v_1 max v(xgate.y) from=13.2000n to=16.200n
set low_1 = $&x_low_v_1
set recovered_1 = $&x_recovered_v_1
destroy all

* sequence 2
alter @va[pwl] = [ 0 0 3.9500n 0 4.0500n $supply 7.9500n $supply 8.0500n 0 ]
alter @va_n[pwl] = [ 0 $supply 3.9500n $supply 4.0500n 0 7.9500n 0 8.0500n $supply ]
alter @vb[pwl] = [ 0 0 1.9500n 0 2.0500n $supply 3.9500n $supply 4.0500n 0 5.9500n 0 6.0500n $supply 7.9500n $supply 8.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb_n[pwl] = [ 0 $supply 1.9500n $supply 2.0500n 0 3.9500n 0 4.0500n $supply 5.9500n $supply 6.0500n 0 7.9500n 0 8.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc[pwl] = [ 0 0 0.9500n 0 1.0500n $supply 1.9500n $supply 2.0500n 0 2.9500n 0 3.0500n $supply 3.9500n $supply 4.0500n 0 4.9500n 0 5.0500n $supply 5.9500n $supply 6.0500n 0 6.9500n 0 7.0500n $supply 11.9500n $supply 12.0500n 0 ]
alter @vc_n[pwl] = [ 0 $supply 0.9500n $supply 1.0500n 0 1.9500n 0 2.0500n $supply 2.9500n $supply 3.0500n 0 3.9500n 0 4.0500n $supply 4.9500n $supply 5.0500n 0 5.9500n 0 6.0500n $supply 6.9500n $supply 7.0500n 0 11.9500n 0 12.0500n $supply ]
alter @vd[pwl] = [ 0 0 0.4500n 0 0.5500n $supply 0.9500n $supply 1.0500n 0 1.4500n 0 1.5500n $supply 1.9500n $supply 2.0500n 0 2.4500n 0 2.5500n $supply 2.9500n $supply 3.0500n 0 3.4500n 0 3.5500n $supply 3.9500n $supply 4.0500n 0 4.4500n 0 4.5500n $supply 4.9500n $supply 5.0500n 0 5.4500n 0 5.5500n $supply 5.9500n $supply 6.0500n 0 6.4500n 0 6.5500n $supply 6.9500n $supply 7.0500n 0 7.4500n 0 7.5500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vd_n[pwl] = [ 0 $supply 0.4500n $supply 0.5500n 0 0.9500n 0 1.0500n $supply 1.4500n $supply 1.5500n 0 1.9500n 0 2.0500n $supply 2.4500n $supply 2.5500n 0 2.9500n 0 3.0500n $supply 3.4500n $supply 3.5500n 0 3.9500n 0 4.0500n $supply 4.4500n $supply 4.5500n 0 4.9500n 0 5.0500n $supply 5.4500n $supply 5.5500n 0 5.9500n 0 6.0500n $supply 6.4500n $supply 6.5500n 0 6.9500n 0 7.0500n $supply 7.4500n $supply 7.5500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vclk[pwl] = [ 0 0 8.9500n 0 9.0500n $supply 11.9500n $supply 12.0500n 0 13.1500n 0 13.2500n $supply ]
tran 5p 16.200n
meas tran x_low_v_2 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_2 find v(xgate.x) at=15.2000n
meas tran y_high_v_2 max v(xgate.y) from=13.2000n to=16.200n
set low_2 = $&x_low_v_2
set recovered_2 = $&x_recovered_v_2
destroy all

* sequence 3
alter @va[pwl] = [ 0 0 3.9500n 0 4.0500n $supply 7.9500n $supply 8.0500n 0 ]
alter @va_n[pwl] = [ 0 $supply 3.9500n $supply 4.0500n 0 7.9500n 0 8.0500n $supply ]
alter @vb[pwl] = [ 0 0 1.9500n 0 2.0500n $supply 3.9500n $supply 4.0500n 0 5.9500n 0 6.0500n $supply 7.9500n $supply 8.0500n 0 ]
alter @vb_n[pwl] = [ 0 $supply 1.9500n $supply 2.0500n 0 3.9500n 0 4.0500n $supply 5.9500n $supply 6.0500n 0 7.9500n 0 8.0500n $supply ]
alter @vc[pwl] = [ 0 0 0.9500n 0 1.0500n $supply 1.9500n $supply 2.0500n 0 2.9500n 0 3.0500n $supply 3.9500n $supply 4.0500n 0 4.9500n 0 5.0500n $supply 5.9500n $supply 6.0500n 0 6.9500n 0 7.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc_n[pwl] = [ 0 $supply 0.9500n $supply 1.0500n 0 1.9500n 0 2.0500n $supply 2.9500n $supply 3.0500n 0 3.9500n 0 4.0500n $supply 4.9500n $supply 5.0500n 0 5.9500n 0 6.0500n $supply 6.9500n $supply 7.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vd[pwl] = [ 0 0 0.4500n 0 0.5500n $supply 0.9500n $supply 1.0500n 0 1.4500n 0 1.5500n $supply 1.9500n $supply 2.0500n 0 2.4500n 0 2.5500n $supply 2.9500n $supply 3.0500n 0 3.4500n 0 3.5500n $supply 3.9500n $supply 4.0500n 0 4.4500n 0 4.5500n $supply 4.9500n $supply 5.0500n 0 5.4500n 0 5.5500n $supply 5.9500n $supply 6.0500n 0 6.4500n 0 6.5500n $supply 6.9500n $supply 7.0500n 0 7.4500n 0 7.5500n $supply 11.9500n $supply 12.0500n 0 ]
alter @vd_n[pwl] = [ 0 $supply 0.4500n $supply 0.5500n 0 0.9500n 0 1.0500n $supply 1.4500n $supply 1.5500n 0 1.9500n 0 2.0500n $supply 2.4500n $supply 2.5500n 0 2.9500n 0 3.0500n $supply 3.4500n $supply 3.5500n 0 3.9500n 0 4.0500n $supply 4.4500n $supply 4.5500n 0 4.9500n 0 5.0500n $supply 5.4500n $supply 5.5500n 0 5.9500n 0 6.0500n $supply 6.4500n $supply 6.5500n 0 6.9500n 0 7.0500n $supply 7.4500n $supply 7.5500n 0 11.9500n 0 12.0500n $supply ]
alter @vclk[pwl] = [ 0 0 8.9500n 0 9.0500n $supply 11.9500n $supply 12.0500n 0 13.1500n 0 13.2500n $supply ]
tran 5p 16.200n
meas tran x_low_v_3 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_3 find v(xgate.x) at=15.2000n
meas tran y_high_v_3 max v(xgate.y) from=13.2000n to=16.200n
set low_3 = $&x_low_v_3
set recovered_3 = $&x_recovered_v_3
destroy all

* sequence 4
alter @va[pwl] = [ 0 0 3.9500n 0 4.0500n $supply 7.9500n $supply 8.0500n 0 ]
alter @va_n[pwl] = [ 0 $supply 3.9500n $supply 4.0500n 0 7.9500n 0 8.0500n $supply ]
alter @vb[pwl] = [ 0 0 1.9500n 0 2.0500n $supply 3.9500n $supply 4.0500n 0 5.9500n 0 6.0500n $supply 7.9500n $supply 8.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb_n[pwl] = [ 0 $supply 1.9500n $supply 2.0500n 0 3.9500n 0 4.0500n $supply 5.9500n $supply 6.0500n 0 7.9500n 0 8.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc[pwl] = [ 0 0 0.9500n 0 1.0500n $supply 1.9500n $supply 2.0500n 0 2.9500n 0 3.0500n $supply 3.9500n $supply 4.0500n 0 4.9500n 0 5.0500n $supply 5.9500n $supply 6.0500n 0 6.9500n 0 7.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc_n[pwl] = [ 0 $supply 0.9500n $supply 1.0500n 0 1.9500n 0 2.0500n $supply 2.9500n $supply 3.0500n 0 3.9500n 0 4.0500n $supply 4.9500n $supply 5.0500n 0 5.9500n 0 6.0500n $supply 6.9500n $supply 7.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vd[pwl] = [ 0 0 0.4500n 0 0.5500n $supply 0.9500n $supply 1.0500n 0 1.4500n 0 1.5500n $supply 1.9500n $supply 2.0500n 0 2.4500n 0 2.5500n $supply 2.9500n $supply 3.0500n 0 3.4500n 0 3.5500n $supply 3.9500n $supply 4.0500n 0 4.4500n 0 4.5500n $supply 4.9500n $supply 5.0500n 0 5.4500n 0 5.5500n $supply 5.9500n $supply 6.0500n 0 6.4500n 0 6.5500n $supply 6.9500n $supply 7.0500n 0 7.4500n 0 7.5500n $supply 11.9500n $supply 12.0500n 0 ]
alter @vd_n[pwl] = [ 0 $supply 0.4500n $supply 0.5500n 0 0.9500n 0 1.0500n $supply 1.4500n $supply 1.5500n 0 1.9500n 0 2.0500n $supply 2.4500n $supply 2.5500n 0 2.9500n 0 3.0500n $supply 3.4500n $supply 3.5500n 0 3.9500n 0 4.0500n $supply 4.4500n $supply 4.5500n 0 4.9500n 0 5.0500n $supply 5.4500n $supply 5.5500n 0 5.9500n 0 6.0500n $supply 6.4500n $supply 6.5500n 0 6.9500n 0 7.0500n $supply 7.4500n $supply 7.5500n 0 11.9500n 0 12.0500n $supply ]
alter @vclk[pwl] = [ 0 0 8.9500n 0 9.0500n $supply 11.9500n $supply 12.0500n 0 13.1500n 0 13.2500n $supply ]
tran 5p 16.200n
meas tran x_low_v_4 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_4 find v(xgate.x) at=15.2000n
meas tran y_high_v_4 max v(xgate.y) from=13.2000n to=16.200n
set low_4 = $&x_low_v_4
set recovered_4 = $&x_recovered_v_4
destroy all

* sequence 5
alter @va[pwl] = [ 0 0 3.9500n 0 4.0500n $supply 7.9500n $supply 8.0500n 0 12.9500n 0 13.0500n $supply ]
alter @va_n[pwl] = [ 0 $supply 3.9500n $supply 4.0500n 0 7.9500n 0 8.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb[pwl] = [ 0 0 1.9500n 0 2.0500n $supply 3.9500n $supply 4.0500n 0 5.9500n 0 6.0500n $supply 7.9500n $supply 8.0500n 0 ]
alter @vb_n[pwl] = [ 0 $supply 1.9500n $supply 2.0500n 0 3.9500n 0 4.0500n $supply 5.9500n $supply 6.0500n 0 7.9500n 0 8.0500n $supply ]
alter @vc[pwl] = [ 0 0 0.9500n 0 1.0500n $supply 1.9500n $supply 2.0500n 0 2.9500n 0 3.0500n $supply 3.9500n $supply 4.0500n 0 4.9500n 0 5.0500n $supply 5.9500n $supply 6.0500n 0 6.9500n 0 7.0500n $supply 11.9500n $supply 12.0500n 0 ]
alter @vc_n[pwl] = [ 0 $supply 0.9500n $supply 1.0500n 0 1.9500n 0 2.0500n $supply 2.9500n $supply 3.0500n 0 3.9500n 0 4.0500n $supply 4.9500n $supply 5.0500n 0 5.9500n 0 6.0500n $supply 6.9500n $supply 7.0500n 0 11.9500n 0 12.0500n $supply ]
alter @vd[pwl] = [ 0 0 0.4500n 0 0.5500n $supply 0.9500n $supply 1.0500n 0 1.4500n 0 1.5500n $supply 1.9500n $supply 2.0500n 0 2.4500n 0 2.5500n $supply 2.9500n $supply 3.0500n 0 3.4500n 0 3.5500n $supply 3.9500n $supply 4.0500n 0 4.4500n 0 4.5500n $supply 4.9500n $supply 5.0500n 0 5.4500n 0 5.5500n $supply 5.9500n $supply 6.0500n 0 6.4500n 0 6.5500n $supply 6.9500n $supply 7.0500n 0 7.4500n 0 7.5500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vd_n[pwl] = [ 0 $supply 0.4500n $supply 0.5500n 0 0.9500n 0 1.0500n $supply 1.4500n $supply 1.5500n 0 1.9500n 0 2.0500n $supply 2.4500n $supply 2.5500n 0 2.9500n 0 3.0500n $supply 3.4500n $supply 3.5500n 0 3.9500n 0 4.0500n $supply 4.4500n $supply 4.5500n 0 4.9500n 0 5.0500n $supply 5.4500n $supply 5.5500n 0 5.9500n 0 6.0500n $supply 6.4500n $supply 6.5500n 0 6.9500n 0 7.0500n $supply 7.4500n $supply 7.5500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vclk[pwl] = [ 0 0 8.9500n 0 9.0500n $supply 11.9500n $supply 12.0500n 0 13.1500n 0 13.2500n $supply ]
tran 5p 16.200n
meas tran x_low_v_5 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_5 find v(xgate.x) at=15.2000n
meas tran y_high_v_5 max v(xgate.y) from=13.2000n to=16.200n
set low_5 = $&x_low_v_5
set recovered_5 = $&x_recovered_v_5
destroy all

* sequence 6
alter @va[pwl] = [ 0 0 3.9500n 0 4.0500n $supply 7.9500n $supply 8.0500n 0 12.9500n 0 13.0500n $supply ]
alter @va_n[pwl] = [ 0 $supply 3.9500n $supply 4.0500n 0 7.9500n 0 8.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb[pwl] = [ 0 0 1.9500n 0 2.0500n $supply 3.9500n $supply 4.0500n 0 5.9500n 0 6.0500n $supply 7.9500n $supply 8.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb_n[pwl] = [ 0 $supply 1.9500n $supply 2.0500n 0 3.9500n 0 4.0500n $supply 5.9500n $supply 6.0500n 0 7.9500n 0 8.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc[pwl] = [ 0 0 0.9500n 0 1.0500n $supply 1.9500n $supply 2.0500n 0 2.9500n 0 3.0500n $supply 3.9500n $supply 4.0500n 0 4.9500n 0 5.0500n $supply 5.9500n $supply 6.0500n 0 6.9500n 0 7.0500n $supply 11.9500n $supply 12.0500n 0 ]
alter @vc_n[pwl] = [ 0 $supply 0.9500n $supply 1.0500n 0 1.9500n 0 2.0500n $supply 2.9500n $supply 3.0500n 0 3.9500n 0 4.0500n $supply 4.9500n $supply 5.0500n 0 5.9500n 0 6.0500n $supply 6.9500n $supply 7.0500n 0 11.9500n 0 12.0500n $supply ]
alter @vd[pwl] = [ 0 0 0.4500n 0 0.5500n $supply 0.9500n $supply 1.0500n 0 1.4500n 0 1.5500n $supply 1.9500n $supply 2.0500n 0 2.4500n 0 2.5500n $supply 2.9500n $supply 3.0500n 0 3.4500n 0 3.5500n $supply 3.9500n $supply 4.0500n 0 4.4500n 0 4.5500n $supply 4.9500n $supply 5.0500n 0 5.4500n 0 5.5500n $supply 5.9500n $supply 6.0500n 0 6.4500n 0 6.5500n $supply 6.9500n $supply 7.0500n 0 7.4500n 0 7.5500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vd_n[pwl] = [ 0 $supply 0.4500n $supply 0.5500n 0 0.9500n 0 1.0500n $supply 1.4500n $supply 1.5500n 0 1.9500n 0 2.0500n $supply 2.4500n $supply 2.5500n 0 2.9500n 0 3.0500n $supply 3.4500n $supply 3.5500n 0 3.9500n 0 4.0500n $supply 4.4500n $supply 4.5500n 0 4.9500n 0 5.0500n $supply 5.4500n $supply 5.5500n 0 5.9500n 0 6.0500n $supply 6.4500n $supply 6.5500n 0 6.9500n 0 7.0500n $supply 7.4500n $supply 7.5500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vclk[pwl] = [ 0 0 8.9500n 0 9.0500n $supply 11.9500n $supply 12.0500n 0 13.1500n 0 13.2500n $supply ]
tran 5p 16.200n
meas tran x_low_v_6 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_6 find v(xgate.x) at=15.2000n
meas tran y_high_v_6 max v(xgate.y) from=13.2000n to=16.200n
set low_6 = $&x_low_v_6
set recovered_6 = $&x_recovered_v_6
destroy all

* sequence 7
alter @va[pwl] = [ 0 0 3.9500n 0 4.0500n $supply 7.9500n $supply 8.0500n 0 12.9500n 0 13.0500n $supply ]
alter @va_n[pwl] = [ 0 $supply 3.9500n $supply 4.0500n 0 7.9500n 0 8.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb[pwl] = [ 0 0 1.9500n 0 2.0500n $supply 3.9500n $supply 4.0500n 0 5.9500n 0 6.0500n $supply 7.9500n $supply 8.0500n 0 ]
alter @vb_n[pwl] = [ 0 $supply 1.9500n $supply 2.0500n 0 3.9500n 0 4.0500n $supply 5.9500n $supply 6.0500n 0 7.9500n 0 8.0500n $supply ]
alter @vc[pwl] = [ 0 0 0.9500n 0 1.0500n $supply 1.9500n $supply 2.0500n 0 2.9500n 0 3.0500n $supply 3.9500n $supply 4.0500n 0 4.9500n 0 5.0500n $supply 5.9500n $supply 6.0500n 0 6.9500n 0 7.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc_n[pwl] = [ 0 $supply 0.9500n $supply 1.0500n 0 1.9500n 0 2.0500n $supply 2.9500n $supply 3.0500n 0 3.9500n 0 4.0500n $supply 4.9500n $supply 5.0500n 0 5.9500n 0 6.0500n $supply 6.9500n $supply 7.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vd[pwl] = [ 0 0 0.4500n 0 0.5500n $supply 0.9500n $supply 1.0500n 0 1.4500n 0 1.5500n $supply 1.9500n $supply 2.0500n 0 2.4500n 0 2.5500n $supply 2.9500n $supply 3.0500n 0 3.4500n 0 3.5500n $supply 3.9500n $supply 4.0500n 0 4.4500n 0 4.5500n $supply 4.9500n $supply 5.0500n 0 5.4500n 0 5.5500n $supply 5.9500n $supply 6.0500n 0 6.4500n 0 6.5500n $supply 6.9500n $supply 7.0500n 0 7.4500n 0 7.5500n $supply 11.9500n $supply 12.0500n 0 ]
alter @vd_n[pwl] = [ 0 $supply 0.4500n $supply 0.5500n 0 0.9500n 0 1.0500n $supply 1.4500n $supply 1.5500n 0 1.9500n 0 2.0500n $supply 2.4500n $supply 2.5500n 0 2.9500n 0 3.0500n $supply 3.4500n $supply 3.5500n 0 3.9500n 0 4.0500n $supply 4.4500n $supply 4.5500n 0 4.9500n 0 5.0500n $supply 5.4500n $supply 5.5500n 0 5.9500n 0 6.0500n $supply 6.4500n $supply 6.5500n 0 6.9500n 0 7.0500n $supply 7.4500n $supply 7.5500n 0 11.9500n 0 12.0500n $supply ]
alter @vclk[pwl] = [ 0 0 8.9500n 0 9.0500n $supply 11.9500n $supply 12.0500n 0 13.1500n 0 13.2500n $supply ]
tran 5p 16.200n
meas tran x_low_v_7 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_7 find v(xgate.x) at=15.2000n
meas tran y_high_v_7 max v(xgate.y) from=13.2000n to=16.200n
set low_7 = $&x_low_v_7
set recovered_7 = $&x_recovered_v_7
destroy all

* sequence 8
alter @va[pwl] = [ 0 0 3.9500n 0 4.0500n $supply 7.9500n $supply 8.0500n 0 12.9500n 0 13.0500n $supply ]
alter @va_n[pwl] = [ 0 $supply 3.9500n $supply 4.0500n 0 7.9500n 0 8.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb[pwl] = [ 0 0 1.9500n 0 2.0500n $supply 3.9500n $supply 4.0500n 0 5.9500n 0 6.0500n $supply 7.9500n $supply 8.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vb_n[pwl] = [ 0 $supply 1.9500n $supply 2.0500n 0 3.9500n 0 4.0500n $supply 5.9500n $supply 6.0500n 0 7.9500n 0 8.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc[pwl] = [ 0 0 0.9500n 0 1.0500n $supply 1.9500n $supply 2.0500n 0 2.9500n 0 3.0500n $supply 3.9500n $supply 4.0500n 0 4.9500n 0 5.0500n $supply 5.9500n $supply 6.0500n 0 6.9500n 0 7.0500n $supply 11.9500n $supply 12.0500n 0 12.9500n 0 13.0500n $supply ]
alter @vc_n[pwl] = [ 0 $supply 0.9500n $supply 1.0500n 0 1.9500n 0 2.0500n $supply 2.9500n $supply 3.0500n 0 3.9500n 0 4.0500n $supply 4.9500n $supply 5.0500n 0 5.9500n 0 6.0500n $supply 6.9500n $supply 7.0500n 0 11.9500n 0 12.0500n $supply 12.9500n $supply 13.0500n 0 ]
alter @vd[pwl] = [ 0 0 0.4500n 0 0.5500n $supply 0.9500n $supply 1.0500n 0 1.4500n 0 1.5500n $supply 1.9500n $supply 2.0500n 0 2.4500n 0 2.5500n $supply 2.9500n $supply 3.0500n 0 3.4500n 0 3.5500n $supply 3.9500n $supply 4.0500n 0 4.4500n 0 4.5500n $supply 4.9500n $supply 5.0500n 0 5.4500n 0 5.5500n $supply 5.9500n $supply 6.0500n 0 6.4500n 0 6.5500n $supply 6.9500n $supply 7.0500n 0 7.4500n 0 7.5500n $supply 11.9500n $supply 12.0500n 0 ]
alter @vd_n[pwl] = [ 0 $supply 0.4500n $supply 0.5500n 0 0.9500n 0 1.0500n $supply 1.4500n $supply 1.5500n 0 1.9500n 0 2.0500n $supply 2.4500n $supply 2.5500n 0 2.9500n 0 3.0500n $supply 3.4500n $supply 3.5500n 0 3.9500n 0 4.0500n $supply 4.4500n $supply 4.5500n 0 4.9500n 0 5.0500n $supply 5.4500n $supply 5.5500n 0 5.9500n 0 6.0500n $supply 6.4500n $supply 6.5500n 0 6.9500n 0 7.0500n $supply 7.4500n $supply 7.5500n 0 11.9500n 0 12.0500n $supply ]
alter @vclk[pwl] = [ 0 0 8.9500n 0 9.0500n $supply 11.9500n $supply 12.0500n 0 13.1500n 0 13.2500n $supply ]
tran 5p 16.200n
meas tran x_low_v_8 min v(xgate.x) from=12.9000n to=16.200n
meas tran x_recovered_v_8 find v(xgate.x) at=15.2000n
meas tran y_high_v_8 max v(xgate.y) from=13.2000n to=16.200n
set low_8 = $&x_low_v_8
set recovered_8 = $&x_recovered_v_8
destroy all

compose lows values $low_1 $low_2 $low_3 $low_4 $low_5 $low_6 $low_7 $low_8
compose recovered values $recovered_1 $recovered_2 $recovered_3 $recovered_4 $recovered_5 $recovered_6 $recovered_7 $recovered_8
let x_low_v = vecmin(lows)
let x_recovered_pct = 100 * vecmin(recovered) / $supply
echo "x_low_v = $&x_low_v"
echo "x_recovered_pct = $&x_recovered_pct"

dc vin 0 $supply 0.005
meas dc trip_v find v(in) when v(out)=v(in)
let margin_1 = $low_1 - trip_v
echo "margin_v_1 = $&margin_1"
let margin_2 = $low_2 - trip_v
echo "margin_v_2 = $&margin_2"
let margin_3 = $low_3 - trip_v
echo "margin_v_3 = $&margin_3"
let margin_4 = $low_4 - trip_v
echo "margin_v_4 = $&margin_4"
let margin_5 = $low_5 - trip_v
echo "margin_v_5 = $&margin_5"
let margin_6 = $low_6 - trip_v
echo "margin_v_6 = $&margin_6"
let margin_7 = $low_7 - trip_v
echo "margin_v_7 = $&margin_7"
let margin_8 = $low_8 - trip_v
echo "margin_v_8 = $&margin_8"
let margin = x_low_v - trip_v
echo "margin_v = $&margin"
.endc
.end
