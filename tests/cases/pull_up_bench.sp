* resistor load over a switched resistor chain, which prints the figures of the pull-up bench

Vpwr vpwr 0 {vdd}
Rload vpwr x 160k
Schain x 0 g 0 chain
.model chain sw vt={vdd / 2} vh=0 ron=14k roff=1e12
Cx x 0 10f
Vg g 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)

.control
op
let x_low = v(x)
let static = -i(vpwr) * 1e6
echo "x_low_v = $&x_low"
echo "static_ua = $&static"
echo "chain_kohm = 14"
echo "load_kohm = 160"
tran 2p 12n
let half = 0.5 * v(vpwr)[0]
let high = 0.9 * v(vpwr)[0]
meas tran t_gate when v(g)=$&half fall=1
meas tran t_x when v(x)=$&high rise=1
let rise = (t_x - t_gate) * 1e9
echo "rise_ns = $&rise"
.endc
.end
