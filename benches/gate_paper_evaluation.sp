* xl_gate_paper evaluation from CLK to Y at every address with f = 1, written by python3 -m exlatt.benches.gate

Vpwr vpwr 0 {vdd}
Xgate a b c d clk y vpwr 0 xl_gate_paper
.param bit_a = 0 bit_b = 0 bit_c = 0 bit_d = 0
Va a 0 {bit_a * vdd}
Vb b 0 {bit_b * vdd}
Vc c 0 {bit_c * vdd}
Vd d 0 {bit_d * vdd}
Cy y 0 10f

* the address is set while CLK is low, and CLK rises at 1 ns with a 60 ps edge from 20 % to 80 %
Vclk clk 0 pwl(0 0 1n 0 {1n + 100.0p} {vdd})

.control
compose ones values 0 2 3 4 8 12 14 15
set slowest = 0
set slowest_address = -1
let index = 0
while index lt length(ones)
  let address = ones[index]
  let bit = floor(address / 8) - 2 * floor(address / 16)
  alterparam bit_a = $&bit
  let bit = floor(address / 4) - 2 * floor(address / 8)
  alterparam bit_b = $&bit
  let bit = floor(address / 2) - 2 * floor(address / 4)
  alterparam bit_c = $&bit
  let bit = floor(address / 1) - 2 * floor(address / 2)
  alterparam bit_d = $&bit
  reset
  tran 2p 3n
  let half = v(vpwr)[0] / 2
  * a Y that never rises leaves the delay at 1 s, so the row fails rather than skipping the address
  let delay = 1
  meas tran delay trig v(clk) val=$&half rise=1 targ v(y) val=$&half rise=1
  if delay gt $slowest
    set slowest = $&delay
    set slowest_address = $&address
  end
  let index = index + 1
end
let slowest_ns = $slowest * 1e9
echo "slowest_address = $slowest_address"
echo "clk_to_y_ns = $&slowest_ns"
.endc
.end
