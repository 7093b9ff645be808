acff_1 under slow clock edges and mismatch
==========================================

This study runs a plain 22-transistor schematic of acff_1 to test two cases raised against the plan, one about slow falling clock edges and one about mismatch. The flop follows the ACFF of "A Non-Redundant Low-Power Flip Flop with Stacked Transistors in a 65 nm Thin BOX FDSOI Process", section II.A, built with ``sg13_lv_nmos`` and ``sg13_lv_pmos``. Everything here is a schematic simulation without wiring capacitance, so it says nothing yet about an extracted layout.

The study schematic
-------------------

``benches/acff_1_study.sp`` holds the subcircuit ``acff_1_study`` (ports D, CLK, Q, VDD, VSS). D is buffered by two inverters into d1 (the complement of D) and d2 (equal to D). While CLK is low, two PMOS pass devices write d2 into the master node m and d1 into mb. The master inverter from m drives mb through the AC element ACA, and the inverter from mb drives m through ACB. Each AC element is a PMOS and an NMOS in parallel with both gates on one D-buffer node. While CLK is high, two NMOS pass devices copy m into the slave node s and mb into sb. The slave is a weak cross-coupled pair, and Q is an inverter from sb.

The gates of the AC elements follow from the write. When D goes to 1, m rises through its pass device while the inverter from mb holds it at 0 through ACB. ACB should then pass a 0 badly, so its PMOS is on and its NMOS off, which needs a low gate, and ACB takes d1. At the same time mb falls while the inverter from m holds it at 1 through ACA, which should pass a 1 badly, so its NMOS is on and its PMOS off, and ACA takes d2. A write of 0 swaps every level and gives the same pairing. Once the new value is in, each element passes the held level well.

Every device has one finger. Lengths are 0.13 um except the slave keepers. These are the base sizes of the study.

.. list-table::
   :header-rows: 1
   :widths: 22 34 22 22

   * - Group
     - Devices
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - D buffer
     - XNI1, XPI1, XNI2, XPI2
     - 0.30/0.13
     - 0.45/0.13
   * - Master pass
     - XPW1, XPW2
     -
     - 0.50/0.13
   * - Master inverters
     - XNA, XPA, XNB, XPB
     - 0.30/0.13
     - 0.45/0.13
   * - AC elements
     - XNACA, XPACA, XNACB, XPACB
     - 0.15/0.13
     - 0.15/0.13
   * - Slave pass
     - XNT1, XNT2
     - 0.30/0.13
     -
   * - Slave keepers
     - XNS1, XPS1, XNS2, XPS2
     - 0.15/0.26
     - 0.15/0.26
   * - Q buffer
     - XNQ, XPQ
     - 0.42/0.13
     - 0.64/0.13

The AC devices have the minimum width so that the device in each element that passes the old level badly gives the master pass device little to fight. We kept them at the minimum length because at the rising edge the master drives the slave through them. The master pass devices are PMOS at 0.50 um. One of them passes a 0 badly, so the write rests on the other pulling its node up to the rail and flipping the master inverters. The slave keepers are the weakest devices allowed, 0.15 by 0.26 um, so that the master can overwrite the slave through 0.30 um NMOS pass devices.

Running the benches
-------------------

Each deck is run by ``benches/run_deck.sh DECK CORNER [FOLDER]``. The script makes a run folder outside the repository (a new temporary folder unless one is given), copies the kit's ``.spiceinit`` there and appends ``set num_threads=1``, and copies the deck, ``acff_1_study.sp`` and ``benches/corner_<CORNER>.sp`` as ``corner.sp``. It then runs ``ngspice -b`` with ``PDK=ihp-sg13g2`` and prints every ``name = number`` line of the log. It exits with an error when ngspice fails, the log holds an error or a failed measurement, or a figure is not a number.

.. list-table::
   :header-rows: 1
   :widths: 15 40 15 15 15

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
     - File
   * - tt
     - ``.lib cornerMOSlv.lib mos_tt``
     - 1.20
     - 25
     - ``corner_tt.sp``
   * - ss
     - ``.lib cornerMOSlv.lib mos_ss``
     - 1.08
     - 125
     - ``corner_ss.sp``
   * - ss with mismatch
     - ``.lib cornerMOSlv.lib mos_ss_mismatch``
     - 1.08
     - 125
     - in ``acff_mismatch_write.sp``

The figures below come from these commands, run from the repository root, each as its own process and each in a fresh run folder:

.. code-block:: sh

   benches/run_deck.sh acff_1_write.sp tt
   benches/run_deck.sh acff_1_write.sp ss
   benches/run_deck.sh acff_slow_fall.sp tt
   benches/run_deck.sh acff_slow_fall.sp ss
   benches/run_deck.sh acff_mismatch_write.sp ss

Writing both values
-------------------

``benches/acff_1_write.sp`` holds two flops on one CLK. One starts with Q = 0 and the other with Q = 1 (set by ``.ic`` on the slave nodes). D changes with a 20 ps ramp at 0.5 ns, CLK rises with a 20 ps ramp at 1 ns, Q drives 5 fF, and Q is read at 1.9 ns. A write passes when Q starts within 10% of one rail and ends within 10% of the other.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Q after writing 1 (V)
     - 1.20
     - 1.08
   * - Q after writing 0 (V)
     - 0.000
     - 0.000
   * - mb 10 ps before the edge, writing 1 (V)
     - 0.000
     - 0.001
   * - clock-to-Q, Q rising (ps)
     - 157
     - 258
   * - clock-to-Q, Q falling (ps)
     - 201
     - 344

The study schematic writes both values on one rising edge at both corners, so it is a valid start for the two cases.

Case 1: slow falling clock edges
--------------------------------

The case says that a slow falling CLK edge can let new data race through to Q. CLK drives the master's PMOS pass devices and the slave's NMOS pass devices, so for part of a slow falling edge both pairs conduct, and the master could be written and pass the new value on to the weak slave before the slave closes. Q must stay within 10% of the swing.

``benches/acff_slow_fall.sp`` holds two flops on one CLK, each with 5 fF on Q. CLK rises at 1 ns with a 20 ps ramp and writes Q = 0 into one flop and Q = 1 into the other. At 2 ns, with CLK high, D of each flop changes to the opposite value with a 20 ps ramp. From 3 ns CLK falls rail to rail in a linear ramp, and the run continues 2 ns past the end of the ramp. One ngspice process steps the fall time with ``alterparam`` and ``reset`` over 20 ps, 100 ps, 300 ps, 1 ns and 3 ns, and we added 10 ns and 30 ns to see the trend. The deck measures the largest movement of Q, s and sb away from their held levels from the start of the edge to the end of the run, and the CLK voltage at the moment the master node m crosses mid-rail. The loop then repeats with the widest single-finger pass devices (master PMOS 1.07 um, slave NMOS 0.71 um, the ``strongpass`` figures), which favour the race most.

Base sizes, largest movement away from the held level:

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - CLK fall (ns)
     - tt Q, Q = 0 (mV)
     - tt Q, Q = 1 (mV)
     - tt s or sb (mV)
     - tt CLK at m mid-rail (V)
     - ss Q, Q = 0 (mV)
     - ss Q, Q = 1 (mV)
     - ss s or sb (mV)
     - ss CLK at m mid-rail (V)
   * - 0.02
     - 1.08
     - 6.38
     - 119
     - 0.00 / 0.00
     - 0.94
     - 6.71
     - 130
     - 0.00 / 0.00
   * - 0.1
     - 0.51
     - 1.73
     - 36
     - 0.00 / 0.00
     - 0.61
     - 2.15
     - 46
     - 0.00 / 0.00
   * - 0.3
     - 0.20
     - 0.60
     - 13
     - 0.23 / 0.00
     - 0.27
     - 0.78
     - 18
     - 0.09 / 0.00
   * - 1
     - 0.06
     - 0.18
     - 9
     - 0.43 / 0.30
     - 0.09
     - 0.24
     - 6
     - 0.32 / 0.17
   * - 3
     - 0.02
     - 0.07
     - 15
     - 0.52 / 0.45
     - 0.03
     - 0.08
     - 9
     - 0.43 / 0.35
   * - 10
     - 0.05
     - 0.06
     - 31
     - 0.57 / 0.54
     - 0.03
     - 0.03
     - 12
     - 0.50 / 0.46
   * - 30
     - 0.03
     - 0.06
     - 57
     - 0.59 / 0.57
     - 0.03
     - 0.03
     - 34
     - 0.53 / 0.51

The CLK column gives the flop holding Q = 0 first and the flop holding Q = 1 second. A value of 0.00 means that m crossed mid-rail only after CLK had reached 0 V.

With the widest pass devices the largest movement of Q over all fall times is 13.5 mV at tt and 14.1 mV at ss (1.1% and 1.3% of the swing), and the largest movement of a slave node is 247 mV at tt and 254 mV at ss. Both occur at the 20 ps edge. At 1 ns and slower, Q moves by less than 0.5 mV and a slave node by at most 128 mV (30 ns, tt).

Every case holds Q, at both corners and every fall time, with both sizings (``failing_cases_base = 0`` and ``failing_cases_strongpass = 0``). The case does not hold for this schematic. The largest movements come from the 20 ps edge, and there the master changes only after CLK has reached 0 V, so they are CLK coupling onto the slave and not new data. For fall times of 1 ns and more, m crosses mid-rail only once CLK has fallen to between 0.17 and 0.59 V. The PMOS pass device has to win against the master's own inverter before the master turns, and by then the slave's NMOS pass devices have little gate drive left. Note that the slave nodes move further as the edge gets slower (57 mV at 30 ns against 9 mV at 1 ns for the base sizes at tt), so slower edges than 30 ns, other corners, mismatch and the extracted layout are not covered by this result.

Case 2: writing under mismatch
------------------------------

The case says that the loop picks the smallest flop that writes nominally and that nothing checks it under mismatch. The ACFF writes by contention, so a candidate that just writes nominally could fail on a slightly unlucky die.

``benches/acff_mismatch_write.sp`` uses the write stimulus of ``acff_1_write.sp`` at ss with ``mos_ss_mismatch``. The kit draws each device's width, length, threshold shift and mobility factor with ``agauss`` when the netlist is read, and its parameter ``mm_ok`` switches that on (1) or off (0) per instance. The subcircuit passes its own ``mm`` to every device, so the deck can run the same netlist nominally and with mismatch. Sample k is drawn by ``setseed k`` followed by ``mc_source``, which re-reads the netlist, and seeds 1 to 50 are used for every sizing. With the same seed every device gets the same normalised draws. The deck prints the spread of the threshold shift of the master pass device XPW2 in the writing-1 flop, which is -31.7 to 20.4 mV at every sizing that keeps that device at 0.50 um, and every seed that fails at the ``backoff5`` point is among those that fail at the marginal point.

To find the marginal point the deck keeps the base sizes and grows both AC devices together in 0.01 um steps from 0.15 um, nominally at ss, until the write fails. It fails first at 0.71 um, so 0.70 um is the marginal point. The deck also runs two points 0.05 and 0.10 um back from it and a point with the master pass devices at the minimum width of 0.15 um (``minpass``).

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 14 12 12 12

   * - Sizing
     - AC W (um)
     - Master pass W (um)
     - Nominal write
     - mb 10 ps before the edge, nominal (V)
     - Write 1 fails
     - Write 0 fails
     - Samples failing
   * - base
     - 0.15
     - 0.50
     - passes
     - 0.001
     - 0
     - 0
     - 0 of 50
   * - minpass
     - 0.15
     - 0.15
     - passes
     - 0.001
     - 0
     - 0
     - 0 of 50
   * - backoff10
     - 0.60
     - 0.50
     - passes
     - 0.31
     - 0
     - 0
     - 0 of 50
   * - backoff5
     - 0.65
     - 0.50
     - passes
     - 0.40
     - 5
     - 0
     - 5 of 50
   * - marginal
     - 0.70
     - 0.50
     - passes
     - 0.47
     - 25
     - 2
     - 26 of 50

The case holds. A candidate that just writes nominally at ss fails in 26 of 50 mismatch samples, and one 0.05 um further in still fails in 5. In the worst failing sample of each value, Q had not moved at all 0.9 ns after the edge. The base sizes and the minimum master pass devices (with minimum AC devices) show no failures in the same 50 samples. In these points the margin was set by the AC width, and with minimum AC devices not even the smallest master pass device came near the edge. The nominal level of mb just before the edge, which should be 0 V, separates the safe points (0.31 V or less) from the failing ones (0.40 V or more) in this set. It is worth logging for every candidate, but it is no substitute for a mismatch check.

Notes on the kit's ngspice set-up
---------------------------------

- The kit's ``.spiceinit`` builds its model search path and its OSDI paths from ``$PDK``. On this machine ``PDK`` is set to ``sky130A``, so an unchanged copy fails to load ``psp103.osdi`` and then cannot find ``cornerMOSlv.lib``. ``run_deck.sh`` sets ``PDK=ihp-sg13g2`` for ngspice.
- In ngspice ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are subcircuits around the PSP model, so they are instantiated as X devices, as the kit's ``sg13g2_stdcell.spice`` does. The kit's stdcell CDL uses M devices, which suits LVS but not ngspice.
- The subcircuits default to L = 0.34 um (NMOS) and 0.28 um (PMOS), so every instance must give L.
- With a ``*_mismatch`` library, the draws made when the deck is first read come from an unseeded generator and change from run to run. Any run with such a library must either set ``mm_ok=0`` or draw its samples after ``setseed``. The same holds for ``reset``, which draws again.
- A ``.lib`` line inside ``.if`` is read whichever way the condition goes, so one deck cannot choose its corner with a parameter. We use one corner file a run instead.
