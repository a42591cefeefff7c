Replay on the full macro at ss_100C_1v60
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and it gives the bit whose error is largest against its bound.

The figures come from ``build/ss_100C_1v60/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (5596 s, 571 MB)). This file is written by ``python -m drat.replay``.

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
     - +26.7
     - ``replay0/access/p0[3]/slew1.2/load0.015``
   * - dout rise slew (falling_edge rise_transition)
     - 128
     - 20
     - +107.7
     - ``replay0/access_slew/p1[3]/slew0.7/load0.015``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 128
     - 0
     - +20.5
     - ``replay0/release/p1[1]/slew0.7/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 128
     - 20
     - +307.1
     - ``replay0/release_slew/p0[4]/slew0.02/load0.06``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access/p0/slew0.02/load0.004``, 6, 2.6522, 2.6529, +0.7, +0.0 %
   ``replay0/access/p0/slew0.02/load0.015``, 5, 3.1524, 3.1582, +5.8, +0.2 %
   ``replay0/access/p0/slew0.02/load0.06``, 5, 4.4067, 4.4133, +6.6, +0.2 %
   ``replay0/access/p0/slew1.2/load0.004``, 6, 2.7332, 2.7547, +21.6, +0.8 %
   ``replay0/access/p0/slew1.2/load0.015``, 5, 3.2335, 3.2602, +26.7, +0.8 %
   ``replay0/access/p0/slew1.2/load0.06``, 5, 4.4880, 4.5155, +27.5, +0.6 %
   ``replay0/access/p0/slew0.15/load0.004``, 6, 2.6804, 2.6904, +10.0, +0.4 %
   ``replay0/access/p0/slew0.15/load0.015``, 5, 3.1807, 3.1955, +14.8, +0.5 %
   ``replay0/access/p0/slew0.15/load0.06``, 5, 4.4349, 4.4494, +14.4, +0.3 %
   ``replay0/access/p0/slew0.7/load0.004``, 6, 2.7210, 2.7417, +20.6, +0.8 %
   ``replay0/access/p0/slew0.7/load0.015``, 5, 3.2213, 3.2470, +25.7, +0.8 %
   ``replay0/access/p0/slew0.7/load0.06``, 5, 4.4758, 4.5020, +26.2, +0.6 %
   ``replay0/access/p1/slew0.02/load0.004``, 6, 3.0783, 3.0793, +1.0, +0.0 %
   ``replay0/access/p1/slew0.02/load0.015``, 5, 3.5987, 3.6045, +5.8, +0.2 %
   ``replay0/access/p1/slew0.02/load0.06``, 5, 4.6755, 4.6755, +0.1, +0.0 %
   ``replay0/access/p1/slew1.2/load0.004``, 6, 3.1593, 3.1809, +21.6, +0.7 %
   ``replay0/access/p1/slew1.2/load0.015``, 5, 3.6798, 3.7060, +26.2, +0.7 %
   ``replay0/access/p1/slew1.2/load0.06``, 5, 4.7569, 4.7776, +20.7, +0.4 %
   ``replay0/access/p1/slew0.15/load0.004``, 6, 3.1065, 3.1165, +10.0, +0.3 %
   ``replay0/access/p1/slew0.15/load0.015``, 5, 3.6267, 3.6414, +14.7, +0.4 %
   ``replay0/access/p1/slew0.15/load0.06``, 5, 4.7036, 4.7115, +7.9, +0.2 %
   ``replay0/access/p1/slew0.7/load0.004``, 6, 3.1471, 3.1685, +21.4, +0.7 %
   ``replay0/access/p1/slew0.7/load0.015``, 5, 3.6675, 3.6935, +26.0, +0.7 %
   ``replay0/access/p1/slew0.7/load0.06``, 5, 4.7446, 4.7651, +20.5, +0.4 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access_slew/p0/slew0.02/load0.004``, 6, 0.7676, 0.7750, +7.5, +1.0 %
   ``replay0/access_slew/p0/slew0.02/load0.015``, 5, 1.4612, 1.4900, +28.7, +2.0 %
   ``replay0/access_slew/p0/slew0.02/load0.06``, 5, 2.0570, 2.0540, -3.0, -0.1 %
   ``replay0/access_slew/p0/slew1.2/load0.004``, 6, 0.7675, 0.7750, +7.5, +1.0 %
   ``replay0/access_slew/p0/slew1.2/load0.015``, 5, 1.4612, 1.4899, +28.7, +2.0 %
   ``replay0/access_slew/p0/slew1.2/load0.06``, 5, 2.0573, 2.0543, -3.0, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.004``, 6, 0.7675, 0.7753, +7.8, +1.0 %
   ``replay0/access_slew/p0/slew0.15/load0.015``, 5, 1.4612, 1.4902, +29.0, +2.0 %
   ``replay0/access_slew/p0/slew0.15/load0.06``, 5, 2.0570, 2.0528, -4.2, -0.2 %
   ``replay0/access_slew/p0/slew0.7/load0.004``, 6, 0.7675, 0.7750, +7.5, +1.0 %
   ``replay0/access_slew/p0/slew0.7/load0.015``, 5, 1.4612, 1.4899, +28.8, +2.0 %
   ``replay0/access_slew/p0/slew0.7/load0.06``, 5, 2.0572, 2.0539, -3.3, -0.2 %
   ``replay0/access_slew/p1/slew0.02/load0.004``, 6, 0.8408, 0.8482, +7.4, +0.9 %
   ``replay0/access_slew/p1/slew0.02/load0.015``, 5, 1.5956, 1.7011, +105.5, +6.6 % (over bound)
   ``replay0/access_slew/p1/slew0.02/load0.06``, 5, 1.8954, 1.8915, -3.9, -0.2 %
   ``replay0/access_slew/p1/slew1.2/load0.004``, 6, 0.8406, 0.8473, +6.7, +0.8 %
   ``replay0/access_slew/p1/slew1.2/load0.015``, 5, 1.5940, 1.7008, +106.8, +6.7 % (over bound)
   ``replay0/access_slew/p1/slew1.2/load0.06``, 5, 1.8957, 1.8918, -3.8, -0.2 %
   ``replay0/access_slew/p1/slew0.15/load0.004``, 6, 0.8402, 0.8483, +8.1, +1.0 %
   ``replay0/access_slew/p1/slew0.15/load0.015``, 5, 1.5934, 1.7007, +107.3, +6.7 % (over bound)
   ``replay0/access_slew/p1/slew0.15/load0.06``, 5, 1.8954, 1.8906, -4.8, -0.3 %
   ``replay0/access_slew/p1/slew0.7/load0.004``, 6, 0.8404, 0.8473, +6.9, +0.8 %
   ``replay0/access_slew/p1/slew0.7/load0.015``, 5, 1.5933, 1.7010, +107.7, +6.8 % (over bound)
   ``replay0/access_slew/p1/slew0.7/load0.06``, 5, 1.8956, 1.8917, -3.9, -0.2 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release/p0/slew0.02/load0.004``, 6, 3.3741, 3.3746, +0.5, +0.0 %
   ``replay0/release/p0/slew0.02/load0.015``, 5, 3.8470, 3.8489, +1.9, +0.0 %
   ``replay0/release/p0/slew0.02/load0.06``, 5, 5.2964, 5.3073, +11.0, +0.2 %
   ``replay0/release/p0/slew1.2/load0.004``, 6, 3.6203, 3.6417, +21.4, +0.6 %
   ``replay0/release/p0/slew1.2/load0.015``, 5, 4.0939, 4.1167, +22.8, +0.6 %
   ``replay0/release/p0/slew1.2/load0.06``, 5, 5.5458, 5.5766, +30.8, +0.6 %
   ``replay0/release/p0/slew0.15/load0.004``, 6, 3.4138, 3.4185, +4.7, +0.1 %
   ``replay0/release/p0/slew0.15/load0.015``, 5, 3.8867, 3.8928, +6.1, +0.2 %
   ``replay0/release/p0/slew0.15/load0.06``, 5, 5.3361, 5.3514, +15.2, +0.3 %
   ``replay0/release/p0/slew0.7/load0.004``, 6, 3.5320, 3.5528, +20.8, +0.6 %
   ``replay0/release/p0/slew0.7/load0.015``, 5, 4.0054, 4.0275, +22.2, +0.6 %
   ``replay0/release/p0/slew0.7/load0.06``, 5, 5.4560, 5.4868, +30.8, +0.6 %
   ``replay0/release/p1/slew0.02/load0.004``, 6, 3.2203, 3.2227, +2.4, +0.1 %
   ``replay0/release/p1/slew0.02/load0.015``, 5, 3.6849, 3.6884, +3.6, +0.1 %
   ``replay0/release/p1/slew0.02/load0.06``, 5, 5.1004, 5.1141, +13.7, +0.3 %
   ``replay0/release/p1/slew1.2/load0.004``, 6, 3.4741, 3.4933, +19.2, +0.6 %
   ``replay0/release/p1/slew1.2/load0.015``, 5, 3.9390, 3.9593, +20.3, +0.5 %
   ``replay0/release/p1/slew1.2/load0.06``, 5, 5.3559, 5.3857, +29.7, +0.6 %
   ``replay0/release/p1/slew0.15/load0.004``, 6, 3.2583, 3.2671, +8.7, +0.3 %
   ``replay0/release/p1/slew0.15/load0.015``, 5, 3.7228, 3.7328, +10.0, +0.3 %
   ``replay0/release/p1/slew0.15/load0.06``, 5, 5.1384, 5.1585, +20.1, +0.4 %
   ``replay0/release/p1/slew0.7/load0.004``, 6, 3.3813, 3.4017, +20.5, +0.6 %
   ``replay0/release/p1/slew0.7/load0.015``, 5, 3.8459, 3.8676, +21.7, +0.6 %
   ``replay0/release/p1/slew0.7/load0.06``, 5, 5.2622, 5.2936, +31.4, +0.6 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release_slew/p0/slew0.02/load0.004``, 6, 0.7832, 0.7849, +1.7, +0.2 %
   ``replay0/release_slew/p0/slew0.02/load0.015``, 5, 1.4825, 1.4870, +4.4, +0.3 %
   ``replay0/release_slew/p0/slew0.02/load0.06``, 5, 3.5510, 3.8581, +307.1, +8.6 % (over bound)
   ``replay0/release_slew/p0/slew1.2/load0.004``, 6, 0.7840, 0.7857, +1.8, +0.2 %
   ``replay0/release_slew/p0/slew1.2/load0.015``, 5, 1.4846, 1.4890, +4.4, +0.3 %
   ``replay0/release_slew/p0/slew1.2/load0.06``, 5, 3.5723, 3.6908, +118.5, +3.3 %
   ``replay0/release_slew/p0/slew0.15/load0.004``, 6, 0.7832, 0.7849, +1.7, +0.2 %
   ``replay0/release_slew/p0/slew0.15/load0.015``, 5, 1.4827, 1.4871, +4.3, +0.3 %
   ``replay0/release_slew/p0/slew0.15/load0.06``, 5, 3.5755, 3.8356, +260.2, +7.3 % (over bound)
   ``replay0/release_slew/p0/slew0.7/load0.004``, 6, 0.7836, 0.7853, +1.7, +0.2 %
   ``replay0/release_slew/p0/slew0.7/load0.015``, 5, 1.4836, 1.4880, +4.4, +0.3 %
   ``replay0/release_slew/p0/slew0.7/load0.06``, 5, 3.5937, 3.7272, +133.6, +3.7 %
   ``replay0/release_slew/p1/slew0.02/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew0.02/load0.015``, 5, 1.4626, 1.4666, +4.0, +0.3 %
   ``replay0/release_slew/p1/slew0.02/load0.06``, 5, 3.5220, 3.6686, +146.6, +4.2 %
   ``replay0/release_slew/p1/slew1.2/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew1.2/load0.015``, 5, 1.4629, 1.4668, +3.8, +0.3 %
   ``replay0/release_slew/p1/slew1.2/load0.06``, 5, 3.4940, 3.7308, +236.8, +6.8 % (over bound)
   ``replay0/release_slew/p1/slew0.15/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew0.15/load0.015``, 5, 1.4626, 1.4664, +3.9, +0.3 %
   ``replay0/release_slew/p1/slew0.15/load0.06``, 5, 3.5167, 3.6717, +154.9, +4.4 %
   ``replay0/release_slew/p1/slew0.7/load0.004``, 6, 0.7885, 0.7900, +1.5, +0.2 %
   ``replay0/release_slew/p1/slew0.7/load0.015``, 5, 1.4627, 1.4666, +3.9, +0.3 %
   ``replay0/release_slew/p1/slew0.7/load0.06``, 5, 3.5011, 3.7013, +200.2, +5.7 % (over bound)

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
     - +0.0
     - ``replay0/word_line/p0/slew0.02/loadNone``
   * - clock fall to sense enable rise
     - 8
     - 0
     - +0.2
     - ``replay0/sense_enable/p0/slew0.7/loadNone``
   * - sense enable rise to dout rise
     - 128
     - 0
     - -0.0
     - ``replay0/sense_to_dout/p0[5]/slew0.7/load0.06``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 1.4589, 1.4589, +0.0, +0.0 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 1.5615, 1.5615, +0.0, +0.0 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 1.4947, 1.4947, +0.0, +0.0 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 1.5480, 1.5480, +0.0, +0.0 %
   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 1.4172, 1.4172, +0.0, +0.0 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 1.5196, 1.5196, +0.0, +0.0 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 1.4529, 1.4529, +0.0, +0.0 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 1.5068, 1.5068, +0.0, +0.0 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 4.2424, 4.2426, +0.2, +0.0 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 4.3446, 4.3448, +0.2, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 4.2781, 4.2783, +0.2, +0.0 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 4.3311, 4.3313, +0.2, +0.0 %
   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 4.4570, 4.4571, +0.1, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 4.5593, 4.5594, +0.1, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 4.4927, 4.4928, +0.1, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 4.5466, 4.5467, +0.1, +0.0 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_to_dout/p0/slew0.02/load0.004``, 6, -1.5895, -1.5896, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.015``, 5, -1.0842, -1.0843, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.06``, 5, 0.1709, 0.1709, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.004``, 6, -1.5898, -1.5899, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.015``, 5, -1.0844, -1.0845, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.06``, 5, 0.1709, 0.1709, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.004``, 6, -1.5877, -1.5878, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.015``, 5, -1.0826, -1.0827, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.06``, 5, 0.1712, 0.1712, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.004``, 6, -1.5895, -1.5896, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.015``, 5, -1.0841, -1.0842, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.06``, 5, 0.1709, 0.1709, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.004``, 6, -1.3777, -1.3777, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.015``, 5, -0.8525, -0.8525, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.06``, 5, 0.2185, 0.2185, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.004``, 6, -1.3784, -1.3784, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.015``, 5, -0.8534, -0.8534, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.06``, 5, 0.2183, 0.2183, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.004``, 6, -1.3762, -1.3762, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.015``, 5, -0.8513, -0.8513, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.06``, 5, 0.2188, 0.2188, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.004``, 6, -1.3780, -1.3780, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.015``, 5, -0.8531, -0.8531, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.06``, 5, 0.2185, 0.2185, +0.0, +0.0 %
