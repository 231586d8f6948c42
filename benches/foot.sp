* xl_foot_x1 on resistance from F to VGND

* CLK at the supply, 50 mV on F
Xfoot clk f vpwr 0 xl_foot_x1
Vclk clk 0 {vdd}
Vpwr vpwr 0 {vdd}
.param vtest = 0.05
Vf f 0 {vtest}

.control
op
let r_on = v(f) / (-i(vf)) / 1000
echo "r_on_kohm = $&r_on"
.endc
.end
