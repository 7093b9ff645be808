Design review
=============

This table holds the failing cases found in the architecture of the library, and in later changes to it. Each case gets its fix, or the reason there is none, and the test or ``signoff run`` check that covers it, or the issue that will add that test.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - tap_1 in one site. Each tie would have at most 0.078 um2 of Activ (Act.d needs 0.122), the p-tie's pSD at most 0.115 um2 (pSD.k needs 0.25), and a contact would be enclosed by 0.05 um of Activ (Cnt.c needs 0.07). The drc of every cell, the abutment rows and the block would fail.
     - serious
     - tap_1 is two sites wide, with ties of 0.74 by 0.30 um (0.222 um2).
     - The template tests in ``tests/test_template.py``, on paper, and ``signoff run`` drc and abutment on tap_1 beside inv_1 in flipped rows, which pass.
   * - 2
     - NMOS Activ starting at y = 0.36 um. In the flipped row below, an NMOS gate comes within 0.18 um of the p-tie's pSD (pSD.j needs 0.30) and its end cap within 0.03 um of the tie's Activ (Gat.d needs 0.07). A single-cell drc can't see this.
     - serious
     - NMOS Activ starts at 0.48 um, so the widest NMOS finger is 0.71 um (PMOS 1.07 um).
     - As for 1.
   * - 3
     - Taps placed only at a fixed 38.4 um pitch. The first tie of a row is then 38.4 um or more from the row's start, so a device at its left end is about 38 um from any tie (LU.a and LU.b allow 20).
     - serious
     - tap_1 is also the end cap at both ends of every row, and the pitch keeps every device within 20 um of a tie.
     - Block, issue 5: a test of the largest device-to-tie distance in the placed DEF, and the kit's DRC of the routed block.
   * - 4
     - Two loop workers in one project root. ``signoff extract`` writes the same ``build/extracted/<cell>.spice`` for both, so one worker can simulate the other's netlist and log a line that mixes two layouts. A shared configuration name also empties the other worker's report.
     - serious
     - Every worker runs in a separate root folder with its own ``signoff/`` and ``build/``, and the netlist hash is taken when ngspice starts and logged.
     - Sizing loop, not yet filed: a test with two concurrent workers whose log lines must each carry the hash of the netlist that worker simulated.
   * - 5
     - The ``rerun`` bench in CI. Candidate logs are not committed, so there is no log entry for the committed vectors of the AC flops, and the bench can't run.
     - serious
     - CI puts the committed ``sizes.toml`` of every AC flop and of tgff_1 through the loop's evaluator, ``rerun`` matches by vector and netlist hash, and a missing entry fails.
     - Sizing loop, not yet filed: the ``rerun`` bench in ``signoff run``, and a test that a log without the entry fails.
   * - 6
     - Planted faults that miss. The series-node patch changes ``layout.py`` but nothing rebuilds the GDS, so lvs reads the clean cell. The D and CLK swap applied to both CDL and layout keeps them equal, so lvs passes.
     - serious
     - Every ``[[fault]]`` has a ``build`` that regenerates what its patch touches. The series node is caught by ``lvs`` and the swap by ``logic``.
     - Flops, issue 3: the ``faults`` check of ``signoff run``, with each item first shown to pass on a clean copy.
   * - 7
     - Energy per cycle with CLK from an ideal source. The charge into the clock pin of acff_1 comes from the source and is not counted, so its clock pin looks free while the clock inverters of tgff_1 are counted.
     - serious
     - CLK and D are driven by inverters on a separate supply, and the drivers' energy without the cell is subtracted. A first estimate of the clock share is C_pin x VDD^2 per clock cycle.
     - Flops, issue 3: a test that compares the bench's clock share with C_pin x VDD^2.
   * - 8
     - Hold defined as the D change at which Q still takes the new value. This converges on the setup boundary, so hold comes out as minus setup, and the ``arcs`` check then finds the flop capturing new data inside the stated hold window.
     - moderate
     - Hold is the earliest D change after the rising CLK at which Q keeps the sampled value, with at most 10% more clock-to-Q and no glitch past 10% of the swing.
     - Characterisation, issue 4: characteriser tests and ``signoff run`` arcs.
   * - 9
     - Gate contacts come closer than M1.b to wires on Metal1 tracks 3 and 4, so only five tracks are usable, and a contacted poly pitch of 0.51 um is wider than the 0.48 um site.
     - moderate
     - The template records five usable tracks and puts pins on track crossings, and the loop's column model uses 0.51 um for a contacted pitch, 0.31 um for a shared one and 0.51 um for a diffusion break (Act.b between the two diffusion ends, where the plan had assumed about 1.02 um).
     - As for 1.
   * - 10
     - Transistor counts. The plan's acff_1 added up to 20 while stating 22, and its additions for the stacked variants matched neither 26 nor 28.
     - moderate
     - acff_1 has two input inverters (22) and acssff_1 has 26. acasff_1 has 30, two more than the original circuit, and the datasheet explains where they differ.
     - ``tests/test_netlist.py``: the rendered schematics (24, 22 and 26), which lvs holds each layout to, and the netlists that ``signoff extract`` writes after ``make extract``, which hold the same counts.
   * - 11
     - Upset study run time. 160 cases at two corners with a full 100-step sweep, even on nodes that never flip, need about 4,900 to 5,800 transients, 27 to 74 core-minutes, more than the whole sign-off stage.
     - moderate
     - A 100 fC probe runs first, nodes that can't flip get no bisection or sweep, the points of one flop and corner share one ngspice process, and the study has its own 10 minute line in the CI budget.
     - Upset study, not yet filed: CI timing of the upset stage.
   * - 12
     - tap_1 beside tap_1. With the tie pSD of the plan (x from 0.08 to 0.88 um), two abutted taps left a 0.16 um gap between their pSD shapes (pSD.b needs 0.31). The abutment check of ``signoff run`` found it.
     - serious
     - The p-tie's pSD spans the full cell width.
     - ``signoff run`` abutment, which passes.
   * - 13
     - A pin on Metal1 track 1 or 7. The Via1 landing that the router needs there is 0.21 um high, which leaves 0.165 um to the rail (M1.b needs 0.18). A trial cell with a pin on track 7 failed M1.b and M1.d in ``signoff run`` drc.
     - moderate
     - Tracks 1 and 7 carry 0.16 um wires only. Pins go on tracks 2, 5 and 6, or on 3 and 4 for the net of the gate contact there, and the generator refuses a pin beside a rail.
     - ``tests/test_generator.py``, a pin on track 1 and on track 7 must fail.
   * - 14
     - tap_1 in the row above or below, shifted by one site. Both taps put their tie cuts on the same rail line, and two cuts per tie at x 0.23 and 0.57 um met the other tap's cut at 0.71 um, which formed a contact bar (CntB.a1, CntB.b, CntB.b2). The abutment check found it once a third cell (tgff_1) made the array shift taps by a site.
     - serious
     - Each tie has one cut at the cell's centre (x 0.40 to 0.56 um), on the 0.48 um site grid, so cuts of taps at any whole-site offset either coincide or keep 0.32 um apart.
     - ``signoff run`` abutment with tap_1, inv_1 and tgff_1, which passes.
   * - 15
     - Split gates at the contacted pitch. The two contacts of a split gate sit on opposite sides at least 0.395 um from its centre, which collides with a neighbouring gate at 0.51 um, so a split gate can't share a diffusion with another gate.
     - moderate
     - tgff_1 puts each transmission gate and each clock gate of a keeper in its own short diffusion, with breaks on both sides (23 sites, 37.09 um2, within the 48.98 um2 limit). An extra spacing option on a contact column would save about three sites.
     - ``signoff run`` drc, lvs and abutment of tgff_1, which pass.
   * - 16
     - Two stacked gates. ``Run.activ()`` drew Activ only under each gate and left the 0.18 um series node between them open, which broke Act.b, Act.c and Gat.c and lost the series nodes in lvs.
     - serious
     - A gate whose neighbour is a gate reaches that neighbour's poly, so the shared diffusion is drawn.
     - ``tests/test_generator.py``, stacked gates share their series diffusion; ``signoff run`` drc and lvs of acssff_1.
   * - 17
     - Via1 cuts of two nets exactly V1.b (0.22 um) apart. drc passes, but Magic merges the two cuts when it reads the GDS, and lvs saw d1 shorted to CLK in a draft of acssff_1.
     - moderate
     - The generator refuses Via1 cuts of different nets closer than 0.225 um.
     - ``tests/test_generator.py``, 0.22 um must fail and 0.225 um must draw.
   * - 18
     - acff_1 at its first start vector. On the rising edge the slave keepers (0.30 by 0.26 um) overwrite the master through the transfer devices, so Q keeps its old value at tt and ss. The first write check of the schematics (``python3 -m hatch_sizer.write``) showed it.
     - serious
     - The AC elements of both AC flops are 0.60 um wide (0.26 um long), against 0.46 um needed at tt.
     - The write check of ``doc/flops.rst`` and the write rows of ``signoff/hatch.toml``.
   * - 19
     - acff_1 after extraction. With 0.30 um master inverters the schematic writes, but the extracted netlist does not, because the wiring on the slave nodes (4.7 fF on sb) dumps enough charge into the master at the rising edge to flip it. ``signoff sim signoff/hatch.toml write`` showed Q stuck at 0 at tt and ss.
     - serious
     - The master inverters of both AC flops are 0.60 um wide on both sides. 0.45 um already writes after extraction at both corners.
     - The rows acff_1_write and acssff_1_write of ``signoff/hatch.toml``, on the extracted netlists at tt and ss over 30 mismatch samples.
   * - 20
     - The area rows of the specification are measured by ``signoff`` over the bounding box of the GDS, which includes the NWell beyond the side edges and the rails beyond the row, so acff_1 reads 37.99 um2 there against 30.64 um2 inside its boundary (9.12 by 3.36 um). The kit's 48.99 um2 for sg13g2_dfrbpq_1 is its boundary.
     - minor
     - None in the cells. The binding rows pass either way. The stretch rows miss by either measure, and the datasheets will give both figures.
     - ``signoff run`` spec, which prints the bounding-box figure, and its lvs figure CELL.area_um2, which is the boundary.

Block findings (issue 5)
------------------------

These were found while placing and routing ``hatch_block`` (``doc/block.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 21
     - Router access to the D and CLK pins of acff_1 and acssff_1. The cells' own horizontal Metal2 crosses each pin's Metal2 track just above and below the pin, which leaves 0.565 um (CLK) and 0.61 um (D) for a landing that needs 0.72 um for M2.d. Detailed routing needs 23 iterations there, and the flow takes about 20 minutes on 2 cores against the 5 allowed.
     - serious
     - The LEF writer now gives a pin all Metal1 and Metal2 of its net joined through Via1, so CLK's own Metal2 above the pin is a landing and no longer an obstruction (1.485 um of free track). D has a Metal2 landing of its own across the pin, 0.74 by 0.20 um, over M2.d. The generator measures the landing on every pin of every cell and refuses a cell without one (``hatch_sizer.layout.lef.pins_without_access``). This adds 0.20 fF to the D pin of acff_1 and acssff_1.
     - ``tests/test_access.py``, which also holds the LEFs of d0c883c to the figures of this row; the block flow in CI (row 25).
   * - 22
     - Power vias dropped onto the rails inside a cell short to the flops' own Metal2 lanes over their rails.
     - serious
     - ``pdn.tcl`` puts 0.30 um Metal1 follow-pins on the rails and TopMetal1 straps only over the tap_1 end caps, which hold no Metal2.
     - ``signoff run`` routed, drc and lvs of the block, which pass.
   * - 23
     - Gaps between placed cells. The library has no fill cell yet, so each gap splits the NWell into an untied island (LU.a, and floating wells in lvs).
     - serious
     - ``block/fill.tcl`` places tap_1 in every gap of two sites or more after routing. One-site gaps stay empty, where the cells' NWell overhangs overlap.
     - ``signoff run`` routed, which passes.
   * - 24
     - ``global_connect`` skips instances marked dont_touch, which left the cells' supply pins unconnected.
     - moderate
     - ``block/keep.tcl`` connects the supplies first and marks the flops dont_touch afterwards.
     - ``signoff run`` routed lvs, 434 devices match.
   * - 25
     - Router's Via2 beside acssff_1's CLK pin. With the landings of row 21 in place, the detailed router still left shorts and spacing faults at every acssff_1 for 5 iterations and more: its Via2 pads on Metal2 are 0.21 um wide (kit's OpenROAD technology LEF), and the strap of mb stood 0.31 um from the CLK track, 5 nm short of Mn.b beside such a pad.
     - serious
     - The straps of mb and ma in acssff_1 move 5 nm left (``VIA2_PITCH`` in ``hatch_sizer/layout/acwiring.py``). The pin-access measure also asks that a Via2 pad on the landing's crossing keeps Mn.b from other nets' Metal2, and refuses the old acssff_1.
     - ``tests/test_access.py``; the block flow in CI, whose detailed routing ends with no violation after its second iteration.

Second review of the plan (issue 7)
-----------------------------------

These cases were raised by reading the plan, with nothing simulated. Each was run as a short simulation, first on a plain schematic of acff_1 (``doc/study/issue7_cases.rst``) and then on the extracted layouts through ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A slow falling clock edge could let new data race through an AC flop to Q, because the same CLK opens the master's PMOS and the slave's NMOS pass devices.
     - none found
     - No fix was needed. On the study schematic, with CLK falling in 20 ps to 30 ns at tt and ss and with the widest pass devices of the row, Q moved by 1.3% of the swing at most. The master turns only once CLK is below 0.17 to 0.59 V, when the slave's pass devices have little drive left. On the extracted cells Q moves by less than 0.05% with a 3 ns fall. The loop's validity will still include the hold through a falling CLK at the slowest characterised slew.
     - Rows tgff_1_fall_hold, acff_1_fall_hold and acssff_1_fall_hold of ``signoff/hatch.toml`` (bench ``benches/flops_fall.sp``), and a ``plan:loop`` row in ``signoff/pending`` for the loop.
   * - 2
     - The smallest flop that writes nominally is chosen, and nothing checks it under mismatch.
     - serious
     - The case holds. The study schematic of acff_1, with its AC elements grown to the last width that writes nominally at ss, failed in 26 of 50 mismatch samples, and 0.05 um further back still in 5. The committed vectors are now checked over 30 mismatch samples at tt and ss. The sizing loop must check writes and retention over a fixed-seed, fixed-count set of mismatch samples at both corners before a vector goes to ``sizes.toml``.
     - Rows acff_1_write and acssff_1_write of ``signoff/hatch.toml`` (bench ``benches/flops_write.sp``, ``samples = 30`` at tt and ss), which pass, and a ``plan:loop`` row in ``signoff/pending`` for the loop.

Flops bench and kit reference (issue 10)
----------------------------------------

These cases were found while the flops bench and ``signoff/kit.toml`` were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The energy runs of the flops bench take steps of up to 100 ps to fit its 4 minutes, and read 1 to 4% low on a single figure against 5 ps steps (acff_1 at 0% activity 3.4% low). The energy rows judge a ratio, which moves by much less.
     - minor
     - None. The ratios stand 0.29 below their limit of 0.75. ``doc/flops.rst`` states the error.
     - ``tests/test_flops_bench.py``: 0% energy against (C_CLK plus the internal clock nodes) x VDD^2, and 10% against 0.9 E0 + 0.1 E100.
   * - 2
     - The bench's hold and least D-to-Q had no second source. Its hold of the AC flops is 18 to 20 ps above the Liberty's, which is taken with 0.5 fF on Q.
     - minor
     - The least D-to-Q is now held to the study's own deck (``benches/dq_reach.sp``) within 5%. Hold still has none, and no specification row reads it.
     - ``tests/test_dq_reach.py`` for the least D-to-Q; hold is listed as a miss.
   * - 3
     - Characterising the kit's two flops takes about 470 s of one worker per flop and corner (recovery, removal, the clear arc in four side states and 12 leakage states), so ``make kit`` adds about 16 minutes to CI on 2 cores.
     - moderate
     - None yet. CI stays inside its 60 minutes; the cost is in ``doc/characterisation.rst``.
     - ``.ci/run`` times.
   * - 4
     - The flops bench presets Q with one CLK edge and moves D 200 ps later for its reference copy, so a flop whose hold passes 200 ps makes the reference fail. The study's acssff_1 vector has 161 ps at ss (``doc/study/dq_reach.rst``).
     - moderate
     - None yet. The bench then stops with an error rather than printing a figure, and ``doc/loop.rst`` asks the loop's ranges to keep hold below it.
     - ``tests/test_flops.py`` (a reference that does not switch fails).

Review of the sizing loop's plan (rows 12 to 15 of the architecture's review)
-----------------------------------------------------------------------------

The architecture's review of the sizing loop's plan raised these four cases. Rows 13 and 15 are covered by the parameter spaces and plans (issue 12), row 12 by the loop's evaluator and the ``rerun`` bench (issue 13), and row 14 by the loop's search and commit step (issue 14).

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 12
     - The candidate log resumes by vector, so a planted "scores the schematic" fault finds the clean entry that CI's evaluation left and re-runs nothing, and ``rerun`` passes. Deleting the log instead leaves a hash that matches nothing, which may read as a crash rather than a catch. A plan change would also reuse stale figures.
     - serious
     - Every log line carries a fingerprint of the evaluator, decks, plan, template, generator and models, and a log with another one is moved aside. The fault's build deletes ``build/loop``. The ``rerun`` post script matches by cell and vector, always prints both differences and ``<cell>_netlist_same``, held at 1 by its own row.
     - The ``[[fault]]`` entry ``tests/faults/loop_scores_schematic.patch`` in ``signoff/hatch.toml``: its build deletes ``build/loop`` and evaluates acff_1 again on the schematic, and ``signoff run`` shows it caught by ``spec:acff_1_rerun_delay`` (``doc/loop.rst``). ``tests/test_loop.py`` moves a log of another fingerprint aside and retries no judged vector.
   * - 13
     - The column model gave 18 sites at acff_1's start where the placed plan needs 19, and 18 again at ``l_ac`` 0.39 um where the plan needs 20, so a candidate of the "same class" could be drawn wider than the start, and the walk over area classes had no upper end.
     - serious
     - No flop's plan fixes its site count; the loop's area is the placed plan's width, ``Cell.plan(vector).width_sites()``, computed without Magic and equal to the GDS boundary. The column model only prunes. The walk ends at the start's width, and a committed ``sizes.toml`` may not place wider than its ``start.toml``.
     - ``tests/test_growth.py``: the column model gives at most the placed sites on every vector of the three lists; every committed ``sizes.toml`` places no wider than its start, and a vector one site wider and a garbled ``sizes.toml`` fail. ``make plans`` compares the Python site count with the prBoundary of each drawn vector (``doc/flops.rst``).
   * - 14
     - The class search stops at the first candidate at 1.58 while ``rerun`` allows 5%, so the flops bench can read 1.63 and fail the binding row after a successful loop. A candidate checked only nominally near the write boundary passes 30 samples by chance, or fails after its class search has stopped.
     - serious
     - The bounds and the 30-sample mismatch writes are validity inside the class search, which aims at 1.52 and 0.71. Before commit, the specification's ``flops``, ``write`` and ``fall`` benches run on the vector with ``signoff sim`` and must meet every row.
     - The acff_1 run of ``python3 -m hatch_sizer.loop search acff_1 --budget 200 --workers 6 --seed 1`` (``doc/loop/acff_1.rst``): its winner at 1.39 times tgff_1's D-to-Q passed the 30 mismatch samples at tt and ss inside the class search, and ``signoff sim signoff/hatch.toml flops write fall`` in a copy of the project met every acff_1 row before it went to ``sizes.toml``; the same for acssff_1's winner at 1.52 (``doc/loop/acssff_1.rst``). ``tests/test_loop_search.py`` and ``tests/test_loop_verify.py``.
   * - 15
     - In acff_1 a ``wp_write`` of 0.64 um gave its contact a second cut whose Metal1 reached the ``sb`` wire at a fixed height, which shorts d2 to sb for every width from 0.64 to 1.07 um and which the start, least and greatest vectors never draw. The pin's Metal2 track has the same blind spot, and neither drc nor lvs sees it.
     - serious
     - A contact's cuts fill its finger from the rail side, and the generator leaves out those that would bring its Metal1 within M1.b of another net's Metal1; a contact that can't keep one cut clear is a plan error. The vector list holds every width either side of 0.64, 0.98, 0.71 and 1.07 um (and 1.28 um for two-finger widths), with the widths beside it equal and unequal. The generator measures each input pin's free Metal2 track on every vector and refuses less than 1.14 um.
     - ``make plans`` through ``signoff run --only drc,lvs`` (``doc/flops.rst``), all-least and all-greatest of every flop in CI (``make loop``), and ``tests/test_growth.py`` for the cuts and the track room either side of 1.14 um.

Parameter spaces and plans (issue 12)
-------------------------------------

These cases were found while the plans of the three flops were made to draw every vector of their spaces and the vector lists were run through ``signoff run --only drc,lvs`` (``make plans``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The D pins of acff_1 and acssff_1 had 1.03 um of their Metal2 track free of other nets' Metal2. Issue 5 had given D its own 0.74 um landing, which lets the router in, but the track rule of the architecture (1.14 um) measures other nets' Metal2 and refused both committed vectors.
     - moderate
     - Both AC flops now put the input buffer at the left edge, with D's track free over the whole cell height (3.36 um) on every vector of the lists.
     - The generator's track check on every vector (``make plans``); ``tests/test_growth.py`` either side of 1.14 um.
   * - 2
     - CLK of acff_1 ran a Metal1 and Metal2 route across the cell from its pin to the two pass gates of the master and the transfer gates, beside ``d1``: 1.21 fF of CLK's 2.86 fF of wiring capacitance was to ``d1`` in the start's extraction.
     - moderate
     - The clock gates of the two master halves face each other across a break that holds the CLK pin and one gate contact that both gates share, so CLK has no wiring of its own: 0.155 fF to ``d1`` and 0.83 fF of wiring in all (``signoff extract`` of the start vector in ``build/plans/acff_1/start``). acssff_1 takes the same floorplan.
     - ``make libviews`` and the flops bench (``doc/flops.rst``) on the new layouts.
   * - 3
     - A contact whose full stack of cuts would reach another net's wiring gets fewer cuts, so wide devices under the wiring rows keep one or two cuts where their finger holds two or three. ``signoff`` extracts capacitance only, so neither the characterisation nor the loop sees the extra contact resistance.
     - minor
     - None. A cut of SG13G2 is some tens of ohms against kilo-ohms of channel for these widths; the cut count of each contact is in the GDS.
     - None; listed here.
   * - 4
     - The column model falls one or two sites under the placed width on most vectors of the AC flops (acff_1's start 18 against 19) and one under tgff_1's where two fingers move the CLK pin to the next track.
     - minor
     - None: the model only prunes, and the loop's area is the placed width.
     - ``tests/test_growth.py``, the model at most the placed sites on every vector; the widths table of ``doc/flops.rst``.
   * - 5
     - A split gate's contact standing exactly Gat.b from its gate was refused when the float sum of its edges came out 1e-16 over, which tgff_1 hit at x 3.57 um once its input took two fingers.
     - moderate
     - The comparison keeps a 1e-9 um tolerance on both sides.
     - ``tests/test_generator.py``, exactly Gat.b draws and 5 nm inside fails.
   * - 6
     - The D-to-Q study reached its best vectors with NMOS keepers of 0.15 um, which no contact fits (0.30 um), so a space from 0.15 um would have failed at every keeper under 0.30 um.
     - moderate
     - A finger under 0.30 um takes a pad of Activ 0.30 um wide for each contact beside it, Gat.d from its gate, and the cut stands 0.14 um from the gate. ``wn_slave`` of both AC flops starts at 0.15 um.
     - ``tests/test_growth.py`` (the pad, Gat.d and the spacing either side of 0.30 um); ``wn_slave_least`` and ``all_least`` of both AC flops in ``make plans``, and all_least in CI.

Loop evaluation (issue 13)
--------------------------

These cases were found while the loop's evaluator, its benches and the ``rerun`` bench were written and run on the committed vectors (``doc/loop.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The flops bench opened each pin-capacitance window on the first point of the pin's ramp, and ngspice's ``meas integ`` lost the charge of the first time step: acff_1's CLK pin read 2.13 fF where the loop's charge counter and the Liberty give 2.30 fF. The test against the Liberty allowed 15% and passed it.
     - moderate
     - The windows open 0.1 ns before each ramp (acff_1's CLK now 2.28 fF), and the bench is held within 5% of the Liberty's pin capacitance.
     - ``tests/test_flops_bench.py`` (``test_pin_capacitance_against_liberty``); the loop's figures against the bench's (``doc/loop.rst``).
   * - 2
     - ``set rndseed`` in the run's ``.spiceinit`` does not fix the kit's mismatch draws, so two runs of the same "fixed-seed" samples differ, and ngspice replaces a seed of 0 or of 2^31 and above with a warning only.
     - serious
     - The mismatch deck sets ``.options seed``; a seed under 1 or from 2^31 is refused, and a run whose log shows a replaced seed is an error.
     - ``tests/test_loop_validity.py``: the same seed twice gives the same figures, another seed differs.
   * - 3
     - A post script started by its path imports ``hatch_sizer`` through the editable install, from the original tree, so in the copy that ``signoff`` plants a fault in it would read the original's log and sources and let the fault pass.
     - serious
     - The ``rerun`` post script runs as ``python -m hatch_sizer.loop.rerun`` from the project's root, which puts the copy's own package first.
     - The ``faults`` check of ``signoff run`` with ``loop_scores_schematic``.
   * - 4
     - A vector that could not be judged (``signoff`` missing, a failed ngspice run) would stay in the log as done, and a later run would never evaluate it.
     - moderate
     - Such a line is an ``error``, logged and reported with exit 1, and a later run tries the vector again; only pass and fail lines count as judged.
     - ``tests/test_loop.py`` (the log's judged vectors, a missing tool, a failed ngspice run).
   * - 5
     - acssff_1's leakage at ss read 1.16 nW in the flops bench and 1.07 nW in the loop, 17% apart. The bench's leakage run wrote its edge times through ``$&``, which prints six digits, so 10.2 us + 20 ps became 10.2 us and ngspice dropped the edge: CLK then rose over 5 us, and the "static" states were not. With acff_1's loop vector the run read 15 uW, because that flop doesn't capture on a 5 us rising edge.
     - serious
     - The leakage run writes its edge times out in full (issue 14). The bench now gives 0.282 nW for acff_1's loop vector and 0.284 nW for acssff_1 at tt, against 0.282 and 0.285 nW from the loop and the Liberty.
     - ``tests/test_flops_bench.py`` (``test_leakage_against_liberty``, 5%), which failed on acff_1's loop vector before the repair.
   * - 6
     - The unit tests ran the whole flops bench at tt again (226 s of 427 s) although ``signoff run`` had just run the same bench on the same netlists.
     - minor
     - ``make test`` runs ``signoff run`` first, and the test fixture takes its flops run when it simulated the netlists now extracted and is newer than the bench's sources.
     - ``make test`` in CI.

Loop search and selection (issue 14)
------------------------------------

These cases were found while the search, the selector and the commit step were written and run on acff_1 and acssff_1 (``doc/loop.rst``, ``doc/loop/``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A candidate whose clock-to-Q at ss is longer than the timing bench's 0.5 ns presetting CLK pulse is never preset, and the loop's measurement stops with an error. The candidate is logged as an error, not as a failure, so every run that proposes it again simulates it again (two acff_1 vectors in 18 sites, four acssff_1 vectors).
     - moderate
     - None yet. Judging it as a failed preset changes the evaluator's sources, which moves every log aside, so it waits until no search runs.
     - The acff_1 and acssff_1 logs; listed here.
   * - 2
     - A resumed search took another path than the run it resumed, because candidates taken from the log did not count against the class's share of the budget.
     - moderate
     - Every candidate of the search counts, simulated or taken from the log, and the summary says how many were taken from an earlier run.
     - ``tests/test_loop_search.py``: a run stopped after six candidates and started again evaluates the same fourteen vectors as one that was never stopped.
   * - 3
     - ``differential_evolution`` stopped on its own tolerance once most of a class's population had the same cost, and left part of the budget unspent (27 of 30 candidates).
     - minor
     - The search sets ``tol`` and ``atol`` to 0, so a class ends at its share of the budget, at a candidate that meets the aims, or at 60 generations.
     - ``tests/test_loop_search.py``: a budget of N evaluates exactly N candidates.
   * - 4
     - The first acff_1 search ran with the sources from before the commit step was added, so it found the winner and ended without committing it, while its summary named the commit that was current at its end.
     - minor
     - The summary names the sources at the run's start (``+changes`` when the tree differs). The resumed run took every candidate from the log and committed the winner.
     - ``doc/loop/acff_1.rst`` (62 of 64 candidates taken from the earlier run).

Documents and the CI schedule (issue 21)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - acff_1's hold grows with CLK slew, so a flop driving it directly fails with slow clk edges, which the block's Verilog simulation can't show. Leakage is measured only in the states with Q equal to D.
     - moderate
     - ``doc/block.rst`` and ``doc/characterisation.rst`` state the fast-edge need and the measured states; ``doc/flops.rst`` and ``doc/loop.rst`` name the states.
     - None: no bench of the project uses slow CLK edges or the states with Q opposite to D.
   * - 2
     - The clean-clone ``.ci/run`` of commit 2fa34d2 on 2 cores (``taskset -c 0,1``, nothing else running) took 3709 s, over the 60 minutes allowed. The kit's characterisation (1297 s beside the unit tests) waited for the whole ``signoff run`` (22 minutes there; a separate run of it on two other cores took 19 minutes at 164% of two cores).
     - moderate
     - ``make kitchar`` starts the kit's characterisation once the kit cells are extracted, in ``KIT_RUNS`` outside the project, so the faults check's copy never sees its files; ``make kitchecked`` brings its JSON into ``build/char/kit`` after ``signoff run`` and writes the Liberty there.
     - ``.ci/run`` on a clean clone on 2 cores (``taskset -c 0,1``), which runs ``make kitchar`` and ``make kitchecked``; ``tests/test_measure_kit.py`` for ``--libs``.
