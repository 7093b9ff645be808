Characterisation
================

The timing views of the library come from our own characteriser, ``hatch_sizer.characterise``. It simulates the netlists that ``signoff extract`` writes (``build/extracted/<cell>.spice``, with wiring capacitance), never the schematics, at the two corners of the specification with the kit's PSP models, and writes one JSON file per cell and corner into ``build/char/``. ``hatch_sizer.characterise.liberty`` turns those files into ``lib/hatch_tt.lib`` and ``lib/hatch_ss.lib``, and ``hatch_sizer.characterise.verilog`` writes the models in ``verilog/`` from ``lib/hatch_tt.lib``. All three files say on their first line that they are generated and by what. ``make libs`` runs the chain, and ``make libviews`` copies the result over the committed files.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
     - Library
   * - tt
     - ``mos_tt``
     - 1.20
     - 25
     - ``hatch_tt``
   * - ss
     - ``mos_ss``
     - 1.08
     - 125
     - ``hatch_ss``

Measurements
------------

Delay is measured from 50% of the input to 50% of the output, and slew from 20% to 80%, and the Liberty header states both. An input is a straight ramp whose 20% to 80% time is the table's slew, so the whole ramp lasts slew / 0.6.

.. list-table::
   :header-rows: 1

   * - Table
     - Index 1
     - Index 2
   * - inv_1 delay and slew
     - input slew 0.01, 0.04, 0.1, 0.25, 0.6 ns
     - load 0.0005, 0.002, 0.005, 0.012, 0.03 pF
   * - flop clock-to-Q and Q slew
     - CLK slew, as above
     - Q load, as above
   * - flop setup and hold, rising and falling D
     - D slew 0.01, 0.1, 0.4 ns
     - CLK slew 0.01, 0.1, 0.4 ns

Where the midpoint between two index points misses the straight line between them by more than 70% of what ``signoff`` allows (5% or 2 ps), a point is added there. Only the clock-to-Q tables of the AC flops at tt needed one, at a CLK slew of 0.425 ns.

Setup is the latest D change before the rising CLK at which Q still takes the new value with at most 10% more clock-to-Q than with D settled 2 ns ahead. Hold is the earliest D change after the rising CLK at which Q keeps the sampled value, with at most 10% more clock-to-Q and no glitch on Q past 10% of the swing. Both are found by bisection to about 0.7 ps with the lightest characterised load (0.5 fF) on Q. An earlier run used 5 fF there, and ``signoff run`` arcs then found three hold values of the AC flops more than 30% pessimistic: with 5 fF the slow rise of Q reads as push-out, which the check, timing constraints at the light load, does not see.

Pin capacitance is the charge into an input over its swing. Internal energy is taken per input pin (CLK toggling with Q steady, D toggling with CLK steady) and per output arc, as the energy from VDD less the load's C x VDD^2 and less leakage. Leakage is the VDD current in each static input state (the four (D, CLK) states of a flop, held for 5 us with the gear method, because an operating point can't fix a latch's state) times VDD, and the cell's leakage is their average.

Many points share one ngspice process through a ``.control`` loop, every run has its own folder under ``build/char/runs/`` and one thread, and cells and corners are spread over ``--jobs`` workers. The run that wrote the committed libraries, ``python3 -m hatch_sizer.characterise --jobs 6``, started 96 ngspice processes and took 124 s. With ``--jobs 2`` on a loaded machine the same work took 231 s, inside the 8 minutes allowed on 2 cores.

Results
-------

These figures are from the committed ``lib/hatch_tt.lib`` and ``lib/hatch_ss.lib``, at a CLK slew of 0.01 ns and 5 fF on Q for clock-to-Q, and at D and CLK slews of 0.1 ns for setup and hold (ps, fF, nW).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Clock-to-Q rise
     - Clock-to-Q fall
     - Setup rise
     - Setup fall
     - Hold rise
     - Hold fall
     - CLK pin
     - D pin
     - Leakage
   * - tgff_1
     - tt
     - 280.0
     - 305.7
     - 83.5
     - 40.2
     - -38.6
     - 33.2
     - 1.71
     - 1.58
     - 0.17
   * - acff_1
     - tt
     - 266.7
     - 332.1
     - 512.0
     - 468.6
     - 23.7
     - 0.2
     - 4.32
     - 1.71
     - 0.35
   * - acssff_1
     - tt
     - 225.6
     - 322.1
     - 482.1
     - 454.6
     - 21.5
     - -36.4
     - 4.38
     - 1.72
     - 0.29
   * - tgff_1
     - ss
     - 464.5
     - 509.2
     - 146.4
     - 82.9
     - -57.6
     - 59.6
     - 1.66
     - 1.53
     - 0.93
   * - acff_1
     - ss
     - 449.0
     - 564.7
     - 808.0
     - 733.5
     - 53.7
     - 32.5
     - 4.27
     - 1.67
     - 1.42
   * - acssff_1
     - ss
     - 385.0
     - 557.3
     - 772.0
     - 713.4
     - 50.0
     - -43.7
     - 4.32
     - 1.68
     - 1.07

Two things stand out, and both are for the sizing loop and the flops bench. The setup of the AC flops is about 0.5 ns at tt against 0.08 ns for tgff_1, so their D-to-Q (setup plus clock-to-Q) is about twice tgff_1's, over the 1.6 times that the specification allows. The master is written through a PMOS pass device against 0.60 um AC elements, which were widened so that the master wins over the slave on the rising edge (``doc/flops.rst``). And the CLK pin of the AC flops carries 4.3 fF against 1.7 fF for tgff_1, because CLK drives the four pass devices (1.6 um of gate) and long wiring directly, where tgff_1's CLK drives one small inverter. The write check shows that the master pass devices can go from 0.50 um down to 0.15 um, which is where that load can be cut.

Checks
------

``signoff run signoff/hatch.toml`` re-simulates the libraries: its logic, liberty and arcs checks pass for inv_1, tgff_1, acff_1 and acssff_1 at both corners, including pin capacitance, leakage and energy within a factor of 1.35, and every setup and hold at its stated value and disturbed 30% short of it. Its faults check plants ``tests/faults/acff_1_d_clk_swap.patch``, which swaps D and CLK in both the schematic and the layout of acff_1, and the logic check catches it while lvs still matches.

Our own checks, in ``tests/test_measure.py`` and ``tests/test_measure_runs.py``, cover the bisection (10.1% push-out fails, 9.9% passes), the threshold crossing (a waveform that never crosses 50% is an error), the choice of the slowest side state in both orders, and missing or garbled ngspice output. Four plain decks written apart from the characteriser (``benches/char_check_*.sp``) give the inv_1 delay at 0.1 ns and 5 fF, the setup and hold of acff_1 at 0.1 ns slews, and the pin capacitance and energy of inv_1 and acff_1, and the tests hold the JSON values to them within 2 ps or 5%.
