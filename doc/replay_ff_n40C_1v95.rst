Replay on the full macro at ff_n40C_1v95
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and it gives the bit whose error is largest against its bound.

The figures come from ``build/ff_n40C_1v95/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (7134 s, 573 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ff_n40C_1v95 --constraint-grid full --results full.json``). This file is written by ``python -m drat.replay``.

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
     - 20
     - +137.6
     - ``replay0/access/p1[2]/slew0.15/load0.015``
   * - dout rise slew (falling_edge rise_transition)
     - 128
     - 0
     - -2.1
     - ``replay0/access_slew/p1[5]/slew1.2/load0.06``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 128
     - 0
     - -37.2
     - ``replay0/release/p1[0]/slew0.15/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 128
     - 0
     - -3.0
     - ``replay0/release_slew/p1[0]/slew0.15/load0.004``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access/p0/slew0.02/load0.004``, 6, 1.4245, 1.4293, +4.8, +0.3 %
   ``replay0/access/p0/slew0.02/load0.015``, 5, 1.6943, 1.6882, -6.0, -0.4 %
   ``replay0/access/p0/slew0.02/load0.06``, 5, 2.1095, 2.1067, -2.8, -0.1 %
   ``replay0/access/p0/slew1.2/load0.004``, 6, 1.5640, 1.5756, +11.6, +0.7 %
   ``replay0/access/p0/slew1.2/load0.015``, 5, 1.8334, 1.8343, +0.8, +0.0 %
   ``replay0/access/p0/slew1.2/load0.06``, 5, 2.2486, 2.2528, +4.2, +0.2 %
   ``replay0/access/p0/slew0.15/load0.004``, 6, 1.4473, 1.4564, +9.1, +0.6 %
   ``replay0/access/p0/slew0.15/load0.015``, 5, 1.7170, 1.7153, -1.7, -0.1 %
   ``replay0/access/p0/slew0.15/load0.06``, 5, 2.1322, 2.1338, +1.6, +0.1 %
   ``replay0/access/p0/slew0.7/load0.004``, 6, 1.5129, 1.5240, +11.1, +0.7 %
   ``replay0/access/p0/slew0.7/load0.015``, 5, 1.7824, 1.7828, +0.3, +0.0 %
   ``replay0/access/p0/slew0.7/load0.06``, 5, 2.1977, 2.2013, +3.6, +0.2 %
   ``replay0/access/p1/slew0.02/load0.004``, 6, 1.7079, 1.7064, -1.5, -0.1 %
   ``replay0/access/p1/slew0.02/load0.015``, 5, 1.9475, 2.0809, +133.5, +6.9 % (over bound)
   ``replay0/access/p1/slew0.02/load0.06``, 5, 2.2222, 2.2197, -2.5, -0.1 %
   ``replay0/access/p1/slew1.2/load0.004``, 6, 1.8471, 1.8527, +5.6, +0.3 %
   ``replay0/access/p1/slew1.2/load0.015``, 5, 2.0865, 2.2269, +140.3, +6.7 % (over bound)
   ``replay0/access/p1/slew1.2/load0.06``, 5, 2.3613, 2.3659, +4.5, +0.2 %
   ``replay0/access/p1/slew0.15/load0.004``, 6, 1.7308, 1.7335, +2.7, +0.2 %
   ``replay0/access/p1/slew0.15/load0.015``, 5, 1.9703, 2.1079, +137.6, +7.0 % (over bound)
   ``replay0/access/p1/slew0.15/load0.06``, 5, 2.2449, 2.2468, +1.9, +0.1 %
   ``replay0/access/p1/slew0.7/load0.004``, 6, 1.7962, 1.8003, +4.2, +0.2 %
   ``replay0/access/p1/slew0.7/load0.015``, 5, 2.0357, 2.1745, +138.8, +6.8 % (over bound)
   ``replay0/access/p1/slew0.7/load0.06``, 5, 2.3104, 2.3134, +3.1, +0.1 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access_slew/p0/slew0.02/load0.004``, 6, 0.9299, 0.9301, +0.2, +0.0 %
   ``replay0/access_slew/p0/slew0.02/load0.015``, 5, 0.9284, 0.9270, -1.4, -0.2 %
   ``replay0/access_slew/p0/slew0.02/load0.06``, 5, 1.0890, 1.0876, -1.4, -0.1 %
   ``replay0/access_slew/p0/slew1.2/load0.004``, 6, 0.9300, 0.9301, +0.1, +0.0 %
   ``replay0/access_slew/p0/slew1.2/load0.015``, 5, 0.9284, 0.9270, -1.4, -0.2 %
   ``replay0/access_slew/p0/slew1.2/load0.06``, 5, 1.0890, 1.0876, -1.4, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.004``, 6, 0.9299, 0.9301, +0.1, +0.0 %
   ``replay0/access_slew/p0/slew0.15/load0.015``, 5, 0.9284, 0.9270, -1.4, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.06``, 5, 1.0890, 1.0876, -1.4, -0.1 %
   ``replay0/access_slew/p0/slew0.7/load0.004``, 6, 0.9300, 0.9301, +0.1, +0.0 %
   ``replay0/access_slew/p0/slew0.7/load0.015``, 5, 0.9284, 0.9269, -1.5, -0.2 %
   ``replay0/access_slew/p0/slew0.7/load0.06``, 5, 1.0890, 1.0876, -1.4, -0.1 %
   ``replay0/access_slew/p1/slew0.02/load0.004``, 6, 0.8364, 0.8365, +0.1, +0.0 %
   ``replay0/access_slew/p1/slew0.02/load0.015``, 5, 0.8369, 0.8357, -1.2, -0.1 %
   ``replay0/access_slew/p1/slew0.02/load0.06``, 5, 0.9949, 0.9930, -1.9, -0.2 %
   ``replay0/access_slew/p1/slew1.2/load0.004``, 6, 0.8364, 0.8364, -0.1, -0.0 %
   ``replay0/access_slew/p1/slew1.2/load0.015``, 5, 0.8370, 0.8359, -1.1, -0.1 %
   ``replay0/access_slew/p1/slew1.2/load0.06``, 5, 0.9949, 0.9929, -2.1, -0.2 %
   ``replay0/access_slew/p1/slew0.15/load0.004``, 6, 0.8363, 0.8366, +0.3, +0.0 %
   ``replay0/access_slew/p1/slew0.15/load0.015``, 5, 0.8369, 0.8359, -1.0, -0.1 %
   ``replay0/access_slew/p1/slew0.15/load0.06``, 5, 0.9948, 0.9930, -1.8, -0.2 %
   ``replay0/access_slew/p1/slew0.7/load0.004``, 6, 0.8364, 0.8362, -0.1, -0.0 %
   ``replay0/access_slew/p1/slew0.7/load0.015``, 5, 0.8369, 0.8358, -1.2, -0.1 %
   ``replay0/access_slew/p1/slew0.7/load0.06``, 5, 0.9949, 0.9928, -2.1, -0.2 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release/p0/slew0.02/load0.004``, 6, 1.2979, 1.2918, -6.0, -0.5 %
   ``replay0/release/p0/slew0.02/load0.015``, 5, 1.3918, 1.3857, -6.1, -0.4 %
   ``replay0/release/p0/slew0.02/load0.06``, 5, 1.6920, 1.6863, -5.6, -0.3 %
   ``replay0/release/p0/slew1.2/load0.004``, 6, 1.2781, 1.2938, +15.7, +1.2 %
   ``replay0/release/p0/slew1.2/load0.015``, 5, 1.3721, 1.3878, +15.8, +1.1 %
   ``replay0/release/p0/slew1.2/load0.06``, 5, 1.6722, 1.6883, +16.0, +1.0 %
   ``replay0/release/p0/slew0.15/load0.004``, 6, 1.3127, 1.3012, -11.5, -0.9 %
   ``replay0/release/p0/slew0.15/load0.015``, 5, 1.4067, 1.3951, -11.6, -0.8 %
   ``replay0/release/p0/slew0.15/load0.06``, 5, 1.7068, 1.6957, -11.1, -0.6 %
   ``replay0/release/p0/slew0.7/load0.004``, 6, 1.2997, 1.3104, +10.7, +0.8 %
   ``replay0/release/p0/slew0.7/load0.015``, 5, 1.3937, 1.4044, +10.7, +0.8 %
   ``replay0/release/p0/slew0.7/load0.06``, 5, 1.6938, 1.7049, +11.0, +0.7 %
   ``replay0/release/p1/slew0.02/load0.004``, 6, 1.2225, 1.2055, -17.1, -1.4 %
   ``replay0/release/p1/slew0.02/load0.015``, 5, 1.3150, 1.2976, -17.4, -1.3 %
   ``replay0/release/p1/slew0.02/load0.06``, 5, 1.6144, 1.5972, -17.2, -1.1 %
   ``replay0/release/p1/slew1.2/load0.004``, 6, 1.2039, 1.2333, +29.4, +2.4 %
   ``replay0/release/p1/slew1.2/load0.015``, 5, 1.2964, 1.3262, +29.8, +2.3 %
   ``replay0/release/p1/slew1.2/load0.06``, 5, 1.5959, 1.6267, +30.8, +1.9 %
   ``replay0/release/p1/slew0.15/load0.004``, 6, 1.2521, 1.2149, -37.2, -3.0 %
   ``replay0/release/p1/slew0.15/load0.015``, 5, 1.3450, 1.3071, -37.9, -2.8 %
   ``replay0/release/p1/slew0.15/load0.06``, 5, 1.6449, 1.6067, -38.2, -2.3 %
   ``replay0/release/p1/slew0.7/load0.004``, 6, 1.2331, 1.2498, +16.6, +1.3 %
   ``replay0/release/p1/slew0.7/load0.015``, 5, 1.3258, 1.3426, +16.8, +1.3 %
   ``replay0/release/p1/slew0.7/load0.06``, 5, 1.6256, 1.6431, +17.5, +1.1 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release_slew/p0/slew0.02/load0.004``, 6, 0.1413, 0.1411, -0.2, -0.1 %
   ``replay0/release_slew/p0/slew0.02/load0.015``, 5, 0.2693, 0.2694, +0.1, +0.0 %
   ``replay0/release_slew/p0/slew0.02/load0.06``, 5, 0.7682, 0.7689, +0.7, +0.1 %
   ``replay0/release_slew/p0/slew1.2/load0.004``, 6, 0.1413, 0.1416, +0.3, +0.2 %
   ``replay0/release_slew/p0/slew1.2/load0.015``, 5, 0.2693, 0.2698, +0.5, +0.2 %
   ``replay0/release_slew/p0/slew1.2/load0.06``, 5, 0.7682, 0.7693, +1.1, +0.1 %
   ``replay0/release_slew/p0/slew0.15/load0.004``, 6, 0.1416, 0.1412, -0.4, -0.3 %
   ``replay0/release_slew/p0/slew0.15/load0.015``, 5, 0.2696, 0.2693, -0.3, -0.1 %
   ``replay0/release_slew/p0/slew0.15/load0.06``, 5, 0.7685, 0.7689, +0.4, +0.1 %
   ``replay0/release_slew/p0/slew0.7/load0.004``, 6, 0.1415, 0.1417, +0.1, +0.1 %
   ``replay0/release_slew/p0/slew0.7/load0.015``, 5, 0.2695, 0.2698, +0.3, +0.1 %
   ``replay0/release_slew/p0/slew0.7/load0.06``, 5, 0.7684, 0.7693, +1.0, +0.1 %
   ``replay0/release_slew/p1/slew0.02/load0.004``, 6, 0.1354, 0.1341, -1.4, -1.0 %
   ``replay0/release_slew/p1/slew0.02/load0.015``, 5, 0.2631, 0.2618, -1.3, -0.5 %
   ``replay0/release_slew/p1/slew0.02/load0.06``, 5, 0.7666, 0.7664, -0.2, -0.0 %
   ``replay0/release_slew/p1/slew1.2/load0.004``, 6, 0.1355, 0.1375, +2.0, +1.4 %
   ``replay0/release_slew/p1/slew1.2/load0.015``, 5, 0.2632, 0.2651, +1.8, +0.7 %
   ``replay0/release_slew/p1/slew1.2/load0.06``, 5, 0.7668, 0.7693, +2.5, +0.3 %
   ``replay0/release_slew/p1/slew0.15/load0.004``, 6, 0.1373, 0.1343, -3.0, -2.2 %
   ``replay0/release_slew/p1/slew0.15/load0.015``, 5, 0.2650, 0.2617, -3.3, -1.2 %
   ``replay0/release_slew/p1/slew0.15/load0.06``, 5, 0.7683, 0.7664, -1.9, -0.2 %
   ``replay0/release_slew/p1/slew0.7/load0.004``, 6, 0.1365, 0.1375, +1.0, +0.7 %
   ``replay0/release_slew/p1/slew0.7/load0.015``, 5, 0.2642, 0.2651, +0.9, +0.3 %
   ``replay0/release_slew/p1/slew0.7/load0.06``, 5, 0.7676, 0.7693, +1.6, +0.2 %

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
