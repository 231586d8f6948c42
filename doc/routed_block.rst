Routed block
============

A small block that uses every row cell is placed and routed by OpenROAD through
OpenROAD-flow-scripts, and signoff's ``routed`` check judges its GDS with the PDK's DRC decks and
LVS. ``make block`` runs the flow from scratch into ``build/block/`` and copies the final database
and GDS to ``build/block/6_final.odb`` and ``build/block/6_final.gds``, which ``[routed]`` of
``signoff/exlatt.toml`` names.

Platform
--------

The platform is ``flow/platform/``. It reads the template numbers and the list of row cells from
the ``exlatt`` package when the flow starts, so no number of the template is written again in it.

====================  ================================================================
Item                  Source
====================  ================================================================
technology LEF        the PDK's ``sky130_fd_sc_hd__nom.tlef``, where it lies
site and cell LEF     ``lef/xl12_site.lef`` and ``lef/CELL.lef`` of every row cell
Liberty               ``lib/xl12_tt_025C_1v80.lib``
cell layouts          ``build/gds/CELL.gds``, merged by KLayout with sky130hd's layer map
tracks                li1 and met1 in both directions and met2 on the template grid, met3
                      to met5 as the technology LEF gives them
power                 met1 rails 0.48 um wide on the cell rails, fed at both ends by a met4
                      and met5 ring, with met4 straps where the core is wide enough
taps                  ``xl_tap``, placed by ``flow/platform/tapcell.tcl``
fill                  ``xl_fill``
====================  ================================================================

Taps are placed by the platform's own script rather than by ``tapcell``, whose checkerboard
leaves the ends of every other row a whole tap spacing from a tap. Each row gets taps at most
``TAP_SPACING`` apart, centred so that neither row end is more than ``TAP_REACH`` from a tap
(28 and 14 um, from ``exlatt/template.py``).

Block
-----

``flow/blocks/rowcells/rowcells.v`` is a structural netlist, so synthesis is skipped. It holds
four chains of six xl_inv_1 between its pins, the middle two crossing over at their third stage,
two chains of two xl_latq_1 on one enable pin ``g``, with an xl_inv_1 between the latches of
each chain, and two xl_head_x1 on one clock pin ``clk``, each with an xl_inv_1 on X whose output
drives the head's KB and a block pin, as the output inverter of a gate does. Two xl_foot_x1 share
a clock pin ``fclk`` of their own, and each drives a block pin from F, where a gate has the bottom
plate of its lattice. Every cell with logic that joins the library gets a chain of its own. The
block has no clock tree, so ``g``, ``clk`` and ``fclk`` are timed like the other inputs, against
the virtual clock.

Before floorplanning, every instance and every signal net is marked dont_touch, because the
flow's timing-driven placement removes buffers and its repair steps resize, swap and buffer cells
(design-review finding R6). The supply pins are joined first, since ``global_connect`` skips
dont_touch instances.

The library has no buffer cell yet, and OpenROAD's resizer refuses to start without one. The
block therefore replaces the repair steps and clock-tree synthesis with notes
(``flow/blocks/rowcells/no_resizer.tcl``) and turns timing-driven placement off. This stays on
``signoff/pending`` until xl_buf_4 and xl_clkbuf_2 exist. Antenna repair is off too, because the
library has no antenna diode, and signoff does not check antennas on a cell library.

=========================  ==============================================================
Figure                     Value
=========================  ==============================================================
instances                  222 (28 xl_inv_1, 4 xl_latq_1, 2 xl_head_x1, 2 xl_foot_x1, 6 xl_tap,
                           180 xl_fill)
die                        41.445 x 41.445 um
core                       24.84 x 24.48 um (6 rows of 54 sites)
core utilisation           42.6 % with the cells of the netlist, 44.4 % with taps
detailed-route violations  0
=========================  ==============================================================

The figures come from ``make block`` under ``taskset -c 4-7`` on the working tree of commit
c53baf9, read from the flow's routing log and its final database. The flow took 62 s there.
