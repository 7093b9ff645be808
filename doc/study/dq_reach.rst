D-to-Q reach of the AC flops
============================

The sizing loop assumes that some size vector of acff_1 meets D-to-Q at most 1.6 times that of tgff_1 while it still writes at tt and ss. This study tests that on schematics before the loop is built. It does: a differential evolution over all fourteen names of the size vector found acff_1 at 1.35 times tgff_1's D-to-Q at tt and 1.32 at ss, and acssff_1 at 1.44 and 1.43, all writing at both corners. The input buffer carries most of the gain, followed by the master's pass devices and the slave's transfer devices and keepers. Both flops pay for it with clock pin and energy, and both stay inside the energy bound of 0.75.

Footing
-------

A candidate is the cell's CDL template rendered with the vector, plus the wiring of the committed layout as one capacitor for every pair of nets that the extracted netlist couples (``build/extracted/<cell>.spice``, summed per pair). The layout is not redrawn, so the wiring stays that of the start while the devices change. tgff_1 is rendered from its own ``sizes.toml`` with its own wiring, and is never resized. Devices of the input buffer and the output that grow past one finger (0.71 um NMOS, 1.07 um PMOS) get two fingers (``ng=2``), so the models take the diffusion of two fingers. The kit models compute junction areas from the width on a schematic, where the extracted netlist gives them from the layout.

This footing keeps the extracted ratio but not the extracted delays. The start vector comes out at 2.19 times tgff_1 at tt against 2.18 on the extracted cells, while both flops are about 14% slower in absolute terms (tgff_1 407.2 ps against 357.5 ps, acff_1 893.2 ps against 780.3 ps). The ratios below are therefore the figures to carry over, not the delays.

Evaluation
----------

Every vector first goes through the write check of ``hatch_sizer.write`` at tt and at ss, on the rendered schematic with its wiring. A vector that fails either corner scores 10 and gets no timing run.

Setup and clock-to-Q come from ``benches/dq_reach.sp``, which keeps the flops bench's timeline (CLK presets Q at 0.1 ns and rises again at 2.3 ns, 20 ps ramps, 5 fF on Q, the reference with D settled 2 ns ahead). Six copies per D edge start at -400 ps in 400 ps steps, and three more passes spread them over the last bracket, which closes to 1.2 ps. Both D edges share one transient. ``hatch_sizer.flops`` judges the copies (``works``, ``search``, ``least_d_to_q`` and ``worse``), so setup, its 10% push-out and D-to-Q are the bench's own definitions. D-to-Q is the setup plus clock-to-Q of the worse D edge, and the score is that of the candidate over that of tgff_1 in the same deck at the same corner. A reference whose Q does not switch on the CLK edge, a search without a bracket and copies that fail above a working one make the vector invalid, again with a score of 10. A missing or garbled table stops the run.

The vectors of one population that write are split over four ngspice processes, one thread each, and each process runs its share of vectors one after the other (``alterparam`` and ``reset``). The write checks run four at a time. A vector already seen is taken from the log.

The space is in 0.01 um steps:

.. list-table::
   :header-rows: 1

   * - Names
     - Least (um)
     - Greatest (um)
   * - ``wn_in``, ``wp_in``, ``wn_out``, ``wp_out``
     - 0.15
     - 1.40 (two fingers)
   * - Other NMOS widths
     - 0.15
     - 0.71
   * - Other PMOS widths
     - 0.15
     - 1.07
   * - ``l_ac``, ``l_slave``
     - 0.13
     - 0.39

Agreement with the flops bench
------------------------------

``tests/test_dq_reach.py`` runs ``signoff sim signoff/hatch.toml flops --corner tt`` and the study's deck on the same ``cells.spice`` (the extracted cells), and holds each D-to-Q and the acff_1 ratio within 5% of the bench's. Before the bench moved to three copies per search, the two gave the same D-to-Q to 0.1 ps on those cells (tgff_1 357.5 ps, acff_1 780.3 ps, acssff_1 757.6 ps). ``check`` also runs ``benches/flops.sp`` itself, with the header that ``signoff`` gives it, on the study's netlists of the vectors below. There the study's D-to-Q is within 0.12% of the bench's at tt and ss (table below).

Run
---

.. code-block:: sh

   python3 -m hatch_sizer.study.dq_reach --jobs 4 search acff_1 --count 392 --population 28 --seed 1
   python3 -m hatch_sizer.study.dq_reach --jobs 4 search acssff_1 --count 224 --population 28 --seed 1
   python3 -m hatch_sizer.study.dq_reach --jobs 4 check --acff_1 build/study/dq_reach/acff_1/best.toml \
       --acssff_1 build/study/dq_reach/acssff_1/best.toml
   python3 -m hatch_sizer.study.dq_reach --jobs 4 sensitivity --acff_1 build/study/dq_reach/acff_1/best.toml \
       --acssff_1 build/study/dq_reach/acssff_1/best.toml

The first population is a Latin hypercube with the start vector in its first row, and scipy's ``differential_evolution`` then runs with the same seed, deferred updating, integer steps, no tolerance stop and no polish, so the count is exactly population times generations. Logs and run folders are written under ``build/study/dq_reach/`` and are not committed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Evaluations
     - Seed
     - Time on 4 ngspice processes (8 shared cores)
     - Writing at tt and ss
     - Ratio at most 1.6
   * - acff_1
     - 392 (14 generations of 28)
     - 1
     - 28 min
     - 192
     - 46
   * - acssff_1
     - 224 (8 generations of 28)
     - 1
     - 19 min
     - 122
     - 9

Results
-------

The vectors with the least ratio of each search:

.. list-table::
   :header-rows: 1

   * - Name
     - Start (um)
     - acff_1 (um)
     - acssff_1 (um)
   * - ``wn_in`` / ``wp_in``
     - 0.30 / 0.45
     - 0.95 / 1.18
     - 0.52 / 1.15
   * - ``wp_write``
     - 0.50
     - 0.95
     - 0.50
   * - ``wn_master`` / ``wp_master``
     - 0.60 / 0.60
     - 0.66 / 0.64
     - 0.55 / 0.64
   * - ``wn_ac`` / ``wp_ac`` / ``l_ac``
     - 0.60 / 0.60 / 0.26
     - 0.56 / 0.98 / 0.16
     - 0.35 / 0.33 / 0.14
   * - ``wn_transfer``
     - 0.30
     - 0.63
     - 0.48
   * - ``wn_slave`` / ``wp_slave`` / ``l_slave``
     - 0.30 / 0.30 / 0.26 (acssff_1 0.13)
     - 0.18 / 0.50 / 0.34
     - 0.16 / 0.23 / 0.13
   * - ``wn_out`` / ``wp_out``
     - 0.42 / 0.64
     - 1.07 / 0.69
     - 0.89 / 0.48

Both input buffers are past one PMOS finger, and acff_1's NMOS of the input buffer and the output are too, so both plans need two-finger input buffers and acff_1 a two-finger output NMOS.

``check`` puts both vectors through the study's evaluation at tt and ss, the write margins of ``hatch_sizer.write`` and ``benches/flops.sp`` on the same netlists. The D-to-Q, pins and energy below are the flops bench's, with tgff_1 on the same footing:

.. list-table::
   :header-rows: 1

   * - Figure
     - tgff_1
     - acff_1
     - acssff_1
   * - D-to-Q at tt (ps)
     - 407.2
     - 551.1 (1.353)
     - 586.7 (1.441)
   * - D-to-Q at ss (ps)
     - 678.3
     - 896.3 (1.321)
     - 973.3 (1.435)
   * - Study's D-to-Q against the bench's, tt / ss
     - -0.01% / +0.12%
     - +0.02% / +0.05%
     - -0.02% / +0.05%
   * - Setup at tt, D rising / falling (ps)
     -
     - 311.4 / 298.5
     - 332.4 / 293.9
   * - Hold at tt / ss (ps)
     - 32.6 / 66.0
     - 48.4 / 99.4
     - 88.9 / 160.9
   * - Write check at tt and ss (worst Q as a share of VDD)
     -
     - 1.000 and 1.000
     - 1.000 and 1.000
   * - Pass device widths that write, tt and ss (um)
     -
     - 0.15 to 0.95 (every width up to the chosen 0.95)
     - 0.15 to 0.50 (every width up to the chosen 0.50)
   * - Equal AC element widths that write, tt and ss (um)
     -
     - 0.15 to 0.71
     - 0.15 to 0.71
   * - CLK pin at tt (fF)
     - 2.02
     - 6.50
     - 5.12
   * - D pin at tt (fF)
     - 1.88
     - 4.38
     - 3.72
   * - Energy per cycle at 10% and tt (fJ)
     - 27.9
     - 16.6 (0.595)
     - 13.1 (0.469)
   * - Energy per cycle at 10% and ss (fJ)
     - 23.3
     - 13.3 (0.569)
     - 10.5 (0.451)

Ratios against tgff_1 are in parentheses. The same bench on the start vectors and the same footing (the bench part of ``check`` without vectors) gives CLK pins of 4.58 fF (acff_1) and 4.63 fF (acssff_1) and energy ratios of 0.464 and 0.459. So acff_1 buys its D-to-Q with 1.9 fF more clock load, in its wider master pass devices and transfer devices, and a D pin twice the start's. acssff_1 reached its ratio with the start's pass devices and stays near the start's energy. Hold grows with the slower, wider master and is 161 ps for acssff_1 at ss. The bench's reference has D settle 200 ps after the presetting edge, so a hold past 200 ps makes the reference fail, and the loop's ranges should keep an eye on it.

What matters
------------

``sensitivity`` puts one name at a time back to its start value in the best vector and runs the ratio at tt:

.. list-table::
   :header-rows: 1

   * - Name put back
     - acff_1 (from 1.354)
     - acssff_1 (from 1.441)
   * - ``wp_in``
     - 1.808
     - 1.741
   * - ``wn_in``
     - 1.614
     - 1.555
   * - ``wp_write``
     - 1.486
     - (at the start)
   * - ``wn_transfer``
     - 1.453
     - 1.478
   * - ``wn_slave``
     - 1.438
     - 1.531
   * - ``wn_out``
     - 1.434
     - 1.511
   * - ``l_ac``
     - 1.429
     - 1.546
   * - ``wn_master``
     - 1.378
     - 1.416
   * - ``wp_slave``
     - 1.343
     - 1.471
   * - ``wp_master``, ``wn_ac``, ``wp_ac``, ``wp_out``
     - 1.339 to 1.356
     - 1.407 to 1.467
   * - ``l_slave``
     - 1.289
     - (at the start)

The input buffer dominates. It drives ``d1`` and ``d2``, and ``d1`` writes ``mb`` through MPW2 against the AC element whose gate ``d2`` has not yet switched, so a stronger buffer shortens the contention at the master, as the first schematic probe found. A wider master pass device (acff_1), stronger transfer devices, weaker slave NMOS keepers and short AC elements come next. Note that the searches have not converged. Putting acff_1's ``l_slave`` back to 0.26 um gives 1.29, lower than the best vector, so 392 evaluations find the reach but not the optimum.

For the next issues
-------------------

The bound of 1.6 is within reach on schematics with the start's wiring, with room at tt and ss for both flops, so the circuit needs no change. The parameter spaces should include these, in this order:

- Two-finger input buffers up to about 1.2 um PMOS and 1.0 um NMOS. This is the first question for the plans, because it decides whether the start's 19 sites still hold.
- ``wp_write`` up to about 1.0 um, ``wn_transfer`` up to 0.7 um and a two-finger ``wn_out`` up to about 1.1 um.
- ``wn_slave`` down to 0.15 um, and ``l_ac`` and ``l_slave`` as free lengths from 0.13 to 0.39 um.

Only the write check was run here. The holds through a slow falling CLK and the 30 mismatch samples of the loop's validity were not, and the smaller keepers and AC elements of these vectors make the mismatch samples the next risk. The wiring will change with every plan, and half of the extracted CLK pin is wiring (1.2 fF of it to ``d1``), so the loop must still judge each candidate on its own extraction. The study's CLK pins of 5 to 6.5 fF put the energy ratio at 0.47 to 0.60 with this wiring, which leaves little room if a plan adds CLK wiring to the larger devices.
