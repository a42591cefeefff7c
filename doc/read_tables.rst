Read tables
===========

At every point of the grid both tables of a read arc come from one case: the earlier cycle with the latest access gives the access and its own access slew, and the later cycle with the earliest release gives the release and its own release slew. Within a case each value is the worst over every bit of both words of the row. The chain carries the cases of the read-history study (``doc/read_history.rst``). Each clock slew of the grid runs the chain as one deck on the read cut, with every load on pairs of ``dout`` bits. The case codes are those of the study: SW and OW a read of the same and of the other word of the row, RS and RO a read of the other kept row through the same and the other column, WS and WO a write of the same and of the other word, a deselected cycle after a read of the same word (DS), of the other word (DO) or of the other row (DR), and D any other deselected cycle, or any deselected cycle in tables that ran before the read before it was named. This file is written by ``python -m drat.read_arcs`` from ``reference/tt_025C_1v80/read.json``, ``reference/ss_100C_1v60/read.json``, ``reference/ff_n40C_1v95/read.json``, which ``drat characterize`` wrote, each against the tables of commit 33f514d.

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

.. list-table:: Cases that set the values at tt_025C_1v80, and each table against the tables of commit 33f514d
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
     - 2357
     - 228
   * - read1
     - 0.005
     - 2360
     - 228
   * - read2
     - 0.04
     - 2329
     - 228
   * - read3
     - 0.3
     - 2306
     - 228
   * - read4
     - 2
     - 2377
     - 228

.. list-table:: Cases at ss_100C_1v60
   :header-rows: 1

   * - port
     - earlier cycles the chain must hold
     - measured earlier cycles
     - later cycles the chain must hold
     - measured later cycles
   * - 0
     - SW, OW, RS, RO, WS
     - SW, OW, RS, RO, WS, WO
     - SW, OW, RO, WS, WO
     - SW, OW, RS, RO, WS, WO
   * - 1
     - SW, OW, RS, RO, D
     - SW, OW, RS, RO, D
     - SW, OW, RS, RO
     - SW, OW, RS, RO

.. list-table:: Cases that set the values at ss_100C_1v60, and each table against the tables of commit 33f514d
   :header-rows: 1

   * - table
     - case and points
     - least change (ps)
     - most change (ps)
     - least change (%)
     - most change (%)
   * - dout0/access
     - RS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0
   * - dout0/access_slew
     - RS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0
   * - dout0/release
     - WS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0
   * - dout0/release_slew
     - WS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0
   * - dout1/access
     - RS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0
   * - dout1/access_slew
     - RS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0
   * - dout1/release
     - RS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0
   * - dout1/release_slew
     - RS 35
     - +0.0
     - +0.0
     - +0.0
     - +0.0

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
     - access at 0.00125 ns, 0.0017225 pF, +0.0 ps on 2.4995 ns
     - none
   * - dout0 rising_edge
     - WS
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 2.5110 ns
     - none
   * - dout1 falling_edge
     - RS
     - 35 of 35
     - access at 0.00125 ns, 0.0017225 pF, +0.0 ps on 2.9202 ns
     - none
   * - dout1 rising_edge
     - RS
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 3.1082 ns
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
     - 2.4995 RS
     - 2.5975 RS
     - 2.7684 RS
     - 3.0850 RS
     - 3.5843 RS
     - 4.3546 RS
     - 4.6181 RS
   * - 0.005
     - 2.5002 RS
     - 2.5982 RS
     - 2.7691 RS
     - 3.0858 RS
     - 3.5851 RS
     - 4.3553 RS
     - 4.6188 RS
   * - 0.04
     - 2.5101 RS
     - 2.6081 RS
     - 2.7789 RS
     - 3.0956 RS
     - 3.5949 RS
     - 4.3652 RS
     - 4.6287 RS
   * - 0.3
     - 2.5641 RS
     - 2.6621 RS
     - 2.8329 RS
     - 3.1496 RS
     - 3.6489 RS
     - 4.4190 RS
     - 4.6827 RS
   * - 2
     - 2.6060 RS
     - 2.7040 RS
     - 2.8748 RS
     - 3.1915 RS
     - 3.6907 RS
     - 4.4607 RS
     - 4.7243 RS

.. list-table:: dout0 access: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -536.5
     - -109.6
   * - OW
     - -0.9
     - -0.3
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -539.2
     - -110.2
   * - WS
     - -473.3
     - -95.4
   * - WO
     - -3.0
     - -0.6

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
     - 0.5548 RS
     - 0.7203 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9255 RS
     - 2.0322 RS
     - 2.2802 RS
   * - 0.005
     - 0.5548 RS
     - 0.7202 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9255 RS
     - 2.0321 RS
     - 2.2802 RS
   * - 0.04
     - 0.5548 RS
     - 0.7202 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9254 RS
     - 2.0321 RS
     - 2.2801 RS
   * - 0.3
     - 0.5549 RS
     - 0.7202 RS
     - 0.9932 RS
     - 1.4158 RS
     - 1.9256 RS
     - 2.0321 RS
     - 2.2802 RS
   * - 2
     - 0.5550 RS
     - 0.7204 RS
     - 0.9933 RS
     - 1.4159 RS
     - 1.9254 RS
     - 2.0319 RS
     - 2.2800 RS

.. list-table:: dout0 access_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -133.2
     - +359.9
   * - OW
     - +0.0
     - +0.6
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -133.0
     - +363.0
   * - WS
     - -133.0
     - +302.8
   * - WO
     - -1.0
     - +1.9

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
     - 2.5110 WS
     - 2.6113 WS
     - 2.7807 WS
     - 3.0683 WS
     - 3.5454 WS
     - 4.3076 WS
     - 5.5951 WS
   * - 0.005
     - 2.5114 WS
     - 2.6117 WS
     - 2.7811 WS
     - 3.0687 WS
     - 3.5458 WS
     - 4.3080 WS
     - 5.5954 WS
   * - 0.04
     - 2.5201 WS
     - 2.6204 WS
     - 2.7898 WS
     - 3.0774 WS
     - 3.5545 WS
     - 4.3167 WS
     - 5.6042 WS
   * - 0.3
     - 2.6007 WS
     - 2.7010 WS
     - 2.8704 WS
     - 3.1580 WS
     - 3.6351 WS
     - 4.3973 WS
     - 5.6848 WS
   * - 2
     - 2.8854 WS
     - 2.9857 WS
     - 3.1551 WS
     - 3.4427 WS
     - 3.9198 WS
     - 4.6820 WS
     - 5.9695 WS

.. list-table:: dout0 release: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +724.7
     - +810.6
   * - OW
     - +761.4
     - +856.8
   * - RS
     - +723.2
     - +811.9
   * - RO
     - +765.8
     - +865.7
   * - WS
     - +0.0
     - +0.0
   * - WO
     - +472.3
     - +512.0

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
     - 0.6409 WS
     - 0.7668 WS
     - 0.9859 WS
     - 1.3901 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 0.005
     - 0.6407 WS
     - 0.7668 WS
     - 0.9859 WS
     - 1.3901 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 0.04
     - 0.6409 WS
     - 0.7669 WS
     - 0.9859 WS
     - 1.3900 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 0.3
     - 0.6409 WS
     - 0.7669 WS
     - 0.9859 WS
     - 1.3900 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS
   * - 2
     - 0.6408 WS
     - 0.7668 WS
     - 0.9859 WS
     - 1.3901 WS
     - 2.1154 WS
     - 3.2956 WS
     - 5.3255 WS

.. list-table:: dout0 release_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -26.3
     - +190.0
   * - OW
     - -23.7
     - +209.1
   * - RS
     - -25.6
     - +195.5
   * - RO
     - -22.3
     - +218.2
   * - WS
     - +0.0
     - +0.0
   * - WO
     - -27.6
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
     - 2.9202 RS
     - 3.0245 RS
     - 3.2061 RS
     - 3.5338 RS
     - 4.0371 RS
     - 4.6289 RS
     - 4.8810 RS
   * - 0.005
     - 2.9208 RS
     - 3.0251 RS
     - 3.2068 RS
     - 3.5344 RS
     - 4.0378 RS
     - 4.6296 RS
     - 4.8817 RS
   * - 0.04
     - 2.9307 RS
     - 3.0350 RS
     - 3.2166 RS
     - 3.5443 RS
     - 4.0477 RS
     - 4.6395 RS
     - 4.8916 RS
   * - 0.3
     - 2.9847 RS
     - 3.0890 RS
     - 3.2706 RS
     - 3.5982 RS
     - 4.1016 RS
     - 4.6935 RS
     - 4.9456 RS
   * - 2
     - 3.0267 RS
     - 3.1311 RS
     - 3.3127 RS
     - 3.6403 RS
     - 4.1437 RS
     - 4.7352 RS
     - 4.9872 RS

.. list-table:: dout1 access: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -471.3
     - -103.1
   * - OW
     - -1.4
     - -0.2
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -474.1
     - -103.7
   * - D
     - -1.6
     - -0.5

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
     - 0.6281 RS
     - 0.7963 RS
     - 1.0563 RS
     - 1.5379 RS
     - 1.7799 RS
     - 1.8717 RS
     - 2.1090 RS
   * - 0.005
     - 0.6281 RS
     - 0.7964 RS
     - 1.0564 RS
     - 1.5381 RS
     - 1.7799 RS
     - 1.8717 RS
     - 2.1090 RS
   * - 0.04
     - 0.6282 RS
     - 0.7963 RS
     - 1.0564 RS
     - 1.5378 RS
     - 1.7800 RS
     - 1.8718 RS
     - 2.1090 RS
   * - 0.3
     - 0.6282 RS
     - 0.7966 RS
     - 1.0564 RS
     - 1.5380 RS
     - 1.7800 RS
     - 1.8717 RS
     - 2.1091 RS
   * - 2
     - 0.6282 RS
     - 0.7970 RS
     - 1.0566 RS
     - 1.5390 RS
     - 1.7796 RS
     - 1.8714 RS
     - 2.1087 RS

.. list-table:: dout1 access_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -187.1
     - +365.0
   * - OW
     - -2.1
     - +1.2
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -187.0
     - +367.9
   * - D
     - -2.2
     - +347.1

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
     - 3.1082 RS
     - 3.2064 RS
     - 3.3715 RS
     - 3.6553 RS
     - 4.1420 RS
     - 4.9118 RS
     - 6.2058 RS
   * - 0.005
     - 3.1086 RS
     - 3.2068 RS
     - 3.3719 RS
     - 3.6557 RS
     - 4.1424 RS
     - 4.9122 RS
     - 6.2062 RS
   * - 0.04
     - 3.1173 RS
     - 3.2154 RS
     - 3.3805 RS
     - 3.6643 RS
     - 4.1510 RS
     - 4.9208 RS
     - 6.2148 RS
   * - 0.3
     - 3.1979 RS
     - 3.2960 RS
     - 3.4611 RS
     - 3.7449 RS
     - 4.2316 RS
     - 5.0014 RS
     - 6.2954 RS
   * - 2
     - 3.4830 RS
     - 3.5812 RS
     - 3.7463 RS
     - 4.0300 RS
     - 4.5168 RS
     - 5.2866 RS
     - 6.5806 RS

.. list-table:: dout1 release: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +1.2
     - +1.4
   * - OW
     - +52.8
     - +57.3
   * - RS
     - +0.0
     - +0.0
   * - RO
     - +52.9
     - +57.8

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
     - 0.6256 RS
     - 0.7512 RS
     - 0.9831 RS
     - 1.3989 RS
     - 2.1324 RS
     - 3.3212 RS
     - 5.3540 RS
   * - 0.005
     - 0.6255 RS
     - 0.7511 RS
     - 0.9831 RS
     - 1.3989 RS
     - 2.1324 RS
     - 3.3212 RS
     - 5.3540 RS
   * - 0.04
     - 0.6255 RS
     - 0.7513 RS
     - 0.9831 RS
     - 1.3989 RS
     - 2.1324 RS
     - 3.3212 RS
     - 5.3540 RS
   * - 0.3
     - 0.6255 RS
     - 0.7512 RS
     - 0.9831 RS
     - 1.3989 RS
     - 2.1324 RS
     - 3.3212 RS
     - 5.3540 RS
   * - 2
     - 0.6255 RS
     - 0.7511 RS
     - 0.9832 RS
     - 1.3989 RS
     - 2.1324 RS
     - 3.3213 RS
     - 5.3541 RS

.. list-table:: dout1 release_slew: each case less the table at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -0.4
     - +0.1
   * - OW
     - -0.2
     - +7.2
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -0.3
     - +7.8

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

.. list-table:: Cases that set the values at ff_n40C_1v95, and each table against the tables of commit 33f514d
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

