Replay on the full macro at ff_n40C_1v95
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The arcs come from the case replay, which runs the read tables' chain, and the value of an arc at a point is the worst over every bit, word and case, as in the tables. The stages come from one read deck on each netlist. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and a row of stages gives the bit whose error is largest against its bound.

The figures come from ``build/ff_n40C_1v95/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (7134 s, 573 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ff_n40C_1v95 --constraint-grid full --results full.json``). This file is written by ``python -m drat.replay``.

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
     - +0.9
     - ``replay0/word_line/p1/slew0.02/loadNone``
   * - clock fall to sense enable rise
     - 8
     - 0
     - +1.0
     - ``replay0/sense_enable/p0/slew0.15/loadNone``
   * - sense enable rise to dout rise
     - 128
     - 0
     - +0.1
     - ``replay0/sense_to_dout/p1[2]/slew0.15/load0.015``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 0.7338, 0.7347, +0.9, +0.1 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 0.8800, 0.8809, +0.9, +0.1 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 0.7609, 0.7618, +0.9, +0.1 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 0.8284, 0.8293, +0.9, +0.1 %
   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 0.7106, 0.7115, +0.9, +0.1 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 0.8567, 0.8576, +0.9, +0.1 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 0.7377, 0.7387, +0.9, +0.1 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 0.8043, 0.8052, +0.9, +0.1 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 1.9718, 1.9727, +1.0, +0.0 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 2.1179, 2.1190, +1.0, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 1.9989, 1.9999, +1.0, +0.1 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 2.0663, 2.0674, +1.0, +0.0 %
   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 2.0575, 2.0585, +1.0, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 2.2037, 2.2047, +1.0, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 2.0847, 2.0856, +0.9, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 2.1513, 2.1522, +1.0, +0.0 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_to_dout/p0/slew0.02/load0.004``, 6, -0.5425, -0.5425, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.015``, 5, -0.2835, -0.2835, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.06``, 5, 0.1349, 0.1349, +0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.004``, 6, -0.5424, -0.5424, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.015``, 5, -0.2836, -0.2837, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.06``, 5, 0.1349, 0.1349, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.004``, 6, -0.5425, -0.5425, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.015``, 5, -0.2836, -0.2836, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.06``, 5, 0.1349, 0.1349, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.004``, 6, -0.5424, -0.5425, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.015``, 5, -0.2836, -0.2836, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.06``, 5, 0.1349, 0.1349, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.004``, 6, -0.3511, -0.3511, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.015``, 5, 0.0234, 0.0234, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.06``, 5, 0.1621, 0.1621, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.004``, 6, -0.3510, -0.3510, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.015``, 5, 0.0231, 0.0231, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.06``, 5, 0.1621, 0.1621, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.004``, 6, -0.3512, -0.3511, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.015``, 5, 0.0232, 0.0234, +0.1, +0.6 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.06``, 5, 0.1621, 0.1621, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.004``, 6, -0.3510, -0.3510, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.015``, 5, 0.0232, 0.0232, -0.1, -0.2 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.06``, 5, 0.1621, 0.1621, -0.0, -0.0 %

Arcs
----

No arc was compared, because the pending list holds the case replay of this corner: not run yet: the full macro's case replay (the 17-token chain in 8 pieces of at most 100 ns, 586 ns of simulated time, about 67,000 s of processor time), so drat replay-check compares no read arc at ff
