.. written by python3 -m exlatt.views.datasheet

xl_tap
======

Ties the nwell to VPWR and the substrate to VGND.

Pins
----

====  =========  =====
Pin   Direction  Layer
====  =========  =====
VPWR  inout      met1
VGND  inout      met1
====  =========  =====

Size
----

The cell is 0.46 x 4.08 um, an area of 1.877 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_tap.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Figures
-------

The Liberty cell holds only the area, as the cell has no signal pins.
