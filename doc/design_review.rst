Design review findings
======================

The plan went through one design review before any design work (findings R1 to R9), and a second reading of the plan added three cases (C1 to C3). This table tracks how each is handled in the library as it stands. "Not built yet" means the part that would carry the fix or its test does not exist, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - ``sdl_and2_1`` evaluating with ``AH`` high and pair B empty drives both outputs high; with ``BL`` high and pair A empty, ``QL`` stays low against ``AL + BL``.
     - high
     - Every SDL input pair is resolved before ``CLKB`` falls. Signoff runs the cell with ``legal = "CLKB | ((AH ^ AL) & (BH ^ BL))"`` and ``precharge = "CLKB"``, and the Verilog model gives X on both outputs while ``CLKB`` is low and a pair is unresolved.
     - ``signoff run --only logic,arcs`` passes for ``sdl_and2_1`` and ``sdl_cmpg_1`` at both corners, and the SDL arcs are clock arcs only. The case itself runs on the extracted cell in the ``unresolved`` bench: with ``AH`` high and pair B empty through evaluation, both outputs end at 0.92 of VDD at typical and 0.93 at slow (the same run).
   * - R2
     - Characterisation and the 256-pair slices did not fit 60 minutes on 2 cores.
     - high
     - One deck per cell and corner, clock arcs only for SDL, 3 by 3 domino input arcs, benches only inside signoff, static slices at typical only, and a wall time printed for every step.
     - ``make test`` prints each step's time and ``doc/budget.md`` records them, characterisation included. The slices are not built yet.
   * - R3
     - The block flow adds port buffers and repairs timing, so the routed netlist no longer matches the hand-written one.
     - high
     - ``DONT_BUFFER_PORTS``, ``SKIP_INCREMENTAL_REPAIR``, ``SKIP_CTS_REPAIR_TIMING``, ``REMOVE_ABC_BUFFERS = 0`` and ``SKIP_ANTENNA_REPAIR``, and a flow SDC with no clock, so that the floorplan's timing repair and the clock-tree step find nothing to change.
     - ``make netcheck`` holds ``6_final.v`` of the library block to exactly the instances and connections of ``block/library.v``, fill aside (``tests/netlist.test`` covers an added buffer, a removed instance, swapped connections and a missing file); signoff's ``routed`` check passes DRC and LVS on the block. The slices are not built yet.
   * - R4
     - SDL clock arcs depend on when the inputs arrive, so the arcs check would pass by luck.
     - high
     - Clock arcs start from inputs settled in precharge, in the three histories that signoff's own decks use (a full cycle, straight from the DC state, and 2 ns after the last pair resolved), and each table takes the slowest.
     - ``make r4`` holds the Liberty delay of ``CLKB`` falling to ``QH`` rising of ``sdl_and2_1`` within 1% of signoff's simulation of the same grid point, at both corners; ``tests/r4.test`` covers the comparison.
   * - R5
     - ``CMP2`` taken from ``C4`` does not mark completion, because a kill at bit 3 sets ``C4`` before ``C3``.
     - medium
     - Each sum XOR on its own CMPG, and ``CMP1`` on the stage-1 pair that resolves last.
     - The library block clocks each of its two stages by a CMPG on an input pair; its path simulation (``make pathsim`` at commit d6aaab0, typical) gives completion margins of 71 ps and 128 ps. The slice rows ``slice_sdl_margin`` and ``slice_sdl_wrong_rail`` are pending.
   * - R6
     - Planted layout faults never reached the checked GDS, and the generator's defaults gave N3 two poly contacts.
     - medium
     - N3 is drawn with one generator contact (``botc 1``, ``topc 0``), and its gate reaches ``CLKB`` only through it. The fault entry rebuilds the cell's GDS with ``make build/gds/sdl_and2_1.gds``.
     - ``and2_equaliser_contact`` is caught by ``lvs`` and ``and2_swap_a`` by ``logic`` in ``signoff run --only faults`` (N3's gate is left on a net of its own).
   * - R7
     - The precharge cross-check could not tell a swapped sense from a correct one.
     - medium
     - A known capacitor on one node at typical, so that charge sharing predicts about 1/3 or 2/3 of VDD.
     - Not built yet (no precharge bench).
   * - R8
     - ``dual_in_1`` fed by a kit flip-flop on ``CLK`` fires both rails.
     - medium
     - Registers that feed ``dual_in_1`` are clocked by ``CLKB``.
     - The library block's registers are clocked by ``CLKB`` and feed kit gates that make the rail pairs. The bench of a flip-flop feeding ``dual_in_1`` is not built yet (no ``dual_in_1``).
   * - R9
     - Stage 1 raced its own inputs when ``dual_in_1`` outputs rose in routing order.
     - medium
     - Stage 1 on a CMPG of its last input pair once ``dual_in_1`` exists. In the library block every rail rises through the same kit gate input from ``CLK``, so that both pairs of a stage resolve together whatever the data.
     - The slice bench with one operand 60 ps ahead at the fast corner is not built yet (no slice).
   * - C1
     - ``CLKB`` of ``sdl_and2_1`` falls before pair A resolves, which neither Liberty (clock arcs only) nor the Verilog model showed. The case holds. In the ``unresolved`` bench on the extracted cell, with ``BH`` high in precharge and ``AH`` rising relative to the fall of ``CLKB``, the rail ``QL`` that must stay low peaks at these fractions of VDD (the ``signoff run`` of ``make test`` at commit fcb95a8, both corners):

       ==========  =========  =======  ==========  ===========
       corner      400 ps     at the   50 ps late  200 ps late
                   early      edge
       ==========  =========  =======  ==========  ===========
       typical     0.009      0.083    0.34        0.77
       slow        0.009      0.032    0.17        0.48
       ==========  =========  =======  ==========  ===========

       ``make unresolved`` simulates the 50 ps case again with a deck of its own and holds it within 10% of the bench.
     - high
     - The Verilog model gives X on both outputs while ``CLKB`` is low and any pair is empty or both-high. Liberty is to carry a setup of every SDL input to ``CLKB`` falling and a hold to ``CLKB`` rising.
     - The Verilog half is in ``cells/sdl_and2_1/sdl_and2_1.v`` and ``tests/verilog.test``. The stretch row ``unresolved_early`` keeps the bench in every ``signoff run``. The Liberty constraints are not built yet.
   * - C2
     - The plan left the order of the 256 operand pairs open. A nested loop toggles about 2 of 8 operand bits per addition against 4 for independent operands, so the static slices' energy per addition would read about half of normal beside SDL.
     - medium
     - Every slice bench uses one fixed-seed shuffle of all 256 pairs and prints the mean number of input toggles per addition beside the energy.
     - Not built yet (no slice bench).
   * - C3
     - The bit-0 sum XOR of ``slice_sdl`` is clocked by a CMPG on ``C0``, a slice input that resolves before ``P0``, so S0 evaluates with ``P0`` empty for every operand pair.
     - high
     - S0's XOR is clocked by a CMPG on the ``P0`` pair, and S1 to S3 keep the CMPGs on their own carry pairs.
     - Not built yet (no slice).
