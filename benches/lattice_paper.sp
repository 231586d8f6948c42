* xl_lattice_paper conduction between its plates at every address

* inputs a, b, c and d drive the true and complement literals; 1 ties to VPWR
Xlattice x f a b c an bn cn dn vpwr 0 xl_lattice_paper
.param bit_a = 0 bit_b = 0 bit_c = 0 bit_d = 0
Va a 0 {bit_a * vdd}
Vb b 0 {bit_b * vdd}
Vc c 0 {bit_c * vdd}
Van an 0 {(1 - bit_a) * vdd}
Vbn bn 0 {(1 - bit_b) * vdd}
Vcn cn 0 {(1 - bit_c) * vdd}
Vdn dn 0 {(1 - bit_d) * vdd}
Vpwr vpwr 0 {vdd}

* plates: 50 mV across, F at ground
.param vtest = 0.05
Vx x 0 {vtest}
Vf f 0 0

* the default gmin of 1e-12 S would conduct more than the off lattice leaks
.option gmin=1e-15

.control
* f = abc + a'b'c + ac'd' + a'c'd' at addresses abcd = 0000 to 1111
compose expect values 1 0 1 1 1 0 0 0 1 0 0 0 1 0 1 1
* sums and extremes are kept in shell variables, because every op makes a new plot
set wrong = 0
set r_on_max = 0
set r_off_min = 1e30
let address = 0
while address lt 16
  let bit_a = floor(address / 8)
  let bit_b = floor(address / 4) - 2 * floor(address / 8)
  let bit_c = floor(address / 2) - 2 * floor(address / 4)
  let bit_d = address - 2 * floor(address / 2)
  alterparam bit_a = $&bit_a
  alterparam bit_b = $&bit_b
  alterparam bit_c = $&bit_c
  alterparam bit_d = $&bit_d
  reset
  op
  * a lattice conducts below 1 Mohm
  let resistance = v(x) / (-i(vx))
  let conducts = resistance lt 1e6
  if conducts
    if resistance gt $r_on_max
      set r_on_max = $&resistance
    end
  else
    if resistance lt $r_off_min
      set r_off_min = $&resistance
    end
  end
  if conducts ne expect[address]
    let count = $wrong + 1
    let expected = expect[address]
    set wrong = $&count
    echo "address $&address: conducts $&conducts against f = $&expected"
  end
  let address = address + 1
end
let r_on_kohm = $r_on_max / 1000
let r_off_gohm = $r_off_min / 1e9
echo "wrong_addresses = $wrong"
echo "r_on_max_kohm = $&r_on_kohm"
echo "r_off_min_gohm = $&r_off_gohm"
.endc
.end
