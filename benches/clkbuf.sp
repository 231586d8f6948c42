* xl_clkbuf_2 rise and fall delays, A to X, at a 60 ps edge into 10 fF

* the ramps are 100 ps from rail to rail, so 60 ps from 20 % to 80 %
Xbuf a x vpwr 0 xl_clkbuf_2
Vpwr vpwr 0 {vdd}
Va a 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
Cload x 0 10f

.control
tran 1p 8n
let half = v(vpwr)[0] / 2
meas tran rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
let ratio = rise / fall
if fall gt rise
  let ratio = fall / rise
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "ratio = $&ratio"
.endc
.end
