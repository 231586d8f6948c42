Footed dynamic gate of the paper's function
===========================================

``xl_gate_paper`` is the footed dynamic gate of f = abc + a'b'c + ac'd' + a'c'd' (the paper's Fig.
4c). The 3 x 3 lattice ``xl_lattice_paper`` pulls the dynamic node X down to the foot node F while
CLK is high. ``xl_head_x1`` precharges X while CLK is low and keeps it high through its keeper,
``xl_foot_x1`` holds F at ground while CLK is high and precharges it while CLK is low, and an
``xl_inv_1`` drives Y from X and returns Y to the keeper's KB. The gate makes its own complement
literals with one ``xl_inv_1`` for each address input. ``python3 -m exlatt.build xl_gate_paper``
draws it with the slice generator the package ``exlatt/slice/``, which will also build the slices of
the ROM.

=====  =========  =====  ============================================================
Pin    Direction  Layer  Function
=====  =========  =====  ============================================================
A-D    input      met3   address, held while CLK is high
CLK    input      met3   low precharges X, high evaluates
Y      output     met1   f of the address while CLK is high, 0 while CLK is low
VPWR   inout      met1   rail between the two rows
VGND   inout      met1   rails on the top and bottom edges
=====  =========  =====  ============================================================

Each address input drives both of its literals, so the inputs are not monotonic in evaluation.
The address must change only while CLK is low, and signoff's logic check drives the gate with its
own vectors for that reason (design review R5).

Floorplan
---------

The lattice lies with its plates along the gate, and both plates end at the gate's left end. The
row cells sit there on two 12-track rows that share the VPWR rail. Row 0 holds a tap, three literal
inverters and the foot, and row 1 a tap, the fourth literal inverter, the head and the output
inverter. The foot ends row 0 below the bottom plate, and the head and output inverter end row 1
beside the top plate, so X and F reach them on short met1 wires. The plates leave the lattice on
li1 to an mcon in the one-site gap that keeps the lattice's ptap strips and implants clear of the
rows' nwell and implants. The lattice is centred on the track grid in the height of the two rows.
Its ptap strips reach the VGND rails on met1, and the rails run on over the lattice.

Literals run as vertical met2 straps over the lattice, one on every 0.46 um track, in a fixed
periodic order with a strap for VPWR and one for VGND. The order of ``xl_gate_paper`` places each
literal next to the column of the lattice that uses it:

==========  ===  ====  ===  ====  ===  ===  ===  ===  ===  ===
Strap       0    1     2    3     4    5    6    7    8    9
==========  ===  ====  ===  ====  ===  ===  ===  ===  ===  ===
Net         D    VGND  C_N  VPWR  D_N  A    B    C    B_N  A_N
==========  ===  ====  ===  ====  ===  ===  ===  ===  ===  ===

Each gate pad reaches the nearest strap of its literal (the left one at a tie) by a met1 stub on a
track of its lattice row. The generator reads each pad's literal from the label that the lattice
cell carries, so the wiring follows what is drawn. The track across the pads needs no jog, and lower
tracks are reached by an li1 jog down from the pad. The lowest track of a row is left out where
such a jog would come within li.3 of the pad below. Stubs are assigned to tracks by the left-edge
algorithm, from the track across the pads down. Pads of one net whose nearest strap is the same
share one stub and one via, and an mcon or via landing keeps every landing of a neighbouring track
at least the met1 spacing away, because two landings 0.34 um apart leave 0.08 um of met1 (design
review R10). A lattice row that does not route stops the generator with the switch and the number
of tracks named. The left-edge algorithm is greedy and does not try other assignments, so it
can refuse a row that another assignment would route, and it then stops in the same way. In ``xl_gate_paper`` every stub lies on the track across its pads.

The generator also refuses a lattice whose weakest conducting path is longer than the three
switches that ``xl_head_x1`` is rated for, and names the path.

The address, complement and CLK nets and VPWR reach the straps and the row cells on met3, one
horizontal line each. A pin of a row cell meets its line through an mcon, via1, a met2 jog and via2.
The lines are placed by a search that keeps jogs of different nets out of one met2 column and pin
landings clear of the X, Y and F wires.

Area
----

The lattice, the row cells and the gate are whole sites wide and whole tracks high, so each area
below is its LEF size. The sizes come from ``python3 -m exlatt.build`` in ``.ci/run`` on a clean
clone of commit 38fe763.

===================================  =====  ===============  ===========
Part                                 Count  Size (um)        Area (um^2)
===================================  =====  ===============  ===========
xl_lattice_paper                     1      4.60 x 6.12      28.152
xl_head_x1                           1      2.76 x 4.08      11.261
xl_foot_x1                           1      1.38 x 4.08      5.630
xl_inv_1 (output and literals)       5      1.38 x 4.08      28.152
xl_tap                               2      0.46 x 4.08      3.754
row cells                            9      5.98 x 8.16      48.797
gap between rows and lattice                0.46 x 8.16      3.754
lattice in the gate's height                4.60 x 8.16      37.536
xl_gate_paper                        1      11.04 x 8.16     90.086
===================================  =====  ===============  ===========

The lattice takes 31 % of the gate. The two rows of row cells are longer than the lattice is wide,
and the lattice's 6.12 um leave 2.04 um of the two rows' height unused above and below it. The
figure ``xl_gate_paper.area_um2`` of signoff's lvs check is 97.027 um^2, because it measures the
extent of the drawn shapes, which includes the rails' half width above and below the gate and the
nwell's overhang at its left edge.

As context, Yosys and ABC map f onto sky130_fd_sc_hd as one mux2i_1 and one xor2_1, 18.768 um^2 in
all (Mapping onto sky130_fd_sc_hd, below). The static mapping needs no clock, precharge or literal
inverters, and is smaller than the lattice cell alone. The paper's area gain is a claim about the
lattice against the CMOS networks of the same function, and the ROM comparison will weigh whole
slices against a synthesised table.

Mapping onto sky130_fd_sc_hd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mapping is made by ``make hd-mapping``, which writes the table below.

.. include:: generated/gate_paper_hd.rst

Timing
------

The evaluation row of the specification gives the delay from CLK rising to Y rising at every address
with f = 1: 0.943 ns at tt and 1.812 ns at ss, both at address 1000, in ``signoff run --only spec``
on commit 49405dc. The weakest-vector search picks 0000 for the contention row. Both addresses
conduct through the first column (c', 1, d') alone, but at 1000 the whole top row is on, so the arms
and centres of all three top switches discharge through that one path. That extra capacitance is the
likely cause of the slower evaluation. It was read from the literal matrix and not isolated in a
separate run.
