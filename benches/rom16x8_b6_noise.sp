* xl_rom16x8_b6 charge drawn from X in evaluation that Y withstands, written by python3 -m exlatt.benches.noise

* address 0000 (a b c d) has f = 0 and joins no lattice node to X,
* the least capacitance on X of any address with f = 0
Vpwr vpwr 0 {vdd}
Xgate a a_n b b_n c c_n d d_n clk g q vpwr 0 xl_rom16x8_b6
Va a 0 {0}
Va_n a_n 0 {vdd}
Vb b 0 {0}
Vb_n b_n 0 {vdd}
Vc c 0 {0}
Vc_n c_n 0 {vdd}
Vd d 0 {0}
Vd_n d_n 0 {vdd}
Vg g 0 0
* Y drives the latch inside the slice, its only load

* CLK rises at 1 ns with a 60 ps edge from 20 % to 80 %
Vclk clk 0 pwl(0 0 1n 0 {1n + 100.0p} {vdd})

* a triangle of 50 ps rise and 50 ps fall drawn out of X from 2 ns, 1 ns after CLK starts
* to rise; its charge is the parameter charge, in fC
.param charge = 0
Inoise xgate.x 0 pwl(0 0 2n 0 2.05n {charge * 1e-15 / 50p} 2.1n 0)

* switching point of a second inverter
Xtrip in out vpwr 0 xl_inv_1
Vin in 0 0

.control
echo "address = 0"

* bisection between no charge and 40 fC: low never flips Y and high does. The first run has no
* charge and the second the top, and a run that flips Y with no charge, or the top that does not, closes
* the bracket at 0 or at the top.
let low = 0
let high = 40
let run = 0
while run lt 14
  if run eq 0
    let charge = 0
  else
    if run eq 1
      let charge = high
    else
      let charge = (low + high) / 2
    end
  end
  alterparam charge = $&charge
  reset
  tran 2p 6n
  if run eq 0
    meas tran x_v find v(xgate.x) at=2n
  end

  * flipped: Y above VDD/2 at any time after the pulse starts
  let half = v(vpwr)[0] / 2
  let peak = vecmax(v(xgate.y) * (time ge 2e-9))
  if peak gt half
    let high = charge
  else
    let low = charge
  end
  if low eq high
    break
  end
  let run = run + 1
end
echo "noise_fc = $&low"

op
let supply = v(vpwr)
dc vin 0 $&supply 0.001
meas dc trip_v find v(in) when v(out)=v(in)
.endc
.end
