Characterisation
================

The Liberty files ``lib/xl12_tt_025C_1v80.lib`` and ``lib/xl12_ss_100C_1v60.lib`` are written by
``python3 -m exlatt.characterize`` from ngspice runs on the netlist that ``signoff extract`` writes
for each cell (``build/extracted/CELL.spice``). The model files and conditions of each corner are
taken from the ``[[corner]]`` entries of ``signoff/exlatt.toml`` and its limits file, in the same
order of includes that signoff uses, so the characteriser and signoff's own simulations see the
same devices.

Every cell and corner is one ngspice process. Its deck holds every run of the cell, one after the
other, with ``alterparam`` and ``reset`` between them, and each transient writes its waveforms to
a file of the run folder ``build/characterize/CORNER/CELL/``. The processes run in a pool of
``nproc`` workers, each ngspice with one thread. A failed ngspice run, a missing or garbled
waveform file, a missing figure in the log, or an output that has not settled at the end of its
window stops the characterisation with the cell, the arc, the grid point and the corner named.

Tables
------

Delay, transition and energy tables have 5 input transitions by 5 output loads.

==================  ===============================================
Index               Values
==================  ===============================================
input transition    0.015, 0.05, 0.15, 0.5, 1.5 ns (full swing)
output load         0.5, 2, 8, 32, 128 fF
==================  ===============================================

The input is a straight ramp from rail to rail, whose duration is the index value. Delays are taken
between the 50 % points of input and output. Transitions are measured between 20 % and 80 % of the
supply and divided by 0.6, so the transition tables hold full-swing ramp times like the index.
The header states this with ``slew_derate_from_library : 0.6``. Note that the PDK's
sky130_fd_sc_hd Liberty uses the same thresholds with a derate of 1.0, so its index is the 20 % to
80 % time, which is 0.6 times ours for the same edge.

Figures
-------

=====================  ===================================================================
Figure                 Measurement
=====================  ===================================================================
delay, transition      one transient for each grid point and each state of the other
                       inputs that makes the output follow the pin, with the input pulsed
                       from 0 to the supply and back; the table keeps the slowest state
internal energy        supply energy over the window of each edge, less the leakage of the
                       states before and after the output crossing, and less C V\ :sup:`2`
                       of the load where the output rises (pJ)
leakage                operating point of every input state, supply current times the
                       supply (nW); the cell's figure is the mean over the states, at
                       ngspice's default gmin of 1e-12 S, whose conductance across every
                       junction adds to the devices' leakage, so the figure is an upper
                       bound
pin capacitance        charge delivered by the input source over the window of each edge,
                       divided by the supply, at 0.15 ns and 0.5 fF
=====================  ===================================================================

Each edge has a window of 0.5 ns, twice the input transition and 40 kohm times the load, before
the next edge starts. The output must be within 2 % of its rail at the end of the window.

Latches
-------

A cell whose table entry names a latch (xl_latq_1, enable G and data D) is characterised with its
own runs, still in one ngspice process for each corner.

==========================  ============================================================================
Figure                      Measurement
==========================  ============================================================================
D to Q                      G held at the supply and D pulsed, as for a combinational arc
                            (``combinational``, ``positive_unate``)
G to Q                      one run for each grid point: G closes, D rises, G opens (Q rises), G closes,
                            D falls, G opens (Q falls), G closes and opens once more with nothing to
                            pass; the two opening edges that move Q give the ``rising_edge`` tables.
                            Each edge waits 1 ns longer than in a delay run, because the inner nodes
                            behind G settle after Q (with the shorter windows, the energy of G alone
                            came out 1.4 times that of a separate run at ss)
hidden energy               the edges of that run which leave Q alone give the ``internal_power`` of the
                            pins D and G, by their transition, at the smallest load
setup and hold              3 x 3 tables of the G transition by the D transition at 0.015, 0.15 and
                            1.5 ns, for a rising and a falling D, to the falling G (``setup_falling``,
                            ``hold_falling``)
leakage                     operating point of each of the six states of D, G and Q, with the storage
                            node started at the level that holds Q and the solved Q checked
pin capacitance             D from the D to Q runs, G from its edges that leave Q alone
==========================  ============================================================================

Setup and hold are searched by bisection inside the ngspice process. The separation is taken
between the 50 % points of D and G. The G edge starts 0.1 ns plus one D transition into the run,
later by the separation where D comes first, so that no run spends time before its first edge. A
setup run passes when Q is within 10 % of the supply from the new level 1 ns after the later edge,
and a hold run passes when Q never leaves the old level by more than 10 % of the supply. Each
search first runs both ends of its bracket and halves it 11 times only if the low end fails and the
high end passes. The table holds the passing end. The first grid point starts from a bracket of
-0.6 to 1.2 ns. Every later point starts from the result of the point before it, widened on both
sides by 0.1 ns and 0.4 times the slowest transition of the two points, and the points are visited
in an order in which each one neighbours the one before. A bracket that holds no change from fail
to pass stops the characterisation with the cell, the constraint, the grid point and the corner
named.

The constraint runs use a time step of at most 2.5 ps. At 10 ps the setup of the fastest grid
point came out about 1 ps short of runs at 1 and 2 ps, and halving 2.5 ps changes no result (the
test ``tests/test_latch_characterize.py`` compares the two steps, and checks the setup with a
deck written apart from the search).

Signoff's ``arcs`` check simulates each table again at one grid point and at the bends, the
pin capacitance, leakage and energy within a factor of 1.35, and runs the latch at its setup and
hold and 30 % short of them, so these figures need no second simulation of the project's own.

Three-state outputs
-------------------

A cell whose table entry gives a three-state condition (the heads, X floating while CLK and KB are
both high) is characterised with its own runs, in one ngspice process for each corner. An input is
an enable of an output where it alone turns the output's driver on and off, with the other inputs at
one level. For the heads these are CLK with KB high and KB with CLK high. Every transient starts the
output from an initial condition, and the deck holds a source behind a resistor on each three-state
output, which stays at 1e20 ohm except in the runs that hold the output.

==========================  ============================================================================
Figure                      Measurement
==========================  ============================================================================
enable                      one run for each grid point: the output starts at the other rail, the input
                            enables it (``three_state_enable``, ``cell_rise`` and ``rise_transition``,
                            since X of a head is only ever driven high), disables it, and enables it
                            again with the output already at its level. The window
                            after the enabling edge allows 600 kohm on the load and 5 fF, since the
                            keeper alone charges X with some ten microamps
hidden energy               the disabling edge and the second enabling edge, at the smallest load, give
                            the ``internal_power`` of the input pin
disable                     the output held at half the supply through 10 ohm while the input turns
                            the driver off; the delay runs from the input's midpoint to the point where
                            the current into the output has fallen to half its enabled value
                            (``three_state_disable``, ``cell_fall`` for a driver of 1 and ``cell_rise``
                            for a driver of 0). The output is held, so the delay does not depend on
                            the load, and each row of the table repeats one figure
output capacitance          both drivers off, the output driven through 10 ohm by a 0.15 ns ramp from
                            0 to the supply and back, charge over swing
leakage                     operating point of every input state, with the driven output's level
                            checked
pin capacitance             inputs, from the edges of the enable runs at the capacitance grid point
==========================  ============================================================================

The timing sense of an enable arc is that of the input edge which turns the driver on, as in the
PDK's einvp cells, and not that of the output's edge. The head's CLK enables X as it falls
(``negative_unate``).

The disable delays of the head are negative at all but the fastest input ramps. Its devices are
gated directly by the pins, so the precharge pfet has mostly turned off by the time CLK crosses half
the supply. Signoff's ``arcs`` check does not simulate ``three_state_disable`` groups, the energy of
an enable arc, or an output's capacitance. ``tests/test_head.py`` therefore compares the disable
delay and the enable energy of CLK at one grid point with decks written apart that take ngspice's
own measurements, and the capacitance of X with small-signal runs at both rails, between which the
charge over the full swing must lie. The foot drives F in both states of CLK, so it is
characterised as an inverter.

The leakage of the head and of the ties is below what the operating point resolves. Source,
drain and bulk of both pfets of the head are at VPWR in every driven state, and no device of a tie
has a bias across it once its inner node has settled, so the supply current comes out as a few
1e-18 A of either sign (the supply times 2^-57 A for the head). A supply current under 1 fA
(``LEAKAGE_FLOOR`` of ``exlatt/characterize/cell.py``) is therefore written as no leakage. Signoff's
comparison of leakage states meets this roundoff where its own run gives a nonzero figure, so
those states stand on ``signoff/pending`` with a ``tool:`` reason, and ``tests/test_head.py``
holds every state of the head below 1 fW instead. Because the floor writes those states as 0, the
same test also simulates the head's operating point in each state of CLK and KB apart from the
characteriser, and holds its supply current under the floor (7e-18 to 7.6e-17 A, of either sign,
at tt and ss). Signoff's ``arcs`` check does not run the ties,
which have no arc, so ``tests/test_and2_tie.py`` simulates the operating point of each tie's
extracted netlist apart from the characteriser and holds its supply current under the floor; it
gave 4.3e-17 A (xl_tiehi) and 1.1e-17 A (xl_tielo) at tt, and 5.9e-17 A and 2.1e-17 A at ss.

A supply current of 1 fA or more that does not flow into the cell stops the characterisation.
