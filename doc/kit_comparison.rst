Kit comparison
==============

The shipped Liberty of sky130_sram_1kbyte_1rw1r_32x256_8 at tt_025C_1v80 is set beside the tables that DRAT measured on the read cut, at the shipped table's own grid points. The DRAT values come from the characterisation run recorded in ``reference/tt_025C_1v80/read.json`` (runs read0, read1, read2, read3, read4). The error is DRAT's value less the kit's, over the magnitude of the kit's. This file is written by ``python -m drat.report``, and ``make kit-check`` holds the written tt library to the same bound of a 25 % median on every table that it shares with the kit.

The rise transitions of the kit (2 to 16 ps) would need milliamperes from the 1.26 um output pfet, and its access times are shorter than the clock-to-word-line delay of about 1.0 ns seen in simulation (read-behaviour report). Both dout arcs of each port are therefore left out of the tt library and stand on the pending list. The kit's setup and hold are one value over every slew, while the registers of the kit's netlist capture data that arrives after the clock edge and need it held longer than the kit's hold, so those arcs miss by more and are left out too.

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
     - 36 values of cell_rise and rise_transition of the falling_edge arcs of dout0 and dout1, and 756 values of the setup and hold tables, below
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
     - 1.6827
     - +396 %
   * - 0.00125
     - 0.00689
     - 0.3680
     - 1.8947
     - +415 %
   * - 0.00125
     - 0.02756
     - 0.4840
     - 2.5303
     - +423 %
   * - 0.005
     - 0.0017225
     - 0.3390
     - 1.6831
     - +397 %
   * - 0.005
     - 0.00689
     - 0.3680
     - 1.8952
     - +415 %
   * - 0.005
     - 0.02756
     - 0.4840
     - 2.5308
     - +423 %
   * - 0.04
     - 0.0017225
     - 0.3390
     - 1.6928
     - +399 %
   * - 0.04
     - 0.00689
     - 0.3680
     - 1.9048
     - +418 %
   * - 0.04
     - 0.02756
     - 0.4840
     - 2.5405
     - +425 %

dout0 falling_edge rise_transition
----------------------------------

Median of the absolute error: 24765 %.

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
     - 0.7941
     - +39607 %
   * - 0.00125
     - 0.00689
     - 0.0050
     - 1.2433
     - +24765 %
   * - 0.00125
     - 0.02756
     - 0.0160
     - 1.2603
     - +7777 %
   * - 0.005
     - 0.0017225
     - 0.0020
     - 0.7942
     - +39609 %
   * - 0.005
     - 0.00689
     - 0.0050
     - 1.2432
     - +24765 %
   * - 0.005
     - 0.02756
     - 0.0160
     - 1.2603
     - +7777 %
   * - 0.04
     - 0.0017225
     - 0.0020
     - 0.7942
     - +39609 %
   * - 0.04
     - 0.00689
     - 0.0050
     - 1.2432
     - +24765 %
   * - 0.04
     - 0.02756
     - 0.0160
     - 1.2604
     - +7777 %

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
     - 1.9822
     - +485 %
   * - 0.00125
     - 0.00689
     - 0.3680
     - 2.2149
     - +502 %
   * - 0.00125
     - 0.02756
     - 0.4840
     - 2.8744
     - +494 %
   * - 0.005
     - 0.0017225
     - 0.3390
     - 1.9826
     - +485 %
   * - 0.005
     - 0.00689
     - 0.3680
     - 2.2154
     - +502 %
   * - 0.005
     - 0.02756
     - 0.4840
     - 2.8749
     - +494 %
   * - 0.04
     - 0.0017225
     - 0.3390
     - 1.9923
     - +488 %
   * - 0.04
     - 0.00689
     - 0.3680
     - 2.2250
     - +505 %
   * - 0.04
     - 0.02756
     - 0.4840
     - 2.8846
     - +496 %

dout1 falling_edge rise_transition
----------------------------------

Median of the absolute error: 22769 %.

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
     - 1.1662
     - +58212 %
   * - 0.00125
     - 0.00689
     - 0.0050
     - 1.1435
     - +22769 %
   * - 0.00125
     - 0.02756
     - 0.0160
     - 1.1515
     - +7097 %
   * - 0.005
     - 0.0017225
     - 0.0020
     - 1.1662
     - +58210 %
   * - 0.005
     - 0.00689
     - 0.0050
     - 1.1434
     - +22769 %
   * - 0.005
     - 0.02756
     - 0.0160
     - 1.1515
     - +7097 %
   * - 0.04
     - 0.0017225
     - 0.0020
     - 1.1663
     - +58217 %
   * - 0.04
     - 0.00689
     - 0.0050
     - 1.1436
     - +22771 %
   * - 0.04
     - 0.02756
     - 0.0160
     - 1.1516
     - +7097 %

Setup and hold
--------------

The kit ships ``setup_rising`` and ``hold_rising`` with ``rise_constraint`` and ``fall_constraint`` on seven inputs, each one value at every point of its 3 by 3 grid. DRAT's values come from the search recorded in ``reference/tt_025C_1v80/constraints.json`` (10 calls, 81 runs), as the library writes them: a bus whose bits agree once, and a bus whose bits differ bit by bit. The median is taken over the nine points of each table, and for a bus written bit by bit the largest over its bits is given. A table whose median is over 25 % is left out of the tt library with its arc and stands on the pending list.

.. list-table::
   :header-rows: 1

   * - pin
     - arc
     - table
     - kit (ns)
     - DRAT (ns)
     - median of the absolute error
     - tt library
   * - din0
     - setup_rising
     - rise_constraint
     - 0.103
     - -0.239 to -0.220
     - 321 %
     - left out
   * - din0
     - setup_rising
     - fall_constraint
     - 0.103
     - -0.199 to -0.176
     - 284 %
     - left out
   * - din0
     - hold_rising
     - rise_constraint
     - -0.056
     - 0.241 to 0.259
     - 546 %
     - left out
   * - din0
     - hold_rising
     - fall_constraint
     - -0.056
     - 0.182 to 0.204
     - 450 %
     - left out
   * - addr0
     - setup_rising
     - rise_constraint
     - 0.103
     - -0.242 to -0.220
     - 324 % (addr0[5])
     - left out
   * - addr0
     - setup_rising
     - fall_constraint
     - 0.103
     - -0.199 to -0.176
     - 284 % (addr0[0])
     - left out
   * - addr0
     - hold_rising
     - rise_constraint
     - -0.056
     - 0.241 to 0.259
     - 546 % (addr0[0])
     - left out
   * - addr0
     - hold_rising
     - fall_constraint
     - -0.056
     - 0.182 to 0.204
     - 450 % (addr0[0])
     - left out
   * - wmask0
     - setup_rising
     - rise_constraint
     - 0.103
     - -0.239 to -0.220
     - 321 %
     - left out
   * - wmask0
     - setup_rising
     - fall_constraint
     - 0.103
     - -0.199 to -0.176
     - 284 %
     - left out
   * - wmask0
     - hold_rising
     - rise_constraint
     - -0.056
     - 0.241 to 0.259
     - 546 %
     - left out
   * - wmask0
     - hold_rising
     - fall_constraint
     - -0.056
     - 0.182 to 0.204
     - 450 %
     - left out
   * - csb0
     - setup_rising
     - rise_constraint
     - 0.103
     - -0.239 to -0.221
     - 322 %
     - left out
   * - csb0
     - setup_rising
     - fall_constraint
     - 0.103
     - -0.199 to -0.176
     - 284 %
     - left out
   * - csb0
     - hold_rising
     - rise_constraint
     - -0.056
     - 0.241 to 0.259
     - 546 %
     - left out
   * - csb0
     - hold_rising
     - fall_constraint
     - -0.056
     - 0.182 to 0.204
     - 450 %
     - left out
   * - web0
     - setup_rising
     - rise_constraint
     - 0.103
     - -0.239 to -0.222
     - 322 %
     - left out
   * - web0
     - setup_rising
     - fall_constraint
     - 0.103
     - -0.199 to -0.176
     - 284 %
     - left out
   * - web0
     - hold_rising
     - rise_constraint
     - -0.056
     - 0.241 to 0.259
     - 546 %
     - left out
   * - web0
     - hold_rising
     - fall_constraint
     - -0.056
     - 0.182 to 0.204
     - 450 %
     - left out
   * - addr1
     - setup_rising
     - rise_constraint
     - 0.103
     - -0.187 to -0.168
     - 273 % (addr1[5])
     - left out
   * - addr1
     - setup_rising
     - fall_constraint
     - 0.103
     - -0.178 to -0.156
     - 265 % (addr1[0])
     - left out
   * - addr1
     - hold_rising
     - rise_constraint
     - -0.056
     - 0.201 to 0.219
     - 475 % (addr1[0])
     - left out
   * - addr1
     - hold_rising
     - fall_constraint
     - -0.056
     - 0.160 to 0.184
     - 416 % (addr1[0])
     - left out
   * - csb1
     - setup_rising
     - rise_constraint
     - 0.103
     - -0.186 to -0.168
     - 271 %
     - left out
   * - csb1
     - setup_rising
     - fall_constraint
     - 0.103
     - -0.178 to -0.156
     - 265 %
     - left out
   * - csb1
     - hold_rising
     - rise_constraint
     - -0.056
     - 0.201 to 0.219
     - 475 %
     - left out
   * - csb1
     - hold_rising
     - fall_constraint
     - -0.056
     - 0.160 to 0.184
     - 416 %
     - left out
