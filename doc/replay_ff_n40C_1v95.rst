Replay on the full macro at ff_n40C_1v95
========================================

DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full macro, which starts from an operating point with every storage node set to its stored level and reads back a known word before the measured cycle. Each point lies off the characterisation grid in both axes. The arcs come from the case replay, which runs a chain of the cases that set the tables' values, and at each point the case with the latest access (the earliest release) over every bit and word gives both values of an arc, with its own slew, as in the tables. The stages come from one read deck on each netlist. The error of an arc is the full macro's value less the table's bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is 5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and a row of stages gives the bit whose error is largest against its bound.

The figures come from ``build/ff_n40C_1v95/replay/report.json``, written by ``drat replay-check`` after the ``drat replay`` runs on both netlists (full-macro runs replay0 (7134 s, 573 MB), committed under reference/ by ``drat reference --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ff_n40C_1v95 --constraint-grid full --results full.json``). This file is written by ``python -m drat.replay``.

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
     - 12
     - 0
     - +12.1
     - ``cases/access/p0/slew1.2/load0.004``
   * - dout rise slew (falling_edge rise_transition)
     - 12
     - 0
     - -1.6
     - ``cases/access_slew/p0/slew1.2/load0.015``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 12
     - 0
     - +5.4
     - ``cases/release/p0/slew1.2/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 12
     - 0
     - -0.8
     - ``cases/release_slew/p0/slew1.2/load0.004``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/access/p0/slew0.02/load0.004``, 1, 1.4228, 1.4281, +5.3, +0.4 %
   ``cases/access/p0/slew0.02/load0.015``, 1, 1.6954, 1.6895, -5.9, -0.3 %
   ``cases/access/p0/slew0.02/load0.06``, 1, 2.1093, 2.1065, -2.8, -0.1 %
   ``cases/access/p0/slew0.15/load0.004``, 1, 1.4456, 1.4552, +9.6, +0.7 %
   ``cases/access/p0/slew0.15/load0.015``, 1, 1.7182, 1.7166, -1.6, -0.1 %
   ``cases/access/p0/slew0.15/load0.06``, 1, 2.1321, 2.1336, +1.5, +0.1 %
   ``cases/access/p0/slew0.7/load0.004``, 1, 1.5113, 1.5228, +11.6, +0.8 %
   ``cases/access/p0/slew0.7/load0.015``, 1, 1.7836, 1.7841, +0.5, +0.0 %
   ``cases/access/p0/slew0.7/load0.06``, 1, 2.1976, 2.2011, +3.6, +0.2 %
   ``cases/access/p0/slew1.2/load0.004``, 1, 1.5624, 1.5745, +12.1, +0.8 %
   ``cases/access/p0/slew1.2/load0.015``, 1, 1.8346, 1.8356, +1.0, +0.1 %
   ``cases/access/p0/slew1.2/load0.06``, 1, 2.2486, 2.2527, +4.1, +0.2 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/access_slew/p0/slew0.02/load0.004``, 1, 0.9290, 0.9292, +0.3, +0.0 %
   ``cases/access_slew/p0/slew0.02/load0.015``, 1, 0.9269, 0.9255, -1.4, -0.2 %
   ``cases/access_slew/p0/slew0.02/load0.06``, 1, 1.0878, 1.0865, -1.3, -0.1 %
   ``cases/access_slew/p0/slew0.15/load0.004``, 1, 0.9290, 0.9291, +0.1, +0.0 %
   ``cases/access_slew/p0/slew0.15/load0.015``, 1, 0.9269, 0.9255, -1.4, -0.2 %
   ``cases/access_slew/p0/slew0.15/load0.06``, 1, 1.0878, 1.0865, -1.3, -0.1 %
   ``cases/access_slew/p0/slew0.7/load0.004``, 1, 0.9291, 0.9293, +0.1, +0.0 %
   ``cases/access_slew/p0/slew0.7/load0.015``, 1, 0.9270, 0.9254, -1.6, -0.2 %
   ``cases/access_slew/p0/slew0.7/load0.06``, 1, 1.0879, 1.0865, -1.4, -0.1 %
   ``cases/access_slew/p0/slew1.2/load0.004``, 1, 0.9293, 0.9294, +0.1, +0.0 %
   ``cases/access_slew/p0/slew1.2/load0.015``, 1, 0.9270, 0.9255, -1.6, -0.2 %
   ``cases/access_slew/p0/slew1.2/load0.06``, 1, 1.0880, 1.0865, -1.4, -0.1 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/release/p0/slew0.02/load0.004``, 1, 0.9270, 0.9261, -0.9, -0.1 %
   ``cases/release/p0/slew0.02/load0.015``, 1, 1.0046, 1.0033, -1.3, -0.1 %
   ``cases/release/p0/slew0.02/load0.06``, 1, 1.2815, 1.2798, -1.8, -0.1 %
   ``cases/release/p0/slew0.15/load0.004``, 1, 0.9325, 0.9355, +3.0, +0.3 %
   ``cases/release/p0/slew0.15/load0.015``, 1, 1.0102, 1.0127, +2.5, +0.3 %
   ``cases/release/p0/slew0.15/load0.06``, 1, 1.2871, 1.2892, +2.1, +0.2 %
   ``cases/release/p0/slew0.7/load0.004``, 1, 0.9235, 0.9279, +4.4, +0.5 %
   ``cases/release/p0/slew0.7/load0.015``, 1, 1.0012, 1.0051, +4.0, +0.4 %
   ``cases/release/p0/slew0.7/load0.06``, 1, 1.2781, 1.2817, +3.6, +0.3 %
   ``cases/release/p0/slew1.2/load0.004``, 1, 0.9067, 0.9121, +5.4, +0.6 %
   ``cases/release/p0/slew1.2/load0.015``, 1, 0.9843, 0.9893, +5.0, +0.5 %
   ``cases/release/p0/slew1.2/load0.06``, 1, 1.2613, 1.2659, +4.6, +0.4 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/release_slew/p0/slew0.02/load0.004``, 1, 0.0918, 0.0911, -0.7, -0.8 %
   ``cases/release_slew/p0/slew0.02/load0.015``, 1, 0.2112, 0.2100, -1.2, -0.6 %
   ``cases/release_slew/p0/slew0.02/load0.06``, 1, 0.7149, 0.7142, -0.7, -0.1 %
   ``cases/release_slew/p0/slew0.15/load0.004``, 1, 0.0918, 0.0914, -0.4, -0.5 %
   ``cases/release_slew/p0/slew0.15/load0.015``, 1, 0.2112, 0.2100, -1.2, -0.6 %
   ``cases/release_slew/p0/slew0.15/load0.06``, 1, 0.7149, 0.7142, -0.7, -0.1 %
   ``cases/release_slew/p0/slew0.7/load0.004``, 1, 0.0918, 0.0910, -0.8, -0.8 %
   ``cases/release_slew/p0/slew0.7/load0.015``, 1, 0.2112, 0.2101, -1.1, -0.5 %
   ``cases/release_slew/p0/slew0.7/load0.06``, 1, 0.7149, 0.7143, -0.6, -0.1 %
   ``cases/release_slew/p0/slew1.2/load0.004``, 1, 0.0918, 0.0910, -0.8, -0.9 %
   ``cases/release_slew/p0/slew1.2/load0.015``, 1, 0.2112, 0.2100, -1.1, -0.5 %
   ``cases/release_slew/p0/slew1.2/load0.06``, 1, 0.7149, 0.7142, -0.6, -0.1 %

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
     - 12
     - 4
     - +133.6
     - ``cases/access/p1/slew0.15/load0.015``
   * - dout rise slew (falling_edge rise_transition)
     - 12
     - 0
     - -1.9
     - ``cases/access_slew/p1/slew0.02/load0.06``
   * - clock rise to dout fall (rising_edge cell_fall)
     - 12
     - 0
     - +7.2
     - ``cases/release/p1/slew1.2/load0.004``
   * - dout fall slew (rising_edge fall_transition)
     - 12
     - 0
     - +0.4
     - ``cases/release_slew/p1/slew0.15/load0.004``

Clock fall to dout rise (falling_edge cell_rise)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/access/p1/slew0.02/load0.004``, 1, 1.7104, 1.7090, -1.4, -0.1 %
   ``cases/access/p1/slew0.02/load0.015``, 1, 1.9526, 2.0818, +129.2, +6.6 % (over bound)
   ``cases/access/p1/slew0.02/load0.06``, 1, 2.2226, 2.2201, -2.4, -0.1 %
   ``cases/access/p1/slew0.15/load0.004``, 1, 1.7332, 1.7362, +3.0, +0.2 %
   ``cases/access/p1/slew0.15/load0.015``, 1, 1.9753, 2.1089, +133.6, +6.8 % (over bound)
   ``cases/access/p1/slew0.15/load0.06``, 1, 2.2454, 2.2472, +1.8, +0.1 %
   ``cases/access/p1/slew0.7/load0.004``, 1, 1.7986, 1.8028, +4.2, +0.2 %
   ``cases/access/p1/slew0.7/load0.015``, 1, 2.0407, 2.1761, +135.4, +6.6 % (over bound)
   ``cases/access/p1/slew0.7/load0.06``, 1, 2.3108, 2.3141, +3.3, +0.1 %
   ``cases/access/p1/slew1.2/load0.004``, 1, 1.8496, 1.8552, +5.6, +0.3 %
   ``cases/access/p1/slew1.2/load0.015``, 1, 2.0915, 2.2282, +136.6, +6.5 % (over bound)
   ``cases/access/p1/slew1.2/load0.06``, 1, 2.3618, 2.3665, +4.8, +0.2 %

Dout rise slew (falling_edge rise_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/access_slew/p1/slew0.02/load0.004``, 1, 0.8330, 0.8332, +0.1, +0.0 %
   ``cases/access_slew/p1/slew0.02/load0.015``, 1, 0.8339, 0.8326, -1.3, -0.2 %
   ``cases/access_slew/p1/slew0.02/load0.06``, 1, 0.9924, 0.9905, -1.9, -0.2 %
   ``cases/access_slew/p1/slew0.15/load0.004``, 1, 0.8330, 0.8324, -0.6, -0.1 %
   ``cases/access_slew/p1/slew0.15/load0.015``, 1, 0.8339, 0.8326, -1.3, -0.2 %
   ``cases/access_slew/p1/slew0.15/load0.06``, 1, 0.9925, 0.9921, -0.4, -0.0 %
   ``cases/access_slew/p1/slew0.7/load0.004``, 1, 0.8331, 0.8333, +0.1, +0.0 %
   ``cases/access_slew/p1/slew0.7/load0.015``, 1, 0.8340, 0.8331, -0.9, -0.1 %
   ``cases/access_slew/p1/slew0.7/load0.06``, 1, 0.9925, 0.9908, -1.7, -0.2 %
   ``cases/access_slew/p1/slew1.2/load0.004``, 1, 0.8332, 0.8334, +0.2, +0.0 %
   ``cases/access_slew/p1/slew1.2/load0.015``, 1, 0.8341, 0.8332, -0.9, -0.1 %
   ``cases/access_slew/p1/slew1.2/load0.06``, 1, 0.9926, 0.9909, -1.7, -0.2 %

Clock rise to dout fall (rising_edge cell_fall)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/release/p1/slew0.02/load0.004``, 1, 1.2045, 1.2053, +0.8, +0.1 %
   ``cases/release/p1/slew0.02/load0.015``, 1, 1.2967, 1.2974, +0.8, +0.1 %
   ``cases/release/p1/slew0.02/load0.06``, 1, 1.5957, 1.5971, +1.4, +0.1 %
   ``cases/release/p1/slew0.15/load0.004``, 1, 1.2100, 1.2150, +5.0, +0.4 %
   ``cases/release/p1/slew0.15/load0.015``, 1, 1.3021, 1.3071, +4.9, +0.4 %
   ``cases/release/p1/slew0.15/load0.06``, 1, 1.6012, 1.6067, +5.6, +0.3 %
   ``cases/release/p1/slew0.7/load0.004``, 1, 1.2008, 1.2077, +6.8, +0.6 %
   ``cases/release/p1/slew0.7/load0.015``, 1, 1.2929, 1.2998, +6.8, +0.5 %
   ``cases/release/p1/slew0.7/load0.06``, 1, 1.5920, 1.5994, +7.4, +0.5 %
   ``cases/release/p1/slew1.2/load0.004``, 1, 1.1840, 1.1912, +7.2, +0.6 %
   ``cases/release/p1/slew1.2/load0.015``, 1, 1.2762, 1.2833, +7.2, +0.6 %
   ``cases/release/p1/slew1.2/load0.06``, 1, 1.5752, 1.5830, +7.8, +0.5 %

Dout fall slew (rising_edge fall_transition)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, table (ns), full macro (ns), error (ps), error

   ``cases/release_slew/p1/slew0.02/load0.004``, 1, 0.1340, 0.1341, +0.1, +0.1 %
   ``cases/release_slew/p1/slew0.02/load0.015``, 1, 0.2617, 0.2618, +0.1, +0.0 %
   ``cases/release_slew/p1/slew0.02/load0.06``, 1, 0.7654, 0.7664, +1.0, +0.1 %
   ``cases/release_slew/p1/slew0.15/load0.004``, 1, 0.1339, 0.1343, +0.4, +0.3 %
   ``cases/release_slew/p1/slew0.15/load0.015``, 1, 0.2617, 0.2617, -0.0, -0.0 %
   ``cases/release_slew/p1/slew0.15/load0.06``, 1, 0.7654, 0.7664, +1.0, +0.1 %
   ``cases/release_slew/p1/slew0.7/load0.004``, 1, 0.1341, 0.1340, -0.1, -0.1 %
   ``cases/release_slew/p1/slew0.7/load0.015``, 1, 0.2617, 0.2618, +0.2, +0.1 %
   ``cases/release_slew/p1/slew0.7/load0.06``, 1, 0.7654, 0.7664, +1.0, +0.1 %
   ``cases/release_slew/p1/slew1.2/load0.004``, 1, 0.1340, 0.1340, -0.0, -0.0 %
   ``cases/release_slew/p1/slew1.2/load0.015``, 1, 0.2617, 0.2618, +0.2, +0.1 %
   ``cases/release_slew/p1/slew1.2/load0.06``, 1, 0.7654, 0.7664, +1.0, +0.1 %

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
     - 4
     - 0
     - +0.9
     - ``replay0/word_line/p0/slew0.02/loadNone``
   * - clock fall to sense enable rise
     - 4
     - 0
     - +1.0
     - ``replay0/sense_enable/p0/slew0.15/loadNone``
   * - sense enable rise to dout rise
     - 64
     - 0
     - -0.1
     - ``replay0/sense_to_dout/p0[3]/slew1.2/load0.015``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p0/slew0.02/loadNone``, 1, 0.7338, 0.7347, +0.9, +0.1 %
   ``replay0/word_line/p0/slew1.2/loadNone``, 1, 0.8800, 0.8809, +0.9, +0.1 %
   ``replay0/word_line/p0/slew0.15/loadNone``, 1, 0.7609, 0.7618, +0.9, +0.1 %
   ``replay0/word_line/p0/slew0.7/loadNone``, 1, 0.8284, 0.8293, +0.9, +0.1 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p0/slew0.02/loadNone``, 1, 1.9718, 1.9727, +1.0, +0.0 %
   ``replay0/sense_enable/p0/slew1.2/loadNone``, 1, 2.1179, 2.1190, +1.0, +0.0 %
   ``replay0/sense_enable/p0/slew0.15/loadNone``, 1, 1.9989, 1.9999, +1.0, +0.1 %
   ``replay0/sense_enable/p0/slew0.7/loadNone``, 1, 2.0663, 2.0674, +1.0, +0.0 %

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
     - 4
     - 0
     - +0.9
     - ``replay0/word_line/p1/slew0.02/loadNone``
   * - clock fall to sense enable rise
     - 4
     - 0
     - +1.0
     - ``replay0/sense_enable/p1/slew0.02/loadNone``
   * - sense enable rise to dout rise
     - 64
     - 0
     - +0.1
     - ``replay0/sense_to_dout/p1[2]/slew0.15/load0.015``

Clock fall to word line rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/word_line/p1/slew0.02/loadNone``, 1, 0.7106, 0.7115, +0.9, +0.1 %
   ``replay0/word_line/p1/slew1.2/loadNone``, 1, 0.8567, 0.8576, +0.9, +0.1 %
   ``replay0/word_line/p1/slew0.15/loadNone``, 1, 0.7377, 0.7387, +0.9, +0.1 %
   ``replay0/word_line/p1/slew0.7/loadNone``, 1, 0.8043, 0.8052, +0.9, +0.1 %

Clock fall to sense enable rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

   ``replay0/sense_enable/p1/slew0.02/loadNone``, 1, 2.0575, 2.0585, +1.0, +0.0 %
   ``replay0/sense_enable/p1/slew1.2/loadNone``, 1, 2.2037, 2.2047, +1.0, +0.0 %
   ``replay0/sense_enable/p1/slew0.15/loadNone``, 1, 2.0847, 2.0856, +0.9, +0.0 %
   ``replay0/sense_enable/p1/slew0.7/loadNone``, 1, 2.1513, 2.1522, +1.0, +0.0 %

Sense enable rise to dout rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: point, bits, full macro (ns), read cut (ns), error (ps), error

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

Each case
---------

Each case's own worst value on the full macro at each point, against the table, and whether it sets the point's worst value.

.. csv-table::
   :header: arc, port, clock slew (ns), load (pF), case, full macro (ns), table (ns), error (ps), sets the worst

   access, 0, 0.02, 0.004, OW, 1.4274, 1.4228, +4.6, no
   access, 0, 0.02, 0.004, RO, 1.2655, 1.4228, -157.3, no
   access, 0, 0.02, 0.004, RS, 1.4278, 1.4228, +5.0, no
   access, 0, 0.02, 0.004, SW, 1.2670, 1.4228, -155.8, no
   access, 0, 0.02, 0.004, WO, 1.4281, 1.4228, +5.3, yes
   access_slew, 0, 0.02, 0.004, OW, 0.9287, 0.9290, -0.3, no
   access_slew, 0, 0.02, 0.004, RO, 1.0021, 0.9290, +73.1, no
   access_slew, 0, 0.02, 0.004, RS, 0.9284, 0.9290, -0.6, no
   access_slew, 0, 0.02, 0.004, SW, 0.9998, 0.9290, +70.8, no
   access_slew, 0, 0.02, 0.004, WO, 0.9292, 0.9290, +0.3, yes
   access, 0, 0.02, 0.015, OW, 1.6891, 1.6954, -6.4, no
   access, 0, 0.02, 0.015, RO, 1.5031, 1.6954, -192.3, no
   access, 0, 0.02, 0.015, RS, 1.6895, 1.6954, -5.9, yes
   access, 0, 0.02, 0.015, SW, 1.5045, 1.6954, -190.9, no
   access, 0, 0.02, 0.015, WO, 1.6887, 1.6954, -6.7, no
   access_slew, 0, 0.02, 0.015, OW, 0.9258, 0.9269, -1.1, no
   access_slew, 0, 0.02, 0.015, RO, 0.9905, 0.9269, +63.7, no
   access_slew, 0, 0.02, 0.015, RS, 0.9255, 0.9269, -1.4, yes
   access_slew, 0, 0.02, 0.015, SW, 0.9884, 0.9269, +61.5, no
   access_slew, 0, 0.02, 0.015, WO, 0.9262, 0.9269, -0.6, no
   access, 0, 0.02, 0.06, OW, 2.1063, 2.1093, -3.0, no
   access, 0, 0.02, 0.06, RO, 2.0719, 2.1093, -37.4, no
   access, 0, 0.02, 0.06, RS, 2.1065, 2.1093, -2.8, yes
   access, 0, 0.02, 0.06, SW, 2.0720, 2.1093, -37.3, no
   access, 0, 0.02, 0.06, WO, 2.1063, 2.1093, -3.0, no
   access_slew, 0, 0.02, 0.06, OW, 1.0868, 1.0878, -1.0, no
   access_slew, 0, 0.02, 0.06, RO, 1.1528, 1.0878, +65.0, no
   access_slew, 0, 0.02, 0.06, RS, 1.0865, 1.0878, -1.3, yes
   access_slew, 0, 0.02, 0.06, SW, 1.1511, 1.0878, +63.3, no
   access_slew, 0, 0.02, 0.06, WO, 1.0870, 1.0878, -0.8, no
   access, 0, 0.15, 0.004, OW, 1.4545, 1.4456, +8.9, no
   access, 0, 0.15, 0.004, RO, 1.2926, 1.4456, -153.0, no
   access, 0, 0.15, 0.004, RS, 1.4549, 1.4456, +9.3, no
   access, 0, 0.15, 0.004, SW, 1.2941, 1.4456, -151.5, no
   access, 0, 0.15, 0.004, WO, 1.4552, 1.4456, +9.6, yes
   access_slew, 0, 0.15, 0.004, OW, 0.9286, 0.9290, -0.4, no
   access_slew, 0, 0.15, 0.004, RO, 1.0021, 0.9290, +73.1, no
   access_slew, 0, 0.15, 0.004, RS, 0.9283, 0.9290, -0.7, no
   access_slew, 0, 0.15, 0.004, SW, 0.9998, 0.9290, +70.8, no
   access_slew, 0, 0.15, 0.004, WO, 0.9291, 0.9290, +0.1, yes
   access, 0, 0.15, 0.015, OW, 1.7161, 1.7182, -2.1, no
   access, 0, 0.15, 0.015, RO, 1.5302, 1.7182, -187.9, no
   access, 0, 0.15, 0.015, RS, 1.7166, 1.7182, -1.6, yes
   access, 0, 0.15, 0.015, SW, 1.5316, 1.7182, -186.5, no
   access, 0, 0.15, 0.015, WO, 1.7158, 1.7182, -2.4, no
   access_slew, 0, 0.15, 0.015, OW, 0.9258, 0.9269, -1.1, no
   access_slew, 0, 0.15, 0.015, RO, 0.9905, 0.9269, +63.7, no
   access_slew, 0, 0.15, 0.015, RS, 0.9255, 0.9269, -1.4, yes
   access_slew, 0, 0.15, 0.015, SW, 0.9884, 0.9269, +61.5, no
   access_slew, 0, 0.15, 0.015, WO, 0.9262, 0.9269, -0.6, no
   access, 0, 0.15, 0.06, OW, 2.1334, 2.1321, +1.3, no
   access, 0, 0.15, 0.06, RO, 2.0990, 2.1321, -33.1, no
   access, 0, 0.15, 0.06, RS, 2.1336, 2.1321, +1.5, yes
   access, 0, 0.15, 0.06, SW, 2.0991, 2.1321, -33.0, no
   access, 0, 0.15, 0.06, WO, 2.1334, 2.1321, +1.3, no
   access_slew, 0, 0.15, 0.06, OW, 1.0868, 1.0878, -1.1, no
   access_slew, 0, 0.15, 0.06, RO, 1.1528, 1.0878, +65.0, no
   access_slew, 0, 0.15, 0.06, RS, 1.0865, 1.0878, -1.3, yes
   access_slew, 0, 0.15, 0.06, SW, 1.1511, 1.0878, +63.3, no
   access_slew, 0, 0.15, 0.06, WO, 1.0870, 1.0878, -0.8, no
   access, 0, 0.7, 0.004, OW, 1.5221, 1.5113, +10.9, no
   access, 0, 0.7, 0.004, RO, 1.3603, 1.5113, -151.0, no
   access, 0, 0.7, 0.004, RS, 1.5226, 1.5113, +11.3, no
   access, 0, 0.7, 0.004, SW, 1.3617, 1.5113, -149.6, no
   access, 0, 0.7, 0.004, WO, 1.5228, 1.5113, +11.6, yes
   access_slew, 0, 0.7, 0.004, OW, 0.9288, 0.9291, -0.4, no
   access_slew, 0, 0.7, 0.004, RO, 1.0021, 0.9291, +73.0, no
   access_slew, 0, 0.7, 0.004, RS, 0.9284, 0.9291, -0.7, no
   access_slew, 0, 0.7, 0.004, SW, 0.9999, 0.9291, +70.7, no
   access_slew, 0, 0.7, 0.004, WO, 0.9293, 0.9291, +0.1, yes
   access, 0, 0.7, 0.015, OW, 1.7836, 1.7836, -0.0, no
   access, 0, 0.7, 0.015, RO, 1.5979, 1.7836, -185.7, no
   access, 0, 0.7, 0.015, RS, 1.7841, 1.7836, +0.5, yes
   access, 0, 0.7, 0.015, SW, 1.5993, 1.7836, -184.3, no
   access, 0, 0.7, 0.015, WO, 1.7833, 1.7836, -0.3, no
   access_slew, 0, 0.7, 0.015, OW, 0.9256, 0.9270, -1.3, no
   access_slew, 0, 0.7, 0.015, RO, 0.9902, 0.9270, +63.3, no
   access_slew, 0, 0.7, 0.015, RS, 0.9254, 0.9270, -1.6, yes
   access_slew, 0, 0.7, 0.015, SW, 0.9881, 0.9270, +61.2, no
   access_slew, 0, 0.7, 0.015, WO, 0.9261, 0.9270, -0.9, no
   access, 0, 0.7, 0.06, OW, 2.2008, 2.1976, +3.3, no
   access, 0, 0.7, 0.06, RO, 2.1665, 2.1976, -31.1, no
   access, 0, 0.7, 0.06, RS, 2.2011, 2.1976, +3.6, yes
   access, 0, 0.7, 0.06, SW, 2.1665, 2.1976, -31.0, no
   access, 0, 0.7, 0.06, WO, 2.2008, 2.1976, +3.3, no
   access_slew, 0, 0.7, 0.06, OW, 1.0867, 1.0879, -1.2, no
   access_slew, 0, 0.7, 0.06, RO, 1.1526, 1.0879, +64.7, no
   access_slew, 0, 0.7, 0.06, RS, 1.0865, 1.0879, -1.4, yes
   access_slew, 0, 0.7, 0.06, SW, 1.1509, 1.0879, +63.0, no
   access_slew, 0, 0.7, 0.06, WO, 1.0869, 1.0879, -1.0, no
   access, 0, 1.2, 0.004, OW, 1.5738, 1.5624, +11.4, no
   access, 0, 1.2, 0.004, RO, 1.4120, 1.5624, -150.5, no
   access, 0, 1.2, 0.004, RS, 1.5742, 1.5624, +11.8, no
   access, 0, 1.2, 0.004, SW, 1.4134, 1.5624, -149.0, no
   access, 0, 1.2, 0.004, WO, 1.5745, 1.5624, +12.1, yes
   access_slew, 0, 1.2, 0.004, OW, 0.9289, 0.9293, -0.4, no
   access_slew, 0, 1.2, 0.004, RO, 1.0020, 0.9293, +72.7, no
   access_slew, 0, 1.2, 0.004, RS, 0.9285, 0.9293, -0.8, no
   access_slew, 0, 1.2, 0.004, SW, 0.9997, 0.9293, +70.4, no
   access_slew, 0, 1.2, 0.004, WO, 0.9294, 0.9293, +0.1, yes
   access, 0, 1.2, 0.015, OW, 1.8351, 1.8346, +0.5, no
   access, 0, 1.2, 0.015, RO, 1.6496, 1.8346, -185.0, no
   access, 0, 1.2, 0.015, RS, 1.8356, 1.8346, +1.0, yes
   access, 0, 1.2, 0.015, SW, 1.6510, 1.8346, -183.6, no
   access, 0, 1.2, 0.015, WO, 1.8348, 1.8346, +0.2, no
   access_slew, 0, 1.2, 0.015, OW, 0.9256, 0.9270, -1.4, no
   access_slew, 0, 1.2, 0.015, RO, 0.9902, 0.9270, +63.2, no
   access_slew, 0, 1.2, 0.015, RS, 0.9255, 0.9270, -1.6, yes
   access_slew, 0, 1.2, 0.015, SW, 0.9881, 0.9270, +61.1, no
   access_slew, 0, 1.2, 0.015, WO, 0.9261, 0.9270, -0.9, no
   access, 0, 1.2, 0.06, OW, 2.2525, 2.2486, +3.9, no
   access, 0, 1.2, 0.06, RO, 2.2181, 2.2486, -30.5, no
   access, 0, 1.2, 0.06, RS, 2.2527, 2.2486, +4.1, yes
   access, 0, 1.2, 0.06, SW, 2.2182, 2.2486, -30.4, no
   access, 0, 1.2, 0.06, WO, 2.2525, 2.2486, +3.8, no
   access_slew, 0, 1.2, 0.06, OW, 1.0868, 1.0880, -1.2, no
   access_slew, 0, 1.2, 0.06, RO, 1.1526, 1.0880, +64.6, no
   access_slew, 0, 1.2, 0.06, RS, 1.0865, 1.0880, -1.4, yes
   access_slew, 0, 1.2, 0.06, SW, 1.1509, 1.0880, +62.9, no
   access_slew, 0, 1.2, 0.06, WO, 1.0870, 1.0880, -0.9, no
   release, 0, 0.02, 0.004, OW, 1.2872, 0.9270, +360.3, no
   release, 0, 0.02, 0.004, RO, 1.2976, 0.9270, +370.7, no
   release, 0, 0.02, 0.004, RS, 1.2986, 0.9270, +371.7, no
   release, 0, 0.02, 0.004, SW, 1.2795, 0.9270, +352.5, no
   release, 0, 0.02, 0.004, WS, 0.9261, 0.9270, -0.9, yes
   release_slew, 0, 0.02, 0.004, OW, 0.1411, 0.0918, +49.3, no
   release_slew, 0, 0.02, 0.004, RO, 0.1419, 0.0918, +50.1, no
   release_slew, 0, 0.02, 0.004, RS, 0.1421, 0.0918, +50.3, no
   release_slew, 0, 0.02, 0.004, SW, 0.1406, 0.0918, +48.8, no
   release_slew, 0, 0.02, 0.004, WS, 0.0911, 0.0918, -0.7, yes
   release, 0, 0.02, 0.015, OW, 1.3811, 1.0046, +376.5, no
   release, 0, 0.02, 0.015, RO, 1.3916, 1.0046, +387.1, no
   release, 0, 0.02, 0.015, RS, 1.3927, 1.0046, +388.1, no
   release, 0, 0.02, 0.015, SW, 1.3733, 1.0046, +368.7, no
   release, 0, 0.02, 0.015, WS, 1.0033, 1.0046, -1.3, yes
   release_slew, 0, 0.02, 0.015, OW, 0.2693, 0.2112, +58.1, no
   release_slew, 0, 0.02, 0.015, RO, 0.2696, 0.2112, +58.4, no
   release_slew, 0, 0.02, 0.015, RS, 0.2698, 0.2112, +58.6, no
   release_slew, 0, 0.02, 0.015, SW, 0.2689, 0.2112, +57.7, no
   release_slew, 0, 0.02, 0.015, WS, 0.2100, 0.2112, -1.2, yes
   release, 0, 0.02, 0.06, OW, 1.6818, 1.2815, +400.2, no
   release, 0, 0.02, 0.06, RO, 1.6916, 1.2815, +410.0, no
   release, 0, 0.02, 0.06, RS, 1.6926, 1.2815, +411.1, no
   release, 0, 0.02, 0.06, SW, 1.6739, 1.2815, +392.4, no
   release, 0, 0.02, 0.06, WS, 1.2798, 1.2815, -1.8, yes
   release_slew, 0, 0.02, 0.06, OW, 0.7689, 0.7149, +54.0, no
   release_slew, 0, 0.02, 0.06, RO, 0.7697, 0.7149, +54.8, no
   release_slew, 0, 0.02, 0.06, RS, 0.7698, 0.7149, +54.9, no
   release_slew, 0, 0.02, 0.06, SW, 0.7687, 0.7149, +53.8, no
   release_slew, 0, 0.02, 0.06, WS, 0.7142, 0.7149, -0.7, yes
   release, 0, 0.15, 0.004, OW, 1.2969, 0.9325, +364.3, no
   release, 0, 0.15, 0.004, RO, 1.3072, 0.9325, +374.7, no
   release, 0, 0.15, 0.004, RS, 1.3081, 0.9325, +375.5, no
   release, 0, 0.15, 0.004, SW, 1.2889, 0.9325, +356.4, no
   release, 0, 0.15, 0.004, WS, 0.9355, 0.9325, +3.0, yes
   release_slew, 0, 0.15, 0.004, OW, 0.1411, 0.0918, +49.3, no
   release_slew, 0, 0.15, 0.004, RO, 0.1417, 0.0918, +49.9, no
   release_slew, 0, 0.15, 0.004, RS, 0.1421, 0.0918, +50.3, no
   release_slew, 0, 0.15, 0.004, SW, 0.1407, 0.0918, +48.9, no
   release_slew, 0, 0.15, 0.004, WS, 0.0914, 0.0918, -0.4, yes
   release, 0, 0.15, 0.015, OW, 1.3907, 1.0102, +380.6, no
   release, 0, 0.15, 0.015, RO, 1.4012, 1.0102, +391.0, no
   release, 0, 0.15, 0.015, RS, 1.4021, 1.0102, +392.0, no
   release, 0, 0.15, 0.015, SW, 1.3827, 1.0102, +372.5, no
   release, 0, 0.15, 0.015, WS, 1.0127, 1.0102, +2.5, yes
   release_slew, 0, 0.15, 0.015, OW, 0.2694, 0.2112, +58.2, no
   release_slew, 0, 0.15, 0.015, RO, 0.2695, 0.2112, +58.3, no
   release_slew, 0, 0.15, 0.015, RS, 0.2696, 0.2112, +58.4, no
   release_slew, 0, 0.15, 0.015, SW, 0.2690, 0.2112, +57.8, no
   release_slew, 0, 0.15, 0.015, WS, 0.2100, 0.2112, -1.2, yes
   release, 0, 0.15, 0.06, OW, 1.6914, 1.2871, +404.2, no
   release, 0, 0.15, 0.06, RO, 1.7011, 1.2871, +414.0, no
   release, 0, 0.15, 0.06, RS, 1.7021, 1.2871, +414.9, no
   release, 0, 0.15, 0.06, SW, 1.6834, 1.2871, +396.2, no
   release, 0, 0.15, 0.06, WS, 1.2892, 1.2871, +2.1, yes
   release_slew, 0, 0.15, 0.06, OW, 0.7689, 0.7149, +54.0, no
   release_slew, 0, 0.15, 0.06, RO, 0.7697, 0.7149, +54.8, no
   release_slew, 0, 0.15, 0.06, RS, 0.7698, 0.7149, +54.9, no
   release_slew, 0, 0.15, 0.06, SW, 0.7687, 0.7149, +53.8, no
   release_slew, 0, 0.15, 0.06, WS, 0.7142, 0.7149, -0.7, yes
   release, 0, 0.7, 0.004, OW, 1.2903, 0.9235, +366.8, no
   release, 0, 0.7, 0.004, RO, 1.3005, 0.9235, +377.0, no
   release, 0, 0.7, 0.004, RS, 1.3011, 0.9235, +377.6, no
   release, 0, 0.7, 0.004, SW, 1.2821, 0.9235, +358.6, no
   release, 0, 0.7, 0.004, WS, 0.9279, 0.9235, +4.4, yes
   release_slew, 0, 0.7, 0.004, OW, 0.1413, 0.0918, +49.5, no
   release_slew, 0, 0.7, 0.004, RO, 0.1418, 0.0918, +50.0, no
   release_slew, 0, 0.7, 0.004, RS, 0.1419, 0.0918, +50.1, no
   release_slew, 0, 0.7, 0.004, SW, 0.1408, 0.0918, +49.0, no
   release_slew, 0, 0.7, 0.004, WS, 0.0910, 0.0918, -0.8, yes
   release, 0, 0.7, 0.015, OW, 1.3842, 1.0012, +383.0, no
   release, 0, 0.7, 0.015, RO, 1.3945, 1.0012, +393.3, no
   release, 0, 0.7, 0.015, RS, 1.3952, 1.0012, +394.0, no
   release, 0, 0.7, 0.015, SW, 1.3759, 1.0012, +374.8, no
   release, 0, 0.7, 0.015, WS, 1.0051, 1.0012, +4.0, yes
   release_slew, 0, 0.7, 0.015, OW, 0.2694, 0.2112, +58.2, no
   release_slew, 0, 0.7, 0.015, RO, 0.2696, 0.2112, +58.4, no
   release_slew, 0, 0.7, 0.015, RS, 0.2697, 0.2112, +58.5, no
   release_slew, 0, 0.7, 0.015, SW, 0.2690, 0.2112, +57.8, no
   release_slew, 0, 0.7, 0.015, WS, 0.2101, 0.2112, -1.1, yes
   release, 0, 0.7, 0.06, OW, 1.6848, 1.2781, +406.7, no
   release, 0, 0.7, 0.06, RO, 1.6944, 1.2781, +416.3, no
   release, 0, 0.7, 0.06, RS, 1.6951, 1.2781, +417.0, no
   release, 0, 0.7, 0.06, SW, 1.6766, 1.2781, +398.5, no
   release, 0, 0.7, 0.06, WS, 1.2817, 1.2781, +3.6, yes
   release_slew, 0, 0.7, 0.06, OW, 0.7689, 0.7149, +54.0, no
   release_slew, 0, 0.7, 0.06, RO, 0.7697, 0.7149, +54.8, no
   release_slew, 0, 0.7, 0.06, RS, 0.7698, 0.7149, +54.9, no
   release_slew, 0, 0.7, 0.06, SW, 0.7687, 0.7149, +53.8, no
   release_slew, 0, 0.7, 0.06, WS, 0.7143, 0.7149, -0.6, yes
   release, 0, 1.2, 0.004, OW, 1.2730, 0.9067, +366.3, no
   release, 0, 1.2, 0.004, RO, 1.2834, 0.9067, +376.7, no
   release, 0, 1.2, 0.004, RS, 1.2843, 0.9067, +377.6, no
   release, 0, 1.2, 0.004, SW, 1.2651, 0.9067, +358.4, no
   release, 0, 1.2, 0.004, WS, 0.9121, 0.9067, +5.4, yes
   release_slew, 0, 1.2, 0.004, OW, 0.1412, 0.0918, +49.4, no
   release_slew, 0, 1.2, 0.004, RO, 0.1419, 0.0918, +50.1, no
   release_slew, 0, 1.2, 0.004, RS, 0.1420, 0.0918, +50.2, no
   release_slew, 0, 1.2, 0.004, SW, 0.1407, 0.0918, +48.9, no
   release_slew, 0, 1.2, 0.004, WS, 0.0910, 0.0918, -0.8, yes
   release, 0, 1.2, 0.015, OW, 1.3669, 0.9843, +382.6, no
   release, 0, 1.2, 0.015, RO, 1.3774, 0.9843, +393.1, no
   release, 0, 1.2, 0.015, RS, 1.3784, 0.9843, +394.0, no
   release, 0, 1.2, 0.015, SW, 1.3589, 0.9843, +374.6, no
   release, 0, 1.2, 0.015, WS, 0.9893, 0.9843, +5.0, yes
   release_slew, 0, 1.2, 0.015, OW, 0.2693, 0.2112, +58.1, no
   release_slew, 0, 1.2, 0.015, RO, 0.2696, 0.2112, +58.4, no
   release_slew, 0, 1.2, 0.015, RS, 0.2698, 0.2112, +58.6, no
   release_slew, 0, 1.2, 0.015, SW, 0.2689, 0.2112, +57.7, no
   release_slew, 0, 1.2, 0.015, WS, 0.2100, 0.2112, -1.1, yes
   release, 0, 1.2, 0.06, OW, 1.6675, 1.2613, +406.2, no
   release, 0, 1.2, 0.06, RO, 1.6774, 1.2613, +416.1, no
   release, 0, 1.2, 0.06, RS, 1.6783, 1.2613, +417.0, no
   release, 0, 1.2, 0.06, SW, 1.6596, 1.2613, +398.3, no
   release, 0, 1.2, 0.06, WS, 1.2659, 1.2613, +4.6, yes
   release_slew, 0, 1.2, 0.06, OW, 0.7689, 0.7149, +54.0, no
   release_slew, 0, 1.2, 0.06, RO, 0.7697, 0.7149, +54.8, no
   release_slew, 0, 1.2, 0.06, RS, 0.7698, 0.7149, +54.9, no
   release_slew, 0, 1.2, 0.06, SW, 0.7686, 0.7149, +53.8, no
   release_slew, 0, 1.2, 0.06, WS, 0.7142, 0.7149, -0.6, yes
   access, 1, 0.02, 0.004, DO, 1.7090, 1.7104, -1.4, yes
   access, 1, 0.02, 0.004, OW, 1.7071, 1.7104, -3.3, no
   access, 1, 0.02, 0.004, RO, 1.5181, 1.7104, -192.3, no
   access, 1, 0.02, 0.004, RS, 1.7071, 1.7104, -3.3, no
   access, 1, 0.02, 0.004, SW, 1.5178, 1.7104, -192.6, no
   access_slew, 1, 0.02, 0.004, DO, 0.8332, 0.8330, +0.1, yes
   access_slew, 1, 0.02, 0.004, OW, 0.8348, 0.8330, +1.8, no
   access_slew, 1, 0.02, 0.004, RO, 0.9121, 0.8330, +79.1, no
   access_slew, 1, 0.02, 0.004, RS, 0.8348, 0.8330, +1.7, no
   access_slew, 1, 0.02, 0.004, SW, 0.9103, 0.8330, +77.3, no
   access, 1, 0.02, 0.015, DO, 2.0818, 1.9526, +129.2, yes
   access, 1, 0.02, 0.015, OW, 2.0814, 1.9526, +128.8, no
   access, 1, 0.02, 0.015, RO, 1.7531, 1.9526, -199.5, no
   access, 1, 0.02, 0.015, RS, 2.0815, 1.9526, +128.9, no
   access, 1, 0.02, 0.015, SW, 1.7528, 1.9526, -199.8, no
   access_slew, 1, 0.02, 0.015, DO, 0.8326, 0.8339, -1.3, yes
   access_slew, 1, 0.02, 0.015, OW, 0.8342, 0.8339, +0.3, no
   access_slew, 1, 0.02, 0.015, RO, 0.9043, 0.8339, +70.4, no
   access_slew, 1, 0.02, 0.015, RS, 0.8342, 0.8339, +0.3, no
   access_slew, 1, 0.02, 0.015, SW, 0.9026, 0.8339, +68.7, no
   access, 1, 0.02, 0.06, DO, 2.2201, 2.2226, -2.4, yes
   access, 1, 0.02, 0.06, OW, 2.2199, 2.2226, -2.7, no
   access, 1, 0.02, 0.06, RO, 2.1873, 2.2226, -35.3, no
   access, 1, 0.02, 0.06, RS, 2.2200, 2.2226, -2.6, no
   access, 1, 0.02, 0.06, SW, 2.1871, 2.2226, -35.5, no
   access_slew, 1, 0.02, 0.06, DO, 0.9905, 0.9924, -1.9, yes
   access_slew, 1, 0.02, 0.06, OW, 0.9921, 0.9924, -0.4, no
   access_slew, 1, 0.02, 0.06, RO, 1.0658, 0.9924, +73.4, no
   access_slew, 1, 0.02, 0.06, RS, 0.9921, 0.9924, -0.4, no
   access_slew, 1, 0.02, 0.06, SW, 1.0645, 0.9924, +72.1, no
   access, 1, 0.15, 0.004, DO, 1.7362, 1.7332, +3.0, yes
   access, 1, 0.15, 0.004, OW, 1.7343, 1.7332, +1.1, no
   access, 1, 0.15, 0.004, RO, 1.5453, 1.7332, -187.9, no
   access, 1, 0.15, 0.004, RS, 1.7343, 1.7332, +1.1, no
   access, 1, 0.15, 0.004, SW, 1.5450, 1.7332, -188.2, no
   access_slew, 1, 0.15, 0.004, DO, 0.8324, 0.8330, -0.6, yes
   access_slew, 1, 0.15, 0.004, OW, 0.8340, 0.8330, +1.0, no
   access_slew, 1, 0.15, 0.004, RO, 0.9116, 0.8330, +78.6, no
   access_slew, 1, 0.15, 0.004, RS, 0.8348, 0.8330, +1.8, no
   access_slew, 1, 0.15, 0.004, SW, 0.9098, 0.8330, +76.8, no
   access, 1, 0.15, 0.015, DO, 2.1089, 1.9753, +133.6, yes
   access, 1, 0.15, 0.015, OW, 2.1085, 1.9753, +133.2, no
   access, 1, 0.15, 0.015, RO, 1.7803, 1.9753, -195.0, no
   access, 1, 0.15, 0.015, RS, 2.1086, 1.9753, +133.3, no
   access, 1, 0.15, 0.015, SW, 1.7800, 1.9753, -195.3, no
   access_slew, 1, 0.15, 0.015, DO, 0.8326, 0.8339, -1.3, yes
   access_slew, 1, 0.15, 0.015, OW, 0.8341, 0.8339, +0.2, no
   access_slew, 1, 0.15, 0.015, RO, 0.9041, 0.8339, +70.2, no
   access_slew, 1, 0.15, 0.015, RS, 0.8343, 0.8339, +0.4, no
   access_slew, 1, 0.15, 0.015, SW, 0.9024, 0.8339, +68.5, no
   access, 1, 0.15, 0.06, DO, 2.2471, 2.2454, +1.8, no
   access, 1, 0.15, 0.06, OW, 2.2469, 2.2454, +1.5, no
   access, 1, 0.15, 0.06, RO, 2.2145, 2.2454, -30.9, no
   access, 1, 0.15, 0.06, RS, 2.2472, 2.2454, +1.8, yes
   access, 1, 0.15, 0.06, SW, 2.2141, 2.2454, -31.3, no
   access_slew, 1, 0.15, 0.06, DO, 0.9904, 0.9925, -2.1, no
   access_slew, 1, 0.15, 0.06, OW, 0.9919, 0.9925, -0.5, no
   access_slew, 1, 0.15, 0.06, RO, 1.0656, 0.9925, +73.1, no
   access_slew, 1, 0.15, 0.06, RS, 0.9921, 0.9925, -0.4, yes
   access_slew, 1, 0.15, 0.06, SW, 1.0643, 0.9925, +71.8, no
   access, 1, 0.7, 0.004, DO, 1.8028, 1.7986, +4.2, yes
   access, 1, 0.7, 0.004, OW, 1.8008, 1.7986, +2.2, no
   access, 1, 0.7, 0.004, RO, 1.6120, 1.7986, -186.6, no
   access, 1, 0.7, 0.004, RS, 1.8008, 1.7986, +2.2, no
   access, 1, 0.7, 0.004, SW, 1.6117, 1.7986, -186.9, no
   access_slew, 1, 0.7, 0.004, DO, 0.8333, 0.8331, +0.1, yes
   access_slew, 1, 0.7, 0.004, OW, 0.8349, 0.8331, +1.8, no
   access_slew, 1, 0.7, 0.004, RO, 0.9118, 0.8331, +78.7, no
   access_slew, 1, 0.7, 0.004, RS, 0.8349, 0.8331, +1.8, no
   access_slew, 1, 0.7, 0.004, SW, 0.9101, 0.8331, +77.0, no
   access, 1, 0.7, 0.015, DO, 2.1761, 2.0407, +135.4, yes
   access, 1, 0.7, 0.015, OW, 2.1757, 2.0407, +135.1, no
   access, 1, 0.7, 0.015, RO, 1.8470, 2.0407, -193.7, no
   access, 1, 0.7, 0.015, RS, 2.1758, 2.0407, +135.1, no
   access, 1, 0.7, 0.015, SW, 1.8467, 2.0407, -193.9, no
   access_slew, 1, 0.7, 0.015, DO, 0.8331, 0.8340, -0.9, yes
   access_slew, 1, 0.7, 0.015, OW, 0.8347, 0.8340, +0.6, no
   access_slew, 1, 0.7, 0.015, RO, 0.9045, 0.8340, +70.4, no
   access_slew, 1, 0.7, 0.015, RS, 0.8346, 0.8340, +0.6, no
   access_slew, 1, 0.7, 0.015, SW, 0.9028, 0.8340, +68.7, no
   access, 1, 0.7, 0.06, DO, 2.3141, 2.3108, +3.3, yes
   access, 1, 0.7, 0.06, OW, 2.3138, 2.3108, +3.0, no
   access, 1, 0.7, 0.06, RO, 2.2811, 2.3108, -29.7, no
   access, 1, 0.7, 0.06, RS, 2.3139, 2.3108, +3.1, no
   access, 1, 0.7, 0.06, SW, 2.2811, 2.3108, -29.7, no
   access_slew, 1, 0.7, 0.06, DO, 0.9908, 0.9925, -1.7, yes
   access_slew, 1, 0.7, 0.06, OW, 0.9924, 0.9925, -0.2, no
   access_slew, 1, 0.7, 0.06, RO, 1.0659, 0.9925, +73.3, no
   access_slew, 1, 0.7, 0.06, RS, 0.9923, 0.9925, -0.2, no
   access_slew, 1, 0.7, 0.06, SW, 1.0646, 0.9925, +72.0, no
   access, 1, 1.2, 0.004, DO, 1.8552, 1.8496, +5.6, yes
   access, 1, 1.2, 0.004, OW, 1.8532, 1.8496, +3.7, no
   access, 1, 1.2, 0.004, RO, 1.6645, 1.8496, -185.1, no
   access, 1, 1.2, 0.004, RS, 1.8532, 1.8496, +3.7, no
   access, 1, 1.2, 0.004, SW, 1.6641, 1.8496, -185.4, no
   access_slew, 1, 1.2, 0.004, DO, 0.8334, 0.8332, +0.2, yes
   access_slew, 1, 1.2, 0.004, OW, 0.8351, 0.8332, +1.9, no
   access_slew, 1, 1.2, 0.004, RO, 0.9120, 0.8332, +78.8, no
   access_slew, 1, 1.2, 0.004, RS, 0.8351, 0.8332, +1.9, no
   access_slew, 1, 1.2, 0.004, SW, 0.9103, 0.8332, +77.0, no
   access, 1, 1.2, 0.015, DO, 2.2282, 2.0915, +136.6, yes
   access, 1, 1.2, 0.015, OW, 2.2277, 2.0915, +136.2, no
   access, 1, 1.2, 0.015, RO, 1.8995, 2.0915, -192.1, no
   access, 1, 1.2, 0.015, RS, 2.2278, 2.0915, +136.3, no
   access, 1, 1.2, 0.015, SW, 1.8992, 2.0915, -192.4, no
   access_slew, 1, 1.2, 0.015, DO, 0.8332, 0.8341, -0.9, yes
   access_slew, 1, 1.2, 0.015, OW, 0.8348, 0.8341, +0.7, no
   access_slew, 1, 1.2, 0.015, RO, 0.9044, 0.8341, +70.3, no
   access_slew, 1, 1.2, 0.015, RS, 0.8347, 0.8341, +0.6, no
   access_slew, 1, 1.2, 0.015, SW, 0.9027, 0.8341, +68.6, no
   access, 1, 1.2, 0.06, DO, 2.3665, 2.3618, +4.8, yes
   access, 1, 1.2, 0.06, OW, 2.3662, 2.3618, +4.5, no
   access, 1, 1.2, 0.06, RO, 2.3335, 2.3618, -28.2, no
   access, 1, 1.2, 0.06, RS, 2.3663, 2.3618, +4.5, no
   access, 1, 1.2, 0.06, SW, 2.3335, 2.3618, -28.2, no
   access_slew, 1, 1.2, 0.06, DO, 0.9909, 0.9926, -1.7, yes
   access_slew, 1, 1.2, 0.06, OW, 0.9924, 0.9926, -0.2, no
   access_slew, 1, 1.2, 0.06, RO, 1.0658, 0.9926, +73.2, no
   access_slew, 1, 1.2, 0.06, RS, 0.9924, 0.9926, -0.2, no
   access_slew, 1, 1.2, 0.06, SW, 1.0645, 0.9926, +71.9, no
   release, 1, 0.02, 0.004, OW, 1.2053, 1.2045, +0.8, yes
   release, 1, 0.02, 0.004, RO, 1.2137, 1.2045, +9.2, no
   release, 1, 0.02, 0.004, RS, 1.2297, 1.2045, +25.1, no
   release, 1, 0.02, 0.004, SW, 1.2141, 1.2045, +9.5, no
   release_slew, 1, 0.02, 0.004, OW, 0.1341, 0.1340, +0.1, yes
   release_slew, 1, 0.02, 0.004, RO, 0.1360, 0.1340, +2.1, no
   release_slew, 1, 0.02, 0.004, RS, 0.1362, 0.1340, +2.2, no
   release_slew, 1, 0.02, 0.004, SW, 0.1336, 0.1340, -0.4, no
   release, 1, 0.02, 0.015, OW, 1.2974, 1.2967, +0.8, yes
   release, 1, 0.02, 0.015, RO, 1.3064, 1.2967, +9.8, no
   release, 1, 0.02, 0.015, RS, 1.3223, 1.2967, +25.6, no
   release, 1, 0.02, 0.015, SW, 1.3059, 1.2967, +9.3, no
   release_slew, 1, 0.02, 0.015, OW, 0.2618, 0.2617, +0.1, yes
   release_slew, 1, 0.02, 0.015, RO, 0.2642, 0.2617, +2.4, no
   release_slew, 1, 0.02, 0.015, RS, 0.2640, 0.2617, +2.2, no
   release_slew, 1, 0.02, 0.015, SW, 0.2610, 0.2617, -0.7, no
   release, 1, 0.02, 0.06, OW, 1.5971, 1.5957, +1.4, yes
   release, 1, 0.02, 0.06, RO, 1.6069, 1.5957, +11.2, no
   release, 1, 0.02, 0.06, RS, 1.6223, 1.5957, +26.6, no
   release, 1, 0.02, 0.06, SW, 1.6050, 1.5957, +9.3, no
   release_slew, 1, 0.02, 0.06, OW, 0.7664, 0.7654, +1.0, yes
   release_slew, 1, 0.02, 0.06, RO, 0.7688, 0.7654, +3.4, no
   release_slew, 1, 0.02, 0.06, RS, 0.7685, 0.7654, +3.1, no
   release_slew, 1, 0.02, 0.06, SW, 0.7654, 0.7654, -0.0, no
   release, 1, 0.15, 0.004, OW, 1.2150, 1.2100, +5.0, yes
   release, 1, 0.15, 0.004, RO, 1.2233, 1.2100, +13.3, no
   release, 1, 0.15, 0.004, RS, 1.2392, 1.2100, +29.2, no
   release, 1, 0.15, 0.004, SW, 1.2236, 1.2100, +13.6, no
   release_slew, 1, 0.15, 0.004, OW, 0.1343, 0.1339, +0.4, yes
   release_slew, 1, 0.15, 0.004, RO, 0.1363, 0.1339, +2.4, no
   release_slew, 1, 0.15, 0.004, RS, 0.1364, 0.1339, +2.5, no
   release_slew, 1, 0.15, 0.004, SW, 0.1338, 0.1339, -0.1, no
   release, 1, 0.15, 0.015, OW, 1.3071, 1.3021, +4.9, yes
   release, 1, 0.15, 0.015, RO, 1.3160, 1.3021, +13.9, no
   release, 1, 0.15, 0.015, RS, 1.3318, 1.3021, +29.7, no
   release, 1, 0.15, 0.015, SW, 1.3154, 1.3021, +13.3, no
   release_slew, 1, 0.15, 0.015, OW, 0.2617, 0.2617, -0.0, yes
   release_slew, 1, 0.15, 0.015, RO, 0.2641, 0.2617, +2.4, no
   release_slew, 1, 0.15, 0.015, RS, 0.2640, 0.2617, +2.3, no
   release_slew, 1, 0.15, 0.015, SW, 0.2609, 0.2617, -0.8, no
   release, 1, 0.15, 0.06, OW, 1.6067, 1.6012, +5.6, yes
   release, 1, 0.15, 0.06, RO, 1.6165, 1.6012, +15.3, no
   release, 1, 0.15, 0.06, RS, 1.6319, 1.6012, +30.7, no
   release, 1, 0.15, 0.06, SW, 1.6145, 1.6012, +13.3, no
   release_slew, 1, 0.15, 0.06, OW, 0.7664, 0.7654, +1.0, yes
   release_slew, 1, 0.15, 0.06, RO, 0.7689, 0.7654, +3.4, no
   release_slew, 1, 0.15, 0.06, RS, 0.7685, 0.7654, +3.1, no
   release_slew, 1, 0.15, 0.06, SW, 0.7654, 0.7654, -0.1, no
   release, 1, 0.7, 0.004, OW, 1.2077, 1.2008, +6.8, yes
   release, 1, 0.7, 0.004, RO, 1.2160, 1.2008, +15.2, no
   release, 1, 0.7, 0.004, RS, 1.2319, 1.2008, +31.0, no
   release, 1, 0.7, 0.004, SW, 1.2162, 1.2008, +15.4, no
   release_slew, 1, 0.7, 0.004, OW, 0.1340, 0.1341, -0.1, yes
   release_slew, 1, 0.7, 0.004, RO, 0.1361, 0.1341, +2.0, no
   release_slew, 1, 0.7, 0.004, RS, 0.1363, 0.1341, +2.3, no
   release_slew, 1, 0.7, 0.004, SW, 0.1336, 0.1341, -0.5, no
   release, 1, 0.7, 0.015, OW, 1.2998, 1.2929, +6.8, yes
   release, 1, 0.7, 0.015, RO, 1.3087, 1.2929, +15.8, no
   release, 1, 0.7, 0.015, RS, 1.3244, 1.2929, +31.5, no
   release, 1, 0.7, 0.015, SW, 1.3081, 1.2929, +15.1, no
   release_slew, 1, 0.7, 0.015, OW, 0.2618, 0.2617, +0.2, yes
   release_slew, 1, 0.7, 0.015, RO, 0.2641, 0.2617, +2.4, no
   release_slew, 1, 0.7, 0.015, RS, 0.2639, 0.2617, +2.3, no
   release_slew, 1, 0.7, 0.015, SW, 0.2609, 0.2617, -0.7, no
   release, 1, 0.7, 0.06, OW, 1.5994, 1.5920, +7.4, yes
   release, 1, 0.7, 0.06, RO, 1.6092, 1.5920, +17.2, no
   release, 1, 0.7, 0.06, RS, 1.6245, 1.5920, +32.5, no
   release, 1, 0.7, 0.06, SW, 1.6071, 1.5920, +15.1, no
   release_slew, 1, 0.7, 0.06, OW, 0.7664, 0.7654, +1.0, yes
   release_slew, 1, 0.7, 0.06, RO, 0.7688, 0.7654, +3.4, no
   release_slew, 1, 0.7, 0.06, RS, 0.7685, 0.7654, +3.1, no
   release_slew, 1, 0.7, 0.06, SW, 0.7654, 0.7654, -0.1, no
   release, 1, 1.2, 0.004, OW, 1.1912, 1.1840, +7.2, yes
   release, 1, 1.2, 0.004, RO, 1.1996, 1.1840, +15.6, no
   release, 1, 1.2, 0.004, RS, 1.2155, 1.1840, +31.4, no
   release, 1, 1.2, 0.004, SW, 1.1999, 1.1840, +15.8, no
   release_slew, 1, 1.2, 0.004, OW, 0.1340, 0.1340, -0.0, yes
   release_slew, 1, 1.2, 0.004, RO, 0.1361, 0.1340, +2.1, no
   release_slew, 1, 1.2, 0.004, RS, 0.1363, 0.1340, +2.3, no
   release_slew, 1, 1.2, 0.004, SW, 0.1336, 0.1340, -0.5, no
   release, 1, 1.2, 0.015, OW, 1.2833, 1.2762, +7.2, yes
   release, 1, 1.2, 0.015, RO, 1.2923, 1.2762, +16.2, no
   release, 1, 1.2, 0.015, RS, 1.3081, 1.2762, +31.9, no
   release, 1, 1.2, 0.015, SW, 1.2917, 1.2762, +15.5, no
   release_slew, 1, 1.2, 0.015, OW, 0.2618, 0.2617, +0.2, yes
   release_slew, 1, 1.2, 0.015, RO, 0.2641, 0.2617, +2.5, no
   release_slew, 1, 1.2, 0.015, RS, 0.2639, 0.2617, +2.3, no
   release_slew, 1, 1.2, 0.015, SW, 0.2610, 0.2617, -0.7, no
   release, 1, 1.2, 0.06, OW, 1.5830, 1.5752, +7.8, yes
   release, 1, 1.2, 0.06, RO, 1.5928, 1.5752, +17.6, no
   release, 1, 1.2, 0.06, RS, 1.6081, 1.5752, +32.9, no
   release, 1, 1.2, 0.06, SW, 1.5908, 1.5752, +15.5, no
   release_slew, 1, 1.2, 0.06, OW, 0.7664, 0.7654, +1.0, yes
   release_slew, 1, 1.2, 0.06, RO, 0.7689, 0.7654, +3.4, no
   release_slew, 1, 1.2, 0.06, RS, 0.7685, 0.7654, +3.1, no
   release_slew, 1, 1.2, 0.06, SW, 0.7654, 0.7654, -0.1, no
