* xl_slice_paper capture of Y by xl_latq_1 against G, written by python3 -m exlatt.benches.capture

Vpwr vpwr 0 {vdd}
Xslice a b c d clk g q vpwr 0 xl_slice_paper
Cq q 0 10f

* accesses with f = 0 1 1 0 1, the first of them priming the latch
* every 1 is read at the slowest address with f = 1 (bit_*), every 0 at address 1, the lowest with f = 0 (zero_*)
.param bit_a = 0 bit_b = 0 bit_c = 0 bit_d = 0
.param zero_a = 0 zero_b = 0 zero_c = 0 zero_d = 0
Va a 0 pwl(0p {zero_a * vdd} 5950p {zero_a * vdd} 6050p {bit_a * vdd} 11950p {bit_a * vdd} 12050p {bit_a * vdd} 17950p {bit_a * vdd} 18050p {zero_a * vdd} 23950p {zero_a * vdd} 24050p {bit_a * vdd})
Vb b 0 pwl(0p {zero_b * vdd} 5950p {zero_b * vdd} 6050p {bit_b * vdd} 11950p {bit_b * vdd} 12050p {bit_b * vdd} 17950p {bit_b * vdd} 18050p {zero_b * vdd} 23950p {zero_b * vdd} 24050p {bit_b * vdd})
Vc c 0 pwl(0p {zero_c * vdd} 5950p {zero_c * vdd} 6050p {bit_c * vdd} 11950p {bit_c * vdd} 12050p {bit_c * vdd} 17950p {bit_c * vdd} 18050p {zero_c * vdd} 23950p {zero_c * vdd} 24050p {bit_c * vdd})
Vd d 0 pwl(0p {zero_d * vdd} 5950p {zero_d * vdd} 6050p {bit_d * vdd} 11950p {bit_d * vdd} 12050p {bit_d * vdd} 17950p {bit_d * vdd} 18050p {zero_d * vdd} 23950p {zero_d * vdd} 24050p {bit_d * vdd})

* CLK first rises at 1.0 ns, then stays high for 4.0 ns and low for 2.0 ns.
* G rises 2.0 ns after CLK rises, the limit of the evaluation row, and falls with CLK.
* The address moves 1.0 ns after CLK falls. Times are at 50 %, and every edge takes 60 ps
* from 20 % to 80 %.
Vclk clk 0 pwl(0p 0 950p 0 1050p {vdd} 4950p {vdd} 5050p 0 6950p 0 7050p {vdd} 10950p {vdd} 11050p 0 12950p 0 13050p {vdd} 16950p {vdd} 17050p 0 18950p 0 19050p {vdd} 22950p {vdd} 23050p 0 24950p 0 25050p {vdd} 28950p {vdd} 29050p 0)
Vg g 0 pwl(0p 0 2950p 0 3050p {vdd} 4950p {vdd} 5050p 0 8950p 0 9050p {vdd} 10950p {vdd} 11050p 0 14950p 0 15050p {vdd} 16950p {vdd} 17050p 0 20950p 0 21050p {vdd} 22950p {vdd} 23050p 0 26950p 0 27050p {vdd} 28950p {vdd} 29050p 0)

.control
* slowest address with f = 1, from the first access alone with the address held
compose ones values 0 2 3 4 8 12 14 15
set slowest = 0
set slowest_address = -1
let index = 0
while index lt length(ones)
  let address = ones[index]
  let bit = floor(address / 8) - 2 * floor(address / 16)
  alterparam bit_a = $&bit
  alterparam zero_a = $&bit
  let bit = floor(address / 4) - 2 * floor(address / 8)
  alterparam bit_b = $&bit
  alterparam zero_b = $&bit
  let bit = floor(address / 2) - 2 * floor(address / 4)
  alterparam bit_c = $&bit
  alterparam zero_c = $&bit
  let bit = floor(address / 1) - 2 * floor(address / 2)
  alterparam bit_d = $&bit
  alterparam zero_d = $&bit
  reset
  tran 10p 4950p
  let half = v(vpwr)[0] / 2
  * a Y that never rises leaves the delay at 1 s, which the accesses then fail on
  let delay = 1
  meas tran delay trig v(clk) val=$&half rise=1 targ v(xslice.y) val=$&half rise=1
  if delay gt $slowest
    set slowest = $&delay
    set slowest_address = $&address
  end
  let index = index + 1
end
let slowest_ns = $slowest * 1e9
echo "slowest_address = $slowest_address"
echo "clk_to_y_ns = $&slowest_ns"

* accesses
let address = $slowest_address
let bit = floor(address / 8) - 2 * floor(address / 16)
alterparam bit_a = $&bit
alterparam zero_a = 0
let bit = floor(address / 4) - 2 * floor(address / 8)
alterparam bit_b = $&bit
alterparam zero_b = 0
let bit = floor(address / 2) - 2 * floor(address / 4)
alterparam bit_c = $&bit
alterparam zero_c = 0
let bit = floor(address / 1) - 2 * floor(address / 2)
alterparam bit_d = $&bit
alterparam zero_d = 1
reset
tran 10p 31000p
set wr_singlescale
set wr_vecnames
wrdata capture.dat v(clk) v(g) v(xslice.y) v(q)
echo "capture accesses f: 0 1 1 0 1"
.endc
.end
