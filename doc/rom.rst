Lattice ROM
===========

The lattice ROM ``xl_rom16x8`` holds 16 words of 8 bits. Each bit is a slice whose lattice
computes that bit of the word as a function of the address inputs a, b, c and d, with a the most
significant. The lattices are synthesised from the table by ``exlatt.slice.rom``, each at the
rating of the precharge head that its slice uses, and written to ``exlatt/slice/rom16x8.toml``,
from which the slices are drawn.

Table
-----

The table is ``tests/cases/rom16x8.txt``. Lines that begin with ``#`` and blank lines are
ignored, and text after a ``#`` is a comment. The remaining lines are exactly 16 words in address
order, each a word of 8 binary digits with bit 7 first. A word may follow its address, given as
four binary digits (``0010 00101011``), which must then be the word's position. Bit k of the word
at address abcd is the value of the function of bit k at that address.

``rom.read_table`` refuses a table with fewer or more than 16 words, a word of another width, a
digit other than 0 and 1, an address out of order or a line with more than two fields, and names
the file and line. Any table in this format goes through the generator unchanged.

The eight functions are chosen to cover easy and hard lattices within the two head ratings. No
bit is constant. The lattice with the most columns, that of bit 1, sets the width of the lattice
field at five switches, and the one with the most rows, that of bit 2, has four.

===  ============================  =======  ==================================================
Bit  Function                      Lattice  Reason
===  ============================  =======  ==================================================
0    abc + a'b'c + ac'd' + a'c'd'  3 x 3    The function of Cevik, Aksoy and Altun, whose
                                            one-bit slice is ``xl_slice_paper``. The SMT
                                            kernel finds another 3 x 3 lattice for it than
                                            ``xl_lattice_paper``, with the same weakest path
                                            of three switches.
1    a xor b xor c xor d           3 x 5    Four-input parity. Every minterm where it is 1 is
                                            a prime implicant, so its path bound is 4 and it
                                            takes ``xl_head_x2``.
2    ab + a'b'c'd'                 4 x 2    Its shortest prime implicant has two literals, but
                                            address 0000 lies only in a'b'c'd', so its path
                                            bound is 4 and it takes ``xl_head_x2``.
3    b xor c xor d                 3 x 4    Three-input parity, between the easy bits and the
                                            hard ones. Its bound of 3 keeps it on
                                            ``xl_head_x1``, where it needs 12 switches.
4    bc + bd + cd                  2 x 3    Majority of three inputs, a two-row lattice whose
                                            conducting paths have two switches.
5    a xor c                       2 x 2    A two-input function that uses both literals of
                                            each input.
6    b + d                         1 x 2    A two-input OR, a lattice of one row of two
                                            switches in parallel.
7    c'                            1 x 1    A single literal, the smallest slice.
===  ============================  =======  ==================================================

Synthesis
---------

The path bound of a bit is the number of switches in series that its weakest address needs at
least. For each address where the bit is 1, it is the fewest literals of a product that contains
the address and implies the bit, and the bound is the largest of these over the addresses. The
head is the one with the smallest rating that covers the bound, from the ratings beside the gates
in ``exlatt/slice/gates.py``.

=====  ==============  ======
Bound  Head            Rating
=====  ==============  ======
0-3    ``xl_head_x1``  3
4      ``xl_head_x2``  4
=====  ==============  ======

The switches of a path that conducts at an address are all on there, and the product of their
literals implies the bit, so the path has at least as many switches as that product has literals.
The degree of the shortest prime implicant is no such bound. The function ab + a'b'c'd' has a
prime implicant of two literals, but address 0000 lies only in a'b'c'd', so every lattice for it
conducts there through at least four switches.

Each bit is synthesised by ``exlatt.lattice.synth`` with ``max_path`` set to its rating, over the
sizes R x C of at most 16 switches (``rom.MAX_SWITCHES``), smallest first, and the first size
that z3 answers sat is taken. Each size is solved in a fresh z3 context by z3's SMT kernel alone
(``simple``) with the resource limit rlimit 20,000,000 and the random seed 0. A size with more
rows than the rating cannot conduct within the rating, and the solver proves it unsat at once.
Every size searched before the one found is recorded as unsat or as undecided, with its rlimit and
z3's resource count, and an undecided size is never taken as unsat.

The default solver is not used, because its tactic for bounded integer problems runs the SMT
kernel for 5 s and 15 s at a time, so its answer near the limit depends on the load of the
machine. For four-input parity at 3 x 4 and rating 4 it answered unsat at an rlimit count of
10,181,744 in most runs, unsat at 19,369,064 and at 19,686,816 in one run each, and undecided at
20,009,809 in three runs, two of them sharing one core. The SMT kernel answered unsat at 9,566,974
in each of four runs, two of them sharing one core, and two generator runs sharing one core wrote
the same lattices file and synthesis page as a run alone.

When a bit with a bound of 3 or less has no lattice of at most 16 switches at rating 3, it falls
back to rating 4 and ``xl_head_x2``, and the lattices file and the synthesis page say so. When no
rating gives a lattice, the generator stops with the bit, the largest size searched and the count
of unsat and undecided sizes. A constant bit is not synthesised. A bit at 0 everywhere gets the
lattice ``0``, one switch tied to VGND, and a bit at 1 everywhere gets ``1``, one switch tied to
VPWR. Their bound is 0.

Every lattice that z3 returns is checked against the bit at all 16 addresses by
``exlatt.lattice.evaluate``, and its weakest conducting path against the rating. The reader of
the lattices file checks both again. Each bit also gets a sum of products over a b c d for the
ROM's Verilog model, made from its prime implicants (the essential ones, then a greedy cover) and
checked against the table.

``rom.resynthesise(bit, blocked)`` returns a lattice of the same size and rating other than the
bit's own and those listed in ``blocked``, or None when z3 proves that none exists, and raises
when the search is undecided. It lets the strap-order search ask for another lattice of a bit
whose lattice does not route.

The generator is run as::

   python3 -m exlatt.slice.rom --table tests/cases/rom16x8.txt

or as ``make rom TABLE=file``, which is in neither ``make`` nor ``make test``. It writes
``exlatt/slice/rom16x8.toml`` and ``doc/generated/rom16x8_synthesis.rst``, each named after the
table. The lattices file holds the table's path, the inputs, the search limits, the z3 version, the
strap order and the count of orders tried (see Strap order), and one ``[[bit]]`` table per bit.
An order given with ``--order`` (comma-separated nets) is written as it is, with no search and a
count of 0.

=====================  ========================================================
Key                    Contents
=====================  ========================================================
``index``              the bit, 0 to 7
``function``           sum of products over a b c d
``bound``              path bound
``head``               ``xl_head_x1`` or ``xl_head_x2``
``rating``             the head's rating, the ``max_path`` of the search
``fallback``           true when the bit fell back to the next rating
``matrix``             literal rows, top plate first
``rows``               rows of the lattice
``cols``               columns of the lattice
``switches``           rows times columns
``weakest_path``       switches on the weakest conducting path, absent for a
                       constant 0
``weakest_address``    the lowest address abcd with that path
``rlimit_count``       z3's resource count for the size found, 0 for a constant
``smaller``            every size searched before the one found, with its
                       rating, status, rlimit, resource count and z3's reason
                       when undecided
=====================  ========================================================

The synthesis run on the table gives the figures below.

.. include:: generated/rom16x8_synthesis.rst

Strap order
-----------

The literals reach the lattices on vertical met2 straps that cross every slice, in one periodic
order of the ten nets A, A_N, B, B_N, C, C_N, D, D_N, VPWR and VGND for the whole array. Each gate
pad reaches the nearest strap of its literal by a met1 stub on one of the tracks of its lattice
row, with the stubs assigned to tracks by the left-edge algorithm (see Footed dynamic gate of the
paper's function). An order serves the array when every bit's lattice routes with it, at the
common field width.

``exlatt/slice/order.py`` tries a fixed list of 2,000 orders (``order.ORDER_COUNT``) in a fixed
sequence: the plain order (A A_N B B_N C C_N D D_N VPWR VGND), the order of ``xl_gate_paper``,
then distinct shuffles of the plain order drawn with the seed 1. The first order with which every
lattice routes is taken. Each lattice is routed by ``floorplan.lattice_routes``, which runs the
slice's own router without drawing, so an order that passes routes the drawn slice too.

When no order of the list routes every lattice, synthesis is asked for another lattice of the same
size and rating for the bit that routes with the fewest orders (the lowest such bit on a tie), with
every lattice already tried for it blocked, and the list is tried again. At most four lattices are
asked for in all (``order.RESYNTHESIS_LIMIT``). When they are used up, or synthesis proves that the
bit has no other lattice of its size, the generator stops and names the bit, the number of orders
tried, the first and last of them, and how many orders the bit routes with.

For ``tests/cases/rom16x8.txt`` the plain order fails, and the 18th order of the list routes all
eight lattices as synthesised, with no lattice asked for again::

   B C D_N C_N B_N VGND D VPWR A_N A

``xl_gate_paper`` and ``xl_slice_paper`` keep their own order and layout.

Slices
------

Each bit is a slice ``xl_rom16x8_b0`` to ``xl_rom16x8_b7``, drawn by ``exlatt/slice/floorplan.py``
as a cell of its own (``row = false``), with its lattice beside the row cells at the slice end as
in ``xl_slice_paper``. The row cells sit at the same place in every slice whatever its lattice and
head. The lower row holds a tap, ``xl_latq_1`` and ``xl_foot_x1``, and the upper row a tap, two
fills, the head, a fill and the output ``xl_inv_1``. The rows end at x = 5.98 um for either head.
``xl_head_x2`` is narrower than ``xl_head_x1``, so the fill beside it takes up the difference. A
slice has no literal inverters, because the array's driver row makes both literals.

The plate lines of a lattice of one to four rows reach the head's X, the inverter's A and the
foot's F by a vertical met1 jog in the gap between the row cells and the lattice (design review,
M1). The slice pitch is the tallest lattice, plates and ptap strips included, rounded up to whole
12-track rows and never below the two rows of row cells. A lattice never has more rows than its
head's rating, and four rows are 7.48 um tall, so every ROM slice is two rows high. The lattice
field is as wide as the widest lattice in whole strap pitches, and never narrower than one period
of the ten straps (4.6 um), so that every literal crosses every slice. Narrower lattices leave the
rest of the field to the straps. Without that floor, a table whose lattices are all one or two
switches wide gets a field of seven straps, too few for the eight nets that its lattices use, and
no order routes it (``tests/cases/rom16x8_constant.txt`` was such a table).

The slices have no rated clock phases until the array is built, and those of ``xl_slice_paper`` do
not carry over: with CLK high for 2.5 ns, bit 1 is read wrong at ss.

======================  ===========================================================
Pin                     Shape
======================  ===========================================================
A, A_N, B, B_N, C, C_N, met2 straps across the whole slice, pins at both edges on one
D, D_N, VPWR, VGND      x, so that stacked slices join them by abutment
CLK, G                  met2 lines across the slice in the row-cell region, pins at
                        both edges
Q                       met1, one per slice
VPWR, VGND              met1 rails
======================  ===========================================================

Slices are stacked in one column, every second one mirrored so that neighbours share a rail, and
every strap and met2 line keeps its x (``floorplan.stack``). The straps of one literal inside a
slice are separate pieces that the array's driver row joins, so each slice lists its literal pins
as ``joined`` for signoff. ``tests/test_rom_stack.py`` stacks ``xl_rom16x8_b0`` (``xl_head_x1``)
under a mirrored ``xl_rom16x8_b1`` (``xl_head_x2`` and the widest lattice) and runs signoff's drc on
the pair.

Every slice is 13.80 um by 8.16 um. The cell area below counts the row cells other than taps and
fill, and the lattice at the outline of its cell. signoff's ``area_um2`` of every slice is
120.87 um^2, the outline with the rail and nwell overhangs.

=====  ==========  =======  ===============  ================  ================  ===============
Bit    Head        Lattice  Lattice (um)     Lattice (um^2)    Cell area (um^2)  Outline (um^2)
=====  ==========  =======  ===============  ================  ================  ===============
0      xl_head_x1  3 x 3    4.60 x 6.12      28.15             67.56             112.61
1      xl_head_x2  3 x 5    7.36 x 6.12      45.04             82.58             112.61
2      xl_head_x2  4 x 2    3.22 x 7.48      24.09             61.62             112.61
3      xl_head_x1  3 x 4    5.98 x 6.12      36.60             76.01             112.61
4      xl_head_x1  2 x 3    4.60 x 4.76      21.90             61.31             112.61
5      xl_head_x1  2 x 2    3.22 x 4.76      15.33             54.74             112.61
6      xl_head_x1  1 x 2    3.22 x 3.40      10.95             50.36             112.61
7      xl_head_x1  1 x 1    1.84 x 3.40      6.26              45.67             112.61
=====  ==========  =======  ===============  ================  ================  ===============

The row cells other than taps and fill are ``xl_head_x1`` (11.26 um^2) or ``xl_head_x2``
(9.38 um^2), ``xl_inv_1`` (5.63 um^2), ``xl_latq_1`` (16.89 um^2) and ``xl_foot_x1``
(5.63 um^2). The areas are those of the layouts of commit 97857ef, computed from the outlines of
the slice and lattice cells.
