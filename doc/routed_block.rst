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

``flow/blocks/rowcells/rowcells.v`` is a structural netlist, so synthesis is skipped. It uses
every row cell with logic:

=============================  ==============================================================
Cells                          Use
=============================  ==============================================================
xl_inv_1                       four chains of six between pins, the middle two crossing over at
                               their third stage
xl_clkbuf_2, xl_latq_1         the clock pin ``clk`` through xl_clkbuf_2 enables two chains of
                               two latches, with an xl_inv_1 between the latches of each chain
xl_buf_4, xl_head_x1,          the pin ``hclk`` through xl_buf_4 clocks two xl_head_x1 and one
xl_head_x2                     xl_head_x2, each with an xl_inv_1 on X whose output drives the
                               head's KB and a pin, as the output inverter of a gate does
xl_pload_1                     on the input of an xl_inv_1 that drives a pin, where a
                               pseudo-NMOS gate has the top plate of its lattice
xl_foot_x1                     two feet on the pin ``fclk``, each driving a pin from F, where a
                               gate has the bottom plate of its lattice
xl_tiehi, xl_and2_1, xl_inv_4  an AND of a pin and xl_tiehi, then xl_inv_4 and xl_buf_4 to a
                               pin, as in the ROM's driver row, and an AND of a pin and xl_tielo
=============================  ==============================================================

``flow/blocks/rowcells/constraint.sdc`` puts a clock of 10 ns on ``clk`` and times every other
pin against it.

Before floorplanning, every instance and every signal net is marked dont_touch, because the
flow's timing-driven placement removes buffers and its repair steps resize, swap and buffer cells
(design-review finding R6). The supply pins are joined first, since ``global_connect`` skips
dont_touch instances. The flow's own steps then run as the platform sets them: the repair of tie
fanout, the removal of buffers, the buffering of ports, timing-driven placement, ``repair_design``,
clock-tree synthesis and ``repair_timing`` after it and after global routing. The buffers that
they may insert are xl_buf_4 and xl_clkbuf_2, and the clock tree's buffer is xl_clkbuf_2
(``flow/platform/config.mk``). xl_tap and xl_pload_1 are don't-use, the latter because its
Liberty function is a constant 1, which the repair of tie fanout must not take for a tie.

OpenROAD's ``clock_tree_synthesis`` cannot rewire the clock pin of a dont_touch instance (it
stops on ODB-0370), so ``flow/blocks/rowcells/clock_sinks.tcl`` releases the clock sinks (the
four latches) and their net for that one command, and marks them again as soon as it returns.
``make block`` then runs ``python3 -m exlatt.block_marks``, which compares the instances of the
final netlist with those of ``rowcells.v`` and fails where one is missing or has another cell.
Antenna repair is off, because the library has no antenna diode, and signoff does not check
antennas on a cell library.

=========================  ==============================================================
Figure                     Value
=========================  ==============================================================
instances                  65: the 48 of the netlist (30 xl_inv_1, 4 xl_latq_1, 2 xl_head_x1,
                           2 xl_foot_x1, 2 xl_and2_1, 2 xl_buf_4, and one each of xl_head_x2,
                           xl_pload_1, xl_inv_4, xl_clkbuf_2, xl_tiehi and xl_tielo),
                           3 xl_clkbuf_2 of the clock tree and 14 xl_tap; 228 xl_fill besides
kept by the flow           48 of 48 instances of the netlist, each with its own cell
die                        46.245 x 46.245 um
core                       29.90 x 28.56 um (7 rows of 65 sites), 853.9 um^2
cell area                  426.0 um^2 with taps, a utilisation of 49.9 %
detailed-route violations  0
=========================  ==============================================================

The figures come from ``make block`` on the working tree that became commit b1d578c, read from the flow's final report (``6_report.json``), its floorplan and routing logs,
its final DEF and the output of ``python3 -m exlatt.block_marks``.
