* xl_lattice_paper under xl_pload_1 at its weakest vector, written by python3 -m exlatt.benches.vol

* the weakest vector 0000 (a b c d) conducts through 3 switches: (0, 0) (1, 0) (2, 0)
Vpwr vpwr 0 {vdd}
Va a 0 {0}
Vb b 0 {0}
Vc c 0 {0}
Va_n a_n 0 {vdd}
Vb_n b_n 0 {vdd}
Vc_n c_n 0 {vdd}
Vd_n d_n 0 {vdd}

* X low: the load over the lattice, F at ground
Xlattice x 0 a b c a_n b_n c_n d_n vpwr 0 xl_lattice_paper
Xload x vpwr 0 xl_pload_1
Xout x y vpwr 0 xl_inv_1

* the lattice alone at the same vector, 50 mV across
Xalone xa 0 a b c a_n b_n c_n d_n vpwr 0 xl_lattice_paper
Vxa xa 0 0.05

.control
op
let level = v(x)
let lattice = v(xa) / (-i(vxa)) / 1000
echo "x_low_v = $&level"
echo "lattice_kohm = $&lattice"
.endc
.end
