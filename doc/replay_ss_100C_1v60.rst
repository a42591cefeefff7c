Replay on the full macro at ss_100C_1v60
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The arcs come from the case replay, which runs a chain of the cases that set the tables' values, and at each point the case with the latest access (the earliest release) over every bit and word gives both values of an arc, with its own slew, as in the tables. The stages come from one read deck on each netlist. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and a row of stages gives the bit whose error is largest against its bound.

The figures come from ``build/ss_100C_1v60/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (7135 s, 573 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ss_100C_1v60 --constraint-grid kit --results full.json``). This file is written by ``python -m drat.replay``.

Stages of left-out ports
------------------------

.. list-table::
   :header-rows: 1

   * - class
     - points
     - over bound
     - worst error (ps)
     - worst point
   * - clock fall to word line rise
     - 8
     - 0
     - +1.5
     - ``replay0/word_line/p1/slew0.02/loadNone``
   * - clock fall to sense enable rise
     - 8
     - 0
     - +1.6
     - ``replay0/sense_enable/p0/slew0.02/loadNone``
   * - sense enable rise to dout rise
     - 128
     - 0
     - +0.1
     - ``replay0/sense_to_dout/p1[2]/slew0.02/load0.015``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 1.4576, 1.4590, +1.5, +0.1 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 1.5595, 1.5610, +1.5, +0.1 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 1.4929, 1.4944, +1.5, +0.1 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 1.5463, 1.5478, +1.5, +0.1 %
   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 1.4154, 1.4169, +1.5, +0.1 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 1.5173, 1.5187, +1.5, +0.1 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 1.4508, 1.4523, +1.5, +0.1 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 1.5044, 1.5058, +1.5, +0.1 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 4.2402, 4.2418, +1.6, +0.0 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 4.3421, 4.3438, +1.6, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 4.2756, 4.2772, +1.6, +0.0 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 4.3289, 4.3305, +1.6, +0.0 %
   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 4.4545, 4.4560, +1.5, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 4.5564, 4.5579, +1.5, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 4.4899, 4.4914, +1.5, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 4.5435, 4.5450, +1.5, +0.0 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_to_dout/p0/slew0.02/load0.004``, 6, -1.5887, -1.5887, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.015``, 5, -1.0833, -1.0834, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.06``, 5, 0.1712, 0.1712, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.004``, 6, -1.5893, -1.5894, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.015``, 5, -1.0839, -1.0839, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.06``, 5, 0.1711, 0.1711, +0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.004``, 6, -1.5869, -1.5870, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.015``, 5, -1.0818, -1.0819, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.06``, 5, 0.1715, 0.1715, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.004``, 6, -1.5889, -1.5890, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.015``, 5, -1.0836, -1.0836, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.06``, 5, 0.1712, 0.1711, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.004``, 6, -1.3770, -1.3769, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.015``, 5, -0.8518, -0.8517, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.06``, 5, 0.2187, 0.2187, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.004``, 6, -1.3777, -1.3777, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.015``, 5, -0.8524, -0.8524, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.06``, 5, 0.2186, 0.2186, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.004``, 6, -1.3754, -1.3754, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.015``, 5, -0.8505, -0.8505, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.06``, 5, 0.2190, 0.2190, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.004``, 6, -1.3774, -1.3773, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.015``, 5, -0.8521, -0.8521, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.06``, 5, 0.2187, 0.2187, +0.0, +0.0 %

Arcs
----

No arc was compared, because the pending list holds the case replay of this corner: not run yet: the full macro's case replay of the every-case tables (drat replay --netlist full --cases --piece N, the chain O0 H0 H0 W0 O1 H1 H1 W1 of the three cases that set every value, at the four replay clock slews, in 12 pieces of 62 to 102 ns, 984 ns of simulated time, about 108,000 s of processor time at the 110 s a ns of the full macro's read deck at gear 0.0075 ns with reltol 1e-4 on a shared machine, 2026-12-26), so drat replay-check compares no read arc at ss; no piece was started on 2026-12-26, because the step of ss was settled 95 minutes before the session ended and the shortest piece takes about 6,800 s
