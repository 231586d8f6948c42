.. written by python3 -m exlatt.views.datasheet

xl_lattice_paper
================

Lattice of f = abc + a'b'c + ac'd' + a'c'd' between plates X and F.

Pins
----

====  =========  =====
Pin   Direction  Layer
====  =========  =====
X     inout      li1
F     inout      li1
A     input      li1
B     input      li1
C     input      li1
A_N   input      li1
B_N   input      li1
C_N   input      li1
D_N   input      li1
VPWR  inout      li1
VGND  inout      li1
====  =========  =====

Size
----

The cell is 4.6 x 6.12 um, an area of 28.152 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_lattice_paper.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Specification
-------------

The cell has no Liberty model. It is judged by the bench lattice_paper against these rows.

=============  ===================================================================================  ===============
Row            Figure                                                                               Limit
=============  ===================================================================================  ===============
lattice_wrong  addresses at which conduction between the plates of xl_lattice_paper differs from f  max 0 addresses
lattice_r_on   highest plate-to-plate resistance of xl_lattice_paper over the addresses with f = 1  max 30 kohm
lattice_r_off  lowest plate-to-plate resistance of xl_lattice_paper over the addresses with f = 0   min 1 Gohm
=============  ===================================================================================  ===============
