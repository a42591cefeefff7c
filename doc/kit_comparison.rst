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

Median of the absolute error: 421 %.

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
     - 1.7054
     - +403 %
   * - 0.00125
     - 0.00689
     - 0.3680
     - 1.9178
     - +421 %
   * - 0.00125
     - 0.02756
     - 0.4840
     - 2.5494
     - +427 %
   * - 0.005
     - 0.0017225
     - 0.3390
     - 1.7058
     - +403 %
   * - 0.005
     - 0.00689
     - 0.3680
     - 1.9182
     - +421 %
   * - 0.005
     - 0.02756
     - 0.4840
     - 2.5497
     - +427 %
   * - 0.04
     - 0.0017225
     - 0.3390
     - 1.7077
     - +404 %
   * - 0.04
     - 0.00689
     - 0.3680
     - 1.9198
     - +422 %
   * - 0.04
     - 0.02756
     - 0.4840
     - 2.5514
     - +427 %

dout0 falling_edge rise_transition
----------------------------------

Median of the absolute error: 20884 %.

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
     - 0.8029
     - +40045 %
   * - 0.00125
     - 0.00689
     - 0.0050
     - 1.0492
     - +20884 %
   * - 0.00125
     - 0.02756
     - 0.0160
     - 1.2988
     - +8017 %
   * - 0.005
     - 0.0017225
     - 0.0020
     - 0.8026
     - +40028 %
   * - 0.005
     - 0.00689
     - 0.0050
     - 1.0501
     - +20902 %
   * - 0.005
     - 0.02756
     - 0.0160
     - 1.2988
     - +8017 %
   * - 0.04
     - 0.0017225
     - 0.0020
     - 0.7993
     - +39866 %
   * - 0.04
     - 0.00689
     - 0.0050
     - 1.0482
     - +20863 %
   * - 0.04
     - 0.02756
     - 0.0160
     - 1.2995
     - +8022 %

dout1 falling_edge cell_rise
----------------------------

Median of the absolute error: 498 %.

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
     - 2.0012
     - +490 %
   * - 0.00125
     - 0.00689
     - 0.3680
     - 2.2319
     - +507 %
   * - 0.00125
     - 0.02756
     - 0.4840
     - 2.8931
     - +498 %
   * - 0.005
     - 0.0017225
     - 0.3390
     - 1.9987
     - +490 %
   * - 0.005
     - 0.00689
     - 0.3680
     - 2.2295
     - +506 %
   * - 0.005
     - 0.02756
     - 0.4840
     - 2.8912
     - +497 %
   * - 0.04
     - 0.0017225
     - 0.3390
     - 2.0028
     - +491 %
   * - 0.04
     - 0.00689
     - 0.3680
     - 2.2335
     - +507 %
   * - 0.04
     - 0.02756
     - 0.4840
     - 2.8947
     - +498 %

dout1 falling_edge rise_transition
----------------------------------

Median of the absolute error: 23240 %.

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
     - 0.8908
     - +44439 %
   * - 0.00125
     - 0.00689
     - 0.0050
     - 1.1669
     - +23239 %
   * - 0.00125
     - 0.02756
     - 0.0160
     - 1.1855
     - +7309 %
   * - 0.005
     - 0.0017225
     - 0.0020
     - 0.8908
     - +44442 %
   * - 0.005
     - 0.00689
     - 0.0050
     - 1.1670
     - +23241 %
   * - 0.005
     - 0.02756
     - 0.0160
     - 1.1859
     - +7312 %
   * - 0.04
     - 0.0017225
     - 0.0020
     - 0.8908
     - +44442 %
   * - 0.04
     - 0.00689
     - 0.0050
     - 1.1670
     - +23240 %
   * - 0.04
     - 0.02756
     - 0.0160
     - 1.1845
     - +7303 %

Full macro at one point
-----------------------

One read deck on the compiled full macro runs at a grid point of the kit's tables, with every bit of both ports loaded alike. Its value is the mean over the bits that rise. Where it agrees with DRAT's value and not with the kit's, the difference lies in the kit's table and not in the read cut. The figures come from ``build/tt_025C_1v80/replay/kit_point.json``, written by ``drat replay --netlist full --kit-point`` (run kit0 (806 s, 568 MB)).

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
     - 1.9198
     - 1.9190
     - 16
   * - dout0 rise_transition
     - 0.04
     - 0.00689
     - 0.0050
     - 1.0482
     - 1.0488
     - 16
   * - dout1 cell_rise
     - 0.04
     - 0.00689
     - 0.3680
     - 2.2335
     - 2.2331
     - 16
   * - dout1 rise_transition
     - 0.04
     - 0.00689
     - 0.0050
     - 1.1670
     - 1.1665
     - 16
