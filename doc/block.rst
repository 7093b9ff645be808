The test block
==============

``hatch_block`` is a small block made only of our own cells, inv_1, tap_1, tgff_1, acff_1 and acssff_1, and placed and routed by OpenROAD-flow-scripts on the HatchSite row. Cells that pass drc, lvs and abutment on their own can still fail once a router has to reach their pins and a power grid has to reach their rails, and the block is where we find that out. It is judged by the ``routed`` check of ``signoff run``, which asks that the block uses every row cell as now drawn and that its GDS passes the kit's DRC and LVS.

Function
--------

The block holds a twelve-stage shift register and a six-bit Johnson counter on one clock. The netlist, ``block/hatch_block.v``, is a structural netlist of the cells, with no synthesis behind it, and goes through the flow unchanged.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - clock of every flop, taken on the rising edge
   * - ``shift_in``
     - input
     - serial input of the shift register
   * - ``shift_out``
     - output
     - ``shift_in`` twelve rising edges of ``clk`` later
   * - ``count[5:0]``
     - output
     - state of the Johnson counter

The shift register runs tgff_1, tgff_1, acff_1, acff_1, acssff_1, acssff_1, tgff_1, acssff_1, acff_1, tgff_1, acff_1 and acssff_1, from ``shift_00`` to ``shift_11``. That is four of each flop, and every kind drives every kind, itself included, at least once. The block is simulated only on the Verilog models, which check no timing.

The counter is ``count_0`` to ``count_5`` (tgff_1, acff_1, acssff_1 and the same again), with inv_1 from ``count[5]`` back into ``count_0``. The library has no NAND or NOR, so the counter has no self-correction and no reset. It starts wherever it powers up and steps through twelve states from any state of the sequence. From zero, for example, it counts 000000, 000001, 000011, 000111, 001111, 011111, 111111, 111110, 111100, 111000, 110000, 100000 and back to 000000 (``count[5]`` first).

Gate-level simulation
---------------------

``tests/test_block_sim.py`` runs the netlist in Icarus Verilog with the cells' models from ``verilog/``, driven by ``tests/cases/block/block_tb.v``. The testbench clocks the block at 10 ns with a 16-bit LFSR pattern on ``shift_in`` and prints the ports 1 ns before every rising edge. Because the flops have no reset, the first six edges load a start state into the counter by forcing its feedback net, ``count_feedback``, and then release it. The tests check that:

- ``shift_out`` is unknown for exactly twelve cycles and then equals ``shift_in`` of twelve cycles before, over 40 cycles,
- the counter follows the sequence above from 000000, and goes on from 111000, which is in the middle of it,
- a copy of the netlist with one stage replaced by a wire is told apart, because it delays by eleven.

Flow
----

``make block`` runs ``python3 -m hatch_sizer.block run`` after the cells are built. It first assembles an OpenROAD-flow-scripts platform in ``build/platform/``, and then runs the flow with ``DESIGN_CONFIG=block/config.mk`` in the run folder ``build/block/``, with ``NUM_CORES`` from ``nproc`` and ``OR_SEED=5``. The platform is never committed. It holds these files:

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - File
     - From
   * - ``config.mk``, ``tapcell.tcl``, ``pdn.tcl``
     - ``block/platform/``
   * - ``make_tracks.tcl``
     - ``python3 -m hatch_sizer build``, which must equal the committed ``platform/make_tracks.tcl``
   * - ``lef/hatch_site.lef``, ``lef/<cell>.lef``
     - ``lef/``
   * - ``gds/<cell>.gds``
     - ``build/gds/``
   * - ``lib/hatch_tt.lib``
     - ``lib/``, the characterised typical corner
   * - ``lef/sg13g2_tech.lef``, ``setRC.tcl``, ``fastroute.tcl``, ``sg13g2.lyt``, ``sg13g2.lyp``, ``sg13g2.map``, ``IHP_rcx_patterns.rules``
     - the kit's platform in ``$FLOW_HOME/platforms/ihp-sg13g2``

The die is 57.60 by 40.32 um and the core 48.00 by 26.88 um, eight rows of 100 sites, starting 4.80 um in from the left and two rows up from the bottom. The core edges lie on whole sites and rows, so the Metal2 tracks (0.24 um into every site) and the Metal1 rails line up with the cells.

The library has no buffer, clock buffer, tie cell or fill cell yet, and the flow is told so in three places:

- ``repair_design``, ``repair_timing`` and the port buffers stop at once on a library without a buffer (RSZ-0022), so ``block/no_buffers.tcl`` and the flow variables in ``block/config.mk`` leave them out. Every instance of the netlist is also set dont_touch in ``block/keep.tcl``, because the three flops share one function and a resizer could swap one for another.
- ``clock_tree_synthesis`` stops without a clock buffer (RSZ-0110), so it is left out too, and ``clk`` is routed as one net from its pin to all eighteen flops.
- A gap between two cells splits the NWell, and an island with no tie fails LU.a and floats in LVS. ``block/fill.tcl`` fills every gap of two sites or more with tap_1 after routing. A gap of one site can be left over, and there the 0.31 um NWell overhangs of the two cells overlap. ``filler_placement`` can't be used for this, because it stops on any gap that its masters can't fill exactly.

After the flow, ``hatch_sizer.block`` checks that the routed DEF has every instance of the netlist with its own cell and nothing else but taps, writes the placed DEF ``3_place.def`` and runs the tie check on it.

Taps
----

``block/platform/tapcell.tcl`` places tap_1 as an end cap at both ends of every row and in between at a distance of 36 um, in OpenROAD's checkerboard. Every rail between two rows then gets ties from both of them, and the two outer rails ties of their own row. The devices of a cell sit at most 1.40 um (PMOS) or 1.04 um (NMOS) from the ties across the row, because a tie straddles the rail, so LU.a and LU.b (20 um) allow ties up to 2 x sqrt(20^2 - 1.40^2) + 0.74 = 40.6 um apart along a rail. The 36 um leave room for the taps' snap to the site grid.

``python3 -m hatch_sizer.ties DEF`` measures the placed block. It takes each cell's devices to fill its NMOS and PMOS bands from edge to edge, which errs long by the 0.11 um Activ margin at most. A band counts the ties of its own rail line only, that is of its own row and of the flipped row that shares the rail, n-ties for PMOS and p-ties for NMOS. It then finds the point of the band that is farthest from its nearest tie, exactly, and fails above 20 um, on a band with no tie, and on a DEF or LEF that it can't read. ``tests/cases/block/two_rows.def`` is the case with a worked distance. Its inv_1 lies from x = 10.08 to 11.52 um in an N row with one tap at x = 0, and the flipped row above has a tap at 12.00 um. The NMOS corner at (11.52, 1.19) is sqrt((11.52 - 0.85)^2 + (1.19 - 0.15)^2) = 10.7206 um from the p-tie, and the script gives 10.721 um. The PMOS is 2.466 um from the tie of the row above, and without that tap it would be 10.7615 um from the tie at x = 0.

Results
-------

These figures come from one run of ``python3 -m hatch_sizer.block run --cores 2`` (``make block`` on a machine with two cores), with ``OR_SEED=5``, ``lib/hatch_tt.lib`` and the cells as committed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Die
     - 57.60 by 40.32 um (2322 um2)
   * - Core
     - 48.00 by 26.88 um, eight rows of 100 sites
   * - Logic cells
     - 19: six each of tgff_1, acff_1 and acssff_1, one inv_1, 595 um2 or 46% of the core
   * - tap_1 from ``tapcell.tcl``
     - 21: 16 end caps and 5 between them
   * - tap_1 as fill
     - 189
   * - Largest device-to-tie distance, placed block
     - 17.685 um, PMOS of ``shift_05`` at (23.28, 15.25) um
   * - Flow time on 2 cores
     - 68 s, of which global routing 8 s and detailed routing 11 s (two iterations, the last with no violation)
   * - ``routed`` check of ``signoff run``
     - LVS matches all 434 devices, and the kit's DRC deck finds no violation

The ``routed`` check also lists the library's cells that are not drawn yet, whose layouts it can't find, and those items stay open until they are drawn.

The routed views are ``build/block/results/ihp-sg13g2/hatch_block/base/6_final.odb`` and ``6_final.gds`` beside it, with ``6_final.def`` and the logs and reports of every step under ``build/block/``.

.. figure:: img/block_routed.png
   :width: 100%
   :alt: The routed hatch_block, eight rows of flops with tap_1 columns at both ends and tap_1 fill

   The routed block in the kit's layer colours: NWell, Activ, GatPoly, Metal1 to Metal5 with their vias, TopMetal1 and the block's pin labels. The two TopMetal1 straps over the end-cap columns carry VDD (left) and VSS (right). Generated by ``python3 -m hatch_sizer.block picture doc/img/block_routed.png`` from the ``6_final.gds`` of the run above.

Pin access
----------

At commit d0c883c the flow took 1209 s on 2 cores, 1179 s of them in detailed routing, which needed 23 iterations and four stubborn-tile passes to reach the D and CLK pins of acff_1 and acssff_1 (design review rows 21 and 25). The router lands on a pin with a Via1 and a vertical Metal2 landing, which needs 0.72 um of a 0.20 um wire for M2.d, and goes on up through a Via2 whose Metal2 pad is 0.21 um wide. The two flops' own Metal2 crossed each input pin's track just above and below the pin, and the LEF gave the pin's own Metal2 as an obstruction. Three changes gave the router room:

- the LEF gives a signal pin all Metal1 and Metal2 of its net that Via1 joins to the labelled Metal1, so CLK's own Metal2 above the pin is part of the pin;
- D has a Metal2 landing of its own across the pin, 0.74 by 0.20 um;
- in acssff_1 the straps of mb and ma stand 5 nm further left, so that a Via2 pad on the CLK track keeps Mn.b.

``hatch_sizer.layout.lef.pins_without_access`` measures, for each crossing of tracks on a pin's Metal1, the free Metal2 on the crossing's track (other nets' Metal2 at Mn.b) and whether a Via2 pad on the crossing keeps Mn.b, and the generator refuses a cell where no crossing has both. These are the figures of the best crossing of each input pin, from the LEFs of d0c883c that ``tests/test_access.py`` keeps and from ``lef/`` as committed with the floorplans of issue 12, which moved both pins (``doc/flops.rst``):

.. list-table::
   :header-rows: 1
   :widths: 14 8 16 22 16 24

   * - Cell
     - Pin
     - Track at d0c883c (um)
     - Landing at d0c883c (um)
     - Track now (um)
     - Landing now (um)
   * - acff_1
     - CLK
     - 2.16
     - 0.565
     - 4.08
     - 1.03
   * - acff_1
     - D
     - 3.12
     - 0.610
     - 0.72
     - own landing, and the whole track free of other nets
   * - acssff_1
     - CLK
     - 1.68
     - 0.565, no room for a Via2
     - 4.08
     - 1.48
   * - acssff_1
     - D
     - 2.64
     - 0.610
     - 0.72
     - own landing, and the whole track free of other nets

Since issue 12 the generator also refuses an input pin with less than 1.14 um of its Metal2 track free of other nets' Metal2 (a 0.72 um landing and Mn.b on each side), which the pin's own landing does not replace.

The landing of D adds 0.20 fF to the D pin of acff_1 and acssff_1 (``lib/hatch_tt.lib``).

Known problems
--------------

Until the library has a buffer, a clock buffer and a fill cell, the block has no clock tree, no buffers at its ports and tap_1 as its fill, and gaps of one site stay empty. The timing of the block is not judged anywhere yet.

The flops of the block take clk with the 0.1 ns transition of ``block/constraint.sdc``. Five of its flop pairs feed acff_1 directly (``shift_01`` to ``shift_02``, ``shift_07`` to ``shift_08``, ``shift_09`` to ``shift_10``, ``count_0`` to ``count_1`` and ``count_3`` to ``count_4``) and fail with slower clk edges (``doc/characterisation.rst``, after the results).
