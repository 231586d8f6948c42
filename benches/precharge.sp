* xl_head_x1 precharge of the rated load, written by python3 -m exlatt.benches.head

Vpwr vpwr 0 {vdd}
Vkb kb 0 {vdd}
Vclk clk 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)

Xhead clk kb x vpwr 0 xl_head_x1
Cload x 0 10f

* start from an evaluated X
.ic v(x)=0

.control
tran 1p 1.5n
let supply = v(vpwr)[0]
let half = supply / 2
let high = 0.9 * supply
meas tran clock_fall when v(clk)=$&half fall=1
meas tran x_rise when v(x)=$&high rise=1
let time = (x_rise - clock_fall) * 1e9
echo "precharge_ns = $&time"
.endc
.end
