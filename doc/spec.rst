Specification
=============

Each limit of the library is stated once here and once as a ``[[spec]]`` row of
``signoff/exlatt.toml``. Every row must hold at every sign-off corner (tt_025C_1v80 and
ss_100C_1v60) on the netlist that ``signoff extract`` writes from the layout. Rows of parts that
are not built yet are listed in ``signoff/pending``.

Four-terminal switch
--------------------

``xl_switch4`` is the contacted test tile of one switch at W = 0.42 um and L = 0.15 um. It has no
Boolean output, so it is judged by the testbench ``benches/switch4.sp`` in place of the logic and
timing checks. On resistance is taken as V/I with 50 mV across the two terminals and the gate at
the supply. Leakage is the current into N with N at the supply, the gate and the other three
terminals at ground.

====================  ===============================================  ========  =======
Row                   Figure                                           Limit     Unit
====================  ===============================================  ========  =======
switch4_r_ns          on resistance, N to S (opposite terminals)       <= 10     kohm
switch4_r_ne          on resistance, N to E (adjacent terminals)       <= 10     kohm
switch4_leak          off current into N                               <= 1      pA
switch4_tile_extra    resistance that the test tile adds from N to S   <= 1      kohm
====================  ===============================================  ========  =======

Each path of the test tile passes through two devices, one from each terminal to the centre.
The extraction gives the centre diffusion no resistance, so the opposite and adjacent figures come
out equal.
The simulated figure contains the devices' own source and drain resistance but not the contacts
and the lengthened arms of the test tile. The bench adds those up from the PDK's corner values
(one licon on n-diffusion, ``rcn``, one mcon, ``rcl1``, and the arm's extra squares at ``rdn``)
and prints them as ``tile_extra_kohm``. A lattice tile has none of them, so the on resistance
measured on the test tile carries over to a lattice tile without correction, and a measurement on
silicon must subtract ``tile_extra_kohm``. The last row keeps that correction below a tenth of the
on-resistance limit.

The bench's N-to-S figure at tt is compared in ``tests/test_switch4_resistance.py`` with a hand
calculation from the nfet_01v8 model bin for W = 0.42 um and L = 0.15 um (``toxe``, ``u0``,
``ua``, ``ub``, ``vth0``, ``lint``, ``wint``, ``rdsw`` and the subcircuit's ``nrs`` and ``nrd``).
The hand figure takes the bin's ``vth0`` as the threshold, which is below the effective threshold
of a device this narrow and short, so it reads low. The test requires the bench to lie between
1.0 and 1.8 times the hand figure, which catches a factor of two either way.
