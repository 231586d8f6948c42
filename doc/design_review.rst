Design review
=============

Before design work, concrete failing cases were worked through the plan of the library with only
the requirements and the plan at hand, and the plan was fixed for each (R1 to R12). A second set
of cases, found by reading the plan and the specification without simulation, was added later
(S1 to S4), two more came from a review of a later change to the plan (C1 and C2), and four from a
review of the change to high-threshold pfets and the charge-sharing, noise and keeper work (K1 to
K4), and five from a review of the plan of the ROM table, its slices, the heads' ratings, the strap
order and the pseudo-NMOS load (M1 to M5), and one from a fault found later (F1). Where the part
that a finding concerns is not built yet, the row of ``signoff/pending`` that stands for it is
named, and the finding's fix is part of that row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bare 1.38 x 1.36 um switch tile has no p-tap (LU.2 flags all four n-diffusions) and
       arms too short for a diffusion contact, so it has no metal pins.
     - high
     - The library cell ``xl_switch4`` is a contacted test tile with lengthened arms, pins N, E,
       S, W and G on metal and a ptap strip on VGND. The bare tile is judged inside lattice cells.
     - signoff drc, lvs, lef and the ``switch4`` bench rows of ``xl_switch4``; signoff drc and
       lvs of ``xl_lattice_paper``, whose bare tiles are tapped by its own ptap strips
   * - R2
     - The charge-sharing search paired a discharging vector with a following f = 0 vector. At ss
       an f = 1 vector followed by f = 0 left X at 1.30 V, while other sequences took it to
       0.65 V.
     - high
     - Node-state model (discharged through F in evaluation, recharged only when joined to X or F
       in precharge) searched over sequences of vectors, and the bench simulates the chosen ones.
     - ``exlatt/lattice/sharing.py`` and the ``gate_paper_sharing`` row at tt and ss on
       ``xl_gate_paper``; the sharing rows of the ROM's slices
   * - R3
     - A droop-only charge-sharing row cannot catch a shrunk keeper, because the droop is set by
       capacitive division.
     - high
     - The row has two figures, the lowest X and X at a stated recovery time. The keeper fault
       must fail the recovery figure.
     - the rows ``gate_paper_sharing`` and ``gate_paper_recovery``; the fault ``keeper_shrink``
       (keeper 1.5 um long) fails ``gate_paper_recovery`` in signoff
   * - R4
     - A keeper sized only from below wins against a three-switch path. At L = 0.15 um X stays
       at 1.28 V (tt), above the inverter's trip point.
     - high
     - A contention row bounds the keeper from above and sets its length first. The keeper of
       ``xl_head_x1`` is 0.42 um by 1.0 um.
     - the ``contention_margin`` row at tt and ss against a chain of three ``xl_switch4`` test
       tiles and ``xl_foot_x1``; the ``gate_paper_contention`` row on ``xl_gate_paper`` with the
       lattice on its weakest vector; on the ROM's lattices it is not built yet
       (``plan:margin:contention``)
   * - R5
     - With ``precharge = "!CLK"`` signoff moves the address during evaluation. A rising A is a
       falling a', so the slice keeps a wrong Q.
     - high
     - The gate, the slice and the ROM give signoff their own ``vectors``, with the address
       moving only while CLK is low. Address setup and the capture window are own benches.
     - signoff logic of ``xl_gate_paper`` at tt and ss with its 48 vectors, which
       ``tests/test_slice.py`` holds to the address moving only while CLK is low; the slice is not
       built yet (``plan:cell:xl_slice_paper``)
   * - R6
     - The flow's global placement removes buffers and its repair steps resize and swap cells,
       so xl_buf_4 and xl_clkbuf_2 would vanish from the routed block.
     - high
     - Every instance and signal net of the block is marked dont_touch before floorplanning.
       The clock sinks are released for ``clock_tree_synthesis`` alone, which cannot rewire a
       dont_touch clock pin.
     - signoff ``routed`` with the flow's repair steps and clock tree on
       (``flow/blocks/rowcells/dont_touch.tcl``, ``clock_sinks.tcl``), and
       ``python3 -m exlatt.block_marks`` in ``make block``: 44 of 44 instances of the netlist kept
       with their cells, 3 xl_clkbuf_2 added by the clock tree
   * - R7
     - The flat ROM array costs about 250 CPU-s for 64 ns at ss, so stepping every vector and
       characterising CLK to Q does not fit in CI.
     - high
     - No Liberty tables for the array. One access bench per corner gives errors, delay and
       energy. S3 below keeps a logic check over 16 accesses as well.
     - not built yet (``plan:cell:xl_rom16x8``)
   * - R8
     - One ngspice process per arc costs 8 to 10 s of model loading each, over the 10 minutes
       of characterisation.
     - medium
     - One process per cell and corner with every sweep inside it, 3 x 3 constraint tables and
       bisections that start from the neighbouring bracket. With the continuous model files of
       ``libs.tech/combined`` the models load in 0.3 s here, and one cell at one corner takes
       about 2 s.
     - ``python3 -m exlatt.characterize`` and its timed run in ``doc/ci_budget.rst``; constraint
       tables come with xl_latq_1 (``plan:cell:xl_latq_1``)
   * - R9
     - A latch enabled by CLK passes the precharge 0 of Y and drops a stored 1 at every access.
     - medium
     - latq_1 is enabled by G, which opens after the slowest evaluation and closes before the
       precharge pulls Y down.
     - the capture testbench of ``xl_slice_paper`` (``benches/slice_paper_capture.sp``) at tt
       and ss: rows ``capture_setup``, ``capture_hold`` and ``capture_q_changes`` (at most one
       change of Q per access over f = 1, 1, 0, 1); its parser's tests in
       ``tests/test_capture.py``, an early G among them; the ROM's window against its replica G
       is not built yet (``plan:margin:capture_window``)
   * - R10
     - Two pads of one literal whose nearest strap lies between them get adjacent tracks, and
       their via1 landings leave 0.08 um of met1 against 0.14 um (m1.2).
     - medium
     - Same-net intervals at one strap merge into one interval with one via, and a via blocks
       the neighbouring track.
     - the stub router's tests in ``tests/test_slice.py`` (the merged case, a via that blocks
       its neighbour, landings just clear of each other and 5 nm closer); signoff drc of
       ``xl_gate_paper``, whose stubs all lie on the track across their pads; the slices and
       the ROM are not built yet
   * - R11
     - Only five MCNC files are provided, so three rows of the paper's Table I cannot be run.
     - medium
     - The study covers nine rows and lists apex4_17, apex4_18 and sao2_01 as not run.
     - not built yet (``plan:study:table1``)
   * - R12
     - A ring drawn against the centre makes the four gates meet at the centre's corners, and
       Magic reports bent transistors (poly.11).
     - high
     - The ring stands off the centre by at least 0.075 um (poly.4).
     - signoff drc and lvs of ``xl_switch4`` and of ``xl_lattice_paper`` (36 devices of 0.42 by
       0.15 um)
   * - S1
     - In the ROM, G comes from a replica path that resets together with Y. When CLK falls, the
       precharge pulls Y down while G is still open, so Q falls and a stored 1 is lost.
     - high
     - G is gated with CLK so that it falls first, and the head and foot clock of the slices is
       delayed until G has closed. The ROM bench measures this race and checks Q until the next
       opening of G.
     - in the one-bit slice, signoff's logic check of ``xl_slice_paper`` judges Q after G
       closes, after CLK falls and until the next G opening, and the row ``capture_hold`` holds
       Y's fall after G's; the ROM's gating of G with CLK and its delayed head and foot clock
       are not built yet (``plan:cell:xl_rom16x8``)
   * - S2
     - The three-vector charge-sharing search allows one evaluated vector. In the 2 x 2 XOR
       lattice, accesses 10 and 01 each isolate discharged nodes, and 11 then joins seven low
       nodes to X, where the search finds four.
     - high
     - The node-state search runs over any number of accesses until no new state appears, and
       its result is checked against the rule that every node not joined to X before the final
       vector may be low.
     - ``tests/test_sharing.py``: the search finds the seven nodes on that lattice, a brute
       force over at most three steps finds four, and a state bound one short of the fixed point
       fails; the charge-sharing rows of ``xl_gate_paper`` at tt and ss
   * - S3
     - The ROM's access bench stands in for the logic check, so a Verilog model with A[3:0]
       reversed would pass every row.
     - high
     - The ROM keeps signoff's logic check at tt and ss with ``vectors`` of 16 accesses. The
       access bench gives only delay and energy.
     - not built yet (``plan:cell:xl_rom16x8``)
   * - S4
     - A reference that registers table[A] on the CLK edge reports one flip-flop delay as
       CLK-to-Q, leaving out its lookup logic, while the lattice ROM's CLK-to-Q contains it.
     - high
     - Both designs report the address-to-Q access time (the least working address setup plus
       CLK-to-Q), with address transitions that exercise the slowest paths.
     - not built yet (``plan:study:rom_comparison``)
   * - C1
     - The ROM has no Liberty, so signoff steps its vectors at 6 ns, and its logic check and
       access bench at both corners would take most of the CI time.
     - high
     - The ROM logic check stays in CI with ``step_ns`` set from the settling time measured at ss;
       the access bench and the reference flow run in ``make compare``.
     - not built yet (``plan:cell:xl_rom16x8``); the ROM row of the CI budget page
   * - C2
     - The lattice cells, the foot and the gate would land while latq_1, a central and
       sequential cell, had no layout or Liberty arcs.
     - medium
     - latq_1 and head_x1 come right after the characteriser, and the head is sized against a
       chain of switch test tiles until real lattices exist.
     - ``xl_latq_1`` passes drc, lvs, pex, lef, abutment, logic, liberty and arcs (setup and
       hold simulated) and sits in the routed block; ``xl_head_x1`` passes the same checks, sits
       in the routed block, and meets the contention, precharge and hold rows on the chain of
       test tiles; the contention row on the paper's lattice and the exchanged-literal fault's
       logic entry came with ``xl_gate_paper``
   * - K1
     - The last vector of the charge-sharing sequence arrives while the precharge is still on, so
       a model that recharges it shows no event, while a testbench with setup to spare refills
       the nodes and reads far less droop than capacitive division.
     - high
     - The search joins the last vector's nodes to X with no recharge, as a bound. The row's
       testbench applies it at the least address setup of 0.2 ns. A second testbench applies it
       0.15 ns after CLK rises for the comparison with capacitive division, because at the edge
       itself part of the nodes still refills.
     - ``tests/test_sharing.py``: droop of 1.076 V at tt against 1.125 V by division, a ratio of
       0.956 within the required 0.85 to 1.15, which every doubled or halved capacitance misses
   * - K2
     - Schematics carry no junction areas, so on the gate's schematic the droop is a few
       millivolts at any keeper and the keeper minimum cannot be found there.
     - high
     - The keeper sweep changes only the keeper's length in the netlist that ``signoff extract``
       writes for ``xl_gate_paper``.
     - ``exlatt/benches/keeper.py`` (``make keeper``, ``doc/generated/keeper_sweep.rst``) and
       ``tests/test_keeper.py``, which recomputes the bound on the extracted netlist
   * - K3
     - The kit's ss model of pfet_01v8_hvt breaks at W = 0.42 um for L from about 0.4 to
       0.6 um (80 uA at L = 0.4 um, a fatal parameter error at 0.5 um), and the head's page
       quoted X = 1.24 V at ss for L = 0.4 um.
     - high
     - Weak pfets are drawn and swept only at sizes where the model holds. The keeper sweep runs
       L from 0.7 um to 6 um at W = 0.42 um, since from about 7 um the same model stops on a
       negative Pclm. The head's page takes the intermediate length at W = 0.48 um. The row
       cells draw pfet_01v8_hvt at L = 0.15 um and W = 0.48 um (tielo), 0.64 um (latch, and2),
       1.0, 1.3 and 1.6 um, and the keeper at W = 0.42 um and L = 1.0 um.
     - ``tests/test_pfet_models.py`` on every drawn and swept size at the sign-off and spread
       corners, which requires W = 0.42 um at L = 0.4, 0.5 and 8 um to fail at ss; the misses,
       pfet_01v8 at W = 1.0 um and pfet_01v8_hvt at W = 1.0, 1.3 and 1.6 um, all at L = 0.15 um and
       ff, are listed (``plan:models:pfet_ff``)
   * - K4
     - Halving or doubling either device of the inverter moves its switching point by only 3 to
       5 %, so a hand calculation of the switching point cannot catch a factor of 2.
     - medium
     - The switching point is compared with a second simulation, and each device's strength
       with a hand figure on its own.
     - ``tests/test_inverter_switching.py``: the switching point of xl_inv_1 with its hvt pfet
       by the benches' DC sweep (0.7972 V tt, 0.7331 V ss) against the crossing of the two drain
       currents simulated alone, within 5 mV (they agree within 1 uV); each device's on
       resistance against a hand figure from its own bin within 30 % (hand over simulated 0.75
       to 0.90), which the hand figures at W/2 and 2W miss in both directions
   * - M1
     - The slice generator runs each plate of the lattice on one horizontal line to the row cells'
       pins, so only lattices three rows tall could be drawn as slices (the 1 x 1, 2 x 2 and
       4 x 2 lattices stop with a pin that does not reach the plate line).
     - high
     - The plate lines of a lattice of one to four rows reach the row cells' pins by a vertical
       met1 jog in the gap, so every slice has its row cells in the same place.
     - ``tests/test_rom_slices.py``, in which slices of 1 x 1 (a constant), 2 x 2, 3 x 3 and
       4 x 2 lattices pass signoff's drc and lvs and keep their row cells at one place; signoff
       drc, lvs, pex, lef and logic at tt and ss of the eight slices ``xl_rom16x8_b0`` to
       ``xl_rom16x8_b7`` (lattices of one to four rows); ``tests/test_rom_stack.py``, in which two
       stacked slices pass drc
   * - M2
     - The plan bounded a bit's weakest path by the degree of its shortest prime implicant. For
       f = ab + a'b'c'd' that gives 2, but address 0000 lies only in a'b'c'd', so every lattice of
       it needs four switches in series, and synthesis at rating 3 finds nothing.
     - high
     - A bit's bound is, over the addresses where it is 1, the largest of the fewest literals of a
       product that contains the address and implies the bit. 3 or less takes ``xl_head_x1`` and
       4 takes ``xl_head_x2``.
     - ``tests/test_rom_synthesis.py``: the bound of ab + a'b'c'd' is 4 and takes ``xl_head_x2``,
       that of the paper's function is 3 and takes ``xl_head_x1``; bits 1 and 2 of the ROM's table
       take ``xl_head_x2`` by their bound (see Lattice ROM)
   * - M3
     - The plan gave 4-input parity 4 x 8 switches at four in series, where synthesis finds a 3 x 5
       lattice whose weakest path is four switches.
     - medium
     - ``xl_head_x2`` is rated for four switches in series. A lattice never has more rows than its
       rating, so every ROM lattice fits a slice of two 12-track rows.
     - the contention row of ``xl_head_x2`` against four test tiles over ``xl_foot_x1``
       (``contention_margin_x2``, 0.538 V at tt and 0.480 V at ss against 0.4 V); the ROM's
       synthesis table, where four-input parity (bit 1) is 3 x 5 at rating 4 and every smaller size
       is unsat
   * - M4
     - The ROM's margin rows on every lattice, run on the flat array, would take about 22 minutes
       on two cores, against 11 minutes left in the CI budget.
     - medium
     - Each ROM slice is a cell of its own and its margins run on its own netlist. Only the capture
       window, which needs the real G, runs on the array.
     - the contention, charge-sharing, recovery and noise rows of every ROM slice on its own
       netlist (see Bit slices of the ROM), with their time in the CI budget; the capture window
       is not built yet (``plan:margin:capture_window``)
   * - M5
     - A bit that is constant over the table synthesises to the lattice 0 or 1, which the slice
       generator refuses, and a bit at 1 everywhere has no f = 0 vector for the charge-sharing
       search.
     - medium
     - A constant-0 bit gets one switch tied to VGND and a constant-1 bit one tied to VPWR. The rows
       that need a conducting or an f = 0 vector are not defined for such a slice, and its page
       says so.
     - ``tests/test_rom_cells.py``, in which ``tests/cases/rom16x8_constant.txt`` (bit 7 at 0 and
       bit 6 at 1 throughout) is synthesised, given a strap order and drawn as eight slices, with
       the rows that each constant slice keeps; ``tests/test_gate_benches.py`` for the reasons of
       the rows left out
   * - F1
     - After 0110, 0101 joins the discharged lower lattice to X through the late c', leaving
       0.163 V of margin at ss.
     - high
     - The foot precharges F.
     - the ``gate_paper_sharing`` and ``gate_paper_recovery`` rows
