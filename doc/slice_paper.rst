One-bit slice of the paper's function
=====================================

``xl_slice_paper`` is the gate ``xl_gate_paper`` with the latch ``xl_latq_1`` after its output
inverter. The latch takes Y while G is high and holds it when G falls, so Q gives the bit of the last
access. G must open only after Y is valid and close before the precharge pulls Y down, or Q takes
the early 0 of the evaluation or the precharge 0 (design review R9 and S1). In the ROM, G will be
the AND of CLK and a replica output. In the one-bit slice G is a pin, and the clocking below keeps
it inside that window. ``python3 -m exlatt.build xl_slice_paper`` draws the slice with the same
generator as the gate, and ``python3 -m exlatt.slice`` writes its schematic and Verilog model.

=====  =========  =====  ============================================================
Pin    Direction  Layer  Function
=====  =========  =====  ============================================================
A-D    input      met3   address, held while CLK is high
CLK    input      met3   low precharges X, high evaluates
G      input      met3   latch enable, open after Y is valid and closed before Y falls
Q      output     met1   f of the address of the last access
VPWR   inout      met1   rail between the two rows
VGND   inout      met1   rails on the top and bottom edges
=====  =========  =====  ============================================================

Operation
---------

Each access runs through the steps below. Y is internal and reaches only the latch.

====  =================  ===========================================================
Step  Pin                Effect
====  =================  ===========================================================
1     address            moves while CLK is low, at least the least setup before CLK rises
2     CLK rises          the foot turns on, and Y rises for f = 1 after the evaluation
3     G rises            after Y is valid, Q takes f
4     G falls            Q holds f
5     CLK falls          X is precharged and Y falls, after G has closed
====  =================  ===========================================================

signoff's logic check drives the extracted slice with its own 80 vectors, five for each address in
the order above, and compares Q with the Verilog model at tt and ss. Q is judged after every step
from the first G opening on, so a Q that falls with the precharge, or that changes before the next
G opening, fails. The two steps before the first opening are not judged, because the latch starts
in an unknown state.

Floorplan
---------

The rows, the lattice, the plates and the straps are those of the gate (see Footed dynamic gate of
the paper's function). The latch goes at the end of row 0, between the literal inverters and the
foot. It cannot sit between the head or foot and the lattice, because the met1 wires that carry X
and F from the plates to those cells would cross the latch's own met1. Row 0 holds a tap, the
literal inverters of A and B, the latch and the foot, and row 1 a tap, the literal inverters of C
and D, three fill cells, the head and the output inverter.

Y reaches the latch's D on a met3 line, from a via on the met1 wire between the output inverter
and the keeper. G has a met3 line of its own, drawn out to the least met3 area (m3.6), and Q is a
met1 bar over the latch's Q pin. The twelve nets on met3 take the twelve tracks of the two rows.

===================================  =====  ===============  ===========
Part                                 Count  Size (um)        Area (um^2)
===================================  =====  ===============  ===========
row cells of the gate                9      5.98 x 8.16      48.797
xl_latq_1                            1      4.14 x 4.08      16.891
fill                                 3      0.46 x 4.08      5.630
row cells of the slice               13     8.74 x 8.16      71.318
gap between rows and lattice                0.46 x 8.16      3.754
lattice in the slice's height               4.60 x 8.16      37.536
xl_slice_paper                       1      13.80 x 8.16     112.608
===================================  =====  ===============  ===========

The latch adds 2.76 um (six sites) to the gate's 11.04 um. Row 1 is three sites shorter than row 0
and is filled on its left.

Clocking
--------

The least address setup, the least CLK low time and the least CLK high time are measured on the
extracted slice, and the windows that G must keep are measured against them. The limits and the
testbenches are given in the Specification (One-bit slice of the paper's function). The figures
below come from ``signoff run`` in ``make test`` on the working tree of commit 67c37f4.

==================================  ==========  ==========  =====
Figure                              tt          ss          Unit
==================================  ==========  ==========  =====
least address setup                 0           0           ns
least CLK low time                  0.25        0.30        ns
least CLK high time                 0.920       1.708       ns
slowest CLK to Y (address 1111)     0.741       1.433       ns
access time, address to Q           1.013       1.832       ns
capture setup window (CLK high 4)   3.080       2.292       ns
capture hold window                 0.276       0.391       ns
==================================  ==========  ==========  =====

The access time is the least address setup plus CLK to Q. With G opening as Y becomes valid, CLK to
Q is the slowest CLK to Y plus the latch's delay from G rising to Q, the slower of Q rising and Q
falling in its Liberty at a 60 ps edge into 10 fF (0.272 ns at tt and 0.399 ns at ss, for Q
falling). ``tests/test_slice_access.py`` compares the Liberty's G to Q delay with the delay of Q
after G opens in the capture testbench's run.

The setup sweep ends at CLK's rising edge, after which the address must hold, and the slice still
reads right there at both corners. The schematic, which has no wiring capacitance, needs about
0.11 ns of setup for the change from 0111 to 0101, where c' and c are both on for an inverter
delay and make a path through the switches (0, 0), (1, 0), (1, 1) and (2, 1). On the extracted netlist the lattice is
slower to discharge X, and the address could move well after CLK rises, which the slice is not
rated for.
