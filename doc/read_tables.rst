Read tables
===========

At every point of the grid both tables of a read arc come from one case: the earlier cycle with the latest access gives the access and its own access slew, and the later cycle with the earliest release gives the release and its own release slew. Within a case each value is the worst over every bit of both words of the row. The chain carries the cases of the read-history study (``doc/read_history.rst``). Each clock slew of the grid runs the chain as one deck on the read cut, with every load on pairs of ``dout`` bits. The case codes are those of the study: SW and OW a read of the same and of the other word of the row, RS and RO a read of the other kept row through the same and the other column, WS and WO a write of the same and of the other word, D a deselected cycle. This file is written by ``python -m drat.read_arcs`` from ``reference/tt_025C_1v80/read.json``, ``reference/ss_100C_1v60/read.json``, ``reference/ff_n40C_1v95/read.json``, which ``drat characterize`` wrote.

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
     - 1546
     - 228
   * - read1
     - 0.005
     - 1512
     - 228
   * - read2
     - 0.04
     - 1491
     - 228
   * - read3
     - 0.3
     - 1495
     - 228
   * - read4
     - 2
     - 1550
     - 228

.. list-table:: Cases at tt_025C_1v80
   :header-rows: 1

   * - port
     - carried earlier cycles
     - measured earlier cycles
     - carried later cycles
     - measured later cycles
   * - 0
     - OW, RS, RO, WO
     - SW, OW, RS, RO, WO
     - WS
     - SW, OW, RS, RO, WS
   * - 1
     - OW, RS, RO, D
     - SW, OW, RS, RO, D
     - SW, OW
     - SW, OW, RS, RO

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
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 1.2861 ns
     - none
   * - dout1 falling_edge
     - D
     - 35 of 35
     - access_slew at 0.005 ns, 0.02756 pF, -0.6 ps on 1.1515 ns
     - none
   * - dout1 rising_edge
     - OW
     - 35 of 35
     - release_slew at 0.3 ns, 0.00689 pF, +2.0 ps on 0.3573 ns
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
     - 2.5304 RS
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
   * - WO
     - -1.6
     - -0.2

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
     - 1.2604 RS
     - 1.3483 RS
     - 1.5530 RS
   * - 0.005
     - 0.7942 RS
     - 0.8620 RS
     - 1.2432 RS
     - 1.2384 RS
     - 1.2604 RS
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
     - 1.2433 RS
     - 1.2384 RS
     - 1.2604 RS
     - 1.3483 RS
     - 1.5530 RS
   * - 2
     - 0.7941 RS
     - 0.8619 RS
     - 1.2432 RS
     - 1.2383 RS
     - 1.2603 RS
     - 1.3483 RS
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
     - +0.5
   * - RS
     - +0.0
     - +0.0
   * - RO
     - -397.6
     - +169.6
   * - WO
     - -0.7
     - +0.9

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
     - 1.2861 WS
     - 1.3237 WS
     - 1.3875 WS
     - 1.4990 WS
     - 1.6976 WS
     - 2.0250 WS
     - 2.5926 WS
   * - 0.005
     - 1.2864 WS
     - 1.3241 WS
     - 1.3879 WS
     - 1.4994 WS
     - 1.6979 WS
     - 2.0254 WS
     - 2.5929 WS
   * - 0.04
     - 1.2942 WS
     - 1.3319 WS
     - 1.3957 WS
     - 1.5072 WS
     - 1.7057 WS
     - 2.0332 WS
     - 2.6007 WS
   * - 0.3
     - 1.3303 WS
     - 1.3679 WS
     - 1.4317 WS
     - 1.5432 WS
     - 1.7418 WS
     - 2.0692 WS
     - 2.6367 WS
   * - 2
     - 1.3963 WS
     - 1.4340 WS
     - 1.4978 WS
     - 1.6093 WS
     - 1.8078 WS
     - 2.1353 WS
     - 2.7028 WS

.. list-table:: dout0 release: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +513.3
     - +533.1
   * - OW
     - +535.6
     - +556.4
   * - RS
     - +533.0
     - +555.2
   * - RO
     - +546.1
     - +569.1
   * - WS
     - +0.0
     - +0.0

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
     - 0.1775 WS
     - 0.2262 WS
     - 0.3169 WS
     - 0.4880 WS
     - 0.8047 WS
     - 1.3382 WS
     - 2.2961 WS
   * - 0.005
     - 0.1776 WS
     - 0.2263 WS
     - 0.3169 WS
     - 0.4879 WS
     - 0.8047 WS
     - 1.3382 WS
     - 2.2961 WS
   * - 0.04
     - 0.1775 WS
     - 0.2263 WS
     - 0.3169 WS
     - 0.4879 WS
     - 0.8047 WS
     - 1.3382 WS
     - 2.2961 WS
   * - 0.3
     - 0.1776 WS
     - 0.2263 WS
     - 0.3169 WS
     - 0.4879 WS
     - 0.8047 WS
     - 1.3382 WS
     - 2.2961 WS
   * - 2
     - 0.1775 WS
     - 0.2263 WS
     - 0.3169 WS
     - 0.4879 WS
     - 0.8047 WS
     - 1.3382 WS
     - 2.2961 WS

.. list-table:: dout0 release_slew: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +28.5
     - +51.3
   * - OW
     - +29.2
     - +51.5
   * - RS
     - +30.1
     - +51.6
   * - RO
     - +30.6
     - +52.0
   * - WS
     - +0.0
     - +0.0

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
     - 1.9822 D
     - 2.0576 D
     - 2.2149 D
     - 2.4527 D
     - 2.8744 RS
     - 2.9733 RS
     - 3.1644 RS
   * - 0.005
     - 1.9826 D
     - 2.0581 D
     - 2.2154 D
     - 2.4533 D
     - 2.8749 RS
     - 2.9738 RS
     - 3.1648 RS
   * - 0.04
     - 1.9923 D
     - 2.0677 D
     - 2.2250 D
     - 2.4629 D
     - 2.8845 RS
     - 2.9834 RS
     - 3.1745 RS
   * - 0.3
     - 2.0367 D
     - 2.1122 D
     - 2.2695 D
     - 2.5073 D
     - 2.9290 D
     - 3.0279 RS
     - 3.2189 RS
   * - 2
     - 2.1392 D
     - 2.2147 D
     - 2.3720 D
     - 2.6099 D
     - 3.0315 RS
     - 3.1305 RS
     - 3.3215 RS

.. list-table:: dout1 access: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - -320.8
     - -46.1
   * - OW
     - -1.1
     - -0.1
   * - RS
     - -0.6
     - +0.0
   * - RO
     - -321.0
     - -46.1
   * - D
     - -0.2
     - +0.0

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
     - 1.1662 D
     - 1.1573 D
     - 1.1435 D
     - 1.1338 D
     - 1.1515 RS
     - 1.2330 RS
     - 1.4313 RS
   * - 0.005
     - 1.1662 D
     - 1.1573 D
     - 1.1434 D
     - 1.1338 D
     - 1.1515 RS
     - 1.2330 RS
     - 1.4312 RS
   * - 0.04
     - 1.1663 D
     - 1.1573 D
     - 1.1436 D
     - 1.1338 D
     - 1.1516 RS
     - 1.2330 RS
     - 1.4313 RS
   * - 0.3
     - 1.1663 D
     - 1.1573 D
     - 1.1435 D
     - 1.1338 D
     - 1.1510 D
     - 1.2330 RS
     - 1.4313 RS
   * - 2
     - 1.1663 D
     - 1.1574 D
     - 1.1435 D
     - 1.1339 D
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
   * - D
     - -0.6
     - +0.0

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
     - 1.8016 SW
     - 1.9168 SW
     - 2.1170 SW
     - 2.4439 SW
     - 3.0184 SW
   * - 0.005
     - 1.6934 OW
     - 1.7342 OW
     - 1.8019 SW
     - 1.9171 SW
     - 2.1173 SW
     - 2.4442 SW
     - 3.0187 SW
   * - 0.04
     - 1.7012 OW
     - 1.7420 OW
     - 1.8097 SW
     - 1.9249 SW
     - 2.1251 SW
     - 2.4520 SW
     - 3.0265 SW
   * - 0.3
     - 1.7373 OW
     - 1.7780 OW
     - 1.8458 SW
     - 1.9609 SW
     - 2.1611 SW
     - 2.4880 SW
     - 3.0625 SW
   * - 2
     - 1.8036 OW
     - 1.8444 OW
     - 1.9120 SW
     - 2.0271 SW
     - 2.2273 SW
     - 2.5542 SW
     - 3.1288 SW

.. list-table:: dout1 release: each case less the table at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +0.0
     - +0.3
   * - OW
     - +0.0
     - +1.0
   * - RS
     - +16.0
     - +17.2
   * - RO
     - +9.2
     - +11.1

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
     - 0.3573 SW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW
   * - 0.005
     - 0.2226 OW
     - 0.2706 OW
     - 0.3573 SW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW
   * - 0.04
     - 0.2226 OW
     - 0.2705 OW
     - 0.3573 SW
     - 0.5219 SW
     - 0.8318 SW
     - 1.3654 SW
     - 2.3240 SW
   * - 0.3
     - 0.2226 OW
     - 0.2706 OW
     - 0.3573 SW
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
     - +3.2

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
     - carried earlier cycles
     - measured earlier cycles
     - carried later cycles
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
     - 1224
     - 229
   * - read1
     - 0.005
     - 1204
     - 229
   * - read2
     - 0.04
     - 1203
     - 229
   * - read3
     - 0.3
     - 1208
     - 229
   * - read4
     - 2
     - 1227
     - 229

.. list-table:: Cases at ff_n40C_1v95
   :header-rows: 1

   * - port
     - carried earlier cycles
     - measured earlier cycles
     - carried later cycles
     - measured later cycles
   * - 0
     - RS, RO, WO
     - SW, OW, RS, RO, WO
     - WS
     - SW, OW, RS, RO, WS
   * - 1
     - RO, D
     - SW, OW, RS, RO, D
     - SW, OW
     - SW, OW, RS, RO

A direct run that reads after the earlier cycle below, or releases into the later cycle below, gives both tables of the arc within 1 % or 2 ps at the points counted. Sign-off's vectors and the timed paths read in these histories.

.. list-table:: History that reproduces both tables at ff_n40C_1v95
   :header-rows: 1

   * - arc
     - case
     - points within
     - largest error
     - points missed
   * - dout0 falling_edge
     - RS
     - 35 of 35
     - access at 0.005 ns, 0.00345 pF, -1.4 ps on 1.4025 ns
     - none
   * - dout0 rising_edge
     - WS
     - 35 of 35
     - release at 0.00125 ns, 0.0017225 pF, +0.0 ps on 0.9033 ns
     - none
   * - dout1 falling_edge
     - D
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
     - 2.2530 RS
   * - 0.3
     - 1.3660 RS
     - 1.4536 WO
     - 1.5584 RS
     - 1.7133 RS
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
     - -33.8
   * - WO
     - -0.8
     - +0.0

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
     - -0.5
     - +0.4
   * - RS
     - -0.9
     - +0.0
   * - RO
     - +60.8
     - +94.3
   * - WO
     - +0.0
     - +1.0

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
     - 0.9033 WS
     - 0.9194 WS
     - 0.9464 WS
     - 0.9935 WS
     - 1.0801 WS
     - 1.2324 WS
     - 1.5172 WS
   * - 0.005
     - 0.9036 WS
     - 0.9198 WS
     - 0.9467 WS
     - 0.9939 WS
     - 1.0805 WS
     - 1.2328 WS
     - 1.5175 WS
   * - 0.04
     - 0.9076 WS
     - 0.9237 WS
     - 0.9507 WS
     - 0.9978 WS
     - 1.0845 WS
     - 1.2368 WS
     - 1.5215 WS
   * - 0.3
     - 0.9154 WS
     - 0.9315 WS
     - 0.9584 WS
     - 1.0056 WS
     - 1.0922 WS
     - 1.2445 WS
     - 1.5293 WS
   * - 2
     - 0.8581 WS
     - 0.8742 WS
     - 0.9012 WS
     - 0.9483 WS
     - 1.0350 WS
     - 1.1873 WS
     - 1.4719 WS

.. list-table:: dout0 release: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +346.8
     - +400.6
   * - OW
     - +354.7
     - +408.7
   * - RS
     - +365.2
     - +419.2
   * - RO
     - +364.6
     - +418.7
   * - WS
     - +0.0
     - +0.0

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
     - 0.0657 WS
     - 0.0852 WS
     - 0.1223 WS
     - 0.1969 WS
     - 0.3506 WS
     - 0.6314 WS
     - 1.1514 WS
   * - 0.005
     - 0.0660 WS
     - 0.0851 WS
     - 0.1221 WS
     - 0.1969 WS
     - 0.3506 WS
     - 0.6314 WS
     - 1.1514 WS
   * - 0.04
     - 0.0656 WS
     - 0.0853 WS
     - 0.1223 WS
     - 0.1969 WS
     - 0.3506 WS
     - 0.6314 WS
     - 1.1514 WS
   * - 0.3
     - 0.0661 WS
     - 0.0854 WS
     - 0.1221 WS
     - 0.1968 WS
     - 0.3506 WS
     - 0.6315 WS
     - 1.1514 WS
   * - 2
     - 0.0659 WS
     - 0.0854 WS
     - 0.1222 WS
     - 0.1968 WS
     - 0.3506 WS
     - 0.6314 WS
     - 1.1513 WS

.. list-table:: dout0 release_slew: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +45.5
     - +58.5
   * - OW
     - +46.0
     - +58.9
   * - RS
     - +46.7
     - +59.5
   * - RO
     - +46.6
     - +59.3
   * - WS
     - +0.0
     - +0.0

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
     - 1.6606 D
     - 1.6945 D
     - 1.7685 D
     - 1.9324 D
     - 2.1161 D
     - 2.1920 D
     - 2.3598 D
   * - 0.005
     - 1.6612 D
     - 1.6951 D
     - 1.7691 D
     - 1.9331 D
     - 2.1167 D
     - 2.1925 D
     - 2.3604 D
   * - 0.04
     - 1.6694 D
     - 1.7033 D
     - 1.7773 D
     - 1.9413 D
     - 2.1249 D
     - 2.2008 D
     - 2.3686 D
   * - 0.3
     - 1.7121 D
     - 1.7460 D
     - 1.8200 D
     - 1.9839 D
     - 2.1676 D
     - 2.2435 D
     - 2.4114 D
   * - 2
     - 1.8854 D
     - 1.9193 D
     - 1.9932 D
     - 2.1569 D
     - 2.3409 D
     - 2.4168 D
     - 2.5846 D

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
   * - D
     - +0.0
     - +0.0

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
     - 0.8343 D
     - 0.8337 D
     - 0.8301 D
     - 0.8313 D
     - 0.8615 D
     - 0.9579 D
     - 1.1765 D
   * - 0.005
     - 0.8345 D
     - 0.8336 D
     - 0.8301 D
     - 0.8313 D
     - 0.8615 D
     - 0.9579 D
     - 1.1765 D
   * - 0.04
     - 0.8345 D
     - 0.8335 D
     - 0.8300 D
     - 0.8311 D
     - 0.8615 D
     - 0.9579 D
     - 1.1765 D
   * - 0.3
     - 0.8343 D
     - 0.8336 D
     - 0.8301 D
     - 0.8313 D
     - 0.8616 D
     - 0.9580 D
     - 1.1766 D
   * - 2
     - 0.8346 D
     - 0.8338 D
     - 0.8305 D
     - 0.8316 D
     - 0.8618 D
     - 0.9581 D
     - 1.1766 D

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
     - +1.4
     - +1.9
   * - RO
     - +68.2
     - +102.7
   * - D
     - +0.0
     - +0.0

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
     - 1.3385 OW
     - 1.5019 OW
     - 1.7962 OW

.. list-table:: dout1 release: each case less the table at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - least
     - most
   * - SW
     - +7.6
     - +8.7
   * - OW
     - +0.0
     - +0.0
   * - RS
     - +23.1
     - +24.6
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
     - +1.6
     - +2.3
   * - RO
     - +1.8
     - +2.4

