Replay on the full macro at ss_100C_1v60
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and it gives the bit whose error is largest against its bound.

The figures come from ``build/ss_100C_1v60/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (1891 s, 569 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ss_100C_1v60 --constraint-grid kit --results full.json constraints.json constraint.json``). This file is written by ``python -m drat.replay``.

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
     - +29.8
     - ``replay0/access/p0[1]/slew1.2/load0.004``
   * - dout rise slew (falling_edge rise_transition)
     - 128
     - 20
     - +135.9
     - ``replay0/access_slew/p1[3]/slew0.7/load0.015``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 128
     - 0
     - +25.9
     - ``replay0/release/p1[1]/slew0.7/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 128
     - 20
     - +314.1
     - ``replay0/release_slew/p0[4]/slew0.02/load0.06``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access/p0/slew0.02/load0.004``, 6, 2.6889, 2.6903, +1.5, +0.1 %
   ``replay0/access/p0/slew0.02/load0.015``, 5, 3.1897, 3.1963, +6.6, +0.2 %
   ``replay0/access/p0/slew0.02/load0.06``, 5, 4.4541, 4.4685, +14.4, +0.3 %
   ``replay0/access/p0/slew1.2/load0.004``, 6, 2.7650, 2.7947, +29.8, +1.1 %
   ``replay0/access/p0/slew1.2/load0.015``, 5, 3.2660, 3.3008, +34.8, +1.1 %
   ``replay0/access/p0/slew1.2/load0.06``, 5, 4.5286, 4.5719, +43.2, +1.0 %
   ``replay0/access/p0/slew0.15/load0.004``, 6, 2.7141, 2.7202, +6.1, +0.2 %
   ``replay0/access/p0/slew0.15/load0.015``, 5, 3.2151, 3.2259, +10.9, +0.3 %
   ``replay0/access/p0/slew0.15/load0.06``, 5, 4.4795, 4.4971, +17.6, +0.4 %
   ``replay0/access/p0/slew0.7/load0.004``, 6, 2.7520, 2.7777, +25.7, +0.9 %
   ``replay0/access/p0/slew0.7/load0.015``, 5, 3.2530, 3.2838, +30.8, +0.9 %
   ``replay0/access/p0/slew0.7/load0.06``, 5, 4.5162, 4.5551, +38.8, +0.9 %
   ``replay0/access/p1/slew0.02/load0.004``, 6, 3.1092, 3.1104, +1.2, +0.0 %
   ``replay0/access/p1/slew0.02/load0.015``, 5, 3.6294, 3.6355, +6.1, +0.2 %
   ``replay0/access/p1/slew0.02/load0.06``, 5, 4.7201, 4.7240, +3.9, +0.1 %
   ``replay0/access/p1/slew1.2/load0.004``, 6, 3.1921, 3.2166, +24.5, +0.8 %
   ``replay0/access/p1/slew1.2/load0.015``, 5, 3.7128, 3.7422, +29.4, +0.8 %
   ``replay0/access/p1/slew1.2/load0.06``, 5, 4.8053, 4.8327, +27.4, +0.6 %
   ``replay0/access/p1/slew0.15/load0.004``, 6, 3.1379, 3.1386, +0.7, +0.0 %
   ``replay0/access/p1/slew0.15/load0.015``, 5, 3.6582, 3.6636, +5.4, +0.1 %
   ``replay0/access/p1/slew0.15/load0.06``, 5, 4.7496, 4.7519, +2.3, +0.0 %
   ``replay0/access/p1/slew0.7/load0.004``, 6, 3.1798, 3.1989, +19.0, +0.6 %
   ``replay0/access/p1/slew0.7/load0.015``, 5, 3.7004, 3.7243, +23.9, +0.6 %
   ``replay0/access/p1/slew0.7/load0.06``, 5, 4.7929, 4.8189, +26.0, +0.5 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/access_slew/p0/slew0.02/load0.004``, 6, 0.7702, 0.7782, +8.0, +1.0 %
   ``replay0/access_slew/p0/slew0.02/load0.015``, 5, 1.4653, 1.4903, +25.0, +1.7 %
   ``replay0/access_slew/p0/slew0.02/load0.06``, 5, 2.0821, 2.0786, -3.5, -0.2 %
   ``replay0/access_slew/p0/slew1.2/load0.004``, 6, 0.7706, 0.7767, +6.0, +0.8 %
   ``replay0/access_slew/p0/slew1.2/load0.015``, 5, 1.4647, 1.4900, +25.3, +1.7 %
   ``replay0/access_slew/p0/slew1.2/load0.06``, 5, 2.0817, 2.0777, -4.0, -0.2 %
   ``replay0/access_slew/p0/slew0.15/load0.004``, 6, 0.7696, 0.7774, +7.9, +1.0 %
   ``replay0/access_slew/p0/slew0.15/load0.015``, 5, 1.4653, 1.4899, +24.6, +1.7 %
   ``replay0/access_slew/p0/slew0.15/load0.06``, 5, 2.0818, 2.0772, -4.6, -0.2 %
   ``replay0/access_slew/p0/slew0.7/load0.004``, 6, 0.7701, 0.7770, +7.0, +0.9 %
   ``replay0/access_slew/p0/slew0.7/load0.015``, 5, 1.4649, 1.4903, +25.3, +1.7 %
   ``replay0/access_slew/p0/slew0.7/load0.06``, 5, 2.0818, 2.0742, -7.6, -0.4 %
   ``replay0/access_slew/p1/slew0.02/load0.004``, 6, 0.8446, 0.8513, +6.8, +0.8 %
   ``replay0/access_slew/p1/slew0.02/load0.015``, 5, 1.5614, 1.6841, +122.7, +7.9 % (over bound)
   ``replay0/access_slew/p1/slew0.02/load0.06``, 5, 1.9157, 1.9123, -3.5, -0.2 %
   ``replay0/access_slew/p1/slew1.2/load0.004``, 6, 0.8443, 0.8506, +6.3, +0.7 %
   ``replay0/access_slew/p1/slew1.2/load0.015``, 5, 1.5608, 1.6821, +121.2, +7.8 % (over bound)
   ``replay0/access_slew/p1/slew1.2/load0.06``, 5, 1.9166, 1.9137, -2.9, -0.2 %
   ``replay0/access_slew/p1/slew0.15/load0.004``, 6, 0.8446, 0.8521, +7.5, +0.9 %
   ``replay0/access_slew/p1/slew0.15/load0.015``, 5, 1.5613, 1.6837, +122.5, +7.8 % (over bound)
   ``replay0/access_slew/p1/slew0.15/load0.06``, 5, 1.9158, 1.9115, -4.3, -0.2 %
   ``replay0/access_slew/p1/slew0.7/load0.004``, 6, 0.8449, 0.8496, +4.7, +0.6 %
   ``replay0/access_slew/p1/slew0.7/load0.015``, 5, 1.5601, 1.6960, +135.9, +8.7 % (over bound)
   ``replay0/access_slew/p1/slew0.7/load0.06``, 5, 1.9163, 1.9168, +0.5, +0.0 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release/p0/slew0.02/load0.004``, 6, 3.3911, 3.3922, +1.1, +0.0 %
   ``replay0/release/p0/slew0.02/load0.015``, 5, 3.8595, 3.8616, +2.1, +0.1 %
   ``replay0/release/p0/slew0.02/load0.06``, 5, 5.3018, 5.3122, +10.4, +0.2 %
   ``replay0/release/p0/slew1.2/load0.004``, 6, 3.6316, 3.6517, +20.1, +0.6 %
   ``replay0/release/p0/slew1.2/load0.015``, 5, 4.1007, 4.1218, +21.1, +0.5 %
   ``replay0/release/p0/slew1.2/load0.06``, 5, 5.5453, 5.5739, +28.6, +0.5 %
   ``replay0/release/p0/slew0.15/load0.004``, 6, 3.4288, 3.4155, -13.3, -0.4 %
   ``replay0/release/p0/slew0.15/load0.015``, 5, 3.8969, 3.8848, -12.0, -0.3 %
   ``replay0/release/p0/slew0.15/load0.06``, 5, 5.3387, 5.3354, -3.3, -0.1 %
   ``replay0/release/p0/slew0.7/load0.004``, 6, 3.5435, 3.5650, +21.4, +0.6 %
   ``replay0/release/p0/slew0.7/load0.015``, 5, 4.0121, 4.0348, +22.8, +0.6 %
   ``replay0/release/p0/slew0.7/load0.06``, 5, 5.4551, 5.4865, +31.4, +0.6 %
   ``replay0/release/p1/slew0.02/load0.004``, 6, 3.2332, 3.2326, -0.7, -0.0 %
   ``replay0/release/p1/slew0.02/load0.015``, 5, 3.6968, 3.6971, +0.3, +0.0 %
   ``replay0/release/p1/slew0.02/load0.06``, 5, 5.1094, 5.1200, +10.6, +0.2 %
   ``replay0/release/p1/slew1.2/load0.004``, 6, 3.4806, 3.5058, +25.2, +0.7 %
   ``replay0/release/p1/slew1.2/load0.015``, 5, 3.9443, 3.9704, +26.2, +0.7 %
   ``replay0/release/p1/slew1.2/load0.06``, 5, 5.3581, 5.3937, +35.6, +0.7 %
   ``replay0/release/p1/slew0.15/load0.004``, 6, 3.2717, 3.2634, -8.4, -0.3 %
   ``replay0/release/p1/slew0.15/load0.015``, 5, 3.7353, 3.7279, -7.4, -0.2 %
   ``replay0/release/p1/slew0.15/load0.06``, 5, 5.1479, 5.1507, +2.8, +0.1 %
   ``replay0/release/p1/slew0.7/load0.004``, 6, 3.3875, 3.4135, +25.9, +0.8 %
   ``replay0/release/p1/slew0.7/load0.015``, 5, 3.8511, 3.8781, +26.9, +0.7 %
   ``replay0/release/p1/slew0.7/load0.06``, 5, 5.2643, 5.3011, +36.9, +0.7 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``replay0/release_slew/p0/slew0.02/load0.004``, 6, 0.7866, 0.7867, +0.1, +0.0 %
   ``replay0/release_slew/p0/slew0.02/load0.015``, 5, 1.4778, 1.4805, +2.6, +0.2 %
   ``replay0/release_slew/p0/slew0.02/load0.06``, 5, 3.5349, 3.8491, +314.1, +8.9 % (over bound)
   ``replay0/release_slew/p0/slew1.2/load0.004``, 6, 0.7867, 0.7893, +2.6, +0.3 %
   ``replay0/release_slew/p0/slew1.2/load0.015``, 5, 1.4794, 1.4822, +2.9, +0.2 %
   ``replay0/release_slew/p0/slew1.2/load0.06``, 5, 3.5527, 3.6967, +144.0, +4.1 %
   ``replay0/release_slew/p0/slew0.15/load0.004``, 6, 0.7861, 0.7864, +0.3, +0.0 %
   ``replay0/release_slew/p0/slew0.15/load0.015``, 5, 1.4772, 1.4798, +2.6, +0.2 %
   ``replay0/release_slew/p0/slew0.15/load0.06``, 5, 3.5480, 3.8367, +288.7, +8.1 % (over bound)
   ``replay0/release_slew/p0/slew0.7/load0.004``, 6, 0.7871, 0.7892, +2.1, +0.3 %
   ``replay0/release_slew/p0/slew0.7/load0.015``, 5, 1.4783, 1.4822, +4.0, +0.3 %
   ``replay0/release_slew/p0/slew0.7/load0.06``, 5, 3.5611, 3.7294, +168.3, +4.7 %
   ``replay0/release_slew/p1/slew0.02/load0.004``, 6, 0.7937, 0.7954, +1.6, +0.2 %
   ``replay0/release_slew/p1/slew0.02/load0.015``, 5, 1.4631, 1.4675, +4.4, +0.3 %
   ``replay0/release_slew/p1/slew0.02/load0.06``, 5, 3.5213, 3.6622, +140.9, +4.0 %
   ``replay0/release_slew/p1/slew1.2/load0.004``, 6, 0.7931, 0.7968, +3.7, +0.5 %
   ``replay0/release_slew/p1/slew1.2/load0.015``, 5, 1.4639, 1.4676, +3.7, +0.2 %
   ``replay0/release_slew/p1/slew1.2/load0.06``, 5, 3.4925, 3.7167, +224.1, +6.4 % (over bound)
   ``replay0/release_slew/p1/slew0.15/load0.004``, 6, 0.7930, 0.7954, +2.4, +0.3 %
   ``replay0/release_slew/p1/slew0.15/load0.015``, 5, 1.4634, 1.4673, +3.9, +0.3 %
   ``replay0/release_slew/p1/slew0.15/load0.06``, 5, 3.5157, 3.6642, +148.5, +4.2 %
   ``replay0/release_slew/p1/slew0.7/load0.004``, 6, 0.7932, 0.7963, +3.1, +0.4 %
   ``replay0/release_slew/p1/slew0.7/load0.015``, 5, 1.4635, 1.4678, +4.3, +0.3 %
   ``replay0/release_slew/p1/slew0.7/load0.06``, 5, 3.4998, 3.6898, +190.0, +5.4 % (over bound)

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
     - +0.0
     - ``replay0/word_line/p0/slew0.7/loadNone``
   * - clock fall to sense enable rise
     - 8
     - 0
     - +0.2
     - ``replay0/sense_enable/p0/slew0.02/loadNone``
   * - sense enable rise to dout rise
     - 128
     - 0
     - -0.0
     - ``replay0/sense_to_dout/p0[4]/slew0.15/load0.06``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 1.4984, 1.4984, +0.0, +0.0 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 1.6031, 1.6031, +0.0, +0.0 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 1.5264, 1.5264, +0.0, +0.0 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 1.5857, 1.5857, +0.0, +0.0 %
   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 1.4472, 1.4472, +0.0, +0.0 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 1.5555, 1.5555, +0.0, +0.0 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 1.4746, 1.4746, +0.0, +0.0 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 1.5370, 1.5370, +0.0, +0.0 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 4.3141, 4.3143, +0.2, +0.0 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 4.4155, 4.4156, +0.2, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 4.3407, 4.3409, +0.2, +0.0 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 4.3995, 4.3997, +0.2, +0.0 %
   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 4.5151, 4.5152, +0.1, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 4.6240, 4.6240, +0.1, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 4.5426, 4.5427, +0.1, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 4.6051, 4.6052, +0.1, +0.0 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_to_dout/p0/slew0.02/load0.004``, 6, -1.6237, -1.6239, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.015``, 5, -1.1178, -1.1179, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.02/load0.06``, 5, 0.1544, 0.1544, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.004``, 6, -1.6208, -1.6208, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.015``, 5, -1.1147, -1.1148, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew1.2/load0.06``, 5, 0.1564, 0.1564, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.004``, 6, -1.6205, -1.6206, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.015``, 5, -1.1148, -1.1149, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.15/load0.06``, 5, 0.1564, 0.1563, -0.0, -0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.004``, 6, -1.6218, -1.6219, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.015``, 5, -1.1157, -1.1158, -0.1, +0.0 %
   ``replay0/sense_to_dout/p0/slew0.7/load0.06``, 5, 0.1556, 0.1555, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.004``, 6, -1.4046, -1.4047, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.015``, 5, -0.8796, -0.8796, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.02/load0.06``, 5, 0.2089, 0.2089, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.004``, 6, -1.4073, -1.4073, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.015``, 5, -0.8817, -0.8817, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew1.2/load0.06``, 5, 0.2087, 0.2087, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.004``, 6, -1.4039, -1.4040, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.015``, 5, -0.8789, -0.8789, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.15/load0.06``, 5, 0.2094, 0.2093, -0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.004``, 6, -1.4062, -1.4062, +0.0, -0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.015``, 5, -0.8808, -0.8808, -0.0, +0.0 %
   ``replay0/sense_to_dout/p1/slew0.7/load0.06``, 5, 0.2138, 0.2138, -0.0, -0.0 %
