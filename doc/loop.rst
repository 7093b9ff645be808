Sizing loop
===========

The sizing loop looks for the smallest size vector of a flop that writes and holds at tt and ss and stays within the delay and energy bounds against tgff_1. A candidate is one vector of one flop. The loop draws it, has ``signoff`` check and extract it, simulates the extracted netlist with its own benches and writes one line per candidate to a log. The search walks the area classes of a flop from the smallest up to the start's width, and the selector commits the least-area candidate that meets the bounds to ``sizes.toml`` once the specification's own benches agree. The runs of acff_1 and acssff_1 have reports of their own under ``doc/loop/``.

Evaluating a candidate
----------------------

.. code-block:: console

   $ .venv/bin/python -m hatch_sizer.loop evaluate acff_1 --vector my.toml --workers 2
   $ .venv/bin/python -m hatch_sizer.loop evaluate tgff_1 acff_1 acssff_1 --workers 2

Without ``--vector`` the cell's ``sizes.toml`` is evaluated. Each worker has its own project root, ``build/loop/<cell>/w<k>/``, with its own ``signoff/w<k>.toml`` and ``build/``. We need separate roots because ``signoff`` writes ``build/extracted/<cell>.spice`` and empties ``build/signoff/<name>/`` at fixed places under the root it runs in, so two workers in one root would simulate each other's netlists. A candidate goes through these steps in its worker's root:

.. list-table::
   :header-rows: 1
   :widths: 5 40 25

   * - Step
     - What is done
     - Verdict when it fails
   * - 1
     - The vector is held against ``cells/<cell>/space.toml``.
     - fail ``space`` (``vector`` for a file that can't be read)
   * - 2
     - The CDL and Tcl are rendered, Magic draws the GDS, the pSD band is added and the LEF is written (``hatch_sizer.build.build_cell``). The area is the placed plan's width in sites times 0.48 um times 3.36 um.
     - fail ``plan``
   * - 3
     - ``signoff run signoff/w<k>.toml --only drc,lvs`` on tap_1, inv_1 and the flop.
     - fail ``drc`` or ``lvs``, reported as a plan bug, because every vector of the space must draw clean
   * - 4
     - ``signoff extract`` of the flop (inv_1 is extracted once per root, for the drivers of the energy bench). The two netlists are copied into ``build/loop/<cell>/netlists/<hash>.spice``, which the log line names.
     - error ``tool``
   * - 5
     - The writes and holds below at tt, then ss (``hatch_sizer/loop/validity.py``).
     - fail ``write1_tt``, ``hold0_ss`` and so on
   * - 6
     - The figures below at tt and ss (``hatch_sizer/loop/measure.py``).
     - error ``ngspice``

The SHA-256 of the flop's subcircuit is taken when the netlist is copied and again as each corner's ngspice runs start, and a netlist that changes in between is an error. The hash covers the lines from ``.subckt <cell>`` to its ``.ends``, so the same subcircuit gives the same hash in the loop's file and in the ``cells.spice`` of a ``signoff`` bench.

One candidate takes about 130 s on one core: about 25 s for drawing, drc, lvs and extraction, 2 s for the validity runs and about 50 s a corner for the figures (acff_1 on 3774a38, ``taskset -c 7``). ``make loop`` evaluates the three committed vectors with two workers in 4 min 11 s on two cores and then draws the six all-least and all-greatest vectors in 1 min 27 s.

A candidate passes, fails on the first rule it breaks, or ends in an error when a step could not be judged (a missing tool, a ``signoff`` report that can't be read, a failed ngspice run). An error is logged like a failure, the command exits 1, and a later run tries the vector again. Nothing that could not be judged counts as a pass or gives a zero.

Validity
~~~~~~~~

A candidate is valid only when all of these hold at tt and ss:

* drc and lvs are clean.
* Q takes 1 and 0 after a single rising edge of CLK, with 20 ps D and CLK ramps and 5 fF on Q. Q must be within 10% of VDD of the written value 1 ns after the edge.
* Q holds both values, with D opposite to Q, while CLK falls at the slowest slew that the Liberty characterises for CLK. Its ``max_transition`` is 0.6 ns between 20% and 80%, so the falling ramp takes 1.0 ns. Q may move by at most 10% of VDD until the next rising edge.
* Before a vector goes to ``sizes.toml``, the writes and holds above pass in every one of 30 fixed-seed mismatch samples at tt and ss.

The last check is a step of its own:

.. code-block:: console

   $ .venv/bin/python -m hatch_sizer.loop mismatch acff_1 --vector my.toml

It puts 30 copies of the flop in one transient with the kit's mismatch models (``mos_tt_mismatch``, ``mos_ss_mismatch``), where each device instance draws its own mismatch, and logs a ``mismatch`` line. The seed is set with ``.options seed`` in the deck. ``set rndseed`` in ``.spiceinit`` does not fix the draws, and ngspice quietly replaces a seed of 0 or of 2^31 and above, so those are refused. One corner takes 12 to 16 s.

The falling-CLK hold and the mismatch samples come from the second review of the plan (``doc/design_review.rst``). ``signoff/hatch.toml`` holds the committed vectors to the same writes over 30 mismatch samples and to a 3 ns falling CLK.

Figures
~~~~~~~

The loop's decks (``hatch_sizer/loop/spice/``) and their analysis are written apart from the flops bench (``benches/flops.sp`` and ``hatch_sizer/flops.py``), so that the ``rerun`` bench below compares two independent measurements. They follow the same definitions.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Figure
     - Definition
   * - clock-to-Q (``c2q_rise_ps``, ``c2q_fall_ps``)
     - CLK at 50% to Q at 50%, 20 ps ramps, 5 fF on Q, D settled 2 ns ahead
   * - setup (``setup_rise_ps``, ``setup_fall_ps``)
     - latest D change before the rising CLK at which Q still takes the new value with at most 10% more clock-to-Q than the settled one, for D rising and falling
   * - D-to-Q (``dq_ps``, ``dq_min_ps``)
     - setup plus the settled clock-to-Q of the same edge, the larger of the two D edges; ``dq_min_ps`` is the least D-to-Q over D arrival
   * - hold (``hold_rise_ps``, ``hold_fall_ps``, ``hold_ps``)
     - earliest D change after the rising CLK at which Q keeps the sampled value, with at most 10% more clock-to-Q and no glitch past 10% of VDD
   * - energy per cycle (``energy_fj``, ``energy0_fj``, ``energy100_fj``)
     - 100 cycles of 2 ns at 10%, 0% and 100% data activity, 5 fF on Q, CLK and D from inv_1 drivers on their own supply, less the same drivers with nothing attached
   * - pin capacitance (``clk_pin_ff``, ``d_pin_ff``)
     - charge into the pin over the swing, averaged over rising and falling edges
   * - leakage (``leak_nw``)
     - VDD power averaged over the four static (D, CLK) states, each with Q equal to D

Setup and hold are searched with many copies of the flop in one transient. The first pass holds two settled references and four copies per search (setup at -200, 300, 800 and 1400 ps, hold at -500, -100, 300 and 700 ps), and each further pass puts four copies inside every bracket that is still wider than 2 ps. Charge is counted inside the circuit (a current-controlled source into a 1 F capacitor) rather than integrated from sampled currents, because the sampled integral of acff_1's energy moved by 4% between step limits of 5 and 100 ps and the counters by 0.4%. One corner takes seven ngspice processes: five timing passes, one energy run and one run for the pins and leakage.

The candidate log
-----------------

``build/loop/<cell>/candidates.jsonl`` gets one JSON line per candidate, appended with one write and an fsync as soon as the candidate is done. A run that is stopped loses only the candidates in progress.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Field
     - Content
   * - ``step``, ``label``, ``cell``
     - ``evaluate`` or ``mismatch``, the vector's file, the flop
   * - ``vector``
     - the size vector as checked against the space (``null`` for a file that can't be read)
   * - ``sites``, ``area_um2``
     - the placed width
   * - ``valid``, ``figures``
     - the validity checks and the figures above, by corner
   * - ``netlist``, ``netlist_sha256``
     - the netlist that ngspice simulated and the hash of the flop's subcircuit in it
   * - ``seed``, ``worker``, ``seconds``
     - the mismatch seed, the worker root and the time the candidate took
   * - ``result``, ``rule``, ``reason``
     - ``pass``, ``fail`` or ``error``, the first failed rule and what was seen
   * - ``fingerprint``
     - SHA-256 over the loop's sources and decks, the cell's plan, CDL template and space, the generator, the views of tap_1 and inv_1, the kit's MOS model files and OSDI models, and the CLK slew taken from the Liberty

A run reads the log back first. A vector that the log has judged (pass or fail) is not evaluated again, while an error line is retried. A log written under another fingerprint is moved aside as ``candidates.<fingerprint>.jsonl``, so a changed plan, deck or model never lends its old figures to a new run. A garbled, cut-short or empty line stops the run with its line number, and a lock file keeps a second run off the same cell.

The rerun bench
---------------

``signoff run`` runs ``benches/flops.sp`` a second time as the ``rerun`` bench, on the netlists it extracts from the committed layouts. Its post script (``python -m hatch_sizer.loop.rerun``) reads the cell's ``sizes.toml``, finds the last passing ``evaluate`` line of that vector with the current fingerprint, and prints for acff_1 and acssff_1 the difference in D-to-Q and in energy at 10% in percent of the flops bench's figure, and ``<cell>_netlist_same``. The specification holds the differences to 5%, and our own rows in ``signoff/hatch.toml`` hold ``netlist_same`` at 1. A cell with no log, no matching entry or an entry of other sources gets no figures, so its rows fail. The post script runs as a module from the project's root, so that a planted copy of the project reads its own log and sources. The package's editable install would otherwise import the original tree.

In the clean-clone ``.ci/run`` of commit 75b9625 on 2 cores the two measurements of the committed vectors agreed as below (the post script's figures, differences in percent of the flops bench's).

.. list-table::
   :header-rows: 1

   * - Cell
     - D-to-Q, tt
     - D-to-Q, ss
     - Energy at 10%, tt
     - Energy at 10%, ss
     - Same netlist
   * - acff_1
     - 0.01
     - 0.03
     - 1.69
     - 0.82
     - yes
   * - acssff_1
     - 0.04
     - 0.13
     - 1.56
     - 1.22
     - yes

The loop's energy is up to 1.7% above the bench's at tt, which we put down to the bench integrating sampled supply currents with steps of up to 100 ps. The other figures were compared once, on the netlists of b171ccd at tt and ss: clock-to-Q and D-to-Q within 0.2%, setup within 1.4% (tgff_1's 40 ps setup of D falling), hold within 2%, and leakage within 2.3% except acssff_1 at ss (17%, in the review table). Pin capacitance, after the bench's windows were mended (``doc/design_review.rst``), is within 2% at tt.

Because the logs are not committed, ``make loop`` evaluates the committed ``sizes.toml`` of tgff_1, acff_1 and acssff_1 before ``signoff run``, and draws the all-least and all-greatest vectors of each plan through drc and lvs (``doc/flops.rst``).

The planted fault ``tests/faults/loop_scores_schematic.patch`` makes the evaluator simulate the rendered schematic instead of the extracted netlist. Its build deletes ``build/loop`` and evaluates acff_1's committed vector again, and ``spec:acff_1_rerun_delay`` must fail on the figures.

Searching
---------

.. code-block:: console

   $ .venv/bin/python -m hatch_sizer.loop search acff_1 --budget 200 --workers 6 --seed 1

The area of a vector is the placed plan's width, which Python computes in about 5 ms without Magic, so every vector's class is known before it is simulated. The search walks the classes from the width of the all-least vector up to the start's and never further. The start is evaluated first, and tgff_1's committed vector before it, because tgff_1's figures at tt and ss are the denominators of the ratios.

Inside a class, scipy's ``differential_evolution`` (fixed seed, integer grid indices for every free name, deferred updating) minimises the worse of the two ratios against their aims, ``max(dq_ratio / 1.52, energy_ratio / 0.71)``, each ratio the worse of tt and ss. The aims are the specification's 1.6 and 0.75 less the 5% that the rerun bench allows. The first population is drawn at random (half the draws leaning to narrow widths, where the small classes lie) and keeps only vectors that place in the class. A proposal outside the class costs 100 and is never simulated, an invalid candidate costs 10 and one that fails its mismatch samples 5. Every in-class proposal of a generation is evaluated at once on the workers. The class ends at the first candidate that meets both aims and then passes the 30-sample mismatch writes and holds at tt and ss, or when its share of the budget is spent. The budget is a count of candidates, split evenly over the classes that are left, and a class that ends early leaves its share to the next. A run that is stopped and started again with the same arguments replays the judged vectors from the log and goes on where it stopped. The only discrete choices of the plans are the lengths of ``l_ac`` and ``l_slave`` (four each) and the finger counts, which follow from the widths, so they are grid indices like the widths and need no CP-SAT.

The selector (``python3 -m hatch_sizer.loop select CELL``) takes the least area among the logged candidates that pass, have a passing 30-sample mismatch line, and meet the specification's bounds (1.6 and 0.75) at both corners. Ties go to the lower energy ratio, then to the lower D-to-Q ratio. Before a candidate is committed, a copy of the project with the candidate in its ``sizes.toml`` is built and put through ``signoff sim signoff/hatch.toml flops write fall`` with the rows' own corners and samples, and every binding row of the cell must be met there; otherwise the next candidate is taken. The winner goes to ``cells/<cell>/sizes.toml`` with a generated-by line that names the command, and ``start.toml`` keeps the hand-sized start. ``--past N`` walks N classes past the start's width instead, as an exploratory run that commits nothing.

``python3 -m hatch_sizer.loop.report CELL`` writes ``doc/loop/<cell>.rst`` and its plot from the log and the run's ``search.json``.

What the search must reach
--------------------------

The schematic study ``doc/study/dq_reach.rst`` found vectors of acff_1 at 1.35 and of acssff_1 at 1.44 times tgff_1's D-to-Q at tt, both writing at tt and ss, with the circuit unchanged. The loop's spaces must therefore reach what those vectors use: input buffers of two fingers with the PMOS up to about 1.2 um, ``wp_write`` up to 1.0 um, ``wn_transfer`` up to 0.7 um, a two-finger ``wn_out``, ``wn_slave`` down to 0.15 um, and ``l_ac`` and ``l_slave`` free from 0.13 to 0.39 um. Those vectors were not run through the falling-CLK hold or the mismatch samples, and their narrower keepers and AC elements make mismatch the first rule to watch. Their hold reaches 161 ps at ss, which the flops bench's reference (D settled 200 ps after the presetting edge) allows only up to 200 ps. The spaces of the three flops (``cells/<cell>/space.toml``, ``doc/flops.rst``) reach all of these, with every width of the AC flops from 0.30 um (``wn_slave`` from 0.15 um) to one full finger, or to 1.42 um in two fingers for the input buffer, the master inverters and the output, and ``l_ac`` and ``l_slave`` from 0.13, 0.18, 0.26 and 0.39 um; every vector of their lists is drawn clean by the plans.
