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
                       supply (nW); the cell's figure is the mean over the states
pin capacitance        charge delivered by the input source over the window of each edge,
                       divided by the supply, at 0.15 ns and 0.5 fF
=====================  ===================================================================

Each edge has a window of 0.3 ns, twice the input transition and 40 kohm times the load, before
the next edge starts. The output must be within 2 % of its rail at the end of the window.

Signoff's ``arcs`` check simulates each table again at one grid point and at the bends, and the
pin capacitance, leakage and energy within a factor of 1.35, so these figures need no second
simulation of the project's own.
