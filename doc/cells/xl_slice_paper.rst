.. written by python3 -m exlatt.views.datasheet

xl_slice_paper
==============

One-bit footed dynamic slice of f = abc + a'b'c + ac'd' + a'c'd', Q takes f while G = 1.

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
G     input      met3
Q     output     met1
VPWR  inout      met1
VGND  inout      met1
====  =========  =====

Size
----

The cell is 13.8 x 8.16 um, an area of 112.608 um^2, as its LEF gives.

A picture of the layout is drawn into ``build/doc/cells/xl_slice_paper.png`` by
``python3 -m exlatt.views.datasheet``, and is not committed.

Specification
-------------

The cell has no Liberty model. signoff's logic check drives its extracted netlist with the cell's
own 80 vectors and compares the outputs with its Verilog model. Testbenches that hold the cell are
judged against these rows at every sign-off corner.

====================  =======================================================================================================  ===========
Row                   Figure                                                                                                   Limit
====================  =======================================================================================================  ===========
capture_setup         G falling less Y valid, less the setup of D to G of xl_latq_1, slowest access with f = 1, CLK high 4 ns  min 0.05 ns
capture_hold          Y falling after CLK falls less G falling, less the hold of D to G of xl_latq_1, G falling with CLK       min 0.05 ns
capture_q_changes     most crossings of VDD/2 by Q within one access, accesses with f = 1, 1, 0, 1                             max 1
capture_q_errors      accesses whose Q after G closes is not f                                                                 max 0
slice_paper_clk_high  least CLK high time: slowest Y valid after CLK rises plus the setup of D to G of xl_latq_1               max 2.5 ns
setup_address         least setup of the address to CLK rising, every one-bit change into f = 0 that conducts while it moves   max 0.2 ns
setup_check           wrong reads of Q over a walk of every one-bit address change, at the least setup and CLK low time        max 0
slice_paper_clk_low   least CLK low time, the address moving as CLK falls after an evaluation                                  max 0.5 ns
====================  =======================================================================================================  ===========

Clock
-----

The least CLK phases of the slice on its extracted netlist, from the sign-off run of commit 67c37f4.
The low time is the shortest low phase, with the address moving as CLK falls after an evaluation, at
which every access of the setup testbench still reads right. The high time is the slowest Y valid
after CLK rises plus the setup of xl_latq_1, in which G can open as Y becomes valid and close with
CLK a setup later.

========================  ============  ============
Phase                     tt_025C_1v80  ss_100C_1v60
========================  ============  ============
least CLK high time (ns)  0.920         1.708
least CLK low time (ns)   0.250         0.300
========================  ============  ============
