Replay on the full macro at ff_n40C_1v95
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and it gives the bit whose error is largest against its bound.

The figures come from ``build/ff_n40C_1v95/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (4470 s, 569 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ff_n40C_1v95 --constraint-grid full --results full.json constraints.json``). This file is written by ``python -m drat.replay``.

Arcs
----

.. list-table::
   :header-rows: 1

   * - class
     - points
     - over bound
     - worst error (ps)
     - worst point
   * - clock fall to dout rise (falling_edge cell_rise)
     - 64
     - 0
     - +28.0
     - ``replay0/access/p0[1]/slew0.7/load0.004``
   * - dout rise slew (falling_edge rise_transition)
     - 64
     - 0
     - +6.5
     - ``replay0/access_slew/p0[0]/slew0.02/load0.004``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 64
     - 0
     - +26.4
     - ``replay0/release/p0[1]/slew1.2/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 64
     - 0
     - +3.8
     - ``replay0/release_slew/p0[1]/slew0.7/load0.004``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access/p0/slew0.02/load0.004``, 6, 1.4337, 1.4385, +4.9, +0.3 %
   ``replay0/access/p0/slew0.02/load0.015``, 5, 1.7049, 1.7020, -2.9, -0.2 %
   ``replay0/access/p0/slew0.02/load0.06``, 5, 2.1223, 2.1249, +2.6, +0.1 %
   ``replay0/access/p0/slew1.2/load0.004``, 6, 1.5567, 1.5759, +19.1, +1.2 %
   ``replay0/access/p0/slew1.2/load0.015``, 5, 1.8302, 1.8386, +8.5, +0.5 %
   ``replay0/access/p0/slew1.2/load0.06``, 5, 2.2511, 2.2627, +11.6, +0.5 %
   ``replay0/access/p0/slew0.15/load0.004``, 6, 1.4455, 1.4619, +16.4, +1.1 %
   ``replay0/access/p0/slew0.15/load0.015``, 5, 1.7181, 1.7247, +6.6, +0.4 %
   ``replay0/access/p0/slew0.15/load0.06``, 5, 2.1368, 2.1475, +10.7, +0.5 %
   ``replay0/access/p0/slew0.7/load0.004``, 6, 1.5037, 1.5317, +28.0, +1.9 %
   ``replay0/access/p0/slew0.7/load0.015``, 5, 1.7767, 1.7961, +19.4, +1.1 %
   ``replay0/access/p0/slew0.7/load0.06``, 5, 2.1981, 2.2174, +19.2, +0.9 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access_slew/p0/slew0.02/load0.004``, 6, 0.9354, 0.9419, +6.5, +0.7 %
   ``replay0/access_slew/p0/slew0.02/load0.015``, 5, 0.9391, 0.9418, +2.7, +0.3 %
   ``replay0/access_slew/p0/slew0.02/load0.06``, 5, 1.0929, 1.0933, +0.3, +0.0 %
   ``replay0/access_slew/p0/slew1.2/load0.004``, 6, 0.9403, 0.9367, -3.7, -0.4 %
   ``replay0/access_slew/p0/slew1.2/load0.015``, 5, 0.9435, 0.9413, -2.2, -0.2 %
   ``replay0/access_slew/p0/slew1.2/load0.06``, 5, 1.0965, 1.0955, -1.0, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.004``, 6, 0.9405, 0.9352, -5.4, -0.6 %
   ``replay0/access_slew/p0/slew0.15/load0.015``, 5, 0.9428, 0.9417, -1.1, -0.1 %
   ``replay0/access_slew/p0/slew0.15/load0.06``, 5, 1.0943, 1.0944, +0.1, +0.0 %
   ``replay0/access_slew/p0/slew0.7/load0.004``, 6, 0.9426, 0.9397, -2.9, -0.3 %
   ``replay0/access_slew/p0/slew0.7/load0.015``, 5, 0.9451, 0.9398, -5.3, -0.6 %
   ``replay0/access_slew/p0/slew0.7/load0.06``, 5, 1.0969, 1.0917, -5.2, -0.5 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release/p0/slew0.02/load0.004``, 6, 1.3034, 1.2933, -10.0, -0.8 %
   ``replay0/release/p0/slew0.02/load0.015``, 5, 1.3972, 1.3878, -9.4, -0.7 %
   ``replay0/release/p0/slew0.02/load0.06``, 5, 1.6971, 1.6881, -9.0, -0.5 %
   ``replay0/release/p0/slew1.2/load0.004``, 6, 1.2689, 1.2953, +26.4, +2.1 %
   ``replay0/release/p0/slew1.2/load0.015``, 5, 1.3628, 1.3889, +26.1, +1.9 %
   ``replay0/release/p0/slew1.2/load0.06``, 5, 1.6625, 1.6893, +26.8, +1.6 %
   ``replay0/release/p0/slew0.15/load0.004``, 6, 1.3096, 1.2902, -19.4, -1.5 %
   ``replay0/release/p0/slew0.15/load0.015``, 5, 1.4039, 1.3836, -20.3, -1.4 %
   ``replay0/release/p0/slew0.15/load0.06``, 5, 1.7036, 1.6838, -19.8, -1.2 %
   ``replay0/release/p0/slew0.7/load0.004``, 6, 1.2901, 1.3070, +17.0, +1.3 %
   ``replay0/release/p0/slew0.7/load0.015``, 5, 1.3841, 1.4007, +16.5, +1.2 %
   ``replay0/release/p0/slew0.7/load0.06``, 5, 1.6838, 1.7009, +17.2, +1.0 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release_slew/p0/slew0.02/load0.004``, 6, 0.1482, 0.1461, -2.1, -1.4 %
   ``replay0/release_slew/p0/slew0.02/load0.015``, 5, 0.2752, 0.2736, -1.6, -0.6 %
   ``replay0/release_slew/p0/slew0.02/load0.06``, 5, 0.7709, 0.7723, +1.4, +0.2 %
   ``replay0/release_slew/p0/slew1.2/load0.004``, 6, 0.1469, 0.1458, -1.0, -0.7 %
   ``replay0/release_slew/p0/slew1.2/load0.015``, 5, 0.2761, 0.2746, -1.5, -0.5 %
   ``replay0/release_slew/p0/slew1.2/load0.06``, 5, 0.7714, 0.7719, +0.5, +0.1 %
   ``replay0/release_slew/p0/slew0.15/load0.004``, 6, 0.1490, 0.1493, +0.3, +0.2 %
   ``replay0/release_slew/p0/slew0.15/load0.015``, 5, 0.2757, 0.2762, +0.5, +0.2 %
   ``replay0/release_slew/p0/slew0.15/load0.06``, 5, 0.7712, 0.7723, +1.1, +0.1 %
   ``replay0/release_slew/p0/slew0.7/load0.004``, 6, 0.1474, 0.1512, +3.8, +2.6 %
   ``replay0/release_slew/p0/slew0.7/load0.015``, 5, 0.2767, 0.2759, -0.8, -0.3 %
   ``replay0/release_slew/p0/slew0.7/load0.06``, 5, 0.7716, 0.7711, -0.5, -0.1 %

Arcs left out
-------------

The library of this corner is written without the arcs dout1/falling_edge, dout1/rising_edge, which stand on the pending list. Their reference below is the table that DRAT measured and left out, and a point over its bound fails nothing.

.. list-table::
   :header-rows: 1

   * - class
     - points
     - over bound
     - worst error (ps)
     - worst point
   * - clock fall to dout rise (falling_edge cell_rise)
     - 64
     - 10
     - +106.9
     - ``replay0/access/p1[2]/slew0.02/load0.015``
   * - dout rise slew (falling_edge rise_transition)
     - 64
     - 0
     - +9.4
     - ``replay0/access_slew/p1[3]/slew0.7/load0.015``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 64
     - 0
     - -50.0
     - ``replay0/release/p1[0]/slew0.15/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 64
     - 0
     - -4.1
     - ``replay0/release_slew/p1[0]/slew0.15/load0.004``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access/p1/slew0.02/load0.004``, 6, 1.7168, 1.7182, +1.4, +0.1 %
   ``replay0/access/p1/slew0.02/load0.015``, 5, 1.9567, 2.0636, +106.9, +5.5 % (over bound)
   ``replay0/access/p1/slew0.02/load0.06``, 5, 2.2387, 2.2430, +4.3, +0.2 %
   ``replay0/access/p1/slew1.2/load0.004``, 6, 1.8440, 1.8482, +4.2, +0.2 %
   ``replay0/access/p1/slew1.2/load0.015``, 5, 2.0817, 2.1417, +60.0, +2.9 %
   ``replay0/access/p1/slew1.2/load0.06``, 5, 2.3675, 2.3738, +6.4, +0.3 %
   ``replay0/access/p1/slew0.15/load0.004``, 6, 1.7321, 1.7383, +6.2, +0.4 %
   ``replay0/access/p1/slew0.15/load0.015``, 5, 1.9708, 2.0744, +103.5, +5.3 % (over bound)
   ``replay0/access/p1/slew0.15/load0.06``, 5, 2.2538, 2.2604, +6.6, +0.3 %
   ``replay0/access/p1/slew0.7/load0.004``, 6, 1.7909, 1.8103, +19.4, +1.1 %
   ``replay0/access/p1/slew0.7/load0.015``, 5, 2.0274, 2.0702, +42.8, +2.1 %
   ``replay0/access/p1/slew0.7/load0.06``, 5, 2.3146, 2.3406, +26.0, +1.1 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access_slew/p1/slew0.02/load0.004``, 6, 0.8513, 0.8597, +8.3, +1.0 %
   ``replay0/access_slew/p1/slew0.02/load0.015``, 5, 0.8556, 0.8643, +8.7, +1.0 %
   ``replay0/access_slew/p1/slew0.02/load0.06``, 5, 1.0042, 1.0069, +2.8, +0.3 %
   ``replay0/access_slew/p1/slew1.2/load0.004``, 6, 0.8542, 0.8561, +1.9, +0.2 %
   ``replay0/access_slew/p1/slew1.2/load0.015``, 5, 0.8587, 0.8609, +2.2, +0.3 %
   ``replay0/access_slew/p1/slew1.2/load0.06``, 5, 1.0069, 1.0060, -1.0, -0.1 %
   ``replay0/access_slew/p1/slew0.15/load0.004``, 6, 0.8538, 0.8490, -4.8, -0.6 %
   ``replay0/access_slew/p1/slew0.15/load0.015``, 5, 0.8568, 0.8560, -0.8, -0.1 %
   ``replay0/access_slew/p1/slew0.15/load0.06``, 5, 1.0047, 1.0025, -2.1, -0.2 %
   ``replay0/access_slew/p1/slew0.7/load0.004``, 6, 0.8552, 0.8633, +8.1, +0.9 %
   ``replay0/access_slew/p1/slew0.7/load0.015``, 5, 0.8597, 0.8691, +9.4, +1.1 %
   ``replay0/access_slew/p1/slew0.7/load0.06``, 5, 1.0072, 1.0121, +4.9, +0.5 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release/p1/slew0.02/load0.004``, 6, 1.2221, 1.2147, -7.4, -0.6 %
   ``replay0/release/p1/slew0.02/load0.015``, 5, 1.3143, 1.3070, -7.3, -0.6 %
   ``replay0/release/p1/slew0.02/load0.06``, 5, 1.6130, 1.6061, -6.9, -0.4 %
   ``replay0/release/p1/slew1.2/load0.004``, 6, 1.1987, 1.2304, +31.7, +2.6 %
   ``replay0/release/p1/slew1.2/load0.015``, 5, 1.2913, 1.3230, +31.7, +2.5 %
   ``replay0/release/p1/slew1.2/load0.06``, 5, 1.5901, 1.6233, +33.2, +2.1 %
   ``replay0/release/p1/slew0.15/load0.004``, 6, 1.2539, 1.2039, -50.0, -4.0 %
   ``replay0/release/p1/slew0.15/load0.015``, 5, 1.3471, 1.2954, -51.7, -3.8 %
   ``replay0/release/p1/slew0.15/load0.06``, 5, 1.6465, 1.5942, -52.2, -3.2 %
   ``replay0/release/p1/slew0.7/load0.004``, 6, 1.2274, 1.2509, +23.5, +1.9 %
   ``replay0/release/p1/slew0.7/load0.015``, 5, 1.3207, 1.3445, +23.8, +1.8 %
   ``replay0/release/p1/slew0.7/load0.06``, 5, 1.6198, 1.6439, +24.1, +1.5 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release_slew/p1/slew0.02/load0.004``, 6, 0.1442, 0.1411, -3.1, -2.2 %
   ``replay0/release_slew/p1/slew0.02/load0.015``, 5, 0.2672, 0.2646, -2.6, -1.0 %
   ``replay0/release_slew/p1/slew0.02/load0.06``, 5, 0.7691, 0.7685, -0.6, -0.1 %
   ``replay0/release_slew/p1/slew1.2/load0.004``, 6, 0.1425, 0.1448, +2.3, +1.6 %
   ``replay0/release_slew/p1/slew1.2/load0.015``, 5, 0.2678, 0.2702, +2.3, +0.9 %
   ``replay0/release_slew/p1/slew1.2/load0.06``, 5, 0.7692, 0.7717, +2.5, +0.3 %
   ``replay0/release_slew/p1/slew0.15/load0.004``, 6, 0.1440, 0.1398, -4.1, -2.9 %
   ``replay0/release_slew/p1/slew0.15/load0.015``, 5, 0.2695, 0.2681, -1.4, -0.5 %
   ``replay0/release_slew/p1/slew0.15/load0.06``, 5, 0.7709, 0.7691, -1.8, -0.2 %
   ``replay0/release_slew/p1/slew0.7/load0.004``, 6, 0.1432, 0.1470, +3.8, +2.7 %
   ``replay0/release_slew/p1/slew0.7/load0.015``, 5, 0.2692, 0.2712, +2.0, +0.7 %
   ``replay0/release_slew/p1/slew0.7/load0.06``, 5, 0.7704, 0.7716, +1.2, +0.2 %

Stages
------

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
     - -0.6
     - ``replay0/word_line/p0/slew0.02/loadNone``
   * - clock fall to sense enable rise
     - 8
     - 0
     - -8.6
     - ``replay0/sense_enable/p1/slew0.7/loadNone``
   * - sense enable rise to dout rise
     - 128
     - 10
     - +55.3
     - ``replay0/sense_to_dout/p1[3]/slew1.2/load0.015``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 0.7516, 0.7509, -0.6, -0.1 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 0.8841, 0.8841, -0.0, -0.0 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 0.7699, 0.7699, -0.0, -0.0 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 0.8436, 0.8436, +0.0, +0.0 %
   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 0.7219, 0.7222, +0.3, +0.0 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 0.8511, 0.8511, -0.0, -0.0 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 0.7414, 0.7414, -0.0, -0.0 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 0.8140, 0.8140, -0.0, -0.0 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 2.0002, 2.0064, +6.2, +0.3 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 2.1389, 2.1390, +0.1, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 2.0234, 2.0237, +0.2, +0.0 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 2.0913, 2.0888, -2.4, -0.1 %
   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 2.0865, 2.0872, +0.7, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 2.2188, 2.2188, +0.0, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 2.1081, 2.1082, +0.1, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 2.1871, 2.1784, -8.6, -0.4 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_to_dout/p0/slew0.02/load0.004``, 6, -0.5616, -0.5747, -13.1, +2.3 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.015``, 5, -0.2982, -0.3048, -6.6, +2.2 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.06``, 5, 0.1248, 0.1234, -1.3, -1.1 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.004``, 6, -0.5630, -0.5631, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.015``, 5, -0.3002, -0.3003, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.06``, 5, 0.1239, 0.1239, +0.0, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.004``, 6, -0.5615, -0.5617, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.015``, 5, -0.2987, -0.2989, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.06``, 5, 0.1241, 0.1240, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.004``, 6, -0.5596, -0.5568, +2.8, -0.5 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.015``, 5, -0.2952, -0.2925, +2.6, -0.9 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.06``, 5, 0.1261, 0.1247, -1.4, -1.1 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.004``, 6, -0.3683, -0.3679, +0.4, -0.1 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.015``, 5, -0.0229, -0.0213, +1.6, -7.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.06``, 5, 0.1565, 0.1552, -1.3, -0.8 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.004``, 6, -0.3705, -0.3705, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.015``, 5, -0.0771, -0.0218, +55.3, -71.7 % (over bound)
   ``replay0/sense_to_dout/p1/slew1.2/load0.06``, 5, 0.1551, 0.1549, -0.1, -0.1 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.004``, 6, -0.3698, -0.3698, -0.1, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.015``, 5, -0.0337, -0.0333, +0.4, -1.2 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.06``, 5, 0.1524, 0.1524, +0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.004``, 6, -0.3767, -0.3672, +9.6, -2.5 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.015``, 5, -0.1169, -0.0394, +77.5, -66.3 % (over bound)
   ``replay0/sense_to_dout/p1/slew0.7/load0.06``, 5, 0.1535, 0.1512, -2.3, -1.5 %
