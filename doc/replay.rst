Replay on the full macro at tt_025C_1v80
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and it gives the bit whose error is largest against its bound.

The figures come from ``build/tt_025C_1v80/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (6919 s, 573 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v80 --constraint-grid kit --results full.json``). This file is written by ``python -m drat.replay``.

Arcs left out
-------------

The library of this corner is written without the arcs dout0/falling_edge, dout0/rising_edge, dout1/falling_edge, dout1/rising_edge, which stand on the pending list. Their reference below is the table that DRAT measured and left out, and a point over its bound fails nothing.

.. list-table::
   :header-rows: 1

   * - class
     - points
     - over bound
     - worst error (ps)
     - worst point
   * - clock fall to dout rise (falling_edge cell_rise)
     - 128
     - 0
     - +10.8
     - ``replay0/access/p0[3]/slew0.7/load0.015``
   * - dout rise slew (falling_edge rise_transition)
     - 128
     - 0
     - -35.7
     - ``replay0/access_slew/p0[1]/slew1.2/load0.004``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 128
     - 0
     - -55.1
     - ``replay0/release/p1[0]/slew0.15/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 128
     - 0
     - -1.6
     - ``replay0/release_slew/p1[0]/slew0.15/load0.004``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access/p0/slew0.02/load0.004``, 6, 1.7839, 1.7818, -2.1, -0.1 %
   ``replay0/access/p0/slew0.02/load0.015``, 5, 2.1887, 2.1895, +0.8, +0.0 %
   ``replay0/access/p0/slew0.02/load0.06``, 5, 2.8548, 2.8521, -2.7, -0.1 %
   ``replay0/access/p0/slew1.2/load0.004``, 6, 1.8879, 1.8948, +6.9, +0.4 %
   ``replay0/access/p0/slew1.2/load0.015``, 5, 2.2927, 2.3026, +9.9, +0.4 %
   ``replay0/access/p0/slew1.2/load0.06``, 5, 2.9589, 2.9654, +6.5, +0.2 %
   ``replay0/access/p0/slew0.15/load0.004``, 6, 1.8081, 1.8127, +4.6, +0.3 %
   ``replay0/access/p0/slew0.15/load0.015``, 5, 2.2129, 2.2203, +7.5, +0.3 %
   ``replay0/access/p0/slew0.15/load0.06``, 5, 2.8790, 2.8828, +3.8, +0.1 %
   ``replay0/access/p0/slew0.7/load0.004``, 6, 1.8578, 1.8656, +7.8, +0.4 %
   ``replay0/access/p0/slew0.7/load0.015``, 5, 2.2626, 2.2733, +10.8, +0.5 %
   ``replay0/access/p0/slew0.7/load0.06``, 5, 2.9288, 2.9360, +7.2, +0.2 %
   ``replay0/access/p1/slew0.02/load0.004``, 6, 2.0886, 2.0857, -2.9, -0.1 %
   ``replay0/access/p1/slew0.02/load0.015``, 5, 2.4950, 2.4920, -3.0, -0.1 %
   ``replay0/access/p1/slew0.02/load0.06``, 5, 3.0082, 3.0056, -2.6, -0.1 %
   ``replay0/access/p1/slew1.2/load0.004``, 6, 2.1927, 2.1995, +6.9, +0.3 %
   ``replay0/access/p1/slew1.2/load0.015``, 5, 2.5991, 2.6059, +6.9, +0.3 %
   ``replay0/access/p1/slew1.2/load0.06``, 5, 3.1125, 3.1196, +7.1, +0.2 %
   ``replay0/access/p1/slew0.15/load0.004``, 6, 2.1129, 2.1166, +3.7, +0.2 %
   ``replay0/access/p1/slew0.15/load0.015``, 5, 2.5193, 2.5229, +3.6, +0.1 %
   ``replay0/access/p1/slew0.15/load0.06``, 5, 3.0325, 3.0365, +4.0, +0.1 %
   ``replay0/access/p1/slew0.7/load0.004``, 6, 2.1626, 2.1694, +6.8, +0.3 %
   ``replay0/access/p1/slew0.7/load0.015``, 5, 2.5690, 2.5758, +6.8, +0.3 %
   ``replay0/access/p1/slew0.7/load0.06``, 5, 3.0823, 3.0893, +7.0, +0.2 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access_slew/p0/slew0.02/load0.004``, 6, 0.9234, 0.8878, -35.6, -3.9 %
   ``replay0/access_slew/p0/slew0.02/load0.015``, 5, 1.2389, 1.2376, -1.3, -0.1 %
   ``replay0/access_slew/p0/slew0.02/load0.06``, 5, 1.3795, 1.3781, -1.4, -0.1 %
   ``replay0/access_slew/p0/slew1.2/load0.004``, 6, 0.9234, 0.8877, -35.7, -3.9 %
   ``replay0/access_slew/p0/slew1.2/load0.015``, 5, 1.2390, 1.2378, -1.2, -0.1 %
   ``replay0/access_slew/p0/slew1.2/load0.06``, 5, 1.3796, 1.3783, -1.3, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.004``, 6, 0.9234, 0.8879, -35.5, -3.8 %
   ``replay0/access_slew/p0/slew0.15/load0.015``, 5, 1.2390, 1.2375, -1.5, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.06``, 5, 1.3796, 1.3780, -1.6, -0.1 %
   ``replay0/access_slew/p0/slew0.7/load0.004``, 6, 0.9234, 0.8877, -35.6, -3.9 %
   ``replay0/access_slew/p0/slew0.7/load0.015``, 5, 1.2391, 1.2377, -1.4, -0.1 %
   ``replay0/access_slew/p0/slew0.7/load0.06``, 5, 1.3796, 1.3782, -1.4, -0.1 %
   ``replay0/access_slew/p1/slew0.02/load0.004``, 6, 1.1539, 1.1535, -0.4, -0.0 %
   ``replay0/access_slew/p1/slew0.02/load0.015``, 5, 1.1342, 1.1327, -1.5, -0.1 %
   ``replay0/access_slew/p1/slew0.02/load0.06``, 5, 1.2631, 1.2610, -2.1, -0.2 %
   ``replay0/access_slew/p1/slew1.2/load0.004``, 6, 1.1541, 1.1536, -0.5, -0.0 %
   ``replay0/access_slew/p1/slew1.2/load0.015``, 5, 1.1344, 1.1329, -1.5, -0.1 %
   ``replay0/access_slew/p1/slew1.2/load0.06``, 5, 1.2633, 1.2610, -2.3, -0.2 %
   ``replay0/access_slew/p1/slew0.15/load0.004``, 6, 1.1539, 1.1534, -0.5, -0.0 %
   ``replay0/access_slew/p1/slew0.15/load0.015``, 5, 1.1342, 1.1327, -1.5, -0.1 %
   ``replay0/access_slew/p1/slew0.15/load0.06``, 5, 1.2631, 1.2609, -2.1, -0.2 %
   ``replay0/access_slew/p1/slew0.7/load0.004``, 6, 1.1540, 1.1535, -0.5, -0.0 %
   ``replay0/access_slew/p1/slew0.7/load0.015``, 5, 1.1343, 1.1327, -1.6, -0.1 %
   ``replay0/access_slew/p1/slew0.7/load0.06``, 5, 1.2632, 1.2609, -2.3, -0.2 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release/p0/slew0.02/load0.004``, 6, 1.8936, 1.8841, -9.5, -0.5 %
   ``replay0/release/p0/slew0.02/load0.015``, 5, 2.0826, 2.0735, -9.2, -0.4 %
   ``replay0/release/p0/slew0.02/load0.06``, 5, 2.6820, 2.6746, -7.4, -0.3 %
   ``replay0/release/p0/slew1.2/load0.004``, 6, 1.9700, 1.9929, +22.8, +1.2 %
   ``replay0/release/p0/slew1.2/load0.015``, 5, 2.1590, 2.1814, +22.4, +1.0 %
   ``replay0/release/p0/slew1.2/load0.06``, 5, 2.7584, 2.7838, +25.4, +0.9 %
   ``replay0/release/p0/slew0.15/load0.004``, 6, 1.9268, 1.9097, -17.1, -0.9 %
   ``replay0/release/p0/slew0.15/load0.015``, 5, 2.1154, 2.0991, -16.3, -0.8 %
   ``replay0/release/p0/slew0.15/load0.06``, 5, 2.7154, 2.7002, -15.2, -0.6 %
   ``replay0/release/p0/slew0.7/load0.004``, 6, 1.9576, 1.9726, +15.1, +0.8 %
   ``replay0/release/p0/slew0.7/load0.015``, 5, 2.1463, 2.1612, +14.8, +0.7 %
   ``replay0/release/p0/slew0.7/load0.06``, 5, 2.7461, 2.7636, +17.5, +0.6 %
   ``replay0/release/p1/slew0.02/load0.004``, 6, 1.7749, 1.7491, -25.8, -1.5 %
   ``replay0/release/p1/slew0.02/load0.015``, 5, 1.9649, 1.9392, -25.7, -1.3 %
   ``replay0/release/p1/slew0.02/load0.06``, 5, 2.5658, 2.5421, -23.7, -0.9 %
   ``replay0/release/p1/slew1.2/load0.004``, 6, 1.8531, 1.8964, +43.3, +2.3 %
   ``replay0/release/p1/slew1.2/load0.015``, 5, 2.0431, 2.0869, +43.8, +2.1 %
   ``replay0/release/p1/slew1.2/load0.06``, 5, 2.6440, 2.6900, +46.0, +1.7 %
   ``replay0/release/p1/slew0.15/load0.004``, 6, 1.8299, 1.7748, -55.1, -3.0 %
   ``replay0/release/p1/slew0.15/load0.015``, 5, 2.0200, 1.9648, -55.2, -2.7 %
   ``replay0/release/p1/slew0.15/load0.06``, 5, 2.6211, 2.5677, -53.3, -2.0 %
   ``replay0/release/p1/slew0.7/load0.004``, 6, 1.8518, 1.8763, +24.6, +1.3 %
   ``replay0/release/p1/slew0.7/load0.015``, 5, 2.0418, 2.0668, +24.9, +1.2 %
   ``replay0/release/p1/slew0.7/load0.06``, 5, 2.6428, 2.6699, +27.1, +1.0 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release_slew/p0/slew0.02/load0.004``, 6, 0.2895, 0.2904, +0.9, +0.3 %
   ``replay0/release_slew/p0/slew0.02/load0.015``, 5, 0.5498, 0.5503, +0.5, +0.1 %
   ``replay0/release_slew/p0/slew0.02/load0.06``, 5, 1.5252, 1.5281, +2.9, +0.2 %
   ``replay0/release_slew/p0/slew1.2/load0.004``, 6, 0.2894, 0.2893, -0.2, -0.1 %
   ``replay0/release_slew/p0/slew1.2/load0.015``, 5, 0.5498, 0.5504, +0.6, +0.1 %
   ``replay0/release_slew/p0/slew1.2/load0.06``, 5, 1.5253, 1.5305, +5.1, +0.3 %
   ``replay0/release_slew/p0/slew0.15/load0.004``, 6, 0.2890, 0.2903, +1.3, +0.5 %
   ``replay0/release_slew/p0/slew0.15/load0.015``, 5, 0.5498, 0.5503, +0.5, +0.1 %
   ``replay0/release_slew/p0/slew0.15/load0.06``, 5, 1.5266, 1.5281, +1.5, +0.1 %
   ``replay0/release_slew/p0/slew0.7/load0.004``, 6, 0.2892, 0.2893, +0.1, +0.0 %
   ``replay0/release_slew/p0/slew0.7/load0.015``, 5, 0.5498, 0.5504, +0.6, +0.1 %
   ``replay0/release_slew/p0/slew0.7/load0.06``, 5, 1.5260, 1.5305, +4.5, +0.3 %
   ``replay0/release_slew/p1/slew0.02/load0.004``, 6, 0.2856, 0.2850, -0.6, -0.2 %
   ``replay0/release_slew/p1/slew0.02/load0.015``, 5, 0.5514, 0.5514, +0.1, +0.0 %
   ``replay0/release_slew/p1/slew0.02/load0.06``, 5, 1.5191, 1.5222, +3.1, +0.2 %
   ``replay0/release_slew/p1/slew1.2/load0.004``, 6, 0.2857, 0.2872, +1.5, +0.5 %
   ``replay0/release_slew/p1/slew1.2/load0.015``, 5, 0.5514, 0.5527, +1.3, +0.2 %
   ``replay0/release_slew/p1/slew1.2/load0.06``, 5, 1.5192, 1.5248, +5.6, +0.4 %
   ``replay0/release_slew/p1/slew0.15/load0.004``, 6, 0.2868, 0.2852, -1.6, -0.6 %
   ``replay0/release_slew/p1/slew0.15/load0.015``, 5, 0.5521, 0.5514, -0.7, -0.1 %
   ``replay0/release_slew/p1/slew0.15/load0.06``, 5, 1.5205, 1.5222, +1.6, +0.1 %
   ``replay0/release_slew/p1/slew0.7/load0.004``, 6, 0.2863, 0.2871, +0.9, +0.3 %
   ``replay0/release_slew/p1/slew0.7/load0.015``, 5, 0.5518, 0.5527, +0.9, +0.2 %
   ``replay0/release_slew/p1/slew0.7/load0.06``, 5, 1.5199, 1.5247, +4.8, +0.3 %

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
