Lattice synthesis
=================

A switching lattice is a grid of R x C four-terminal switches, each gated by a literal: an input
(``a``), its complement (``a'``) or a constant (``1``, ``0``). A switch is on when its literal is
1. The lattice computes 1 when a four-connected path of on switches joins the top row to the
bottom row. By the lattice duality it computes 0 exactly when an eight-connected path of off
switches joins the left column to the right column. ``exlatt.lattice.synth`` searches with z3 for
a lattice of a given size that computes a given function, after Cevik, Aksoy and Altun, "CMOS
Implementation of Switching Lattices".

Function files
--------------

A function is given by an ``inputs`` line and an ``f =`` line, with single-letter inputs, ``'``
for the complement, ``+`` for OR and ``#`` for comments. The first input is the most significant
bit of an address. The paper's function is ``tests/cases/paper_function.txt``::

   inputs a b c d
   f = abc + a'b'c + ac'd' + a'c'd'

A file that names an unknown input, has a bad token or an empty product, lacks the ``f =`` line
or names an input twice is refused with the file, line and token.

Encoding
--------

Every switch holds an integer that selects one of the 2n literals of the n inputs or one of the
two constants. For every address where f = 1, a four-connected path of on switches must join the
top row to the bottom row, and for every address where f = 0, an eight-connected path of off
switches must join the left column to the right column. Both are written as reachability over at
most R x C - 1 steps, because a simple path visits each switch at most once. With ``--max-path K`` every
address where f = 1 must conduct within K - 1 steps, that is through at most K switches in series.

Limits are counts, never seconds. Each size is solved in a fresh z3 context with the resource
limit ``rlimit`` and a fixed random seed. An ``unknown`` answer is reported as undecided with
z3's reason, and the command then exits with status 1. Every lattice that z3 returns is checked
against the whole truth table by ``exlatt.lattice.evaluate``, a breadth-first search that does
not use z3, and its weakest conducting path is checked against ``--max-path``.

==================  ============  ==================================================
Option              Default       Description
==================  ============  ==================================================
``--max-switches``  9             every R x C with R x C at most this is solved
``--max-path``      none          most switches in series on a conducting path
``--rlimit``        20000000      z3 resource limit for each size
``--seed``          0             z3 random seed
``--simple``        off           z3's SMT kernel alone, whose answer depends on the
                                  rlimit and the seed only
==================  ============  ==================================================

The default solver runs its kernel for 5 s and 15 s at a time inside its tactic for bounded
integer problems, so near the resource limit its answer depends on the load of the machine. The
ROM's synthesis therefore takes ``--simple`` (see Lattice ROM). The table below was made with the
default solver, and its statuses lie far below the limit.

Paper's function
----------------

The precharge head ``xl_head_x1`` is rated for three switches in series (see the precharge head
in the specification), so the lattice for the paper's function is fitted with ``--max-path 3``.
The table was made on the tree of commit deba7f5 with z3-solver 5.5.0.0 by these commands::

   python3 -m exlatt.lattice.synth tests/cases/paper_function.txt --max-switches 9
   python3 -m exlatt.lattice.synth tests/cases/paper_function.txt --max-switches 9 --max-path 3

=======  ========  ==============  ==================
R x C    Switches  No path limit   ``--max-path 3``
=======  ========  ==============  ==================
1 x 1    1         unsat           unsat
1 x 2    2         unsat           unsat
2 x 1    2         unsat           unsat
1 x 3    3         unsat           unsat
3 x 1    3         unsat           unsat
1 x 4    4         unsat           unsat
2 x 2    4         unsat           unsat
4 x 1    4         unsat           unsat
1 x 5    5         unsat           unsat
5 x 1    5         unsat           unsat
1 x 6    6         unsat           unsat
2 x 3    6         unsat           unsat
3 x 2    6         unsat           unsat
6 x 1    6         unsat           unsat
1 x 7    7         unsat           unsat
7 x 1    7         unsat           unsat
1 x 8    8         unsat           unsat
2 x 4    8         unsat           unsat
4 x 2    8         unsat           unsat
8 x 1    8         unsat           unsat
1 x 9    9         unsat           unsat
3 x 3    9         sat             sat
9 x 1    9         unsat           unsat
=======  ========  ==============  ==================

No size was left undecided. No lattice with fewer than 9 switches computes the paper's function,
because z3 answered unsat for every size with at most 8 switches. Of the sizes with 9 switches
only 3 x 3 is sat.

The 3 x 3 lattice found with ``--max-path 3`` is below, with row 0 at the top. Every address
where f = 1 conducts through a straight column of three switches, so its weakest conducting path
is three switches, and ``weakest_path`` reports the lowest of these addresses (0000). The 3 x 3 lattice found without the limit has
a weakest conducting path of four switches (at address 0011), which the head is not rated for.

=====  =====  =====
c'     a      b'
1      b      c
d'     c      a'
=====  =====  =====

This is the lattice of ``xl_lattice_paper`` (``exlatt/lattice/library.py``).
``tests/test_synth.py`` checks this lattice against the paper's function and its weakest path,
and solves the 3 x 3 size with ``max_path`` 3 again.
