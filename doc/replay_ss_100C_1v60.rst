Replay on the full macro at ss_100C_1v60
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The arcs come from the case replay, which runs the read tables' chain, and the value of an arc at a point is the worst over every bit, word and case, as in the tables. The stages come from one read deck on each netlist. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and a row of stages gives the bit whose error is largest against its bound.

The figures come from ``build/ss_100C_1v60/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (5596 s, 571 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ss_100C_1v60 --constraint-grid kit --results full.json``). This file is written by ``python -m drat.replay``.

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
     - +1.7
     - ``replay0/sense_enable/p0/slew0.02/loadNone``
   * - sense enable rise to dout rise
     - 128
     - 0
     - +0.1
     - ``replay0/sense_to_dout/p1[2]/slew0.15/load0.015``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 1.4589, 1.4604, +1.5, +0.1 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 1.5615, 1.5629, +1.5, +0.1 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 1.4947, 1.4962, +1.5, +0.1 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 1.5480, 1.5495, +1.5, +0.1 %
   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 1.4172, 1.4186, +1.5, +0.1 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 1.5196, 1.5210, +1.5, +0.1 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 1.4529, 1.4543, +1.5, +0.1 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 1.5068, 1.5083, +1.5, +0.1 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 4.2424, 4.2440, +1.7, +0.0 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 4.3446, 4.3461, +1.6, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 4.2781, 4.2797, +1.6, +0.0 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 4.3311, 4.3327, +1.6, +0.0 %
   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 4.4570, 4.4584, +1.4, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 4.5593, 4.5607, +1.4, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 4.4927, 4.4941, +1.4, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 4.5466, 4.5480, +1.4, +0.0 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_to_dout/p0/slew0.02/load0.004``, 6, -1.5895, -1.5896, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.015``, 5, -1.0842, -1.0842, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.06``, 5, 0.1709, 0.1709, +0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.004``, 6, -1.5898, -1.5898, +0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.015``, 5, -1.0844, -1.0844, +0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.06``, 5, 0.1709, 0.1710, +0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.004``, 6, -1.5877, -1.5877, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.015``, 5, -1.0826, -1.0827, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.06``, 5, 0.1712, 0.1712, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.004``, 6, -1.5895, -1.5895, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.015``, 5, -1.0841, -1.0841, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.06``, 5, 0.1709, 0.1709, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.004``, 6, -1.3777, -1.3776, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.015``, 5, -0.8525, -0.8524, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.06``, 5, 0.2185, 0.2186, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.004``, 6, -1.3784, -1.3783, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.015``, 5, -0.8534, -0.8532, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.06``, 5, 0.2183, 0.2183, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.004``, 6, -1.3762, -1.3761, +0.2, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.015``, 5, -0.8513, -0.8512, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.06``, 5, 0.2188, 0.2188, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.004``, 6, -1.3780, -1.3779, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.015``, 5, -0.8531, -0.8529, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.06``, 5, 0.2185, 0.2185, +0.0, +0.0 %

Arcs
----

No arc was compared, because the pending list holds the case replay of this corner: not run yet: the full macro's case replay (the 21-token chain at a 20 ns period in 28 pieces of at most 106 ns, 2,696 ns of simulated time, about 240,000 s of processor time at the 89 s a ns of the one-history replay deck at ss), so drat replay-check compares no read arc at ss
