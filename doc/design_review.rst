Design review
=============

Before design work, concrete failing cases were worked through the plan of the library with only
the requirements and the plan at hand, and the plan was fixed for each (R1 to R12). A second set
of cases, found by reading the plan and the specification without simulation, was added later
(S1 to S4), and two more came from a review of a later change to the plan (C1 and C2). Where the part that a finding concerns is not built yet, the row of
``signoff/pending`` that stands for it is named, and the finding's fix is part of that row.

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
     - Node-state model (discharged through F in evaluation, recharged only when joined to X in
       precharge) searched over sequences of vectors, and the bench simulates the chosen one.
     - not built yet (``plan:margin:charge_sharing``)
   * - R3
     - A droop-only charge-sharing row cannot catch a shrunk keeper, because the droop is set by
       capacitive division.
     - high
     - The row has two figures, the lowest X and X at a stated recovery time. The keeper fault
       must fail the recovery figure.
     - not built yet (``plan:fault:keeper_shrink``)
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
     - signoff ``routed`` (``flow/blocks/rowcells/dont_touch.tcl``); the flow's repair steps are
       off until the library has a buffer (``plan:routed:repair_steps``)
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
     - not built yet (``plan:margin:charge_sharing``)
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
