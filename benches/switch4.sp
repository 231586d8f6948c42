* xl_switch4 on resistance and off leakage

* on: N to S and N to E through two devices each, gate at the supply
Xns n1 e1 s1 w1 g1 0 xl_switch4
Vg1 g1 0 {vdd}
Vn1 n1 0 {vtest}
Vs1 s1 0 0

Xne n2 e2 s2 w2 g2 0 xl_switch4
Vg2 g2 0 {vdd}
Vn2 n2 0 {vtest}
Ve2 e2 0 0

* off: N at the supply, the other arms at ground, gate low
Xoff n3 e3 s3 w3 g3 0 xl_switch4
Vg3 g3 0 0
Vn3 n3 0 {vdd}
Ve3 e3 0 0
Vs3 s3 0 0
Vw3 w3 0 0

* contacted arm: one licon and one mcon a terminal, and 0.14 um of arm from the gate edge to the contact centre
.param vtest = 0.05
.param arm_squares = {0.14 / 0.42}
Rarm arm 0 {rcn + rcl1 + arm_squares * rdn}

* the default gmin of 1e-12 S would put 1.8 pA across each junction, above the leakage measured here
.option gmin=1e-15

.control
op
let r_ns = v(n1) / (-i(vn1)) / 1000
let r_ne = v(n2) / (-i(vn2)) / 1000
let leak = -i(vn3) * 1e12
let extra = 2 * @rarm[resistance] / 1000
echo "r_ns_kohm = $&r_ns"
echo "r_ne_kohm = $&r_ne"
echo "leak_off_pa = $&leak"
echo "tile_extra_kohm = $&extra"
.endc
.end
