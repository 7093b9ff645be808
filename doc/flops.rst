Flip-flops
==========

The library has three flops with the same ports (D, CLK, Q, VDD and VSS, no reset), and each takes D on the rising edge of CLK. tgff_1 is our transmission-gate reference. acff_1 and acssff_1 follow the Adaptive Coupling Flip-Flop and its slave-stacked variant from "A Non-Redundant Low-Power Flip Flop with Stacked Transistors in a 65 nm Thin BOX FDSOI Process", sections II.A to II.C, re-sized for ``sg13_lv_nmos`` and ``sg13_lv_pmos``. Each flop is a CDL template in ``cells/<cell>/`` with its size vector in ``sizes.toml``. ``start.toml`` keeps the hand-sized start. The ``sizes.toml`` of acff_1 and acssff_1 hold the sizing loop's vectors (``doc/loop/acff_1.rst``, ``doc/loop/acssff_1.rst``), and tgff_1, the reference, holds its start.

Circuits
--------

tgff_1
~~~~~~

D is inverted and passed into the master by a transmission gate while CLK is low. The master holds the value with an inverter and a clocked inverter that is enabled while CLK is high, and a second transmission gate, open while CLK is high, copies it into an identical slave. Q is buffered from the slave. Two local inverters make the complementary clocks (``cn`` and ``cp``), and they take much of the clock energy. This is the TGFF of section II.A, with its 24 transistors.

acff_1
~~~~~~

acff_1 is the ACFF of section II.A. Two inverters buffer D into ``d1`` (not D) and ``d2`` (D). While CLK is low, two PMOS pass devices (MPW1, MPW2) write ``d2`` and ``d1`` into the master nodes ``m`` and ``mb``. The two master inverters are coupled through two AC elements, each a PMOS and an NMOS in parallel whose gates take ``d2`` or ``d1``. The element that would fight a new value is the one that passes the old level poorly, so a PMOS pass device can overwrite the master. On a write of 1, for example, the element between ``mba`` and ``m`` has its gates at ``d1`` = 0 and can pass the old 0 only through its PMOS. While CLK is high, two NMOS transfer devices (MNT1, MNT2) copy ``m`` and ``mb`` into the slave nodes ``s`` and ``sb``, which two inverters hold, and Q is buffered from ``sb``. CLK drives only these four gates and there is no local inverted clock, which is where the flop saves its clock energy. It has 22 transistors.

acssff_1
~~~~~~~~

acssff_1 is the AC Slave Stacked FF (AC_SS) of section II.C. It is acff_1 with each slave inverter replaced by the stacked inverter of section II.B, two NMOS and two PMOS in series, which gives 26 transistors. The paper stacks only the slave because the slave is the weak latch of the ACFF against soft errors. SG13G2 is bulk silicon, so whatever the stack buys here is judged by our own upset runs alone.

Write check
-----------

The write check asks whether a flop takes both values on a rising edge and keeps them in every static (D, CLK) state. These are the four states (0, 0), (0, 1), (1, 0) and (1, 1) for which the paper reports critical charge and soft error rates (sections II.A and III). The testbench ``benches/write.sp`` drives D and CLK from PWL sources with 20 ps ramps, loads Q with 5 fF and runs at the corner's VDD, 1.20 V and 25 C for tt and 1.08 V and 125 C for ss. Every input change starts a 2 ns state, and Q is read 50 ps before the next change.

.. list-table::
   :header-rows: 1

   * - From (ns)
     - D
     - CLK
     - Check point
     - Q
   * - 0
     - 0
     - 0
     -
     -
   * - 2
     - 0
     - 1
     - (preset)
     -
   * - 4
     - 0
     - 0
     -
     -
   * - 6
     - 1
     - 0
     - start_10
     - 0
   * - 8
     - 1
     - 1
     - write1_11
     - 1
   * - 10
     - 0
     - 1
     - hold1_01
     - 1
   * - 12
     - 0
     - 0
     - hold1_00
     - 1
   * - 14
     - 1
     - 0
     - hold1_10
     - 1
   * - 16
     - 0
     - 0
     - ready0_00
     - 1
   * - 18
     - 0
     - 1
     - write0_01
     - 0
   * - 20
     - 1
     - 1
     - hold0_11
     - 0
   * - 22
     - 1
     - 0
     - hold0_10
     - 0
   * - 24
     - 0
     - 0
     - hold0_00
     - 0

The first rising edge, with D = 0, presets Q to 0, so the write of 1 at 8 ns is a real change. A check point is correct when the settled Q is at or above 90% of VDD for a 1, or at or below 10% of VDD for a 0. Anything in between, such as a Q that settles at 55% of VDD, is not written.

``hatch_sizer.write.write_check`` renders the testbench for one cell and corner and runs ngspice on the given netlist. The kit's MOS models are subcircuits in ngspice, so ``hatch_sizer.sim`` turns the CDL's M-lines into X-lines when it writes the include. Every run gets its own folder under ``build/sim/`` with the kit's ``.spiceinit`` and ``set num_threads=1``. A run that exits with an error, an ngspice error line, a failed ``.meas``, or a figure that is missing or not a number stops the check with an error. The runs below are on the rendered schematics, so wiring capacitance is not included. The sizing loop will run the same check on extracted netlists.

Two sweeps show how much room a size vector has. Each moves one width from 0.15 um, the kit's narrowest device, in 0.01 um steps, with all steps in one ngspice process, and a step passes when every check point is correct. The pass device sweep sets the master pass devices (``wp_write``) from 0.15 um up to the chosen width. In tgff_1 it sets both devices of both transmission gates (``wn_tg`` and ``wp_tg``) to the swept width, because the two gates share their sizes. The AC element sweep sets ``wn_ac`` and ``wp_ac`` together, up to 0.71 um (one NMOS finger of the row).

Results
~~~~~~~

This table is the output of ``python3 -m hatch_sizer.write --jobs 6 tgff_1 acff_1 acssff_1``, run with ngspice 45 on the committed sizes. A check point column says yes when every point of its group is correct, and gives in parentheses the settled Q of the worst point as a fraction of VDD. Hold 1 covers hold1_01, hold1_00, hold1_10 and ready0_00, and Hold 0 covers hold0_11, hold0_10 and hold0_00. The sweep columns give the unbroken range of passing widths around the chosen one, with the chosen width in parentheses.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Preset 0
     - Write 1
     - Hold 1
     - Write 0
     - Hold 0
     - Pass device (um)
     - AC element (um)
   * - tgff_1
     - tt
     - yes (0.000)
     - yes (1.000)
     - yes (1.000)
     - yes (0.000)
     - yes (0.000)
     - 0.15 to 0.45 (0.30/0.45)
     - no AC element
   * - tgff_1
     - ss
     - yes (0.000)
     - yes (1.000)
     - yes (1.000)
     - yes (0.000)
     - yes (0.000)
     - 0.15 to 0.45 (0.30/0.45)
     - no AC element
   * - acff_1
     - tt
     - yes (0.000)
     - yes (1.000)
     - yes (1.000)
     - yes (0.000)
     - yes (0.000)
     - 0.15 to 0.50 (0.50)
     - 0.26 to 0.71 (0.60/0.60)
   * - acff_1
     - ss
     - yes (0.000)
     - yes (1.000)
     - yes (1.000)
     - yes (0.000)
     - yes (0.000)
     - 0.15 to 0.50 (0.50)
     - 0.24 to 0.71 (0.60/0.60)
   * - acssff_1
     - tt
     - yes (0.000)
     - yes (1.000)
     - yes (1.000)
     - yes (0.000)
     - yes (0.000)
     - 0.15 to 0.50 (0.50)
     - 0.15 to 0.71 (0.60/0.60)
   * - acssff_1
     - ss
     - yes (0.000)
     - yes (1.000)
     - yes (1.000)
     - yes (0.000)
     - yes (0.000)
     - 0.15 to 0.50 (0.50)
     - 0.15 to 0.71 (0.60/0.60)

All three flops write and hold at both corners. The same writes are checked on the extracted netlists by the rows tgff_1_write, acff_1_write and acssff_1_write of ``signoff/hatch.toml`` (bench ``benches/flops_write.sp``), for the AC flops over 30 mismatch samples at tt and ss.

Pass device and AC element sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The write into the master is not what limits the AC flops. The 0.50 um master pass devices could go down to the kit's 0.15 um at both corners, because the AC element that fights a new value passes the old level through one device only, and through a 0.26 um channel. We keep 0.50 um for clock-to-Q until the flops bench can weigh it against energy.

The limit is the transfer on the rising edge. The master pass devices are then off, so the master is held only through its AC elements, while the slave still holds the old value and pulls on ``m`` and ``mb`` through the NMOS transfer devices. The master must win. In the first start vector of acff_1, with 0.30 um AC elements, it did not, and Q kept its old value at both corners. The AC elements were widened to 0.60 um. The write check passes with AC elements from 0.26 um at tt and 0.24 um at ss up to 0.71 um, the widest NMOS of one finger on the row, where the sweep stops. The upper edge needs room as well. The schematic of acff_1 in the study ``doc/study/issue7_cases.rst``, with its AC elements grown to 0.70 um, the last width that writes nominally at ss, failed in 26 of 50 mismatch samples, and at 0.60 um it failed in none.

After extraction the wiring on the slave nodes (4.7 fF on ``sb``) adds charge that the master must absorb at the rising edge, and acff_1 with 0.30 um master inverters failed to write in ``signoff sim signoff/hatch.toml write``, although its schematic passes. The master inverters of both AC flops are 0.60 um wide on both sides, where 0.45 um already writes after extraction at both corners.

Layout
------

Every flop is drawn by its own ``cells/<cell>/layout.py`` on the HatchSite row (``doc/template.rst``) from the committed ``sizes.toml``, and ``signoff run signoff/hatch.toml`` finds it clean in drc, abutment (beside tap_1 and inv_1 in flipped rows), lvs, lef and original. The figures below come from that run, the last one on commit 47cbaf9 in CI, except the wiring of acff_1 and acssff_1, which is from ``signoff run signoff/hatch.toml --only pex`` on commit 44bcc90 with the floorplans of issue 12. The boundary area is the cell's width times 3.36 um. The area row of the specification is measured by ``signoff`` over the bounding box of the GDS, which also holds the NWell beyond the side edges and the rails beyond the row, and it is given too.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Boundary area (um2)
     - Bounding box area (um2)
     - Wiring (fF)
   * - tgff_1
     - 23
     - 11.04
     - 37.09
     - 45.47
     - 13.3
   * - acff_1
     - 18
     - 8.64
     - 29.03
     - 36.11
     - 13.5
   * - acssff_1
     - 19
     - 9.12
     - 30.64
     - 37.99
     - 13.9
   * - sg13g2_dfrbpq_1 (kit)
     - 
     - 12.96
     - 48.99
     - 
     - 
   * - sg13g2_dfrbp_1 (kit)
     - 
     - 13.92
     - 52.62
     - 
     - 

Both kit flops are on the 3.78 um row and have a reset, so they are context, not a like-for-like comparison. The specification's binding limit is 48.98 um2 for every flop, and all three meet it by either measure. The stretch rows (20.97 um2 for acff_1 and 24.19 um2 for acssff_1) are missed. The rows of acff_1 and acssff_1 are their loop vectors, whose wiring is the sum of the capacitors in their extracted netlists from ``make libviews``; tgff_1's comes from ``signoff run``.

The AC flops put the input buffer at the left edge, then the two master halves with their clock gates facing each other across one diffusion break that holds the CLK pin. Both clock gates take the one gate contact there, so CLK has next to no wiring of its own (0.16 fF to ``d1`` against 1.21 fF in the earlier floorplan, from ``signoff extract`` of acff_1's start). The AC elements stand beside the master inverters, and the slave keepers and the Q inverter take the last diffusions. The NMOS and PMOS contacts of a net are joined on Metal2 where a gate contact stands beside them, and the long nets (m, mb, d1, d2, s, sb) use Metal1 lanes beside the gate contacts and Metal2 lanes over the rails. acssff_1 keeps the same floorplan, and each stack's series node is an uncontacted diffusion between its two gates. tgff_1 needs a diffusion break on both sides of each split gate (a transmission gate or a clocked inverter's clock gate), which is why it is four sites wider.

Plans that follow the vector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each flop has a space of its size vector, ``cells/<cell>/space.toml``, read by ``hatch_sizer.space``: for every name of the CDL template a least and greatest value with a step of 0.01 um, or a list of lengths (0.13, 0.18, 0.26 and 0.39 um for the AC elements and keepers), the most fingers that the plan draws, and the widths drawn beside it. The input buffer, the master inverters (tgff_1's latch inverters) and the output reach 1.42 um on both sides, which is two fingers; the other widths reach one full finger (0.71 um NMOS, 1.07 um PMOS). Every width starts at 0.30 um, except the NMOS keepers of the AC flops (``wn_slave``), which start at 0.15 um because the D-to-Q study (``doc/study/dq_reach.rst``) reached its best vectors with them. The template gives each pair of devices that must match one name, so no name is tied to another. A space whose least is above its greatest, whose step does not divide its range, that misses a name of the template or names one it doesn't use, or whose start vector lies outside, is refused with a message that names the entry, and so is a vector outside the space or with a value that is not a number, before anything is drawn.

The plans follow the vector in these ways:

- A width inside one finger moves only Activ and its contacts. A contact's cuts fill its finger from the rail side and step at 0.64 and 0.98 um; where the full stack's Metal1 would come closer than M1.b to another net's Metal1 (a wire, a via, a gate contact or a pin), the generator leaves out the cuts farthest from the rail, so a growing finger never reaches wiring, and a contact that can't keep one cut clear is a plan error.
- A width past one finger takes two fingers (``hatch_sizer.layout.plan.fingers``); each row is split over the fingers that it needs itself, so a two-finger NMOS beside a one-finger PMOS draws its second gate in the NMOS row only. The columns after it move.
- A finger narrower than a contact (0.30 um) takes a pad of Activ for each contact beside it, Gat.d from its gate, and the cut stands 0.14 um from the gate instead of 0.11.
- A longer gate widens its column, and every gate contact, strap and pin is placed from the columns, so no plan fixes its width in sites. ``Cell.plan(vector).width_sites()`` gives the placed width without Magic, and that is the loop's area.
- Every input pin keeps at least 1.14 um of its Metal2 track free of other nets' Metal2 (a 0.72 um landing for M2.d and 0.21 um on each side), which the generator measures on every vector and refuses below, because neither drc nor lvs sees it and the block's router stalled on such pins (issue 5).

``make plans`` draws every vector of each flop's fixed list in its own root under ``build/plans/<cell>/<vector>/`` and puts it through ``signoff run --only drc,lvs`` with tap_1 beside it: the start, every name at its least and at its greatest with the rest at the start, all least, all greatest, and every width either side of each step of the plan (0.63 and 0.64, 0.97 and 0.98, 1.27 and 1.28 um, and 0.71 and 0.72 um NMOS or 1.07 and 1.08 um PMOS for the widths that take two fingers), once with the widths drawn beside it equal and once unequal. For each vector it also compares the site count from Python with the prBoundary of the GDS that Magic wrote, and the column model's estimate (``hatch_sizer.layout.columns``) with the placed width. A vector that fails stays in the list and is a row ``plan:vectors:<cell>:<vector>`` of ``signoff/pending``. CI runs the all-least and all-greatest vectors of every flop (``tests/test_plans.py``), and ``tests/test_growth.py`` holds the column model to at most the placed width on every vector of the lists and every committed ``sizes.toml`` to place no wider than its ``start.toml``.

.. begin widths: generated by python -m hatch_sizer.plans --doc; do not edit

From ``python -m hatch_sizer.plans --jobs 4`` on commit 44bcc90.

.. list-table:: Vector list through drc and lvs, and widths in sites
   :header-rows: 1

   * - Flop
     - Vectors
     - Pass drc and lvs
     - Start
     - All least
     - All greatest
     - Placed range
     - Estimate equal
     - Estimate 1 under
     - Estimate 2 or more under
     - Estimate over
   * - acff_1
     - 142
     - 142
     - 19
     - 18
     - 27
     - 18 to 27
     - 0
     - 140
     - 2
     - 0
   * - acssff_1
     - 156
     - 156
     - 19
     - 19
     - 29
     - 19 to 29
     - 0
     - 140
     - 16
     - 0
   * - tgff_1
     - 146
     - 146
     - 23
     - 23
     - 28
     - 23 to 28
     - 145
     - 1
     - 0
     - 0

.. list-table:: Two-finger input buffer (wn_in 0.93 um, wp_in 1.11 um), the rest at the start
   :header-rows: 1

   * - Flop
     - Start (sites)
     - Two-finger buffer (sites)
     - Column model (sites)
   * - acff_1
     - 19
     - 20
     - 19
   * - acssff_1
     - 19
     - 20
     - 19

.. end widths

All 444 vectors pass drc and lvs, and on every one the site count from Python equals the prBoundary of the GDS that Magic wrote; no vector is listed as a miss. The column model is never above the placed width: it is equal on tgff_1 but for one vector, and one site under on most vectors of the AC flops, whose CLK gap widens until the pin has a Metal2 track with the router's landing clear. With a two-finger input buffer (0.93 um NMOS, 1.11 um PMOS) and the rest at the start, acff_1 and acssff_1 each place in 20 sites, one more than the start. all_greatest places in 27 (acff_1), 29 (acssff_1) and 28 (tgff_1) sites.

.. figure:: img/acff_1_least_greatest.png
   :width: 100%
   :alt: acff_1 drawn at its all-least and all-greatest vectors

   acff_1 at its all-least vector (18 sites, top) and its all-greatest vector (27 sites, bottom), from the same run (``make plansdoc``).

Beside the kit's flops
----------------------

The flops bench, ``benches/flops.sp``, measures our three flops and the kit's ``sg13g2_dfrbpq_1`` and ``sg13g2_dfrbp_1`` in the same runs, on the netlists that ``signoff`` extracts (wiring capacitance only) at tt and ss. The kit's flops have RESET_B tied high. Every input edge is a 20 ps ramp and Q carries 5 fF. Clock-to-Q runs from CLK at 50% to Q at 50%. Setup is the latest D change before the rising CLK at which Q still takes the new value with at most 10% more clock-to-Q than with D settled 2 ns ahead, and hold is the earliest D change after it at which Q keeps its value with at most 10% more clock-to-Q and no glitch past 10% of the swing. Both are searched with six copies of the flop in one transient, each with its own D arrival, pass after pass, to 1.2 ps for setup and 0.5 ps for hold. D-to-Q is setup plus clock-to-Q for the worse D edge. Energy per cycle is taken over 100 cycles of 2 ns with CLK and D driven by inv_1 on its own supply, less the same drivers with nothing attached, at 0%, 10% (ten Q toggles on fixed edges) and 100% data activity. Pin capacitance is the charge into CLK or D over the swing, and leakage is the VDD power averaged over the four static (D, CLK) states, each with Q equal to D. ``benches/flops_post.py`` turns what the deck writes into setup, hold, D-to-Q and the ratios against tgff_1 that the specification judges.

The energy runs take steps of up to 100 ps to fit the bench into its 4 minutes. Against 5 ps steps they read 1 to 4% low on a single figure, and the ratios move by much less.

The tables and the plot come from one run, ``signoff sim signoff/hatch.toml flops -j 2`` on the worktree of commit 2225a17 with both AC flops at their loop vectors (issue 14), run beside other work on 8 cores. The areas are the cell boundaries of the LEFs (ours on the 3.36 um row, the kit's on its 3.78 um row).

.. The table below is generated by python3 -m hatch_sizer.comparison from a run of the flops bench.

.. list-table:: tt
   :header-rows: 1

   * - Figure
     - tgff_1
     - acff_1
     - acssff_1
     - sg13g2_dfrbpq_1
     - sg13g2_dfrbp_1
   * - Area (um2)
     - 37.09
     - 29.03
     - 30.64
     - 48.99
     - 52.62
   * - Clock-to-Q rise (ps)
     - 281.7
     - 211.7
     - 197.6
     - 146.4
     - 171.8
   * - Clock-to-Q fall (ps)
     - 307.5
     - 209.0
     - 239.2
     - 156.7
     - 169.8
   * - Setup rise (ps)
     - 75.8
     - 285.5
     - 334.8
     - 168.4
     - 164.8
   * - Setup fall (ps)
     - 39.5
     - 271.5
     - 303.1
     - 147.3
     - 149.6
   * - Hold (ps)
     - 32.6
     - 76.6
     - 67.8
     - -27.1
     - -13.1
   * - D-to-Q (ps)
     - 357.5
     - 497.2
     - 542.3
     - 314.8
     - 336.7
   * - Energy 0% (fJ)
     - 22.37
     - 5.18
     - 5.14
     - 26.96
     - 26.98
   * - Energy 10% (fJ)
     - 24.73
     - 10.08
     - 9.72
     - 30.34
     - 30.68
   * - Energy 100% (fJ)
     - 45.57
     - 54.29
     - 50.92
     - 61.15
     - 64.39
   * - CLK pin (fF)
     - 1.69
     - 3.38
     - 3.36
     - 3.25
     - 3.25
   * - D pin (fF)
     - 1.55
     - 2.89
     - 2.46
     - 2.04
     - 2.04
   * - Leakage (nW)
     - 0.17
     - 0.28
     - 0.25
     - 0.44
     - 0.50

.. list-table:: ss
   :header-rows: 1

   * - Figure
     - tgff_1
     - acff_1
     - acssff_1
     - sg13g2_dfrbpq_1
     - sg13g2_dfrbp_1
   * - Area (um2)
     - 37.09
     - 29.03
     - 30.64
     - 48.99
     - 52.62
   * - Clock-to-Q rise (ps)
     - 465.4
     - 351.5
     - 326.6
     - 230.7
     - 271.1
   * - Clock-to-Q fall (ps)
     - 510.4
     - 351.8
     - 401.4
     - 250.1
     - 272.9
   * - Setup rise (ps)
     - 133.2
     - 457.8
     - 552.7
     - 285.5
     - 282.0
   * - Setup fall (ps)
     - 62.9
     - 427.3
     - 483.6
     - 243.4
     - 245.7
   * - Hold (ps)
     - 64.3
     - 143.4
     - 132.8
     - -32.4
     - -16.6
   * - D-to-Q (ps)
     - 598.6
     - 809.4
     - 885.0
     - 516.3
     - 553.1
   * - Energy 0% (fJ)
     - 18.40
     - 4.16
     - 4.14
     - 20.17
     - 20.18
   * - Energy 10% (fJ)
     - 20.27
     - 8.13
     - 7.85
     - 23.21
     - 23.52
   * - Energy 100% (fJ)
     - 37.53
     - 44.00
     - 41.22
     - 50.91
     - 53.56
   * - CLK pin (fF)
     - 1.65
     - 3.28
     - 3.26
     - 3.18
     - 3.18
   * - D pin (fF)
     - 1.51
     - 2.83
     - 2.40
     - 1.98
     - 1.98
   * - Leakage (nW)
     - 0.93
     - 1.64
     - 1.37
     - 2.32
     - 2.62

.. End of the generated comparison.

.. figure:: img/flops_energy.png
   :width: 80%
   :alt: Energy per cycle against data activity for the five flops at tt and ss

   Energy per cycle against data activity, at tt (solid) and ss (dashed). Generated by ``python3 -m hatch_sizer.comparison`` from the run above.

The AC flops do what they were chosen for. At 10% data activity acff_1 takes 10.1 fJ a cycle against 24.7 fJ for tgff_1 at tt (0.41 of it, 0.40 at ss) and 30.3 fJ for sg13g2_dfrbpq_1, because CLK drives only pass devices and no clock inverter toggles inside the cell. acssff_1 takes 9.7 fJ (0.39). The loop's vectors traded some of the energy that the hand-sized starts saved (0.33 of tgff_1's) for speed: their wider input buffers and master devices give a CLK pin of 3.4 fF against 1.7 fF for tgff_1, and a D pin of 2.9 and 2.5 fF. The saving holds up to about 66% data activity at tt and 69% at ss for acff_1. Each data change costs acff_1 more than tgff_1 (0.49 fJ per percent of activity against 0.23 fJ at tt), and at 100% acff_1 takes 54.3 fJ against 45.6 fJ. The rows acff_1_energy_ratio and acssff_1_energy_ratio (at most 0.75) pass, and so does acff_1's stretch row (at most 0.45).

The hand-sized starts were slow. Their setup was 460 to 490 ps at tt against 76 ps for tgff_1, because the master is written through one PMOS pass device against 0.60 um AC elements, and D-to-Q was 781 ps against 357 ps (2.18 times, 2.13 at ss), over the 1.6 of the specification. The sizing loop found a vector of acff_1 in 18 sites, one fewer than the start, at 1.39 times tgff_1's D-to-Q at tt and 1.35 at ss, with energy at 0.41 of tgff_1's. It widens the input buffer (0.55/0.92 um), the write device (0.99 um) and the transfer device, and shortens the AC elements and slave keepers to 0.13 um (``doc/loop/acff_1.rst``). For acssff_1 the loop found no smaller class, because its all-least vector already takes the start's 19 sites, and its vector there reaches 1.52 times at tt and 1.48 at ss with energy at 0.39 (``doc/loop/acssff_1.rst``). Setup is still most of their D-to-Q (270 to 335 ps at tt). tgff_1 is within 1.14 times the D-to-Q of sg13g2_dfrbpq_1 at tt and 1.16 at ss (``tgff_1_dq_kit_ratio``), which is what the reference is held to.

The kit's flops are faster (315 ps D-to-Q at tt) and use the most energy at low activity (27 fJ a cycle with D still), since CLK drives an inverter inside the cell (``clkneg`` in the kit's netlist) that toggles every cycle. Their figures here come from the same bench as ours. The Liberty that our characteriser writes for them (``doc/characterisation.rst``) agrees with the kit's own within 3.4% at the median.

Transistor counts
-----------------

The counts are taken from the netlists that ``signoff extract signoff/hatch.toml tgff_1 acff_1 acssff_1`` writes, with ``python3 -m hatch_sizer counts tgff_1 acff_1 acssff_1``, next to Table I of "A Non-Redundant Low-Power Flip Flop with Stacked Transistors in a 65 nm Thin BOX FDSOI Process", which is in its section II.C.

.. list-table::
   :header-rows: 1

   * - Cell
     - NMOS
     - PMOS
     - Total
     - Paper, Table I
   * - tgff_1
     - 12
     - 12
     - 24
     - 24
   * - acff_1
     - 11
     - 11
     - 22
     - 22
   * - acssff_1
     - 13
     - 13
     - 26
     - 26

The counts agree with the paper. acasff_1, which is not drawn yet, stacks the two master inverters as well and will have 30 against the paper's 28. The paper does not list that flop's devices, so the difference will be worked out when it is drawn.
