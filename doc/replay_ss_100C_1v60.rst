Replay on the full macro at ss_100C_1v60
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and it gives the bit whose error is largest against its bound.

The figures come from ``build/ss_100C_1v60/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (5596 s, 571 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ss_100C_1v60 --constraint-grid kit --results full.json``). This file is written by ``python -m drat.replay``.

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
     - +25.2
     - ``replay0/access/p0[3]/slew1.2/load0.015``
   * - dout rise slew (falling_edge rise_transition)
     - 128
     - 20
     - +107.4
     - ``replay0/access_slew/p1[3]/slew0.7/load0.015``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 128
     - 0
     - +20.7
     - ``replay0/release/p1[1]/slew0.7/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 128
     - 20
     - +307.5
     - ``replay0/release_slew/p0[4]/slew0.02/load0.06``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access/p0/slew0.02/load0.004``, 6, 2.6537, 2.6529, -0.8, -0.0 %
   ``replay0/access/p0/slew0.02/load0.015``, 5, 3.1540, 3.1582, +4.3, +0.1 %
   ``replay0/access/p0/slew0.02/load0.06``, 5, 4.4081, 4.4133, +5.2, +0.1 %
   ``replay0/access/p0/slew1.2/load0.004``, 6, 2.7346, 2.7547, +20.1, +0.7 %
   ``replay0/access/p0/slew1.2/load0.015``, 5, 3.2350, 3.2602, +25.2, +0.8 %
   ``replay0/access/p0/slew1.2/load0.06``, 5, 4.4894, 4.5155, +26.1, +0.6 %
   ``replay0/access/p0/slew0.15/load0.004``, 6, 2.6819, 2.6904, +8.5, +0.3 %
   ``replay0/access/p0/slew0.15/load0.015``, 5, 3.1822, 3.1955, +13.3, +0.4 %
   ``replay0/access/p0/slew0.15/load0.06``, 5, 4.4363, 4.4494, +13.0, +0.3 %
   ``replay0/access/p0/slew0.7/load0.004``, 6, 2.7225, 2.7417, +19.2, +0.7 %
   ``replay0/access/p0/slew0.7/load0.015``, 5, 3.2228, 3.2470, +24.2, +0.8 %
   ``replay0/access/p0/slew0.7/load0.06``, 5, 4.4772, 4.5020, +24.8, +0.6 %
   ``replay0/access/p1/slew0.02/load0.004``, 6, 3.0798, 3.0793, -0.5, -0.0 %
   ``replay0/access/p1/slew0.02/load0.015``, 5, 3.6002, 3.6045, +4.4, +0.1 %
   ``replay0/access/p1/slew0.02/load0.06``, 5, 4.6768, 4.6755, -1.3, -0.0 %
   ``replay0/access/p1/slew1.2/load0.004``, 6, 3.1608, 3.1809, +20.1, +0.6 %
   ``replay0/access/p1/slew1.2/load0.015``, 5, 3.6812, 3.7060, +24.7, +0.7 %
   ``replay0/access/p1/slew1.2/load0.06``, 5, 4.7583, 4.7776, +19.4, +0.4 %
   ``replay0/access/p1/slew0.15/load0.004``, 6, 3.1079, 3.1165, +8.6, +0.3 %
   ``replay0/access/p1/slew0.15/load0.015``, 5, 3.6282, 3.6414, +13.2, +0.4 %
   ``replay0/access/p1/slew0.15/load0.06``, 5, 4.7050, 4.7115, +6.5, +0.1 %
   ``replay0/access/p1/slew0.7/load0.004``, 6, 3.1486, 3.1685, +20.0, +0.6 %
   ``replay0/access/p1/slew0.7/load0.015``, 5, 3.6689, 3.6935, +24.6, +0.7 %
   ``replay0/access/p1/slew0.7/load0.06``, 5, 4.7460, 4.7651, +19.1, +0.4 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access_slew/p0/slew0.02/load0.004``, 6, 0.7676, 0.7750, +7.5, +1.0 %
   ``replay0/access_slew/p0/slew0.02/load0.015``, 5, 1.4612, 1.4900, +28.8, +2.0 %
   ``replay0/access_slew/p0/slew0.02/load0.06``, 5, 2.0569, 2.0540, -2.9, -0.1 %
   ``replay0/access_slew/p0/slew1.2/load0.004``, 6, 0.7674, 0.7750, +7.5, +1.0 %
   ``replay0/access_slew/p0/slew1.2/load0.015``, 5, 1.4612, 1.4899, +28.7, +2.0 %
   ``replay0/access_slew/p0/slew1.2/load0.06``, 5, 2.0572, 2.0543, -2.9, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.004``, 6, 0.7675, 0.7753, +7.8, +1.0 %
   ``replay0/access_slew/p0/slew0.15/load0.015``, 5, 1.4612, 1.4902, +29.0, +2.0 %
   ``replay0/access_slew/p0/slew0.15/load0.06``, 5, 2.0569, 2.0528, -4.1, -0.2 %
   ``replay0/access_slew/p0/slew0.7/load0.004``, 6, 0.7674, 0.7750, +7.6, +1.0 %
   ``replay0/access_slew/p0/slew0.7/load0.015``, 5, 1.4612, 1.4899, +28.8, +2.0 %
   ``replay0/access_slew/p0/slew0.7/load0.06``, 5, 2.0572, 2.0539, -3.3, -0.2 %
   ``replay0/access_slew/p1/slew0.02/load0.004``, 6, 0.8408, 0.8482, +7.4, +0.9 %
   ``replay0/access_slew/p1/slew0.02/load0.015``, 5, 1.5961, 1.7011, +105.0, +6.6 % (over bound)
   ``replay0/access_slew/p1/slew0.02/load0.06``, 5, 1.8953, 1.8915, -3.8, -0.2 %
   ``replay0/access_slew/p1/slew1.2/load0.004``, 6, 0.8405, 0.8473, +6.8, +0.8 %
   ``replay0/access_slew/p1/slew1.2/load0.015``, 5, 1.5942, 1.7008, +106.6, +6.7 % (over bound)
   ``replay0/access_slew/p1/slew1.2/load0.06``, 5, 1.8956, 1.8918, -3.8, -0.2 %
   ``replay0/access_slew/p1/slew0.15/load0.004``, 6, 0.8402, 0.8483, +8.1, +1.0 %
   ``replay0/access_slew/p1/slew0.15/load0.015``, 5, 1.5937, 1.7007, +107.0, +6.7 % (over bound)
   ``replay0/access_slew/p1/slew0.15/load0.06``, 5, 1.8953, 1.8906, -4.8, -0.3 %
   ``replay0/access_slew/p1/slew0.7/load0.004``, 6, 0.8403, 0.8473, +6.9, +0.8 %
   ``replay0/access_slew/p1/slew0.7/load0.015``, 5, 1.5936, 1.7010, +107.4, +6.7 % (over bound)
   ``replay0/access_slew/p1/slew0.7/load0.06``, 5, 1.8955, 1.8917, -3.8, -0.2 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release/p0/slew0.02/load0.004``, 6, 3.3740, 3.3746, +0.6, +0.0 %
   ``replay0/release/p0/slew0.02/load0.015``, 5, 3.8468, 3.8489, +2.1, +0.1 %
   ``replay0/release/p0/slew0.02/load0.06``, 5, 5.2961, 5.3073, +11.3, +0.2 %
   ``replay0/release/p0/slew1.2/load0.004``, 6, 3.6201, 3.6417, +21.5, +0.6 %
   ``replay0/release/p0/slew1.2/load0.015``, 5, 4.0937, 4.1167, +23.0, +0.6 %
   ``replay0/release/p0/slew1.2/load0.06``, 5, 5.5456, 5.5766, +31.1, +0.6 %
   ``replay0/release/p0/slew0.15/load0.004``, 6, 3.4136, 3.4185, +4.9, +0.1 %
   ``replay0/release/p0/slew0.15/load0.015``, 5, 3.8865, 3.8928, +6.3, +0.2 %
   ``replay0/release/p0/slew0.15/load0.06``, 5, 5.3358, 5.3514, +15.5, +0.3 %
   ``replay0/release/p0/slew0.7/load0.004``, 6, 3.5319, 3.5528, +20.9, +0.6 %
   ``replay0/release/p0/slew0.7/load0.015``, 5, 4.0052, 4.0275, +22.4, +0.6 %
   ``replay0/release/p0/slew0.7/load0.06``, 5, 5.4557, 5.4868, +31.1, +0.6 %
   ``replay0/release/p1/slew0.02/load0.004``, 6, 3.2201, 3.2227, +2.6, +0.1 %
   ``replay0/release/p1/slew0.02/load0.015``, 5, 3.6846, 3.6884, +3.8, +0.1 %
   ``replay0/release/p1/slew0.02/load0.06``, 5, 5.1001, 5.1141, +14.0, +0.3 %
   ``replay0/release/p1/slew1.2/load0.004``, 6, 3.4739, 3.4933, +19.4, +0.6 %
   ``replay0/release/p1/slew1.2/load0.015``, 5, 3.9388, 3.9593, +20.6, +0.5 %
   ``replay0/release/p1/slew1.2/load0.06``, 5, 5.3557, 5.3857, +30.0, +0.6 %
   ``replay0/release/p1/slew0.15/load0.004``, 6, 3.2581, 3.2671, +9.0, +0.3 %
   ``replay0/release/p1/slew0.15/load0.015``, 5, 3.7226, 3.7328, +10.2, +0.3 %
   ``replay0/release/p1/slew0.15/load0.06``, 5, 5.1381, 5.1585, +20.4, +0.4 %
   ``replay0/release/p1/slew0.7/load0.004``, 6, 3.3810, 3.4017, +20.7, +0.6 %
   ``replay0/release/p1/slew0.7/load0.015``, 5, 3.8457, 3.8676, +21.9, +0.6 %
   ``replay0/release/p1/slew0.7/load0.06``, 5, 5.2620, 5.2936, +31.6, +0.6 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release_slew/p0/slew0.02/load0.004``, 6, 0.7831, 0.7849, +1.8, +0.2 %
   ``replay0/release_slew/p0/slew0.02/load0.015``, 5, 1.4824, 1.4870, +4.5, +0.3 %
   ``replay0/release_slew/p0/slew0.02/load0.06``, 5, 3.5506, 3.8581, +307.5, +8.7 % (over bound)
   ``replay0/release_slew/p0/slew1.2/load0.004``, 6, 0.7839, 0.7857, +1.8, +0.2 %
   ``replay0/release_slew/p0/slew1.2/load0.015``, 5, 1.4844, 1.4890, +4.6, +0.3 %
   ``replay0/release_slew/p0/slew1.2/load0.06``, 5, 3.5721, 3.6908, +118.6, +3.3 %
   ``replay0/release_slew/p0/slew0.15/load0.004``, 6, 0.7832, 0.7849, +1.7, +0.2 %
   ``replay0/release_slew/p0/slew0.15/load0.015``, 5, 1.4826, 1.4871, +4.4, +0.3 %
   ``replay0/release_slew/p0/slew0.15/load0.06``, 5, 3.5748, 3.8356, +260.8, +7.3 % (over bound)
   ``replay0/release_slew/p0/slew0.7/load0.004``, 6, 0.7835, 0.7853, +1.8, +0.2 %
   ``replay0/release_slew/p0/slew0.7/load0.015``, 5, 1.4835, 1.4880, +4.5, +0.3 %
   ``replay0/release_slew/p0/slew0.7/load0.06``, 5, 3.5930, 3.7272, +134.2, +3.7 %
   ``replay0/release_slew/p1/slew0.02/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew0.02/load0.015``, 5, 1.4625, 1.4666, +4.0, +0.3 %
   ``replay0/release_slew/p1/slew0.02/load0.06``, 5, 3.5222, 3.6686, +146.5, +4.2 %
   ``replay0/release_slew/p1/slew1.2/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew1.2/load0.015``, 5, 1.4629, 1.4668, +3.9, +0.3 %
   ``replay0/release_slew/p1/slew1.2/load0.06``, 5, 3.4941, 3.7308, +236.7, +6.8 % (over bound)
   ``replay0/release_slew/p1/slew0.15/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew0.15/load0.015``, 5, 1.4625, 1.4664, +3.9, +0.3 %
   ``replay0/release_slew/p1/slew0.15/load0.06``, 5, 3.5169, 3.6717, +154.8, +4.4 %
   ``replay0/release_slew/p1/slew0.7/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew0.7/load0.015``, 5, 1.4627, 1.4666, +3.9, +0.3 %
   ``replay0/release_slew/p1/slew0.7/load0.06``, 5, 3.5012, 3.7013, +200.1, +5.7 % (over bound)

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
