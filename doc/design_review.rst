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
     - ``signoff run --only logic,arcs`` passes for ``sdl_and2_1`` and ``sdl_cmpg_1`` at both corners, and the SDL arcs are clock arcs only. The case itself runs on the extracted cell in the ``unresolved`` bench: with ``AH`` high and pair B empty through evaluation, both outputs end at 0.92 of VDD at typical and 0.93 at slow (make on commit 9b30adf).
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
     - Signoff's ``arcs`` check simulates each Liberty table again at one grid point and at any sharp bend, from the same three histories, and holds it within 5% or 2 ps at both corners. The project's own comparison of two numbers from signoff's report was removed (finding F4).
   * - R5
     - ``CMP2`` taken from ``C4`` does not mark completion, because a kill at bit 3 sets ``C4`` before ``C3``.
     - medium
     - Each sum XOR on its own CMPG, and ``CMP1`` on the stage-1 pair that resolves last.
     - The library block clocks each of its two stages by a CMPG on an input pair; its path simulation (make on commit 9b30adf, typical) gives completion margins of 88 ps and 141 ps. The slice rows ``slice_sdl_margin`` and ``slice_sdl_wrong_rail`` are pending.
   * - R6
     - Planted layout faults never reached the checked GDS, and the generator's defaults gave N3 two poly contacts.
     - medium
     - N3 is drawn with one generator contact (``botc 1``, ``topc 0``), and its gate reaches ``CLKB`` only through it. The fault entry rebuilds the cell's GDS with ``make build/gds/sdl_and2_1.gds``.
     - ``and2_equaliser_contact`` is caught by ``lvs`` and ``and2_swap_a`` by ``logic`` in ``signoff run --only faults`` (N3's gate is left on a net of its own).
   * - R7
     - The precharge cross-check could not tell a swapped sense from a correct one.
     - medium
     - At typical, the precharge bench runs the first vector of ``sdl_and2_1`` again with a capacitor of 2·Ch − Cl on the node left low, Ch and Cl being the extracted wiring capacitances of the nodes left high and low, so that charge sharing predicts 1/3 of VDD. The bench fails when the level 2 ns into precharge lies more than 0.08 of VDD from that.
     - Bench ``precharge`` in ``signoff run --only spec`` at a49f00b of a helper's clone (main 7f99aee): 0.337 of VDD against 0.333. The same capacitor on the node left high, where a swapped sense would put it, gave 0.489 in a scratch run (``doc/benches.md``).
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
     - ``CLKB`` of ``sdl_and2_1`` falls before pair A resolves, which neither Liberty (clock arcs only) nor the Verilog model showed. The case holds. In the ``unresolved`` bench on the extracted cell, with ``BH`` high in precharge and ``AH`` rising at a time measured from the 50% point of the ``CLKB`` fall to its own 50% point, the rail ``QL`` that must stay low peaks at these fractions of VDD (the ``signoff run`` of make on commit 9b30adf, both corners):

       ==========  =========  =======  ==========  ===========
       corner      400 ps     at the   50 ps late  200 ps late
                   early      edge
       ==========  =========  =======  ==========  ===========
       typical     0.009      0.024    0.19        0.43
       slow        0.010      0.016    0.087       0.28
       ==========  =========  =======  ==========  ===========

       ``make unresolved`` finds the 50 ps case by a second method at each corner. It sweeps ``AH`` about the edge, times each run on its waveforms from the 50% point of ``CLKB`` to that of ``AH``, interpolates the peak at 50 ps and holds it within 10% of the bench (0.1930 against 0.1935 at typical, 0.0869 against 0.0869 at slow).
     - high
     - The Verilog model gives X on both outputs while ``CLKB`` is low and any pair is empty or both-high. Liberty carries a setup of every SDL input to ``CLKB`` falling and a hold to ``CLKB`` rising (row G3).
     - The Verilog half is in ``cells/sdl_and2_1/sdl_and2_1.v`` and ``tests/verilog.test``. The stretch row ``unresolved_early`` keeps the bench in every ``signoff run``. The Liberty constraints have a bench of their own (row G3).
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

Review of the first cells
-------------------------

A second review read the landed ``sdl_and2_1`` and ``sdl_cmpg_1`` as a library designer would (findings F1 to F9), and a reading of the plan's changes added G1 to G5. The rows below give each finding's repair. The figures of F1 to F4 and G2 come from make on commit 9b30adf, typical corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - While ``sdl_and2_1`` precharges with pair A resolved low, 61 uA flows ``AL`` through N7, N3 and N8 into ``AH``; Liberty's leakage said 90.8 pW, and the energy windows integrated only the VDD source, so 141 fJ from the input drivers per characterisation phase went uncounted.
     - high
     - Every precharge state of the pairs is run, and the states that draw current from the inputs are Liberty leakage states of their own, with the power from every source (61.0 uA and 73.2 uW at typical, 32.4 uA at slow). ``build/char/NAME/CORNER/overlap.tcl`` gives the current and its energy per ps (0.0732 fJ/ps) for the datasheets. The energy bench of the per-cell report, which will count the overlap in the input share, is not written yet.
     - ``make second`` holds the overlap current within 2% of a second simulation (60.989 against 60.989 uA); ``tests/char_units.test`` and ``tests/char_windows.test`` cover the state search and the table.
   * - F2
     - ``AL``'s capacitance was its DC current times the window: 8.40 fF over 183 ps and 24.5 fF over 500 ps, against 2.1 to 4.2 fF small-signal.
     - high
     - The pin's DC current at each voltage, from a DC sweep in the same state, is taken out before the charge is integrated, and a pin that draws DC is named in ``overlap.tcl`` and above its cell in Liberty. ``AL`` now reads 2.49 fF; the clock pin's standing current is taken out as well.
     - ``make second`` compares ``AL`` with an AC simulation at 100 MHz averaged over nine pin voltages (2.49 against 2.75 fF, bound 1.3); ``tests/char_windows.test`` gives the same figure over a 183 ps and a 500 ps window.
   * - F3
     - The unresolved bench's second simulation copied the bench's deck and reproduced 0.33931 to every digit, and its "50 ps late" was 70 ps after ``CLKB``'s 50% point.
     - medium
     - The bench times ``AH`` from ``CLKB``'s 50% point to its own. ``make unresolved`` sweeps ``AH`` about the edge at each corner, times each run on its waveforms, interpolates the peak at 50 ps and takes the rail that must stay low from a run with ``AH`` resolved early, so a wrong timing point, a swapped rail or a fraction of the wrong supply shows.
     - ``make unresolved`` within 10% at both corners (C1 above gives the figures); ``tests/unresolved.test`` covers a missing figure, a figure printed twice and the limit at 9.9% and 10.1%. Against the old bench's log it gave -23.5%.
   * - F4
     - ``make r4`` compared two numbers that both came from signoff's report.
     - medium
     - Removed. R4 stands on signoff's ``arcs`` check.
     - None needed.
   * - G2
     - Counting the input drivers in Liberty energy would have failed signoff's energy check, which takes the energy from the supplies less the standing current and the load's C·V².
     - high
     - Liberty energy stays as signoff takes it, and the standing power of the new state comes from its own operating point in every window, input arcs included. Where the output rises, the load's charge over the window is taken out, so an output that has not settled is not credited with its full C·VDD². This mended ``sdl_and2_1``'s QH ``rise_power`` at 0.4 ns and 50 fF, which read -19.16 fJ at slow and now reads 7.98 fJ.
     - Signoff's ``arcs`` passes at both corners; ``make second`` holds QH's rise and fall power and CMP's power from QH within 5% of decks of its own (rise and fall separately, so a swapped edge fails); ``tests/char_windows.test`` holds evaluate and input-arc energy equal over 1.0 and 1.9 ns windows.
   * - G5
     - Pair A resolved low with B empty draws 60.9 uA, as much as both pairs resolved, so the overlap starts with the first pair that opens a path.
     - medium
     - The characteriser searches every precharge state of the pairs and stops when a state outside the listed overlap states draws current, so Liberty lists pair A low with B empty too. The energy bench that counts the overlap from the first pair's arrival is not written yet.
     - The arc list's ``overlap`` states and the search in ``char/characterise.tcl``; ``plan:review:G5_overlap_start`` for the bench.
   * - F5
     - ``sdl_and2_1`` held 0.23 um of transistor width per um² in 10 sites and ``sdl_cmpg_1`` 0.18 in 6, against 0.53 to 0.68 in the kit's cells of similar count.
     - medium
     - ``sdl_cmpg_1`` is redrawn in 5 sites (2.40 um) with N1, N2 and the footer N3 on one diffusion. ``sdl_and2_1`` is redrawn in 8 sites (3.84 um): each output has its own lower NMOS diffusion (VSS, N1, QH, N2, VSS), the equaliser N3 lies on its side between them, and the lower NMOS columns carry first metal only over their contacts, so that Via1 pads fit on the 1.68 and 2.16 tracks beside them. The price of 5 sites for ``sdl_cmpg_1`` is a footer of 0.64 um instead of 0.84: at the middle of the grid (0.1 ns, 8 fF, typical) QH rising to CMP falling takes 131.8 ps against 117.5 ps before.
     - ``make density`` gives 0.323 um/um² for ``sdl_and2_1`` and 0.202 for ``sdl_cmpg_1`` (table in ``doc/template.md``, make on commit be2a4f6); signoff's ``lef`` and ``rebuilt`` hold the new sizes.
   * - F6
     - ``CLKB`` coupled 95 aF onto ``nqh`` and 393 aF onto ``nql``, and ``nqh`` saw 713 aF to VSS against 300 aF, which left 60 mV between the nodes at the end of the ``CLKB`` fall.
     - high
     - The cell is a mirror image about x = 1.92, with straps ``vdd_v``, ``nqh``, ``nql`` and ``vdd_v`` on 0.72, 1.68, 2.16 and 3.12, so that each node has a ``vdd_v`` strap on its outer side and the other node on its inner side. The one place where the AND tree is not symmetric (the AH bar over the ``nql`` poly run of the restorers) is balanced by a longer AL pin shape.
     - ``make balance`` (``scripts/balance.tcl``, tests in ``tests/balance.test``) holds every mirror pair and the totals within 10% or 20 aF: CLKB 71.0 against 80.5 aF, VSS 340.4 against 372.8 aF, totals 2819 against 2853 aF. ``make offset`` simulates 1.7 mV at the end of the ``CLKB`` fall, against 59.9 mV on the old layout (make on commit be2a4f6).
   * - F7
     - The router's access points for ``AH``, ``AL``, ``BL`` and ``CLKB`` lay off the track grid, and ``AH``'s only crossing put the Via1 pad 0.095 um from the VSS rail.
     - high
     - Every signal pin of both cells has at least two on-grid points where a Via1 of the kit's size is clean (``CLKB`` of ``sdl_and2_1`` has one shape beside each outer gate line).
     - ``make access`` on the built abstracts and ``tests/access.test`` on the committed ones (``scripts/access.tcl``, with cases just past each spacing and a pin with one point). The library block is placed at density 0.70 and signoff's ``routed`` passes.
   * - F8
     - All 10 Metal2 tracks over ``sdl_and2_1`` were blocked over most of the height, and straps between tracks cost two each.
     - medium
     - ``sdl_and2_1`` keeps 4 of its 8 tracks free (straps on 0.72, 1.68, 2.16 and 3.12) and ``sdl_cmpg_1`` 4 of 5 (one CMP strap on 0.72); every strap is centred on a track and no cell uses Metal3.
     - The same check and the routed block at density 0.70.
   * - F9
     - Signoff's abutment array holds the double-height cells in N and FN only, while the placer also uses S and FS (the library block has a DoubleSite row of orientation FS).
     - medium
     - A ``tool:`` row in ``signoff/pending``, and ``make orient`` (``scripts/orientations.py``), which places every cell in N, FN, S and FS beside itself, the other cells and ``sg13g2_fill_1``, ``sg13g2_inv_1`` and ``sg13g2_dfrbpq_1``, and under and over kit rows, and runs the kit's KLayout DRC deck on the array.
     - ``make orient`` in every ``make test``; ``tests/orientations.test`` plants a cell whose Activ sits 0.05 um from its edge and expects ``Act.b``.
   * - G1
     - With two precharging ``sdl_and2_1`` loads on one pair, the 0.30 um pull-downs N2 and N4 let the low rail sit at 0.12 to 0.14 of VDD.
     - high
     - N2 and N4 are 0.64 um, and N1 and N5, which share their diffusions, likewise. At the middle of the Liberty grid (0.1 ns, 8 fF, typical) CLKB falling to QH rising takes 115.0 ps against 114.6 ps before, and CLKB rising to QH falling 79.8 ps against 96.9 ps (Liberty of b5e9c65 against be2a4f6).
     - ``bench/two_loads.sp`` under ``signoff run`` (row ``two_loads_low_rail``, at most 0.1 of VDD): 0.063 of VDD at typical and 0.074 at slow; ``make fast`` runs it at 1.32 V and -40 C and holds it to 0.1: 0.073 (all from make on commit be2a4f6).
   * - G3
     - Signoff never simulates SDL setup and hold; settled at DC, they missed cold starts and clocked evaluations.
     - medium
     - Each figure is the worst over side states and the DC-settled, cold and clocked histories.
     - Bench rows ``constraints_*``, three a cell, and ``make constraints``.
   * - G4
     - The first balance rule compared the same net on both nodes, which the AND tree cannot meet.
     - medium
     - ``CLKB``, ``vdd_v``, VDD and VSS are compared as they are, outputs and inputs as mirror pairs (``QH`` with ``QL``, ``AL`` with ``AH``, ``BL`` with ``BH``), and the totals as well. ``cells/pairs.tcl`` holds each cell's map.
     - ``tests/balance.test``: a case just past 10% and one just past 20 aF in both orders, a mirror pair out of balance, a missing and a garbled netlist.
