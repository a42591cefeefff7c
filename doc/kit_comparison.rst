Kit comparison
==============

The shipped Liberty of sky130_sram_1kbyte_1rw1r_32x256_8 at tt_025C_1v80 is set beside the tables that DRAT measured on the read cut, at the shipped table's own grid points. The DRAT values come from the characterisation run recorded in ``build/tt_025C_1v80/characterize.json`` (runs read0, read1). The error is DRAT's value over the kit's, less one. This file is written by ``python -m drat.report``.

The rise transitions of the kit (2 to 16 ps) would need milliamperes from the 1.26 um output pfet, and its access times are shorter than the clock-to-word-line delay of about 1.0 ns seen in simulation (read-behaviour report). Both dout arcs of each port are therefore left out of the tt library and stand on the pending list.

Kit tables by corner
--------------------

A shipped Liberty file counts for a corner when its process, supply and temperature are the corner's. Where there is none, nothing is compared, and the replay against the full macro (doc/replay.rst) is what judges the read arcs.

.. list-table::
   :header-rows: 1

   * - corner
     - shipped Liberty
     - compared
   * - tt_025C_1v80
     - sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib
     - 36 values: cell_rise and rise_transition of the falling_edge arcs of dout0 and dout1, below
   * - ss_100C_1v60
     - none
     - nothing
   * - ff_n40C_1v95
     - none
     - nothing

dout0 falling_edge cell_rise
----------------------------

Median of the absolute error: 415 %.

.. list-table::
   :header-rows: 1

   * - clock slew (ns)
     - load (pF)
     - kit (ns)
     - DRAT (ns)
     - error
   * - 0.00125
     - 0.0017225
     - 0.3390
     - 1.6847
     - +397 %
   * - 0.00125
     - 0.00689
     - 0.3680
     - 1.8956
     - +415 %
   * - 0.00125
     - 0.02756
     - 0.4840
     - 2.5325
     - +423 %
   * - 0.005
     - 0.0017225
     - 0.3390
     - 1.6852
     - +397 %
   * - 0.005
     - 0.00689
     - 0.3680
     - 1.8962
     - +415 %
   * - 0.005
     - 0.02756
     - 0.4840
     - 2.5330
     - +423 %
   * - 0.04
     - 0.0017225
     - 0.3390
     - 1.6947
     - +400 %
   * - 0.04
     - 0.00689
     - 0.3680
     - 1.9056
     - +418 %
   * - 0.04
     - 0.02756
     - 0.4840
     - 2.5424
     - +425 %

dout0 falling_edge rise_transition
----------------------------------

Median of the absolute error: 24740 %.

.. list-table::
   :header-rows: 1

   * - clock slew (ns)
     - load (pF)
     - kit (ns)
     - DRAT (ns)
     - error
   * - 0.00125
     - 0.0017225
     - 0.0020
     - 0.7948
     - +39641 %
   * - 0.00125
     - 0.00689
     - 0.0050
     - 1.2420
     - +24739 %
   * - 0.00125
     - 0.02756
     - 0.0160
     - 1.2590
     - +7769 %
   * - 0.005
     - 0.0017225
     - 0.0020
     - 0.7950
     - +39648 %
   * - 0.005
     - 0.00689
     - 0.0050
     - 1.2420
     - +24740 %
   * - 0.005
     - 0.02756
     - 0.0160
     - 1.2590
     - +7769 %
   * - 0.04
     - 0.0017225
     - 0.0020
     - 0.7949
     - +39643 %
   * - 0.04
     - 0.00689
     - 0.0050
     - 1.2420
     - +24741 %
   * - 0.04
     - 0.02756
     - 0.0160
     - 1.2591
     - +7770 %

dout1 falling_edge cell_rise
----------------------------

Median of the absolute error: 494 %.

.. list-table::
   :header-rows: 1

   * - clock slew (ns)
     - load (pF)
     - kit (ns)
     - DRAT (ns)
     - error
   * - 0.00125
     - 0.0017225
     - 0.3390
     - 1.9828
     - +485 %
   * - 0.00125
     - 0.00689
     - 0.3680
     - 2.2136
     - +502 %
   * - 0.00125
     - 0.02756
     - 0.4840
     - 2.8736
     - +494 %
   * - 0.005
     - 0.0017225
     - 0.3390
     - 1.9833
     - +485 %
   * - 0.005
     - 0.00689
     - 0.3680
     - 2.2141
     - +502 %
   * - 0.005
     - 0.02756
     - 0.4840
     - 2.8741
     - +494 %
   * - 0.04
     - 0.0017225
     - 0.3390
     - 1.9929
     - +488 %
   * - 0.04
     - 0.00689
     - 0.3680
     - 2.2238
     - +504 %
   * - 0.04
     - 0.02756
     - 0.4840
     - 2.8838
     - +496 %

dout1 falling_edge rise_transition
----------------------------------

Median of the absolute error: 22748 %.

.. list-table::
   :header-rows: 1

   * - clock slew (ns)
     - load (pF)
     - kit (ns)
     - DRAT (ns)
     - error
   * - 0.00125
     - 0.0017225
     - 0.0020
     - 1.1650
     - +58150 %
   * - 0.00125
     - 0.00689
     - 0.0050
     - 1.1424
     - +22748 %
   * - 0.00125
     - 0.02756
     - 0.0160
     - 1.1501
     - +7088 %
   * - 0.005
     - 0.0017225
     - 0.0020
     - 1.1650
     - +58152 %
   * - 0.005
     - 0.00689
     - 0.0050
     - 1.1424
     - +22748 %
   * - 0.005
     - 0.02756
     - 0.0160
     - 1.1501
     - +7088 %
   * - 0.04
     - 0.0017225
     - 0.0020
     - 1.1651
     - +58153 %
   * - 0.04
     - 0.00689
     - 0.0050
     - 1.1423
     - +22747 %
   * - 0.04
     - 0.02756
     - 0.0160
     - 1.1500
     - +7087 %

Full macro at one point
-----------------------

One read deck on the compiled full macro runs at a grid point of the kit's tables, with every bit of both ports loaded alike. Its value is the mean over the bits that rise. Where it agrees with DRAT's value and not with the kit's, the difference lies in the kit's table and not in the read cut. The figures come from ``build/tt_025C_1v80/replay/kit_point.json``, written by ``drat replay --netlist full --kit-point`` (run kit0 (3373 s, 570 MB)).

.. list-table::
   :header-rows: 1

   * - table
     - clock slew (ns)
     - load (pF)
     - kit (ns)
     - DRAT (ns)
     - full macro (ns)
     - bits
   * - dout0 cell_rise
     - 0.04
     - 0.00689
     - 0.3680
     - 1.9056
     - 1.9057
     - 16
   * - dout0 rise_transition
     - 0.04
     - 0.00689
     - 0.0050
     - 1.2420
     - 1.2419
     - 16
   * - dout1 cell_rise
     - 0.04
     - 0.00689
     - 0.3680
     - 2.2238
     - 2.2236
     - 16
   * - dout1 rise_transition
     - 0.04
     - 0.00689
     - 0.0050
     - 1.1423
     - 1.1425
     - 16
