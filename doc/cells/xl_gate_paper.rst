.. written by python3 -m exlatt.views.datasheet

xl_gate_paper
=============

Footed dynamic gate of f = abc + a'b'c + ac'd' + a'c'd', Y = f while CLK = 1.

Pins
----

====  =========  =====
Pin   Direction  Layer
====  =========  =====
A     input      met3
B     input      met3
C     input      met3
D     input      met3
CLK   input      met3
Y     output     met1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====

Size
----

The cell is 11.04 x 8.16 um, an area of 90.086 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_gate_paper.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Specification
-------------

The cell has no Liberty model. signoff's logic check drives its extracted netlist with the cell's
own 48 vectors and compares the outputs with its Verilog model. Testbenches that hold the cell are
judged against these rows at every sign-off corner.

=====================  ===========================================================================================================================================================  =========
Row                    Figure                                                                                                                                                       Limit
=====================  ===========================================================================================================================================================  =========
gate_paper_contention  switching point of xl_inv_1 less X of xl_gate_paper, keeper on against the lattice's weakest vector                                                          min 0.4 V
gate_paper_evaluation  CLK rising to Y rising, slowest address with f = 1, 10 fF on Y                                                                                               max 2 ns
gate_paper_sharing     lowest X of xl_gate_paper less the switching point of xl_inv_1, worst charge-sharing sequence, last vector at the least address setup                        min 0.4 V
gate_paper_recovery    X of xl_gate_paper 2 ns after CLK rises, as a share of VDD, worst charge-sharing sequence                                                                    min 90 %
gate_paper_noise       largest charge drawn from X in a 100 ps triangle, 1 ns into evaluation, that leaves Y below VDD/2, at the address with f = 0 and the least capacitance on X  min 2 fC
=====================  ===========================================================================================================================================================  =========
