Replay on the full macro at tt_025C_1v80
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The arcs come from the case replay, which runs the read tables' chain, and the value of an arc at a point is the worst over every bit, word and case, as in the tables. The stages come from one read deck on each netlist. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and a row of stages gives the bit whose error is largest against its bound.

The figures come from ``build/tt_025C_1v80/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (6919 s, 573 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v80 --constraint-grid kit --results full.json``). This file is written by ``python -m drat.replay``.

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
     - +1.1
     - ``replay0/word_line/p1/slew0.02/loadNone``
   * - clock fall to sense enable rise
     - 8
     - 0
     - +1.3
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

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 0.9710, 0.9722, +1.1, +0.1 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 1.0844, 1.0855, +1.1, +0.1 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 1.0017, 1.0029, +1.1, +0.1 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 1.0550, 1.0561, +1.1, +0.1 %
   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 0.9413, 0.9425, +1.1, +0.1 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 1.0552, 1.0563, +1.1, +0.1 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 0.9722, 0.9733, +1.2, +0.1 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 1.0250, 1.0261, +1.1, +0.1 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 2.6880, 2.6892, +1.3, +0.0 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 2.8013, 2.8025, +1.3, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 2.7187, 2.7199, +1.3, +0.0 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 2.7719, 2.7732, +1.3, +0.0 %
   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 2.8129, 2.8141, +1.2, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 2.9269, 2.9280, +1.2, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 2.8438, 2.8450, +1.2, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 2.8966, 2.8978, +1.2, +0.0 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_to_dout/p0/slew0.02/load0.004``, 6, -0.9061, -0.9062, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.015``, 5, -0.4984, -0.4985, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.06``, 5, 0.1641, 0.1641, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.004``, 6, -0.9065, -0.9065, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.015``, 5, -0.4987, -0.4987, -0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.06``, 5, 0.1641, 0.1641, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.004``, 6, -0.9060, -0.9061, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.015``, 5, -0.4983, -0.4984, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.06``, 5, 0.1642, 0.1642, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.004``, 6, -0.9063, -0.9064, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.015``, 5, -0.4986, -0.4986, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.06``, 5, 0.1641, 0.1641, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.004``, 6, -0.7272, -0.7272, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.015``, 5, -0.3209, -0.3209, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.06``, 5, 0.1927, 0.1927, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.004``, 6, -0.7273, -0.7273, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.015``, 5, -0.3209, -0.3210, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.06``, 5, 0.1927, 0.1927, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.004``, 6, -0.7272, -0.7271, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.015``, 5, -0.3209, -0.3208, +0.1, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.06``, 5, 0.1927, 0.1927, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.004``, 6, -0.7272, -0.7272, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.015``, 5, -0.3208, -0.3208, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.06``, 5, 0.1927, 0.1927, +0.0, +0.0 %

Arcs
----

No arc was compared, because the pending list holds the case replay of this corner: not run yet: the full macro's case replay under the read tables' rule (drat replay --netlist full --cases, the corner's 17-token chain at the four replay clock slews in 12 pieces of at most 106 ns, 990 ns of simulated time, about 109,000 s of processor time at the 110 s a ns of the full macro's one-history replay deck at tt), so drat replay-check compares no read arc at tt; the earlier replay of one read history is no comparison for tables over the carried cases
