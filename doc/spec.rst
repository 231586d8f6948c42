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

Lattice of the paper's function
-------------------------------

``xl_lattice_paper`` is the 3 x 3 lattice of f = abc + a'b'c + ac'd' + a'c'd' found by the
synthesis (see Lattice synthesis), with W = 0.42 um and L = 0.15 um. It is a network of switches
between its top plate X and its bottom plate F and drives no output of its own, so it is judged
by the testbench ``benches/lattice_paper.sp`` in place of the logic and timing checks. The
testbench drives every address of a, b, c and d onto the true and complement literal pins, holds
50 mV between the plates and takes the resistance as V/I from the operating point. The lattice
counts as conducting below 1 Mohm.

====================  ==============================================  ========  =========
Row                   Figure                                          Limit     Unit
====================  ==============================================  ========  =========
lattice_wrong         addresses at which conduction differs from f    <= 0      addresses
lattice_r_on          highest resistance over the addresses f = 1     <= 30     kohm
lattice_r_off         lowest resistance over the addresses f = 0      >= 1      Gohm
====================  ==============================================  ========  =========

The on limit is the rated path of ``xl_head_x1`` (three switches in series) at the switch's own
limit of 10 kohm each. The off limit keeps the current of an off lattice with 50 mV across it
below 50 pA, a twentieth of the hold budget of ``xl_head_x1``. With the full supply across an
off lattice the current is larger than this figure suggests, and that case is held by the hold
rows of the head. The testbench lowers ``gmin`` to 1e-15 S, as the switch testbench does.

The figures below come from ``signoff run`` in ``.ci/run`` on a clean clone of commit 18ef4b3.

====================  ==========  ==========  =========
Figure                tt          ss          Unit
====================  ==========  ==========  =========
lattice_wrong         0           0           addresses
lattice_r_on          14.05       24.01       kohm
lattice_r_off         2346        1.867       Gohm
====================  ==========  ==========  =========

Every address with f = 1 conducts through a straight column of three switches. The highest on
resistance belongs to an address whose only conducting path is such a column, so it is compared
in ``tests/test_lattice_bench.py`` with three times ``switch4_r_ns`` (14.13 kohm at tt, a ratio
of 0.995, required within 0.9 to 1.1) and with three switches of two devices each from the
nfet_01v8 model bin as for the switch (10.17 kohm, a ratio of 1.38, required within 1.0 to 1.8).
The testbench's counting, its threshold and its choice of the highest and lowest resistance are
tested on a behavioural stand-in for the lattice whose resistance is set per address.

Precharge head
--------------

``xl_head_x1`` holds the precharge and keeper devices of a footed dynamic gate. X is the dynamic
node. While CLK is low the precharge pfet (W = 1.0 um, L = 0.15 um) pulls X to VPWR. While CLK
is high a lattice of nfet switches pulls X down to a foot nfet, and the keeper (pfet_01v8_hvt,
W = 0.42 um, L = 1.0 um) holds X high against leakage when the lattice does not conduct. KB is
driven by the output inverter (KB = !X), so the keeper turns off once X has fallen.

=====  =========  ============================================================
Pin    Direction  Function
=====  =========  ============================================================
CLK    input      precharge while low, evaluation while high
KB     input      keeper on while low
X      output     1 while CLK = 0, weak 1 while KB = 0, else high impedance
VPWR   supply     precharge and keeper source, n-well
VGND   supply     ground
=====  =========  ============================================================

The head is rated as follows. The paper's function has a 3 x 3 lattice whose weakest conducting
path can be three switches, and that is the weakest path which ``xl_head_x1`` serves.

==============  =========================================
Rating          Value
==============  =========================================
Rated path      3 switches in series, N to S
Rated load      10 fF on X
==============  =========================================

====================  ======================================================  ========  =======
Row                   Figure                                                  Limit     Unit
====================  ======================================================  ========  =======
contention_margin     switching point of xl_inv_1 less X, keeper on against   >= 0.4    V
                      the rated path
precharge_time        CLK falling through VDD/2 to X at 90 % of VDD           <= 0.3    ns
hold_drop             VPWR less X, keeper on, path off                        <= 100    mV
hold_budget           keeper current into X held 100 mV below VPWR            >= 1      nA
====================  ======================================================  ========  =======

Contention is measured in ``benches/contention.sp`` with CLK high and KB low, so the keeper
fights the path. The path is a chain of three ``xl_switch4`` test tiles, N to S, with their gates
at the supply, over an ``xl_foot_x1`` whose CLK is at the supply. Because the
extraction leaves out the contacts and arms of the test tile, each tile is followed by a resistor
of the same value as ``tile_extra_kohm`` of the switch testbench. An ``xl_inv_1`` loads X. The
settled X is taken from the operating point, and the switching point is the input at which a
separate ``xl_inv_1`` has its output equal to its input in a DC sweep. The row is their
difference. The testbench also prints the keeper's on resistance as ``keeper_kohm``, VDD / I
with X held at 0 V and KB low.

A lattice path of three switches has neither the contacts nor the lengthened arms of the test
tiles. The chain is therefore weaker than a lattice path of the same length, and the contention
row is conservative for a lattice.

The keeper length of 1.0 um is set by the contention row first (design review, R4). A keeper
sized only to hold X would be short, and at L = 0.15 um it wins against a three-switch path. With
the keeper's length changed in the schematic, ``signoff sim`` on the schematic gave X = 1.34 V
(tt) and 1.30 V (ss) at L = 0.15 um, above the switching point. At W = 0.42 um the kit's ss model
of pfet_01v8_hvt breaks for L from about 0.4 to 0.6 um (see pfet model check), so the intermediate
length is taken at W = 0.48 um and L = 0.4 um, where it holds. There the testbench on the
schematics, run by ``python3 -m exlatt.benches.run``'s ``run`` at commit 0167446, gives X =
0.513 V (tt) and 0.626 V (ss), below the switching point but 0.35 V and 0.19 V under it, short of
the row's 0.4 V. The keeper's upper and lower bounds on the paper's lattice are given with the
gate (see Keeper bounds).

Precharge is measured in ``benches/precharge.sp``. X starts at 0 V from an initial condition
(no ``uic``), KB is high so the keeper is off, the rated load is placed on X, and CLK falls from
VDD to 0 V in 0.1 ns. The row is the time from CLK crossing VDD/2 to X reaching 90 % of VDD.

Hold is measured in ``benches/hold.sp`` with CLK high, KB low and the same chain of tiles with
their gates at 0 V, its far end held at ground by the foot. ``hold_drop`` is VPWR less X, and the
stated hold margin is its limit of 100 mV. ``hold_budget`` is the keeper's current into X with X
held 100 mV below VPWR by a source. It is the total off current that a lattice may draw from X
before X leaves the hold margin. At the switch leakage limit of 1 pA, the 1 nA limit allows about
a thousand switches on X. The testbench lowers ``gmin`` to 1e-15 S, as the switch testbench does,
because the default would conduct more than the off path leaks.

The contention level at tt is compared in ``tests/test_contention.py`` with a resistive divider.
The path is three times ``switch4_r_ns`` plus ``switch4_tile_extra``, plus the foot's resistance
from the nfet_01v8 model bin for W = 1.0 um and L = 0.15 um, computed as for the switch. The
keeper is ``keeper_kohm`` from the same run. The divider reads low, because the keeper is in
saturation, so its resistance at the settled X is below VDD / I at 0 V, and because the upper
switches lose gate drive to their raised sources. The test requires the testbench to lie between
0.8 and 1.5 times the divider, which catches a factor of two either way.

The figures below come from ``signoff sim --schematic`` on the schematic and from ``signoff run``
in ``.ci/run`` on a clean clone of commit 38fe763 on the extracted netlists, where both testbenches
take ``xl_foot_x1`` as the foot. They agree to the digits given with those of commit 3573165, where
the foot was a kit device written in the testbenches. X and ``keeper_kohm`` are printed by the
contention testbench and have no row.

====================  ==========  ==========  ==========  ==========  =====
Figure                Schematic   Schematic   Layout      Layout      Unit
                      tt          ss          tt          ss
====================  ==========  ==========  ==========  ==========  =====
contention_margin     0.702       0.663       0.702       0.663       V
X in contention       0.160       0.149       0.160       0.149       V
keeper_kohm           190         312         190         312         kohm
precharge_time        0.165       0.205       0.171       0.215       ns
hold_drop             1.2e-6      2.8e-6      2.3e-7      6.7e-5      mV
hold_budget           2285        1430        2285        1430        nA
====================  ==========  ==========  ==========  ==========  =====

The hold drop lies far below the simulator's voltage tolerance, so it shows only that X stays at
VPWR. The margin against leakage is carried by ``hold_budget``. At tt the divider gives X =
0.142 V against 0.160 V from the testbench, a ratio of 1.13.

Precharge head of four switches
-------------------------------

``xl_head_x2`` is the head of the ROM's lattices whose weakest conducting path is four switches in
series (design review, M2 and M3). Its precharge has twice the width of ``xl_head_x1``'s and its
keeper is pfet_01v8_hvt at W = 0.42 um and L = 0.85 um. It is rated as follows.

==============  =========================================
Rating          Value
==============  =========================================
Rated path      4 switches in series, N to S
Rated load      20 fF on X
==============  =========================================

====================  ======================================================  ========  =======
Row                   Figure                                                  Limit     Unit
====================  ======================================================  ========  =======
contention_margin_x2  switching point of xl_inv_1 less X, keeper on against   >= 0.4    V
                      the rated path
precharge_time_x2     CLK falling through VDD/2 to X at 90 % of VDD           <= 0.3    ns
hold_drop_x2          VPWR less X, keeper on, path off                        <= 100    mV
hold_budget_x2        keeper current into X held 100 mV below VPWR            >= 1      nA
====================  ======================================================  ========  =======

The limits and their bases are those of ``xl_head_x1``, and the testbenches ``contention_x2.sp``,
``precharge_x2.sp`` and ``hold_x2.sp`` are those of ``xl_head_x1`` with a chain of four test tiles
and the rated load of 20 fF. All six are written by ``python3 -m exlatt.benches.head`` from the
head's rating. The keeper is sized by the same bounds as ``xl_head_x1``'s. Its upper bound is the
contention row against four switches. Sizing runs made while the cell was designed, of a bare
keeper in the contention testbench's circuit over the extracted tiles (a scratch deck, not kept in
the project), gave a margin at ss of 0.403 V at L = 0.7 um, 0.480 V at 0.85 um and 0.531 V at
1.0 um, so L = 0.85 um is the strongest keeper that keeps about 80 mV beyond the row. Its lower
bound is set by charge sharing and noise on the ROM's own lattices, which have more capacitance on
X than the paper's lattice. The slices ``xl_rom16x8_b1`` and ``xl_rom16x8_b2`` take
``xl_head_x2``, and their charge-sharing and noise rows are met (see Bit slices of the ROM).

The figures below come from ``signoff sim signoff/exlatt.toml`` with each testbench on the working
tree that became commit b1d578c, beside those of ``xl_head_x1`` from the same runs. ``.ci/run`` on a
clean clone of commit 6359d7b gave the same rows.

=====================  ==========  ==========  ==========  ==========  =====
Figure                 xl_head_x1  xl_head_x1  xl_head_x2  xl_head_x2  Unit
                       tt          ss          tt          ss
=====================  ==========  ==========  ==========  ==========  =====
contention margin      0.637       0.584       0.538       0.480       V
X in contention        0.160       0.149       0.259       0.253       V
keeper_kohm            190         312         161         259         kohm
precharge time         0.172       0.216       0.169       0.212       ns
hold budget            2285        1430        2644        1686        nA
=====================  ==========  ==========  ==========  ==========  =====

Rows are against three switches and 10 fF for ``xl_head_x1`` and against four switches and 20 fF
for ``xl_head_x2``. ``tests/test_head_x2_rows.py`` runs both precharge testbenches at tt and ss
and requires the time of ``xl_head_x2`` into 20 fF to lie within 0.8 to 1.25 times that of
``xl_head_x1`` into 10 fF (0.98 at both corners). The same test with the precharge fingers of
``xl_head_x2`` at half their width in its extracted netlist, the precharge of ``xl_head_x1``, must
fall outside the band. It also requires the keeper of ``xl_head_x2`` to be the stronger of the two
and its X in contention the higher.

The fault ``precharge_narrow`` draws and writes every precharge finger of both heads 0.5 um wide,
which gives ``xl_head_x2`` the precharge width of ``xl_head_x1``, and signoff must see it fail
``precharge_time_x2``. ``signoff run --only faults`` on the working tree that became commit 0577bc8
gave 0.306 ns at tt and 0.403 ns at ss.

Foot
----

``xl_foot_x1`` is the foot of a footed dynamic gate, one nfet_01v8 of W = 1.0 um and L = 0.15 um
from F to VGND and one pfet_01v8 of the same size from VPWR to F, both with their gates on CLK.
While CLK is high the nfet holds the bottom plate of the lattice at ground. While CLK is low the
pfet precharges it, so that the lattice cannot pull X down during the precharge and the nodes that
the address joins to F are recharged as well. In evaluation the foot is in series with every
conducting path of the lattice. It may add at most 10 % of the rated path of ``xl_head_x1``, whose
three switches are held at 30 kohm by ``lattice_r_on``, so the foot's limit is 3 kohm.

On resistance is measured in ``benches/foot.sp`` with CLK at the supply and 50 mV from F to VGND,
and is taken as V/I from the operating point.

====================  ===============================================  ========  =======
Row                   Figure                                           Limit     Unit
====================  ===============================================  ========  =======
foot_r_on             on resistance, F to VGND                         <= 3      kohm
====================  ===============================================  ========  =======

The testbench's figure at tt is compared in ``tests/test_foot.py`` with a hand calculation from the
nfet_01v8 model bin for W = 1.0 um and L = 0.15 um, made as for the switch (0.805 kohm). The test
requires the testbench to lie between 0.9 and 1.3 times the hand figure, which catches a factor of
two either way.

The figures below come from ``signoff run signoff/exlatt.toml --only spec`` on commit 49405dc. The
precharge device is off while CLK is at the supply, so they are those of the foot without it.

====================  ==========  ==========  =====
Figure                tt          ss          Unit
====================  ==========  ==========  =====
foot_r_on             0.840       1.371       kohm
====================  ==========  ==========  =====

At ss the foot takes 4.6 % of the rated path's 30 kohm, less than half of its share.

Pseudo-NMOS load
----------------

``xl_pload_1`` is the always-on pull-up of a pseudo-NMOS gate (the paper's Fig. 4a). Its pfet is
pfet_01v8_hvt at W = 0.42 um and L = 0.85 um, a size at which the kit's models hold at every
sign-off and spread corner (see pfet model check). A lattice that conducts pulls X low against it,
so X never reaches ground, and its low level VOL is the figure of the circuit. The load is rated
for three switches in series.

====================  ======================================================  ========  =======
Row                   Figure                                                  Limit     Unit
====================  ======================================================  ========  =======
pload_vol             X with the load over the rated path, no foot            <= 0.3    V
lattice_paper_vol     X with the load over xl_lattice_paper at its weakest    <= 0.3    V
                      vector, F at ground
====================  ======================================================  ========  =======

The stated VOL comes from the output inverter and the worst-case lattice resistance. X must stay
below the switching point of ``xl_inv_1`` at ss (0.733 V) by the contention margin of 0.4 V, as
the dynamic heads must, which gives 0.333 V, stated as 0.3 V. The worst-case lattice resistance
R_w is the highest plate-to-plate resistance over the on vectors of every library lattice and of
the chain of test tiles as long as the rated path, at the slowest corner. At ss it is 26.2 kohm,
the chain's (``xl_lattice_paper`` reaches 24.0 kohm), in the record below. Against R_w the load may draw at most
VOL / R_w = 11.5 uA with X low at ss, and the drawn load draws 6.17 uA. The derivation is recorded
by ``make vol`` (``python3 -m exlatt.benches.vol --derive``) in ``doc/generated/pload_vol.rst``
with the commit of its run. The spread corners are not run yet (``plan:spread:corners``). The
sizing runs made while the cell was designed, of the schematic's pfet over the extracted tiles in a
scratch deck, gave X = 0.137 V at sf and 0.184 V at ff, both at 25 C.

.. include:: generated/pload_vol.rst

``benches/pload.sp`` places the load over a chain of three ``xl_switch4`` tiles with the contact
and arm resistance between them, as the heads' contention testbenches do, with the last S at
ground and no foot. It prints X from the operating point, the supply current of the load in that
state, the chain alone with 50 mV across, the load alone as VDD over its current with X at 0 V,
and the rise of X into 10 fF once the chain's gates fall (from the gates through VDD/2 to X at
90 % of VDD). ``benches/lattice_paper_vol.sp`` is written by ``python3 -m exlatt.benches.vol``
from the literal matrix: the load over ``xl_lattice_paper`` with F at ground at the lattice's
weakest vector (0000, a column of three switches), and the lattice alone at that vector.

The figures below come from ``signoff sim signoff/exlatt.toml`` on the working tree that became
commit b1d578c, and the static current and rise time from the cell's datasheet page, which
runs the same testbench. ``.ci/run`` on a clean clone of commit 6359d7b gave the same two rows.

====================================  ==========  ==========  =====
Figure                                tt          ss          Unit
====================================  ==========  ==========  =====
pload_vol                             0.182       0.174       V
lattice_paper_vol                     0.165       0.159       V
chain alone                           15.4        26.2        kohm
load alone                            161         259         kohm
static supply current, X low          11.2        6.17        uA
X rise into 10 fF                     1.81        2.76        ns
====================================  ==========  ==========  =====

``tests/test_pload_vol.py`` divides the supply between the chain and the load, each simulated
alone, and requires the result to lie within 25 % of the testbench's X at tt and ss (0.158 V and
0.147 V by division, ratios of 0.87 and 0.85), while a chain or a load of twice or half its
resistance must fall outside. The division reads low because both resistances are taken at small
drops, while on the testbench the upper switches carry body bias. The static current is compared
with X over the chain's resistance within 25 %, and the rise time with the 10 fF charged from the
low level to 90 % of VDD at the load's current with X at 0 V, which must lie between one and two
times the hand figure (ratios of about 1.35), since the current falls as X rises and the cell's
own capacitance adds to the 10 fF.

The faults ``pload_strong_chain`` and ``pload_strong_lattice`` draw and write the load 0.15 um long,
and signoff must see them fail ``pload_vol`` and ``lattice_paper_vol``. The same faults run gave X =
1.28 V (ss) and 1.30 V (tt) over the chain and 1.24 V (tt) and 1.25 V (ss) over the lattice.

Rows with high-threshold row cells
----------------------------------

Every pfet of the row cells but the head's precharge device became pfet_01v8_hvt, and the head's
keeper gate moved 0.17 um to the right to keep its hvtp edge on a site boundary. The switching
point of xl_inv_1 fell from 0.863 to 0.797 V at tt and from 0.813 to 0.733 V at ss, so every row
judged against it moved. The rows that moved are given here, from ``signoff run`` in ``.ci/run``
on a clean clone of commit 3b330a7, and the last row from that of commit ea47974; the tables of the
sections above keep the runs that they name.

======================  ==========  ==========  ==========  ==========  =====
Row                     Before      Before      After       After       Unit
                        tt          ss          tt          ss
======================  ==========  ==========  ==========  ==========  =====
contention_margin       0.702       0.663       0.637       0.584       V
gate_paper_contention   0.716       0.676       0.651       0.596       V
gate_paper_evaluation   0.806       1.533       0.928       1.782       ns
gate_paper_sharing      0.648       0.419       0.677       0.476       V
gate_paper_recovery     98.68       94.34       98.63       94.03       %
gate_paper_noise        9.541       8.369       10.32       9.443       fC
capture_setup           3.080       2.292       2.922       1.970       ns
capture_hold            0.276       0.391       0.329       0.406       ns
slice_paper_clk_high    0.920       1.708       1.078       2.029       ns
setup_check             0           0           4           0
slice_paper_clk_low     0.25        0.30        0.20        0.30        ns
(after the raise)       0.25        0.30        0.25        0.30        ns
======================  ==========  ==========  ==========  ==========  =====

X in contention is unchanged (0.160 V at tt and 0.149 V at ss on the head's chain), so the
contention rows lose exactly the fall of the switching point, as the design review's check of the
change found. The evaluation is slower, because Y rises through the output inverter's hvt pfet.
In that run ``setup_check`` failed at tt. The CLK low sweep's one-bit changes pass at 0.2 ns since
the change, while the walk of every one-bit change at 0 ns of setup and 0.2 ns of CLK low reads 1
for f = 0 at four accesses (0000 to 0001, 1000 to 1010, 1000 to 1001 and 1100 to 1101, each after
an evaluation with f = 1). The walk now raises the CLK low until it passes (see One-bit slice of
the paper's function), and the run of commit ea47974 gives 0.25 ns at tt after one raise and
0.30 ns at ss with none, both with no wrong read, the figures of before the change.

Clock buffer
------------

``xl_clkbuf_2`` drives the clock of the ROM's slices, so the delays of its two edges are held
within a stated ratio. ``benches/clkbuf.sp`` drives the extracted cell with ramps of 100 ps from
rail to rail (60 ps from 20 % to 80 %) into 10 fF and prints the rise and fall delay from A to X at
half the supply.

====================  ===============================================  ========  =======
Row                   Figure                                           Limit     Unit
====================  ===============================================  ========  =======
clkbuf_balance        slower over faster delay, A to X                 <= 1.2
====================  ===============================================  ========  =======

``make liberty`` runs ``python3 -m exlatt.characterize.balance`` on the libraries just written. It
reads the row's limit and holds the A to X tables of the cell at every point with an input
transition up to 0.15 ns (full swing, 90 ps from 20 % to 80 %) to the same ratio, and the build
stops where one exceeds it. Past that transition the delays follow where the slow input crosses
the first stage's switching point, as they do in sky130_fd_sc_hd__clkbuf_2 (1.67 at tt at its
slowest ramp and least load).

Footed dynamic gate of the paper's function
-------------------------------------------

``xl_gate_paper`` joins the lattice of the paper's function to ``xl_head_x1``, ``xl_foot_x1`` and
an output ``xl_inv_1`` (see Footed dynamic gate of the paper's function). Its truth table is held by
signoff's logic check at tt and ss on the extracted netlist, with the gate's own 48 vectors: at
every address CLK falls, the address moves, and CLK rises, and Y is judged after each step against
the Verilog model. Two rows hold the gate on its own testbenches, both written by
``python3 -m exlatt.slice`` from the literal matrix.

``benches/gate_paper_contention.sp`` repeats the contention row of the head on the real lattice.
The lattice is driven with its weakest vector, which ``exlatt/lattice/weakest.py`` finds from the
literal matrix. That vector is the address whose shortest conducting path is longest, and among
equal lengths the one with the fewest switches on any conducting path, then the lowest address. For
this lattice it is 0000, which conducts through the first column (c', 1, d'). CLK is at the supply
and Y is held at 0 V by a source, so the keeper stays on. The row is the switching point of a
separate ``xl_inv_1`` less X.

``benches/gate_paper_evaluation.sp`` precharges the gate at each address with f = 1, raises CLK
with a 60 ps edge (20 % to 80 %), and measures CLK rising through VDD/2 to Y rising through VDD/2
with 10 fF on Y. The row is the slowest of the eight. Its limit keeps every evaluation well inside
signoff's logic step of 6 ns, which the gate gets because it has no Liberty model.

======================  ======================================================  ========  =====
Row                     Figure                                                  Limit     Unit
======================  ======================================================  ========  =====
gate_paper_contention   switching point of xl_inv_1 less X, keeper on against   >= 0.4    V
                        the weakest vector
gate_paper_evaluation   CLK rising to Y rising, slowest address with f = 1      <= 2      ns
======================  ======================================================  ========  =====

The figures below come from ``signoff run --only spec`` on commit 49405dc. X
and the slowest address are printed by the testbenches and have no row.

======================  ==========  ==========  =====
Figure                  tt          ss          Unit
======================  ==========  ==========  =====
gate_paper_contention   0.651       0.596       V
X in contention         0.146       0.137       V
gate_paper_evaluation   0.943       1.812       ns
slowest address         1000        1000
======================  ==========  ==========  =====

The lattice path has neither the contacts nor the lengthened arms of the test tiles, so X comes
lower than on the head's chain (0.160 V at tt), as expected. ``tests/test_contention.py`` compares
X at tt with a resistive divider of the keeper's ``keeper_kohm`` over three times
``switch4_r_ns`` and ``foot_r_on`` (0.131 V, a ratio of 1.11), and requires 0.8 to 1.5.

Charge sharing and noise of the paper's gate
--------------------------------------------

A lattice node that joins F in an evaluation is discharged, and it keeps that state until a
precharge joins it to X, through the head, or to F, through the precharge device of the foot. A
later access with f = 0 can join several such nodes to X at once, and X shares its charge with
them. The sequences of accesses that the testbench drives are found from the literal matrix by
``exlatt/lattice/sharing.py``. Its node-state model takes a node low when it joins F in evaluation
and high when it joins X or F while CLK is low, and otherwise the node keeps its state. A step is a
vector applied while CLK is low, or an access, in which a vector is applied while CLK is low and
then evaluated. The search starts after a precharge that walks every address, and runs over every
reachable set of low nodes until no new one appears. It is bounded by a count of states, and
reaching the bound first is an error. Every state reached after a step with CLK low ends in each
vector with f = 0, which joins its low nodes to X with no recharge, as a bound. A lattice with no
address at f = 0 has no charge-sharing event.

The joined capacitance ranks the sequences of one final vector only. In the circuit the final
vector arrives at the least address setup, and the precharge refills the joined nodes from the
moment that its literals turn their switches on, which for a complement made by the gate's own
inverter is one gate delay after the pin. For every vector with f = 0 the search therefore keeps
the two largest joins, each by its shortest sequence. ``tests/cases/sharing_sequences.txt`` states
further sequences that a gate's testbench holds besides those of the search.

The capacitance of each lattice node is read from the netlist that ``signoff extract`` writes. It
is the sum of the node's wiring capacitors and, for every device terminal on it, the junction,
gate-edge and overlap capacitance at zero bias from the typical model card. Magic gives each of
the four devices of a switch centre half of the centre's drawn area, so the netlist holds twice
the centre's junction area (``plan:extraction:switch_centre``). The search takes the capacitances
as extracted, because that is the netlist that the testbenches simulate.

For the paper's lattice the search visits 659 states and keeps 12 sequences, two for each of the
six vectors with f = 0 that join a lattice node (0110 and 0111 turn the top row off). The largest
join starts with access 1100, which conducts through the first column and discharges the upper
left switches. As CLK falls the address moves to 0011, which cuts those nodes off from both
plates, so neither the head nor the foot recharges them. 1101 then joins 11 of them (11.48 fF) to
X, whose own capacitance is 8.31 fF. Three sequences are stated. In the first two, 0110 (after
0000 and 1010 in the second) discharges the lower lattice, and 0101 joins it to X through c',
which the gate's own inverter makes from C. The foot recharges the lower lattice while 0110 stays,
so they join 0 and 2.14 fF. The third, 1110 then 0011 and 0101, joins 7.59 fF and gives the
lowest X 2 ns after CLK rises at tt (see below).

``benches/gate_paper_sharing.sp`` (``python3 -m exlatt.benches.sharing``) drives each of the 15
sequences in a transient of its own on one copy of the extracted ``xl_gate_paper``, with its
sources altered between the runs. Each run starts with the precharge walk, and has 60 ps edges
(20 % to 80 %) and 10 fF on Y. Each address is held 1 ns while CLK is low and every evaluation
lasts 3 ns. The last vector arrives at the least address setup for which the slice is rated, the
0.2 ns limit of ``setup_address``, which the generator reads from the configuration. The precharge
device therefore refills part of the joined nodes, as it would in a legal access. The testbench
prints, for every sequence, the lowest X after the last vector arrives and X 2 ns after CLK rises,
and the rows take the lowest of each over the sequences, against the switching point of a separate
``xl_inv_1``.

``benches/gate_paper_noise.sp`` (``python3 -m exlatt.benches.noise``) holds the charge that X
withstands in evaluation. The generator picks the address with f = 0 whose switches join the
least lattice capacitance to X, since X then loses the most voltage for a given charge. For this
lattice it is 0110, which joins no lattice node. CLK rises with a 60 ps edge and there is 10 fF
on Y. 1 ns after CLK rises a current source draws a triangle of 50 ps rise and 50 ps fall out of
X. Inside one ngspice process a bisection between 0 and 40 fC (12 halvings, 0.01 fC) finds the
largest charge after which Y never rises through VDD/2. A Y that flips with no charge gives 0.

======================  ==================================================================  ========  =====
Row                     Figure                                                              Limit     Unit
======================  ==================================================================  ========  =====
gate_paper_sharing      lowest X less the switching point of xl_inv_1, last vector at the   >= 0.4    V
                        least address setup
gate_paper_recovery     X 2 ns after CLK rises, as a share of VDD                           >= 90     %
gate_paper_noise        largest charge drawn from X that leaves Y below VDD/2               >= 2      fC
======================  ==================================================================  ========  =====

The sharing row keeps the same 0.4 V from the switching point as the contention rows, on the other
side of it. The recovery time of 2 ns is the gate's evaluation limit, after which G may open, and
90 % of VDD is the band within which signoff's logic check takes a level as settled. The 2 fC of
the noise row is the charge that a full-swing neighbour coupled to X by 1 fF injects at 1.8 V,
which is about 20 um of met1 at minimum spacing alongside X in a block.

The figures below come from ``signoff run --only spec`` on commit 49405dc. The worst sequence is the
one that the testbench prints the lowest margin for.

======================  ====================  ====================  =====
Figure                  tt                    ss                    Unit
======================  ====================  ====================  =====
gate_paper_sharing      0.650                 0.454                 V
worst sequence          0100 / 0011 0101      1100 / 0011 1101
gate_paper_recovery     98.33                 93.14                 %
gate_paper_noise        10.32                 9.434                 fC
======================  ====================  ====================  =====

A scratch run on the same netlist, not kept, simulated each of the 230 joined sets that the search
reaches, by its shortest sequence, at tt and ss. None gave a lower margin than the search's
sequences. At tt, 1110 / 0011 0101 gave an X 2 ns after CLK rises 1.1 mV below theirs (98.33 %
against 98.39 %), so it became the third stated sequence. The two largest joins of each final
vector are therefore not a proof of the worst sequence. The ROM's slices were not screened so.

Capacitive division is checked on a second testbench, ``benches/gate_paper_sharing_division.sp``,
with the largest join and the last vector 0.15 ns after CLK rises, when the precharge device is off
and the literal inverters have followed. With the last vector at the edge itself, part of the joined
nodes is still refilled (X falls to 1.03 V at tt, against 0.856 V 0.15 ns later).
``tests/test_sharing.py`` runs it at tt and compares the droop of X with VDD times the low
capacitance over the sum of the low capacitance, that of X and that of the joined nodes that the
precharge left high, 0.957 V against 0.938 V, a ratio of 1.02. Doubling or halving either side moves
the hand droop by 31 % to 32 %, so the test requires the ratio within 0.85 to 1.15, and shows that
all four such errors fall outside. ``tests/test_noise.py`` runs the noise testbench at tt and
compares its 9.54 fC with the charge that takes X from VDD to the switching point, 8.22 fF times
(1.8 - 0.863) V = 7.71 fC, a ratio of 1.24 within the required 0.8 to 1.5. The keeper refills X
during and after the pulse, which accounts for the excess. Without the keeper, in a scratch run on a
copy of the netlist, the testbench gave 7.05 fC.

Keeper bounds
-------------

The keeper must be weak enough for the weakest conducting path to win (contention) and strong enough
to restore X after charge sharing and noise. Schematics carry no junction areas, so both bounds are
found on the netlists that ``signoff extract`` writes, with only the keeper's length changed
(``python3 -m exlatt.benches.keeper``, ``make keeper``). Each head is bounded over every gate that
it serves: ``xl_head_x1`` over ``xl_gate_paper`` and the ROM's slices on it, and ``xl_head_x2`` over
the ROM's slices on it. The sweep runs the testbenches of each gate's recovery, noise and contention
rows at both sign-off corners for L from 0.7 um to 6 um at W = 0.42 um, and at the head's drawn
length. Lengths below 0.7 um and above 6 um are not swept, because the kit's ss model of
pfet_01v8_hvt at this width breaks there (see pfet model check). For each gate, the weakest keeper
is the longest length at which its recovery and noise rows hold at both corners, and the strongest
is the shortest at which its contention row holds. Each row must hold over one unbroken run of
lengths from its end of the sweep, or the sweep is refused. A head's weakest keeper is the shortest
of its gates' and its strongest the longest, and the record names the gate that sets each. The
record below is written by the sweep, and its recovery figure is X 2 ns after CLK rises as a share
of VDD. The sweep of commit 49405dc took about 26 minutes on eight workers (362 runs), its charge-
sharing testbenches holding 8 to 16 sequences each.

.. include:: generated/keeper_sweep.rst

==========  ==========  ============================  ============================
Head        Drawn L     Weakest meeting recovery and  Strongest meeting contention
                        noise
==========  ==========  ============================  ============================
xl_head_x1  1.0 um      1.0 um, set by xl_gate_paper  0.7 um or shorter
xl_head_x2  0.85 um     1.5 um, set by                0.7 um or shorter
                        xl_rom16x8_b1
==========  ==========  ============================  ============================

The recovery row sets every lower bound. The drawn keeper of ``xl_head_x1`` sits on its bound at the
resolution of the sweep (93.1 % at ss at 1.0 um, 86.1 % at 1.5 um), and that of ``xl_head_x2`` two
steps inside it. Lattices of one or two rows (bits 4 to 7) join little capacitance to X and meet
their rows up to 6 um. The noise figure grows with L, because the longer keeper's channel adds
capacitance to X, so the noise row bounds nothing here. ``tests/test_keeper.py`` recomputes each
head's bound on the extracted netlist of the gate that sets it: the stated length meets both lower
rows at both corners and the next swept length does not. The fault ``keeper_shrink`` draws and
writes the keeper of ``xl_head_x1`` 1.5 um long, in both the head's generator and its schematic, and
signoff must see it fail the recovery row.

pfet model check
----------------

``exlatt/pfet_models.py`` runs every pfet size of the committed schematics, and every length of
the keeper sweep, at the sign-off corners and at the spread corners ff_025C_1v80, sf_025C_1v80,
fs_025C_1v80, tt_n40C_1v80 and tt_125C_1v80. It measures the saturated drain current with source
and bulk at the supply and gate and drain at 0 V. A size holds when the current falls from 0.95 L
through L to 1.05 L and rises from 0.95 W through W to 1.05 W. A step that lies outside every bin
of the kit's model is left out, so sizes at the least L or W are judged on one side. A size whose
run stops on an error, or gives no finite current, fails with the error text. The check keeps
BSIM4's parameter check on, which the characteriser's ngspice settings (``ng_nomodcheck``) turn
off.

At ss_100C_1v60, pfet_01v8_hvt at W = 0.42 um gives 19.82 uA at L = 0.35 um, 79.99 uA at
L = 0.4 um and 7.628 uA at L = 0.7 um. At L = 0.5 um the parameter check stops the run (Dsub =
-0.0586, Pclm = -0.145), and with the check off the run gives 51.57 uA. From about L = 7 um the
same model stops on a negative Pclm. At W = 0.48 um it gives 14.67 uA at L = 0.4 um and 11.62 uA
at L = 0.5 um. ``tests/test_pfet_models.py`` requires W = 0.42 um at L = 0.4, 0.5 and 8 um to fail
at ss, and W = 0.48 um at the same lengths to hold. Every drawn and swept size holds at every
corner but ff_025C_1v80, where four sizes at L = 0.15 um give more current at L = 0.1575 um inside
the same model bin:

=====================  ========  ====================  =====================  ==========================================
Device                 W (um)    I at L = 0.15 (uA)    I at L = 0.1575 (uA)   Drawn in
=====================  ========  ====================  =====================  ==========================================
pfet_01v8              1.0       194.3                 198.8                  precharge of the heads and of xl_foot_x1
pfet_01v8_hvt          1.0       142.4                 152.4                  xl_inv_1, xl_inv_4, xl_buf_4, xl_clkbuf_2,
                                                                              xl_and2_1, xl_tiehi, output of xl_latq_1
pfet_01v8_hvt          1.3       185.1                 196.5                  output stage of xl_clkbuf_2
pfet_01v8_hvt          1.6       227.4                 240.6                  input stage of xl_clkbuf_2
=====================  ========  ====================  =====================  ==========================================

Every pfet_01v8_hvt at L = 0.15 um from W = 0.8 um up behaves so at ff. The four sizes are listed
as misses (``plan:models:pfet_ff``), and they stay, because the sign-off corners hold.

One-bit slice of the paper's function
-------------------------------------

``xl_slice_paper`` adds ``xl_latq_1`` and the latch enable G to the gate (see One-bit slice of the
paper's function). Its truth table is held by signoff's logic check at tt and ss with the slice's own
80 vectors. Two testbenches hold its clocking, both on the extracted slice with 10 fF on Q and 60 ps
edges (20 % to 80 %).

``benches/slice_paper_capture.sp`` (``python3 -m exlatt.benches.capture``) first finds the slowest address
with f = 1 by evaluating each from a long precharge, and then runs five accesses with f = 0, 1, 1,
0, 1, the 1s at that address and the 0s at 0001. CLK is high for 4 ns and low for 2 ns, the address
moves 1 ns after CLK falls, and G rises 2 ns after CLK rises and falls at the same instant as CLK.
G's rise is the limit of the gate's evaluation row, so a gate that meets that row has Y valid
before G opens. The post step of the testbench reads the waveform and the setup and hold of D to
the falling G from the Liberty of ``xl_latq_1`` at that corner, each the larger of its rise and
fall constraint at the G and Y transitions that the run measured. The first access primes the
latch and is not judged.

=====================  ===========================================================================
Figure                 Definition
=====================  ===========================================================================
capture setup window   G falling less Y rising, less the latch's setup. Y rising is the later of
                       the access's own and that of the slowest address after a long precharge,
                       whose lattice nodes sit higher and take longer to discharge.
capture hold window    Y falling after CLK falls less G falling, less the latch's hold
Q changes              the most crossings of VDD/2 by Q within one access, from one CLK rise to
                       the next
Q errors               accesses whose Q after G closes is not f
least CLK high time    the slowest Y rising after CLK rises plus the latch's setup
=====================  ===========================================================================

The margin of both windows is 0.05 ns, the skew that the slice allows between the edges of its CLK
and G pins, so that G may fall up to 50 ps after CLK. The least CLK high time is held to the gate's
evaluation limit of 2 ns plus 0.5 ns for the latch's setup.

``benches/slice_paper_setup.sp`` (``python3 -m exlatt.benches.address_setup``) sweeps the address setup and
the CLK low time in one ngspice process. Both sweeps run the one-bit address changes into an address
with f = 0 during which the lattice conducts while both literals of the changed bit are on, because
the complement follows its pin through an inverter. The paper's lattice has 18 of them. Each change
is one access, and Q read 0.2 ns after G closes must be 0. The setup sweep starts each access from a
precharge at the old address and moves the address from 0.3 ns before CLK rises to CLK's rising edge
in steps of 0.05 ns. The edge is the last point, because the address must hold while CLK is high,
and a slice that reads right there has a least setup of 0. The CLK low sweep starts from an
evaluation at the old address, moves the address as CLK falls, and shortens the low time from
0.35 ns to 0.15 ns in steps of 0.05 ns. A sweep whose first point fails, or that passes at every
point of the CLK low sweep, gives 1e9 ns, so that its row fails. The figures found are then checked
together by a walk of 65 accesses that makes every ordered one-bit change of the address once, with
CLK low for the larger of the two figures and the address moving the least setup before CLK rises.
Each figure can hold alone while the pair does not, because an address that moves as CLK rises
finds X short of full after the least CLK low. Where the walk reads an access wrong, the CLK low
is raised by 0.05 ns and the walk run again, at most four times. The row slice_paper_clk_low takes
the CLK low of the last walk, and setup_check counts that walk's wrong reads. The CLK low that the
one-bit changes alone give is printed as ``pairs_clk_low_ns``.
Changes of two or more bits at once are neither swept nor walked. While several bits move, more
literals can be on together than in any one-bit change, so the least setup for them is not
measured.

======================  ==============================================================  ========  =====
Row                     Figure                                                          Limit     Unit
======================  ==============================================================  ========  =====
capture_setup           capture setup window, CLK high 4 ns                             >= 0.05   ns
capture_hold            capture hold window, G falling with CLK                         >= 0.05   ns
capture_q_changes       most changes of Q in one access                                 <= 1
capture_q_errors        accesses whose Q is not f                                       <= 0
slice_paper_clk_high    least CLK high time                                             <= 2.5    ns
setup_address           least address setup to CLK rising                               <= 0.2    ns
setup_check             wrong reads of Q in the walk at the figures found               <= 0
slice_paper_clk_low     least CLK low time, the address moving as CLK falls             <= 0.5    ns
======================  ==============================================================  ========  =====

The setup limit of 0.2 ns is a tenth of the gate's 2 ns evaluation limit, and the CLK low limit of
0.5 ns is that setup plus the head's precharge limit of 0.3 ns. The figures below come from
``signoff run --only spec`` on commit 49405dc.

======================  ==========  ==========  =====
Figure                  tt          ss          Unit
======================  ==========  ==========  =====
capture_setup           2.907       1.938       ns
capture_hold            0.305       0.396       ns
capture_q_changes       1           1
capture_q_errors        0           0
slice_paper_clk_high    1.093       2.062       ns
setup_address           0           0           ns
setup_check             0           0
slice_paper_clk_low     0.20        0.25        ns
======================  ==========  ==========  =====

The capture hold window assumes that G falls with CLK. Y falls 0.1 to 0.2 ns after CLK falls, and
most of the window is the latch's negative hold. The tests of the post step in
``tests/test_capture.py`` run synthetic waveforms (a missing edge, a garbled sample, windows and
constraints in both orders, an early G with two changes of Q) and the testbench itself on a
behavioural slice against a hand calculation. ``tests/test_address_setup.py`` runs the setup
testbench on a behavioural slice whose setup and CLK low time are known.

Bit slices of the ROM
---------------------

Each bit slice of the ROM (``xl_rom16x8_b0`` to ``xl_rom16x8_b7``, see Lattice ROM) is judged on
its own extracted netlist, never on a flat array (design review, M4). Its truth table is held by
signoff's logic check at tt and ss with the slice's own 80 vectors, written by
``exlatt.slice.views.vectors``. Each access moves the address while CLK is low, with every literal
pin driven with its complement as the array's driver row will, then raises CLK and opens and closes
G, and Q is judged from the first G opening on.

The margin rows of the paper's gate are repeated on every slice with the testbenches of the same
writers, each at the slice's own weakest vector, charge-sharing sequence and least-loaded address,
and against its own head. Y and X are inside a slice, so the contention testbench holds the
internal Y at 0 V by a source on ``xgate.y``, and Y's only load is the latch. The limits are those
of the paper's gate.

======================  ==================================================================  ========  =====
Row                     Figure                                                              Limit     Unit
======================  ==================================================================  ========  =====
rom16x8_bN_contention   switching point of xl_inv_1 less X, keeper on against the           >= 0.4    V
                        slice's weakest vector
rom16x8_bN_sharing      lowest X less the switching point of xl_inv_1, worst                >= 0.4    V
                        charge-sharing sequence, last vector at the least address setup
rom16x8_bN_recovery     X 2 ns after CLK rises, as a share of VDD                           >= 90     %
rom16x8_bN_noise        largest charge drawn from X that leaves Y below VDD/2               >= 2      fC
======================  ==================================================================  ========  =====

A row is left out of a slice where its lattice cannot give the vector that the row needs, and
``exlatt.benches.gate.rows_of`` states the reason for each. A lattice that never conducts (a bit at
0 everywhere, whose lattice is one switch tied to VGND) has no contention and no charge-sharing
rows. A lattice that always conducts (a bit at 1 everywhere, one switch tied to VPWR) has no
charge-sharing and no noise rows, because X is discharged in every evaluation (design review,
M5). ``tests/cases/rom16x8_constant.txt`` is such a table. A lattice in which no access leaves a
discharged node that an address with f = 0 joins to X has no charge-sharing rows, which is the
case of bits 6 (b + d, two switches side by side) and 7 (c', one switch) of the ROM's table. A
slice has no evaluation row, since its Y is not a port. The capture window stays with the array,
because it needs the real G (``plan:margin:capture_window``).

The figures below come from ``signoff run --only spec`` on commit 49405dc.
``none`` marks a row that is left out.

=====  ==========  ==================  ==================  ==================  ==================
Bit    Head        Contention (V)      Sharing (V)         Recovery (%)        Noise (fC)
                   tt        ss        tt        ss        tt        ss        tt        ss
=====  ==========  ==================  ==================  ==================  ==================
0      xl_head_x1  0.651     0.596     0.778     0.662     98.6      95.7      9.98      9.11
1      xl_head_x2  0.569     0.510     0.882     0.719     98.5      95.6      17.02     15.39
2      xl_head_x2  0.562     0.502     0.857     0.675     99.0      96.7      9.58      8.68
3      xl_head_x1  0.651     0.596     0.815     0.688     99.0      96.4      14.67     12.62
4      xl_head_x1  0.705     0.648     0.837     0.695     99.5      98.7      10.46     9.60
5      xl_head_x1  0.699     0.642     0.908     0.771     99.7      99.0      9.05      8.14
6      xl_head_x1  0.745     0.685     none      none      none      none      9.21      8.28
7      xl_head_x1  0.745     0.685     none      none      none      none      8.13      7.18
=====  ==========  ==================  ==================  ==================  ==================

The slices on ``xl_head_x2`` (bits 1 and 2, four switches in series) keep 0.51 V and 0.50 V of
contention margin at ss, against 0.480 V for the head's own row against four test tiles. Bits 0
and 3 have the same weakest path of three switches in one column and give the same contention
figures. Bit 1's lattice is the widest, so its top plate puts the most capacitance on X, and it
withstands the most noise charge.
