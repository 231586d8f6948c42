Cell template
=============

Every row cell of Exlatt is 4.08 um high, which is 12 tracks of 0.34 um, and a whole number of
0.46 um sites wide. The site is ``xl12`` (``lef/xl12_site.lef``), CLASS CORE with SYMMETRY Y. Rows
alternate in orientation and share their rails, as in the PDK's own rows. The numbers below are
held once in ``exlatt/template.py``, and every generator reads them from there.

Outline and rails
-----------------

=====================  ===================================================
Item                   Value
=====================  ===================================================
Height                 4.08 um (12 tracks of 0.34 um)
Site                   ``xl12``, 0.46 x 4.08 um
VGND rail              met1, 0.48 um wide, centred on y = 0
VPWR rail              met1, 0.48 um wide, centred on y = 4.08
Rail strap             li1, 0.17 um wide, on each rail, one mcon a site
Standard-cell marker   ``areaid.sc`` over the cell outline (row cells only)
=====================  ===================================================

Routing grid
------------

==================  ==================  ==============
Layer               Direction           Tracks (um)
==================  ==================  ==============
li1, met1           horizontal          y = 0.17 + 0.34k
li1, met2           vertical            x = 0.23 + 0.46k
met1                vertical            x = 0.17 + 0.34k
==================  ==================  ==============

Signal pins are drawn on li1 inside the cell. The label of each pin sits on a crossing of the li1
tracks, so that its centre is on the 0.34 um grid in y and on a site centre in x. The LEF writer
refuses a pin whose label is off that grid.

Wells and implants
------------------

The nwell and the implant edges run across the full cell width at the same height in every row
cell, so any two cells abut cleanly in either orientation.

====================  ==========================================================
Layer                 Extent in a row cell
====================  ==========================================================
nwell                 y = 2.00 to 4.27, and 0.19 um past the left and right edges
nsdm                  y = -0.19 to 2.00
psdm                  y = 2.00 to 4.27
====================  ==========================================================

The nwell and the implants reach 0.19 um past the rails, so that rows which share a rail merge
their wells and keep one implant across the shared edge. The nwell overhang on the sides keeps a
one-site cell above the nwell minimum width when it is judged alone. Diffusion of a row cell
stays at least 0.135 um inside the left and right edges, half the diffusion spacing.

Taps
----

Row cells carry no taps. The tap cell ``xl_tap`` ties the nwell to VPWR and the substrate to
VGND. Every diffusion must lie within 14 um of a tap of its own well, so taps are placed at most
28 um apart along a row. The PDK's latch-up rules (LU.2 and LU.3) allow 15 um, and the 1 um
margin covers placement on the site grid.

Lattice cells are not row cells. They carry no ``areaid.sc`` marker, sit in the substrate outside
any nwell, and tie their own substrate with ptap strips on a VGND pin.
