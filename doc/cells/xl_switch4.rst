.. written by python3 -m exlatt.views.datasheet

xl_switch4
==========

One four-terminal switch with contacted arms.

Pins
----

====  =========  =====
Pin   Direction  Layer
====  =========  =====
N     inout      met1
E     inout      met1
S     inout      met1
W     inout      met1
G     input      met1
VGND  inout      met1
====  =========  =====

Size
----

The cell is 1.7 x 2.38 um, an area of 4.046 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_switch4.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Specification
-------------

The cell has no Liberty model. It is judged by the bench switch4 against these rows.

==================  ==================================================================================  ===========
Row                 Figure                                                                              Limit
==================  ==================================================================================  ===========
switch4_r_ns        on resistance from N to S, G at the supply                                          max 10 kohm
switch4_r_ne        on resistance from N to E, G at the supply                                          max 10 kohm
switch4_leak        current into N at the supply, G and the other terminals at ground                   max 1 pA
switch4_tile_extra  contact and arm resistance that the test tile adds from N to S over a lattice tile  max 1 kohm
==================  ==================================================================================  ===========
