Read tables
===========

At every point of the grid both tables of a read arc come from one case: the earlier cycle with the latest access gives the access and its own access slew, and the later cycle with the earliest release gives the release and its own release slew. Within a case each value is the worst over every bit of both words of the row. The chain carries the cases of the read-history study (``doc/read_history.rst``). Each clock slew of the grid runs the chain as one deck on the read cut, with every load on pairs of ``dout`` bits. The case codes are those of the study: SW and OW a read of the same and of the other word of the row, RS and RO a read of the other kept row through the same and the other column, WS and WO a write of the same and of the other word, a deselected cycle after a read of the same word (DS), of the other word (DO) or of the other row (DR), and D any other deselected cycle, or any deselected cycle in tables that ran before the read before it was named. This file is written by ``python -m drat.read_arcs`` from ``reference/tt_025C_1v80/read.json``, ``reference/ss_100C_1v60/read.json``, ``reference/ff_n40C_1v95/read.json``, which ``drat characterize`` wrote, each against commit 33f514d.

tt_025C_1v80
------------

The clock is high for 6.5 ns and low for 5.5 ns.

.. list-table:: Decks at tt_025C_1v80
   :header-rows: 1

   * - run folder
     - clock slew (ns)
     - processor time (s)
     - peak memory (MB)
   * - read0
     - 0.00125
     - 2912
     - 228
   * - read1
     - 0.005
     - 2850
     - 228
   * - read2
     - 0.04
     - 2858
     - 228
   * - read3
     - 0.3
     - 2840
     - 228
   * - read4
     - 2
     - 2908
     - 228

.. list-table:: Cases at tt_025C_1v80
   :header-rows: 1

   * - port
     - earlier cycles the chain must hold
     - measured earlier cycles
     - later cycles the chain must hold
     - measured later cycles
   * - 0
     - SW, OW, RS, RO, WS, WO, DS, DO
     - SW, OW, RS, RO, WS, WO, DS, DO, DR
     - SW, OW, RS, RO, WS, WO
     - SW, OW, RS, RO, WS, WO
   * - 1
     - SW, OW, RS, RO, DS, DO
     - SW, OW, RS, RO, DS, DO, DR
     - SW, OW, RS, RO
     - SW, OW, RS, RO

.. list-table:: Cases that set the values at tt_025C_1v80, and each table against commit 33f514d
   :header-rows: 1

   * - table
     - case and points
     - least change (ps)
     - most change (ps)
     - least change (%)
     - most change (%)
   * - dout0/access
     - RS 35
     - -0.0
     - +0.0
     - -0.0
     - +0.0
   * - dout0/access_slew
     - RS 35
     - -0.1
     - +0.0
     - -0.0
     - +0.0
   * - dout0/release
     - WS 35
     - +5.6
     - +7.4
     - +0.3
     - +0.5
   * - dout0/release_slew
     - WS 35
     - +1.4
     - +2.6
     - +0.1
     - +1.4
   * - dout1/access
     - RS 15, DO 20
     - -0.0
     - +0.1
     - -0.0
     - +0.0
   * - dout1/access_slew
     - RS 15, DO 20
     - -0.0
     - +0.5
     - -0.0
     - +0.0
   * - dout1/release
     - SW 21, OW 14
     - -0.0
     - +0.1
     - -0.0
     - +0.0
   * - dout1/release_slew
     - SW 21, OW 14
     - +0.0
     - +2.0
     - +0.0
     - +0.6

A direct run that reads after the earlier cycle below, or releases into the later cycle below, gives both tables of the arc within 1 % or 2 ps at the points counted. Sign-off's vectors and the timed paths read in these histories.

.. list-table:: History that reproduces both tables at tt_025C_1v80
   :header-rows: 1

   * - arc
     - case
     - points within
     - largest error
     - points missed
   * - dout0 falling_edge
     - RS
     - 35 of 35
     - access at 0.00125 ns, 0.0017225 pF, +0.0 ps on 1.6827 ns
     - none
   * - dout0 rising_edge
     - WS
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 1.2918 ns
     - none
   * - dout1 falling_edge
     - DO
     - 35 of 35
     - access_slew at 2 ns, 0.02756 pF, -0.6 ps on 1.1516 ns
     - none
   * - dout1 rising_edge
     - OW
     - 35 of 35
     - release_slew at 2 ns, 0.00689 pF, +2.0 ps on 0.3573 ns
     - none

.. list-table:: dout0 latest access (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.6827 RS
     - 1.7539 RS
     - 1.8947 RS
     - 2.1484 RS
     - 2.5303 RS
     - 2.8190 RS
     - 3.0084 RS
   * - 0.005
     - 1.6831 RS
     - 1.7544 RS
     - 1.8952 RS
     - 2.1489 RS
     - 2.5308 RS
     - 2.8196 RS
     - 3.0089 RS
   * - 0.04
     - 1.6928 RS
     - 1.7640 RS
     - 1.9048 RS
     - 2.1585 RS
     - 2.5405 RS
     - 2.8292 RS
     - 3.0185 RS
   * - 0.3
     - 1.7372 RS
     - 1.8084 RS
     - 1.9492 RS
     - 2.2029 RS
     - 2.5849 RS
     - 2.8736 RS
     - 3.0630 RS
   * - 2
     - 1.8398 RS
     - 1.9110 RS
     - 2.0518 RS
     - 2.3055 RS
     - 2.6875 RS
     - 2.9761 RS
     - 3.1655 RS

.. list-table:: dout0 access: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -280.0
     - -51.6
   * - OW
     - -0.8
     - -0.2
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -282.5
     - -52.0
   * - WS
     - -256.6
     - -46.6
   * - WO
     - -1.5
     - -0.2
   * - DS
     - -263.3
     - -48.5
   * - DO
     - -1.9
     - -0.7
   * - DR
     - -268.5
     - -49.4

.. list-table:: dout0 access slew of the latest access's case (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.7941 RS
     - 0.8620 RS
     - 1.2433 RS
     - 1.2384 RS
     - 1.2603 RS
     - 1.3483 RS
     - 1.5530 RS
   * - 0.005
     - 0.7942 RS
     - 0.8620 RS
     - 1.2432 RS
     - 1.2384 RS
     - 1.2603 RS
     - 1.3483 RS
     - 1.5530 RS
   * - 0.04
     - 0.7942 RS
     - 0.8619 RS
     - 1.2432 RS
     - 1.2384 RS
     - 1.2604 RS
     - 1.3483 RS
     - 1.5530 RS
   * - 0.3
     - 0.7941 RS
     - 0.8620 RS
     - 1.2432 RS
     - 1.2383 RS
     - 1.2603 RS
     - 1.3483 RS
     - 1.5530 RS
   * - 2
     - 0.7941 RS
     - 0.8619 RS
     - 1.2432 RS
     - 1.2383 RS
     - 1.2603 RS
     - 1.3482 RS
     - 1.5529 RS

.. list-table:: dout0 access_slew: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -397.6
     - +166.2
   * - OW
     - -0.0
     - +0.6
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -397.6
     - +169.6
   * - WS
     - -397.3
     - +144.7
   * - WO
     - -0.7
     - +0.9
   * - DS
     - -397.5
     - +151.6
   * - DO
     - -0.5
     - +0.8
   * - DR
     - -397.6
     - +156.0

.. list-table:: dout0 earliest release (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.2918 WS
     - 1.3297 WS
     - 1.3938 WS
     - 1.5057 WS
     - 1.7046 WS
     - 2.0322 WS
     - 2.6000 WS
   * - 0.005
     - 1.2921 WS
     - 1.3300 WS
     - 1.3941 WS
     - 1.5060 WS
     - 1.7049 WS
     - 2.0325 WS
     - 2.6003 WS
   * - 0.04
     - 1.2999 WS
     - 1.3378 WS
     - 1.4019 WS
     - 1.5138 WS
     - 1.7127 WS
     - 2.0403 WS
     - 2.6081 WS
   * - 0.3
     - 1.3359 WS
     - 1.3738 WS
     - 1.4379 WS
     - 1.5498 WS
     - 1.7487 WS
     - 2.0764 WS
     - 2.6441 WS
   * - 2
     - 1.4020 WS
     - 1.4399 WS
     - 1.5040 WS
     - 1.6159 WS
     - 1.8149 WS
     - 2.1425 WS
     - 2.7103 WS

.. list-table:: dout0 release: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +507.7
     - +525.8
   * - OW
     - +529.9
     - +549.0
   * - RS
     - +527.3
     - +547.7
   * - RO
     - +540.4
     - +561.7
   * - WS
     - +0.0
     - +0.0
   * - WO
     - +263.6
     - +279.0

.. list-table:: dout0 release slew of the earliest release's case (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.1800 WS
     - 0.2287 WS
     - 0.3194 WS
     - 0.4905 WS
     - 0.8067 WS
     - 1.3399 WS
     - 2.2976 WS
   * - 0.005
     - 0.1798 WS
     - 0.2286 WS
     - 0.3194 WS
     - 0.4905 WS
     - 0.8067 WS
     - 1.3399 WS
     - 2.2975 WS
   * - 0.04
     - 0.1797 WS
     - 0.2287 WS
     - 0.3194 WS
     - 0.4905 WS
     - 0.8068 WS
     - 1.3399 WS
     - 2.2976 WS
   * - 0.3
     - 0.1798 WS
     - 0.2286 WS
     - 0.3194 WS
     - 0.4905 WS
     - 0.8067 WS
     - 1.3399 WS
     - 2.2975 WS
   * - 2
     - 0.1799 WS
     - 0.2287 WS
     - 0.3195 WS
     - 0.4905 WS
     - 0.8068 WS
     - 1.3399 WS
     - 2.2976 WS

.. list-table:: dout0 release_slew: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +26.5
     - +49.0
   * - OW
     - +27.1
     - +49.3
   * - RS
     - +28.0
     - +49.3
   * - RO
     - +28.6
     - +50.6
   * - WS
     - +0.0
     - +0.0
   * - WO
     - +20.8
     - +46.0

.. list-table:: dout1 latest access (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.9822 DO
     - 2.0576 DO
     - 2.2149 DO
     - 2.4527 DO
     - 2.8744 RS
     - 2.9733 RS
     - 3.1644 RS
   * - 0.005
     - 1.9826 DO
     - 2.0581 DO
     - 2.2154 DO
     - 2.4533 DO
     - 2.8749 RS
     - 2.9738 RS
     - 3.1648 RS
   * - 0.04
     - 1.9923 DO
     - 2.0677 DO
     - 2.2250 DO
     - 2.4629 DO
     - 2.8846 RS
     - 2.9834 RS
     - 3.1745 RS
   * - 0.3
     - 2.0367 DO
     - 2.1122 DO
     - 2.2695 DO
     - 2.5073 DO
     - 2.9291 RS
     - 3.0279 RS
     - 3.2189 RS
   * - 2
     - 2.1392 DO
     - 2.2147 DO
     - 2.3720 DO
     - 2.6099 DO
     - 3.0315 RS
     - 3.1304 RS
     - 3.3215 RS

.. list-table:: dout1 access: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -320.9
     - -46.1
   * - OW
     - -1.2
     - -0.1
   * - RS
     - -0.6
     - +0.0
   * - RO
     - -321.0
     - -46.1
   * - DS
     - -313.0
     - -44.9
   * - DO
     - -0.1
     - +0.0
   * - DR
     - -309.7
     - -44.4

.. list-table:: dout1 access slew of the latest access's case (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.1662 DO
     - 1.1574 DO
     - 1.1435 DO
     - 1.1338 DO
     - 1.1515 RS
     - 1.2330 RS
     - 1.4313 RS
   * - 0.005
     - 1.1662 DO
     - 1.1573 DO
     - 1.1434 DO
     - 1.1338 DO
     - 1.1515 RS
     - 1.2330 RS
     - 1.4312 RS
   * - 0.04
     - 1.1663 DO
     - 1.1573 DO
     - 1.1436 DO
     - 1.1338 DO
     - 1.1516 RS
     - 1.2330 RS
     - 1.4313 RS
   * - 0.3
     - 1.1663 DO
     - 1.1573 DO
     - 1.1435 DO
     - 1.1338 DO
     - 1.1515 RS
     - 1.2330 RS
     - 1.4313 RS
   * - 2
     - 1.1663 DO
     - 1.1574 DO
     - 1.1435 DO
     - 1.1339 DO
     - 1.1516 RS
     - 1.2331 RS
     - 1.4313 RS

.. list-table:: dout1 access_slew: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -477.9
     - +174.1
   * - OW
     - +0.5
     - +1.2
   * - RS
     - +0.0
     - +0.6
   * - RO
     - -477.7
     - +176.9
   * - DS
     - -478.1
     - +167.8
   * - DO
     - -0.6
     - +0.0
   * - DR
     - -478.1
     - +165.3

.. list-table:: dout1 earliest release (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.6931 OW
     - 1.7339 OW
     - 1.8017 OW
     - 1.9169 SW
     - 2.1171 SW
     - 2.4440 SW
     - 3.0185 SW
   * - 0.005
     - 1.6934 OW
     - 1.7342 OW
     - 1.8020 OW
     - 1.9172 SW
     - 2.1174 SW
     - 2.4443 SW
     - 3.0188 SW
   * - 0.04
     - 1.7012 OW
     - 1.7420 OW
     - 1.8098 OW
     - 1.9250 SW
     - 2.1252 SW
     - 2.4520 SW
     - 3.0266 SW
   * - 0.3
     - 1.7373 OW
     - 1.7780 OW
     - 1.8458 OW
     - 1.9610 SW
     - 2.1612 SW
     - 2.4881 SW
     - 3.0626 SW
   * - 2
     - 1.8036 OW
     - 1.8444 OW
     - 1.9121 SW
     - 2.0272 SW
     - 2.2274 SW
     - 2.5543 SW
     - 3.1289 SW

.. list-table:: dout1 release: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +0.0
     - +0.4
   * - OW
     - +0.0
     - +0.9
   * - RS
     - +15.9
     - +17.0
   * - RO
     - +9.2
     - +11.0

.. list-table:: dout1 release slew of the earliest release's case (ns) and its case at tt_025C_1v80, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.2227 OW
     - 0.2705 OW
     - 0.3592 OW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW
   * - 0.005
     - 0.2226 OW
     - 0.2706 OW
     - 0.3593 OW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW
   * - 0.04
     - 0.2226 OW
     - 0.2705 OW
     - 0.3593 OW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW
   * - 0.3
     - 0.2226 OW
     - 0.2706 OW
     - 0.3593 OW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW
   * - 2
     - 0.2226 OW
     - 0.2706 OW
     - 0.3573 SW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW

.. list-table:: dout1 release_slew: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -2.0
     - +0.0
   * - OW
     - +0.0
     - +2.0
   * - RS
     - -0.3
     - +2.3
   * - RO
     - +1.1
     - +3.1

ss_100C_1v60
------------

The clock is high for 11.5 ns and low for 8.5 ns.

.. list-table:: Decks at ss_100C_1v60
   :header-rows: 1

   * - run folder
     - clock slew (ns)
     - processor time (s)
     - peak memory (MB)
   * - read0
     - 0.00125
     - 3918
     - 235
   * - read1
     - 0.005
     - 3923
     - 235
   * - read2
     - 0.04
     - 3944
     - 235
   * - read3
     - 0.3
     - 4022
     - 235
   * - read4
     - 2
     - 4139
     - 235

.. list-table:: Cases at ss_100C_1v60
   :header-rows: 1

   * - port
     - earlier cycles the chain must hold
     - measured earlier cycles
     - later cycles the chain must hold
     - measured later cycles
   * - 0
     - SW, OW, RS, RO, WS, WO, DS, DO
     - SW, OW, RS, RO, WS, WO, DS, DO, DR
     - SW, OW, RS, RO, WS, WO
     - SW, OW, RS, RO, WS, WO
   * - 1
     - SW, OW, RS, RO, DS, DO
     - SW, OW, RS, RO, DS, DO, DR
     - SW, OW, RS, RO
     - SW, OW, RS, RO

.. list-table:: Cases that set the values at ss_100C_1v60, and each table against commit 33f514d
   :header-rows: 1

   * - table
     - case and points
     - least change (ps)
     - most change (ps)
     - least change (%)
     - most change (%)
   * - dout0/access
     - RS 35
     - -2.4
     - -1.6
     - -0.1
     - -0.0
   * - dout0/access_slew
     - RS 35
     - -0.7
     - +0.0
     - -0.0
     - +0.0
   * - dout0/release
     - WS 35
     - -1.2
     - -0.9
     - -0.0
     - -0.0
   * - dout0/release_slew
     - WS 35
     - -0.2
     - +0.1
     - -0.0
     - +0.0
   * - dout1/access
     - RS 35
     - -2.8
     - -1.5
     - -0.1
     - -0.0
   * - dout1/access_slew
     - RS 35
     - -0.6
     - +2.5
     - -0.0
     - +0.2
   * - dout1/release
     - SW 35
     - -2.7
     - -1.6
     - -0.1
     - -0.0
   * - dout1/release_slew
     - SW 35
     - -0.9
     - +0.6
     - -0.0
     - +0.1

A direct run that reads after the earlier cycle below, or releases into the later cycle below, gives both tables of the arc within 1 % or 2 ps at the points counted. Sign-off's vectors and the timed paths read in these histories.

.. list-table:: History that reproduces both tables at ss_100C_1v60
   :header-rows: 1

   * - arc
     - case
     - points within
     - largest error
     - points missed
   * - dout0 falling_edge
     - RS
     - 35 of 35
     - access at 0.00125 ns, 0.0017225 pF, +0.0 ps on 2.4978 ns
     - none
   * - dout0 rising_edge
     - WS
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 2.5099 ns
     - none
   * - dout1 falling_edge
     - RS
     - 35 of 35
     - access at 0.00125 ns, 0.0017225 pF, +0.0 ps on 2.9180 ns
     - none
   * - dout1 rising_edge
     - SW
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 3.1063 ns
     - none

.. list-table:: dout0 latest access (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 2.4978 RS
     - 2.5958 RS
     - 2.7666 RS
     - 3.0833 RS
     - 3.5826 RS
     - 4.3528 RS
     - 4.6159 RS
   * - 0.005
     - 2.4986 RS
     - 2.5966 RS
     - 2.7674 RS
     - 3.0841 RS
     - 3.5834 RS
     - 4.3535 RS
     - 4.6167 RS
   * - 0.04
     - 2.5085 RS
     - 2.6065 RS
     - 2.7774 RS
     - 3.0941 RS
     - 3.5933 RS
     - 4.3635 RS
     - 4.6267 RS
   * - 0.3
     - 2.5621 RS
     - 2.6601 RS
     - 2.8309 RS
     - 3.1476 RS
     - 3.6469 RS
     - 4.4170 RS
     - 4.6802 RS
   * - 2
     - 2.6042 RS
     - 2.7022 RS
     - 2.8730 RS
     - 3.1897 RS
     - 3.6889 RS
     - 4.4588 RS
     - 4.7219 RS

.. list-table:: dout0 access: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -536.0
     - -109.6
   * - OW
     - -0.9
     - -0.3
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -539.6
     - -110.2
   * - WS
     - -473.2
     - -95.4
   * - WO
     - -3.0
     - -0.5
   * - DS
     - -492.9
     - -100.4
   * - DO
     - -3.1
     - -1.1
   * - DR
     - -502.2
     - -102.4

.. list-table:: dout0 access slew of the latest access's case (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.5547 RS
     - 0.7202 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9250 RS
     - 2.0317 RS
     - 2.2798 RS
   * - 0.005
     - 0.5547 RS
     - 0.7201 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9250 RS
     - 2.0317 RS
     - 2.2797 RS
   * - 0.04
     - 0.5547 RS
     - 0.7201 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9250 RS
     - 2.0317 RS
     - 2.2797 RS
   * - 0.3
     - 0.5547 RS
     - 0.7202 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9250 RS
     - 2.0317 RS
     - 2.2797 RS
   * - 2
     - 0.5548 RS
     - 0.7203 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9247 RS
     - 2.0313 RS
     - 2.2794 RS

.. list-table:: dout0 access_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -133.1
     - +360.2
   * - OW
     - +0.0
     - +0.7
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -133.0
     - +363.3
   * - WS
     - -132.9
     - +302.2
   * - WO
     - -1.1
     - +1.9
   * - DS
     - -133.2
     - +320.9
   * - DO
     - -0.7
     - +1.7
   * - DR
     - -133.1
     - +329.3

.. list-table:: dout0 earliest release (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 2.5099 WS
     - 2.6103 WS
     - 2.7796 WS
     - 3.0672 WS
     - 3.5443 WS
     - 4.3065 WS
     - 5.5939 WS
   * - 0.005
     - 2.5104 WS
     - 2.6107 WS
     - 2.7801 WS
     - 3.0677 WS
     - 3.5448 WS
     - 4.3069 WS
     - 5.5944 WS
   * - 0.04
     - 2.5192 WS
     - 2.6196 WS
     - 2.7889 WS
     - 3.0765 WS
     - 3.5536 WS
     - 4.3158 WS
     - 5.6032 WS
   * - 0.3
     - 2.5997 WS
     - 2.7000 WS
     - 2.8694 WS
     - 3.1570 WS
     - 3.6341 WS
     - 4.3962 WS
     - 5.6837 WS
   * - 2
     - 2.8843 WS
     - 2.9846 WS
     - 3.1540 WS
     - 3.4416 WS
     - 3.9187 WS
     - 4.6808 WS
     - 5.9683 WS

.. list-table:: dout0 release: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +718.3
     - +802.5
   * - OW
     - +761.7
     - +856.9
   * - RS
     - +723.7
     - +812.3
   * - RO
     - +766.0
     - +865.8
   * - WS
     - +0.0
     - +0.0
   * - WO
     - +471.2
     - +510.8

.. list-table:: dout0 release slew of the earliest release's case (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.6407 WS
     - 0.7668 WS
     - 0.9860 WS
     - 1.3900 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 0.005
     - 0.6407 WS
     - 0.7667 WS
     - 0.9860 WS
     - 1.3900 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 0.04
     - 0.6407 WS
     - 0.7667 WS
     - 0.9860 WS
     - 1.3900 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 0.3
     - 0.6407 WS
     - 0.7668 WS
     - 0.9860 WS
     - 1.3900 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 2
     - 0.6407 WS
     - 0.7668 WS
     - 0.9860 WS
     - 1.3900 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS

.. list-table:: dout0 release_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -25.9
     - +187.0
   * - OW
     - -22.9
     - +209.5
   * - RS
     - -24.8
     - +196.0
   * - RO
     - -21.4
     - +218.6
   * - WS
     - +0.0
     - +0.0
   * - WO
     - -27.2
     - +89.7

.. list-table:: dout1 latest access (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 2.9180 RS
     - 3.0224 RS
     - 3.2040 RS
     - 3.5318 RS
     - 4.0354 RS
     - 4.6265 RS
     - 4.8785 RS
   * - 0.005
     - 2.9188 RS
     - 3.0231 RS
     - 3.2047 RS
     - 3.5326 RS
     - 4.0362 RS
     - 4.6273 RS
     - 4.8793 RS
   * - 0.04
     - 2.9287 RS
     - 3.0331 RS
     - 3.2147 RS
     - 3.5425 RS
     - 4.0462 RS
     - 4.6372 RS
     - 4.8892 RS
   * - 0.3
     - 2.9824 RS
     - 3.0867 RS
     - 3.2683 RS
     - 3.5961 RS
     - 4.0997 RS
     - 4.6907 RS
     - 4.9427 RS
   * - 2
     - 3.0245 RS
     - 3.1288 RS
     - 3.3104 RS
     - 3.6381 RS
     - 4.1417 RS
     - 4.7324 RS
     - 4.9844 RS

.. list-table:: dout1 access: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -471.3
     - -103.2
   * - OW
     - -1.5
     - -0.2
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -474.6
     - -103.8
   * - DS
     - -450.7
     - -99.0
   * - DO
     - -1.4
     - -0.4
   * - DR
     - -446.5
     - -98.1

.. list-table:: dout1 access slew of the latest access's case (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.6280 RS
     - 0.7972 RS
     - 1.0568 RS
     - 1.5402 RS
     - 1.7794 RS
     - 1.8713 RS
     - 2.1085 RS
   * - 0.005
     - 0.6280 RS
     - 0.7972 RS
     - 1.0568 RS
     - 1.5403 RS
     - 1.7795 RS
     - 1.8713 RS
     - 2.1085 RS
   * - 0.04
     - 0.6280 RS
     - 0.7972 RS
     - 1.0568 RS
     - 1.5403 RS
     - 1.7795 RS
     - 1.8713 RS
     - 2.1085 RS
   * - 0.3
     - 0.6281 RS
     - 0.7972 RS
     - 1.0568 RS
     - 1.5402 RS
     - 1.7794 RS
     - 1.8713 RS
     - 2.1085 RS
   * - 2
     - 0.6282 RS
     - 0.7972 RS
     - 1.0568 RS
     - 1.5408 RS
     - 1.7791 RS
     - 1.8709 RS
     - 2.1082 RS

.. list-table:: dout1 access_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -189.0
     - +364.9
   * - OW
     - -2.2
     - +1.2
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -188.8
     - +368.0
   * - DS
     - -189.1
     - +347.2
   * - DO
     - -2.0
     - +0.8
   * - DR
     - -189.0
     - +343.5

.. list-table:: dout1 earliest release (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 3.1063 SW
     - 3.2046 SW
     - 3.3696 SW
     - 3.6534 SW
     - 4.1400 SW
     - 4.9096 SW
     - 6.2033 SW
   * - 0.005
     - 3.1068 SW
     - 3.2050 SW
     - 3.3701 SW
     - 3.6538 SW
     - 4.1404 SW
     - 4.9100 SW
     - 6.2038 SW
   * - 0.04
     - 3.1156 SW
     - 3.2139 SW
     - 3.3789 SW
     - 3.6627 SW
     - 4.1492 SW
     - 4.9189 SW
     - 6.2126 SW
   * - 0.3
     - 3.1961 SW
     - 3.2943 SW
     - 3.4594 SW
     - 3.7431 SW
     - 4.2297 SW
     - 4.9993 SW
     - 6.2931 SW
   * - 2
     - 3.4809 SW
     - 3.5791 SW
     - 3.7442 SW
     - 4.0279 SW
     - 4.5145 SW
     - 5.2842 SW
     - 6.5779 SW

.. list-table:: dout1 release: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +0.0
     - +0.0
   * - OW
     - +53.7
     - +58.5
   * - RS
     - +1.1
     - +1.6
   * - RO
     - +53.8
     - +59.1

.. list-table:: dout1 release slew of the earliest release's case (ns) and its case at ss_100C_1v60, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.6261 SW
     - 0.7516 SW
     - 0.9831 SW
     - 1.3988 SW
     - 2.1321 SW
     - 3.3206 SW
     - 5.3532 SW
   * - 0.005
     - 0.6261 SW
     - 0.7515 SW
     - 0.9831 SW
     - 1.3988 SW
     - 2.1321 SW
     - 3.3206 SW
     - 5.3532 SW
   * - 0.04
     - 0.6261 SW
     - 0.7515 SW
     - 0.9831 SW
     - 1.3988 SW
     - 2.1321 SW
     - 3.3206 SW
     - 5.3532 SW
   * - 0.3
     - 0.6261 SW
     - 0.7515 SW
     - 0.9831 SW
     - 1.3988 SW
     - 2.1321 SW
     - 3.3206 SW
     - 5.3532 SW
   * - 2
     - 0.6261 SW
     - 0.7515 SW
     - 0.9831 SW
     - 1.3988 SW
     - 2.1321 SW
     - 3.3206 SW
     - 5.3533 SW

.. list-table:: dout1 release_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +0.0
     - +0.0
   * - OW
     - -0.3
     - +7.9
   * - RS
     - -0.2
     - +0.8
   * - RO
     - -0.4
     - +8.6

ff_n40C_1v95
------------

The clock is high for 3.5 ns and low for 4 ns.

.. list-table:: Decks at ff_n40C_1v95
   :header-rows: 1

   * - run folder
     - clock slew (ns)
     - processor time (s)
     - peak memory (MB)
   * - read0
     - 0.00125
     - 2113
     - 228
   * - read1
     - 0.005
     - 2104
     - 228
   * - read2
     - 0.04
     - 2087
     - 228
   * - read3
     - 0.3
     - 2087
     - 228
   * - read4
     - 2
     - 2137
     - 228

.. list-table:: Cases at ff_n40C_1v95
   :header-rows: 1

   * - port
     - earlier cycles the chain must hold
     - measured earlier cycles
     - later cycles the chain must hold
     - measured later cycles
   * - 0
     - SW, OW, RS, RO, WS, WO, DS, DO
     - SW, OW, RS, RO, WS, WO, DS, DO, DR
     - SW, OW, RS, RO, WS, WO
     - SW, OW, RS, RO, WS, WO
   * - 1
     - SW, OW, RS, RO, DS, DO
     - SW, OW, RS, RO, DS, DO, DR
     - SW, OW, RS, RO
     - SW, OW, RS, RO

.. list-table:: Cases that set the values at ff_n40C_1v95, and each table against commit 33f514d
   :header-rows: 1

   * - table
     - case and points
     - least change (ps)
     - most change (ps)
     - least change (%)
     - most change (%)
   * - dout0/access
     - RS 30, WO 5
     - -0.0
     - +0.0
     - -0.0
     - +0.0
   * - dout0/access_slew
     - RS 30, WO 5
     - -0.0
     - +0.0
     - -0.0
     - +0.0
   * - dout0/release
     - WS 35
     - +1.0
     - +2.5
     - +0.1
     - +0.2
   * - dout0/release_slew
     - WS 35
     - +0.2
     - +1.5
     - +0.1
     - +1.1
   * - dout1/access
     - DO 35
     - -0.0
     - +0.0
     - -0.0
     - +0.0
   * - dout1/access_slew
     - DO 35
     - +0.0
     - +0.3
     - +0.0
     - +0.0
   * - dout1/release
     - OW 35
     - -0.0
     - +0.0
     - -0.0
     - +0.0
   * - dout1/release_slew
     - OW 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0

A direct run that reads after the earlier cycle below, or releases into the later cycle below, gives both tables of the arc within 1 % or 2 ps at the points counted. Sign-off's vectors and the timed paths read in these histories.

.. list-table:: History that reproduces both tables at ff_n40C_1v95
   :header-rows: 1

   * - arc
     - case
     - points within
     - largest error
     - points missed
   * - dout0 falling_edge
     - DO
     - 35 of 35
     - access_slew at 0.00125 ns, 0.00345 pF, -0.8 ps on 0.9298 ns
     - none
   * - dout0 rising_edge
     - WS
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 0.9043 ns
     - none
   * - dout1 falling_edge
     - DO
     - 35 of 35
     - access at 0.00125 ns, 0.0017225 pF, +0.0 ps on 1.6606 ns
     - none
   * - dout1 rising_edge
     - OW
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 1.1770 ns
     - none

.. list-table:: dout0 latest access (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.3147 RS
     - 1.4021 WO
     - 1.5071 RS
     - 1.6619 RS
     - 2.0011 RS
     - 2.0793 RS
     - 2.2443 RS
   * - 0.005
     - 1.3150 RS
     - 1.4025 WO
     - 1.5075 RS
     - 1.6623 RS
     - 2.0013 RS
     - 2.0797 RS
     - 2.2447 RS
   * - 0.04
     - 1.3232 RS
     - 1.4107 WO
     - 1.5157 RS
     - 1.6705 RS
     - 2.0095 RS
     - 2.0879 RS
     - 2.2529 RS
   * - 0.3
     - 1.3660 RS
     - 1.4536 WO
     - 1.5584 RS
     - 1.7132 RS
     - 2.0523 RS
     - 2.1307 RS
     - 2.2957 RS
   * - 2
     - 1.5394 RS
     - 1.6276 WO
     - 1.7319 RS
     - 1.8865 RS
     - 2.2260 RS
     - 2.3042 RS
     - 2.4692 RS

.. list-table:: dout0 access: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -261.2
     - -33.6
   * - OW
     - -1.8
     - -0.2
   * - RS
     - -1.4
     - +0.0
   * - RO
     - -262.3
     - -33.7
   * - WS
     - -249.6
     - -31.5
   * - WO
     - -0.8
     - +0.0
   * - DS
     - -253.8
     - -32.6
   * - DO
     - -0.6
     - -0.1
   * - DR
     - -255.9
     - -33.0

.. list-table:: dout0 access slew of the latest access's case (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.9299 RS
     - 0.9298 WO
     - 0.9248 RS
     - 0.9241 RS
     - 0.9536 RS
     - 1.0526 RS
     - 1.2753 RS
   * - 0.005
     - 0.9301 RS
     - 0.9297 WO
     - 0.9247 RS
     - 0.9243 RS
     - 0.9537 RS
     - 1.0526 RS
     - 1.2753 RS
   * - 0.04
     - 0.9301 RS
     - 0.9298 WO
     - 0.9248 RS
     - 0.9243 RS
     - 0.9537 RS
     - 1.0526 RS
     - 1.2753 RS
   * - 0.3
     - 0.9302 RS
     - 0.9298 WO
     - 0.9248 RS
     - 0.9243 RS
     - 0.9537 RS
     - 1.0527 RS
     - 1.2753 RS
   * - 2
     - 0.9303 RS
     - 0.9303 WO
     - 0.9253 RS
     - 0.9246 RS
     - 0.9540 RS
     - 1.0529 RS
     - 1.2755 RS

.. list-table:: dout0 access_slew: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +59.2
     - +92.8
   * - OW
     - -0.9
     - +0.4
   * - RS
     - -0.9
     - +0.0
   * - RO
     - +60.8
     - +94.2
   * - WS
     - +49.0
     - +82.1
   * - WO
     - +0.0
     - +1.0
   * - DS
     - +51.1
     - +85.5
   * - DO
     - -0.8
     - +0.2
   * - DR
     - +54.3
     - +88.5

.. list-table:: dout0 earliest release (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.9043 WS
     - 0.9206 WS
     - 0.9477 WS
     - 0.9950 WS
     - 1.0819 WS
     - 1.2345 WS
     - 1.5196 WS
   * - 0.005
     - 0.9047 WS
     - 0.9209 WS
     - 0.9480 WS
     - 0.9953 WS
     - 1.0822 WS
     - 1.2348 WS
     - 1.5199 WS
   * - 0.04
     - 0.9086 WS
     - 0.9249 WS
     - 0.9520 WS
     - 0.9993 WS
     - 1.0862 WS
     - 1.2389 WS
     - 1.5240 WS
   * - 0.3
     - 0.9164 WS
     - 0.9326 WS
     - 0.9597 WS
     - 1.0070 WS
     - 1.0939 WS
     - 1.2466 WS
     - 1.5317 WS
   * - 2
     - 0.8592 WS
     - 0.8754 WS
     - 0.9025 WS
     - 0.9498 WS
     - 1.0367 WS
     - 1.1893 WS
     - 1.4744 WS

.. list-table:: dout0 release: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +345.7
     - +398.1
   * - OW
     - +353.6
     - +406.2
   * - RS
     - +364.0
     - +416.6
   * - RO
     - +363.6
     - +416.2
   * - WS
     - +0.0
     - +0.0
   * - WO
     - +102.5
     - +149.5

.. list-table:: dout0 release slew of the earliest release's case (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.0661 WS
     - 0.0859 WS
     - 0.1229 WS
     - 0.1978 WS
     - 0.3518 WS
     - 0.6328 WS
     - 1.1528 WS
   * - 0.005
     - 0.0663 WS
     - 0.0859 WS
     - 0.1229 WS
     - 0.1978 WS
     - 0.3518 WS
     - 0.6328 WS
     - 1.1528 WS
   * - 0.04
     - 0.0663 WS
     - 0.0859 WS
     - 0.1229 WS
     - 0.1977 WS
     - 0.3518 WS
     - 0.6328 WS
     - 1.1528 WS
   * - 0.3
     - 0.0667 WS
     - 0.0858 WS
     - 0.1229 WS
     - 0.1978 WS
     - 0.3517 WS
     - 0.6328 WS
     - 1.1528 WS
   * - 2
     - 0.0667 WS
     - 0.0859 WS
     - 0.1228 WS
     - 0.1978 WS
     - 0.3517 WS
     - 0.6328 WS
     - 1.1528 WS

.. list-table:: dout0 release_slew: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +45.2
     - +57.5
   * - OW
     - +45.6
     - +57.9
   * - RS
     - +46.1
     - +58.6
   * - RO
     - +46.0
     - +58.4
   * - WS
     - +0.0
     - +0.0
   * - WO
     - +32.8
     - +48.9

.. list-table:: dout1 latest access (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.6606 DO
     - 1.6945 DO
     - 1.7685 DO
     - 1.9324 DO
     - 2.1161 DO
     - 2.1920 DO
     - 2.3598 DO
   * - 0.005
     - 1.6612 DO
     - 1.6951 DO
     - 1.7691 DO
     - 1.9331 DO
     - 2.1167 DO
     - 2.1925 DO
     - 2.3604 DO
   * - 0.04
     - 1.6694 DO
     - 1.7033 DO
     - 1.7773 DO
     - 1.9413 DO
     - 2.1249 DO
     - 2.2008 DO
     - 2.3686 DO
   * - 0.3
     - 1.7121 DO
     - 1.7460 DO
     - 1.8200 DO
     - 1.9839 DO
     - 2.1676 DO
     - 2.2435 DO
     - 2.4114 DO
   * - 2
     - 1.8854 DO
     - 1.9193 DO
     - 1.9932 DO
     - 2.1569 DO
     - 2.3409 DO
     - 2.4168 DO
     - 2.5846 DO

.. list-table:: dout1 access: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -206.4
     - -31.9
   * - OW
     - -3.0
     - -0.1
   * - RS
     - -3.0
     - -0.0
   * - RO
     - -206.0
     - -31.7
   * - DS
     - -202.6
     - -31.3
   * - DO
     - +0.0
     - +0.0
   * - DR
     - -199.2
     - -30.7

.. list-table:: dout1 access slew of the latest access's case (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.8343 DO
     - 0.8337 DO
     - 0.8301 DO
     - 0.8313 DO
     - 0.8615 DO
     - 0.9579 DO
     - 1.1765 DO
   * - 0.005
     - 0.8345 DO
     - 0.8336 DO
     - 0.8302 DO
     - 0.8313 DO
     - 0.8615 DO
     - 0.9579 DO
     - 1.1765 DO
   * - 0.04
     - 0.8345 DO
     - 0.8335 DO
     - 0.8303 DO
     - 0.8312 DO
     - 0.8615 DO
     - 0.9579 DO
     - 1.1765 DO
   * - 0.3
     - 0.8345 DO
     - 0.8336 DO
     - 0.8303 DO
     - 0.8313 DO
     - 0.8616 DO
     - 0.9580 DO
     - 1.1766 DO
   * - 2
     - 0.8346 DO
     - 0.8338 DO
     - 0.8305 DO
     - 0.8316 DO
     - 0.8618 DO
     - 0.9581 DO
     - 1.1766 DO

.. list-table:: dout1 access_slew: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +66.8
     - +101.5
   * - OW
     - +1.5
     - +1.7
   * - RS
     - +1.3
     - +1.7
   * - RO
     - +68.2
     - +102.7
   * - DS
     - +63.1
     - +98.3
   * - DO
     - +0.0
     - +0.0
   * - DR
     - +60.2
     - +95.8

.. list-table:: dout1 earliest release (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 1.1770 OW
     - 1.1973 OW
     - 1.2304 OW
     - 1.2861 OW
     - 1.3838 OW
     - 1.5473 OW
     - 1.8416 OW
   * - 0.005
     - 1.1772 OW
     - 1.1975 OW
     - 1.2306 OW
     - 1.2864 OW
     - 1.3841 OW
     - 1.5475 OW
     - 1.8418 OW
   * - 0.04
     - 1.1813 OW
     - 1.2016 OW
     - 1.2347 OW
     - 1.2904 OW
     - 1.3881 OW
     - 1.5516 OW
     - 1.8459 OW
   * - 0.3
     - 1.1887 OW
     - 1.2090 OW
     - 1.2421 OW
     - 1.2979 OW
     - 1.3955 OW
     - 1.5590 OW
     - 1.8533 OW
   * - 2
     - 1.1316 OW
     - 1.1519 OW
     - 1.1850 OW
     - 1.2408 OW
     - 1.3384 OW
     - 1.5019 OW
     - 1.7962 OW

.. list-table:: dout1 release: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +7.8
     - +8.9
   * - OW
     - +0.0
     - +0.0
   * - RS
     - +22.9
     - +24.4
   * - RO
     - +7.6
     - +9.6

.. list-table:: dout1 release slew of the earliest release's case (ns) and its case at ff_n40C_1v95, clock slew (ns) by load (pF)
   :header-rows: 1

   * - slew
     - 0.0017225
     - 0.00345
     - 0.00689
     - 0.0138
     - 0.02756
     - 0.0525
     - 0.1
   * - 0.00125
     - 0.1052 OW
     - 0.1272 OW
     - 0.1686 OW
     - 0.2482 OW
     - 0.4043 OW
     - 0.6832 OW
     - 1.2042 OW
   * - 0.005
     - 0.1055 OW
     - 0.1275 OW
     - 0.1686 OW
     - 0.2481 OW
     - 0.4042 OW
     - 0.6831 OW
     - 1.2042 OW
   * - 0.04
     - 0.1051 OW
     - 0.1272 OW
     - 0.1686 OW
     - 0.2482 OW
     - 0.4043 OW
     - 0.6832 OW
     - 1.2042 OW
   * - 0.3
     - 0.1055 OW
     - 0.1275 OW
     - 0.1686 OW
     - 0.2480 OW
     - 0.4042 OW
     - 0.6832 OW
     - 1.2042 OW
   * - 2
     - 0.1053 OW
     - 0.1274 OW
     - 0.1686 OW
     - 0.2481 OW
     - 0.4043 OW
     - 0.6832 OW
     - 1.2042 OW

.. list-table:: dout1 release_slew: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -1.1
     - -0.2
   * - OW
     - +0.0
     - +0.0
   * - RS
     - +1.5
     - +2.3
   * - RO
     - +1.8
     - +2.4

