Read history
============

A read's access depends on what the sense amplifier of each bit saw in the cycle before, and its release on the cycle that the next rising edge starts. This study reads a 1 on every measured bit after each kind of earlier cycle and releases it into each kind of later cycle, on the read cut at every point of the read grid and on the full macro at one point, with the transient setting of ``drat/numerics.py`` at each corner and the read decks' 10 ns period with the clock high for 5 ns. It is run by ``drat history --netlist cut`` and ``drat history --netlist full``, and this file is written from their results by ``python -m drat.history``.

Port 0's kept row (127) holds the characterisation's pattern, a 1 on bit b at column select s where b + s is even, and port 1's kept row (0) holds its inverse. Each port reads its own kept row as the measured word and the other kept row as the other row, so a bit that reads 1 finds a 0 in the other row's cell of the same column and a 1 in its cell of the other column. The two ports never address one row in the same cycle. Port 1 cannot write, and it is deselected where port 0 writes. A write stores the word that the row already holds. The earlier cycle is named as the sense amplifier of a bit that reads 1 sees it, and the later cycle by what the port does in it.

.. list-table:: Cases
   :header-rows: 1

   * - code
     - earlier cycle (access)
     - later cycle (release)
   * - SW
     - a read of the same word
     - a read of the same word
   * - OW
     - a read of the other word of the row (other column holding 0)
     - a read of the other word
   * - RS
     - a read of the other row through the same column, holding 0
     - a read of the other row through the same column
   * - RO
     - a read of the other row through the other column, holding 1
     - a read of the other row through the other column
   * - WS
     - a write of the same word
     - a write of the same word
   * - WO
     - a write of the other word
     - a write of the other word
   * - D
     - a deselected cycle
     - a deselected cycle

The read tables that the study was run against read each word after a read of the other word and released it into a read of the other word (OW in both columns). The grid decks run one chain of 27 cycles at each clock slew of the grid with every load of the grid on pairs of ``dout`` bits. The point decks run three short chains of word 0 at a 0.02 ns clock slew with 0.004, 0.015 and 0.06 pF, on both netlists. A value that never crosses its threshold, or crosses it past the next clock edge, is not decided, and a point where a case is not decided names it.

The runs
--------

Processor times come from runs that shared the machine's cores with other runs.

.. list-table:: Study runs
   :header-rows: 1

   * - corner
     - netlist
     - run folder
     - cycles
     - clock slew (ns)
     - processor time (s)
     - peak memory (MB)
   * - tt_025C_1v80
     - cut
     - grid0
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.00125
     - 2135
     - 148
   * - tt_025C_1v80
     - cut
     - grid1
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.005
     - 2209
     - 148
   * - tt_025C_1v80
     - cut
     - grid2
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.04
     - 2301
     - 149
   * - tt_025C_1v80
     - cut
     - grid3
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.3
     - 2246
     - 148
   * - tt_025C_1v80
     - cut
     - grid4
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 2
     - 2105
     - 148
   * - tt_025C_1v80
     - cut
     - point0
     - H0 H0 H1 H0 O0
     - 0.02
     - 435
     - 150
   * - tt_025C_1v80
     - cut
     - point1
     - O0 H0 O1 H0 W0
     - 0.02
     - 450
     - 150
   * - tt_025C_1v80
     - cut
     - point2
     - W0 H0 W1 H0 D H0 H0
     - 0.02
     - 568
     - 150
   * - tt_025C_1v80
     - full
     - point0
     - H0 H0 H1 H0 O0
     - 0.02
     - 5978
     - 572
   * - tt_025C_1v80
     - full
     - point1
     - O0 H0 O1 H0 W0
     - 0.02
     - 5902
     - 572
   * - tt_025C_1v80
     - full
     - point2
     - W0 H0 W1 H0 D H0 H0
     - 0.02
     - 7894
     - 574
   * - ss_100C_1v60
     - cut
     - grid0
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.00125
     - 1713
     - 148
   * - ss_100C_1v60
     - cut
     - grid1
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.005
     - 1849
     - 148
   * - ss_100C_1v60
     - cut
     - grid2
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.04
     - 1894
     - 149
   * - ss_100C_1v60
     - cut
     - grid3
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.3
     - 1900
     - 148
   * - ss_100C_1v60
     - cut
     - grid4
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 2
     - 1692
     - 148
   * - ss_100C_1v60
     - cut
     - point0
     - H0 H0 H1 H0 O0
     - 0.02
     - 362
     - 152
   * - ss_100C_1v60
     - cut
     - point1
     - O0 H0 O1 H0 W0
     - 0.02
     - 363
     - 152
   * - ss_100C_1v60
     - cut
     - point2
     - W0 H0 W1 H0 D H0 H0
     - 0.02
     - 486
     - 152
   * - ss_100C_1v60
     - full
     - point0
     - H0 H0 H1 H0 O0
     - 0.02
     - 4943
     - 571
   * - ss_100C_1v60
     - full
     - point1
     - O0 H0 O1 H0 W0
     - 0.02
     - 5221
     - 570
   * - ss_100C_1v60
     - full
     - point2
     - W0 H0 W1 H0 D H0 H0
     - 0.02
     - 6633
     - 572
   * - ff_n40C_1v95
     - cut
     - grid0
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.00125
     - 2065
     - 148
   * - ff_n40C_1v95
     - cut
     - grid1
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.005
     - 2195
     - 148
   * - ff_n40C_1v95
     - cut
     - grid2
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.04
     - 2203
     - 148
   * - ff_n40C_1v95
     - cut
     - grid3
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 0.3
     - 2276
     - 149
   * - ff_n40C_1v95
     - cut
     - grid4
     - H1 H0 H0 H1 H1 H0 O0 H1 O1 H0 W0 H1 W1 H0 D H1 O0 H0 O1 H1 D H0 W0 H0 W1 H1 W0
     - 2
     - 2080
     - 148
   * - ff_n40C_1v95
     - cut
     - point0
     - H0 H0 H1 H0 O0
     - 0.02
     - 446
     - 152
   * - ff_n40C_1v95
     - cut
     - point1
     - O0 H0 O1 H0 W0
     - 0.02
     - 450
     - 152
   * - ff_n40C_1v95
     - cut
     - point2
     - W0 H0 W1 H0 D H0 H0
     - 0.02
     - 582
     - 152
   * - ff_n40C_1v95
     - full
     - point0
     - H0 H0 H1 H0 O0
     - 0.02
     - 5958
     - 572
   * - ff_n40C_1v95
     - full
     - point1
     - O0 H0 O1 H0 W0
     - 0.02
     - 6037
     - 572
   * - ff_n40C_1v95
     - full
     - point2
     - W0 H0 W1 H0 D H0 H0
     - 0.02
     - 8065
     - 574

Result files: ``build/ff_n40C_1v95/history/cut_grid0.json``, ``build/ff_n40C_1v95/history/cut_grid1.json``, ``build/ff_n40C_1v95/history/cut_grid2.json``, ``build/ff_n40C_1v95/history/cut_grid3.json``, ``build/ff_n40C_1v95/history/cut_grid4.json``, ``build/ff_n40C_1v95/history/cut_point.json``, ``build/ff_n40C_1v95/history/full_point0.json``, ``build/ff_n40C_1v95/history/full_point1.json``, ``build/ff_n40C_1v95/history/full_point2.json``, ``build/ss_100C_1v60/history/cut_grid0.json``, ``build/ss_100C_1v60/history/cut_grid1.json``, ``build/ss_100C_1v60/history/cut_grid2.json``, ``build/ss_100C_1v60/history/cut_grid3.json``, ``build/ss_100C_1v60/history/cut_grid4.json``, ``build/ss_100C_1v60/history/cut_point.json``, ``build/ss_100C_1v60/history/full_point0.json``, ``build/ss_100C_1v60/history/full_point1.json``, ``build/ss_100C_1v60/history/full_point2.json``, ``build/tt_025C_1v80/history/cut_grid0.json``, ``build/tt_025C_1v80/history/cut_grid1.json``, ``build/tt_025C_1v80/history/cut_grid2.json``, ``build/tt_025C_1v80/history/cut_grid3.json``, ``build/tt_025C_1v80/history/cut_grid4.json``, ``build/tt_025C_1v80/history/cut_point.json``, ``build/tt_025C_1v80/history/full_point0.json``, ``build/tt_025C_1v80/history/full_point1.json``, ``build/tt_025C_1v80/history/full_point2.json``.

tt_025C_1v80
------------

At the full macro's point
~~~~~~~~~~~~~~~~~~~~~~~~~

Worst value over the bits of each case, full macro (``build/tt_025C_1v80/history/full_point0.json, build/tt_025C_1v80/history/full_point1.json, build/tt_025C_1v80/history/full_point2.json``) and read cut minus full macro (``build/tt_025C_1v80/history/cut_point.json``).

.. list-table:: Port 0, access and access slew at tt_025C_1v80
   :header-rows: 1

   * - case
     - load (pF)
     - access (ns)
     - cut - full (ps)
     - access slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.6151
     - +1.5
     - 0.6995
     - -0.1
   * - SW
     - 0.015
     - 1.9392
     - +1.5
     - 1.3431
     - -0.3
   * - SW
     - 0.06
     - 2.8006
     - +1.3
     - 1.5068
     - -0.3
   * - OW
     - 0.004
     - 1.7807
     - +1.2
     - 0.8878
     - -0.1
   * - OW
     - 0.015
     - 2.1884
     - +1.2
     - 1.2376
     - -0.0
   * - OW
     - 0.06
     - 2.8510
     - +1.2
     - 1.3781
     - -0.0
   * - RS
     - 0.004
     - 1.7814
     - +1.2
     - 0.8879
     - -0.1
   * - RS
     - 0.015
     - 2.1891
     - +1.2
     - 1.2372
     - -0.0
   * - RS
     - 0.06
     - 2.8512
     - +1.2
     - 1.3777
     - -0.0
   * - RO
     - 0.004
     - 1.6103
     - +1.9
     - 0.6996
     - -0.1
   * - RO
     - 0.015
     - 1.9348
     - +1.8
     - 1.3467
     - -0.5
   * - RO
     - 0.06
     - 2.7999
     - +1.3
     - 1.5107
     - -0.6
   * - WS
     - 0.004
     - 1.6399
     - +1.3
     - 0.7001
     - -0.1
   * - WS
     - 0.015
     - 1.9637
     - +1.3
     - 1.3243
     - -0.1
   * - WS
     - 0.06
     - 2.8052
     - +1.2
     - 1.4859
     - -0.0
   * - WO
     - 0.004
     - 1.7799
     - +1.2
     - 0.8871
     - -0.1
   * - WO
     - 0.015
     - 2.1878
     - +1.2
     - 1.2381
     - -0.0
   * - WO
     - 0.06
     - 2.8510
     - +1.2
     - 1.3785
     - +0.0
   * - D
     - 0.004
     - 1.6337
     - +1.2
     - 0.6997
     - -0.1
   * - D
     - 0.015
     - 1.9572
     - +1.2
     - 1.3288
     - -0.1
   * - D
     - 0.06
     - 2.8035
     - +1.2
     - 1.4918
     - -0.1

.. list-table:: Port 0, release and release slew at tt_025C_1v80
   :header-rows: 1

   * - case
     - load (pF)
     - release (ns)
     - cut - full (ps)
     - release slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.8604
     - -0.2
     - 0.2909
     - +0.0
   * - SW
     - 0.015
     - 2.0503
     - -0.2
     - 0.5504
     - -0.0
   * - SW
     - 0.06
     - 2.6507
     - -0.3
     - 1.5266
     - -0.2
   * - OW
     - 0.004
     - 1.8782
     - -0.1
     - 0.2893
     - +0.1
   * - OW
     - 0.015
     - 2.0676
     - -0.0
     - 0.5503
     - -0.0
   * - OW
     - 0.06
     - 2.6688
     - -0.1
     - 1.5281
     - -0.2
   * - RS
     - 0.004
     - 1.8766
     - -1.0
     - 0.2890
     - +0.2
   * - RS
     - 0.015
     - 2.0650
     - -0.8
     - 0.5503
     - -0.0
   * - RS
     - 0.06
     - 2.6677
     - -1.1
     - 1.5310
     - -0.5
   * - RO
     - 0.004
     - 1.8896
     - -0.6
     - 0.2883
     - +0.2
   * - RO
     - 0.015
     - 2.0775
     - -0.5
     - 0.5504
     - -0.1
   * - RO
     - 0.06
     - 2.6810
     - -0.7
     - 1.5325
     - -0.5
   * - WS
     - 0.004
     - 1.3471
     - +0.5
     - 0.2452
     - +0.0
   * - WS
     - 0.015
     - 1.5307
     - +0.5
     - 0.5208
     - +0.1
   * - WS
     - 0.06
     - 2.1320
     - +0.5
     - 1.4965
     - +0.0
   * - WO
     - 0.004
     - 1.6125
     - -0.2
     - 0.2884
     - -0.0
   * - WO
     - 0.015
     - 1.8038
     - -0.2
     - 0.5553
     - +0.0
   * - WO
     - 0.06
     - 2.4048
     - -0.2
     - 1.5172
     - -0.1

.. list-table:: Port 1, access and access slew at tt_025C_1v80
   :header-rows: 1

   * - case
     - load (pF)
     - access (ns)
     - cut - full (ps)
     - access slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.9078
     - +1.3
     - 0.7921
     - -0.1
   * - SW
     - 0.015
     - 2.2378
     - +1.3
     - 1.2568
     - -0.1
   * - SW
     - 0.06
     - 2.9583
     - +1.2
     - 1.3992
     - -0.1
   * - OW
     - 0.004
     - 2.0858
     - +1.2
     - 1.1535
     - -0.0
   * - OW
     - 0.015
     - 2.4921
     - +1.2
     - 1.1327
     - +0.0
   * - OW
     - 0.06
     - 3.0056
     - +1.2
     - 1.2610
     - -0.0
   * - RS
     - 0.004
     - 2.0863
     - +1.2
     - 1.1530
     - -0.1
   * - RS
     - 0.015
     - 2.4927
     - +1.3
     - 1.1323
     - -0.0
   * - RS
     - 0.06
     - 3.0058
     - +1.2
     - 1.2605
     - -0.1
   * - RO
     - 0.004
     - 1.9035
     - +1.6
     - 0.7922
     - -0.1
   * - RO
     - 0.015
     - 2.2340
     - +1.6
     - 1.2602
     - -0.3
   * - RO
     - 0.06
     - 2.9578
     - +1.3
     - 1.4025
     - -0.3
   * - D
     - 0.004
     - 1.9165
     - +1.1
     - 0.7918
     - -0.1
   * - D
     - 0.015
     - 2.2460
     - +1.0
     - 1.2496
     - -0.0
   * - D
     - 0.06
     - 2.9596
     - +1.1
     - 1.3927
     - -0.0

.. list-table:: Port 1, release and release slew at tt_025C_1v80
   :header-rows: 1

   * - case
     - load (pF)
     - release (ns)
     - cut - full (ps)
     - release slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.7535
     - -0.3
     - 0.2836
     - -0.0
   * - SW
     - 0.015
     - 1.9432
     - -0.3
     - 0.5499
     - +0.0
   * - SW
     - 0.06
     - 2.5458
     - -0.3
     - 1.5213
     - -0.0
   * - OW
     - 0.004
     - 1.7490
     - -0.2
     - 0.2850
     - -0.0
   * - OW
     - 0.015
     - 1.9390
     - -0.2
     - 0.5514
     - +0.0
   * - OW
     - 0.06
     - 2.5420
     - -0.2
     - 1.5222
     - -0.0
   * - RS
     - 0.004
     - 1.7669
     - -1.8
     - 0.2851
     - -0.2
   * - RS
     - 0.015
     - 1.9569
     - -1.9
     - 0.5508
     - -0.1
   * - RS
     - 0.06
     - 2.5597
     - -1.9
     - 1.5231
     - -0.2
   * - RO
     - 0.004
     - 1.7596
     - -1.2
     - 0.2865
     - -0.1
   * - RO
     - 0.015
     - 1.9499
     - -1.2
     - 0.5522
     - -0.1
   * - RO
     - 0.06
     - 2.5530
     - -1.3
     - 1.5237
     - -0.1

Over the grid
~~~~~~~~~~~~~

Each cell names the case that sets the worst value at that point on the read cut and its difference from the earlier tables' case (OW) there in ps (``build/tt_025C_1v80/history/cut_grid0.json, build/tt_025C_1v80/history/cut_grid1.json, build/tt_025C_1v80/history/cut_grid2.json, build/tt_025C_1v80/history/cut_grid3.json, build/tt_025C_1v80/history/cut_grid4.json``). A cell that names cases as not decided holds a case that did not cross its threshold within its cycle.

.. list-table:: Port 0, latest access at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.8
     - RS +0.2
     - RS +0.2
   * - 0.005
     - RS +0.6
     - RS +0.7
     - RS +0.7
     - RS +0.7
     - RS +0.8
     - RS +0.2
     - RS +0.2
   * - 0.04
     - RS +0.6
     - RS +0.6
     - RS +0.7
     - RS +0.6
     - RS +0.8
     - RS +0.2
     - RS +0.2
   * - 0.3
     - RS +0.6
     - RS +0.6
     - RS +0.7
     - RS +0.6
     - RS +0.8
     - RS +0.2
     - RS +0.2
   * - 2
     - RS +0.6
     - RS +0.6
     - RS +0.7
     - RS +0.7
     - RS +0.8
     - RS +0.2
     - RS +0.2

.. list-table:: Port 0, slowest access slew at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - RS +0.0
     - RS +0.0
     - WO +0.6
     - RO +103.2
     - RO +118.4
     - RO +127.2
     - RO +175.6
   * - 0.005
     - OW +0.0
     - RS +0.0
     - WO +0.6
     - RO +103.2
     - RO +118.4
     - RO +127.2
     - RO +175.6
   * - 0.04
     - OW +0.0
     - RS +0.0
     - WO +0.6
     - RO +103.2
     - RO +118.4
     - RO +127.2
     - RO +175.6
   * - 0.3
     - RS +0.0
     - RS +0.0
     - WO +0.6
     - RO +103.2
     - RO +118.4
     - RO +127.2
     - RO +175.5
   * - 2
     - OW +0.0
     - RS +0.0
     - WO +0.6
     - RO +103.2
     - RO +118.3
     - RO +127.0
     - RO +175.2

.. list-table:: Port 0, earliest release at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - WS -530.9
     - WS -534.4
     - WS -538.8
     - WS -541.6
     - WS -539.8
     - WS -540.0
     - WS -550.4
   * - 0.005
     - WS -531.0
     - WS -534.4
     - WS -538.8
     - WS -541.7
     - WS -539.9
     - WS -540.1
     - WS -550.5
   * - 0.04
     - WS -531.0
     - WS -534.4
     - WS -538.8
     - WS -541.7
     - WS -539.9
     - WS -540.1
     - WS -550.5
   * - 0.3
     - WS -531.0
     - WS -534.4
     - WS -538.8
     - WS -541.7
     - WS -539.9
     - WS -540.1
     - WS -550.5
   * - 2
     - WS -530.9
     - WS -534.3
     - WS -538.7
     - WS -541.6
     - WS -539.8
     - WS -539.9
     - WS -550.3

.. list-table:: Port 0, fastest release slew at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - WS -49.6
     - WS -47.5
     - WS -40.8
     - WS -32.7
     - WS -27.6
     - WS -31.6
     - WS -43.4
   * - 0.005
     - WS -49.8
     - WS -47.5
     - WS -40.9
     - WS -32.7
     - WS -27.7
     - WS -31.6
     - WS -43.5
   * - 0.04
     - WS -49.8
     - WS -47.5
     - WS -40.9
     - WS -32.7
     - WS -27.6
     - WS -31.6
     - WS -43.5
   * - 0.3
     - WS -49.8
     - WS -47.5
     - WS -40.9
     - WS -32.7
     - WS -27.7
     - WS -31.6
     - WS -43.5
   * - 2
     - WS -49.7
     - WS -47.4
     - WS -40.9
     - WS -32.7
     - WS -27.6
     - WS -31.6
     - WS -43.5

.. list-table:: Port 1, latest access at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - D +0.7
     - D +0.8
     - D +1.0
     - D +0.9
     - RS +0.2
     - RS +0.1
     - RS +0.2
   * - 0.005
     - D +0.7
     - D +0.8
     - D +1.0
     - D +0.8
     - RS +0.2
     - RS +0.1
     - RS +0.2
   * - 0.04
     - D +0.7
     - D +0.8
     - D +1.0
     - D +0.9
     - RS +0.2
     - RS +0.1
     - RS +0.2
   * - 0.3
     - D +0.7
     - D +0.8
     - D +1.0
     - D +0.9
     - RS +0.2
     - RS +0.1
     - RS +0.2
   * - 2
     - D +0.7
     - D +0.8
     - D +1.0
     - D +0.9
     - RS +0.2
     - RS +0.1
     - RS +0.2

.. list-table:: Port 1, slowest access slew at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RO +126.7
     - RO +127.8
     - RO +136.0
     - RO +182.4
   * - 0.005
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RO +126.8
     - RO +127.8
     - RO +136.0
     - RO +182.4
   * - 0.04
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RO +126.8
     - RO +127.7
     - RO +136.0
     - RO +182.4
   * - 0.3
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RO +126.7
     - RO +127.7
     - RO +136.0
     - RO +182.3
   * - 2
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RO +126.6
     - RO +127.6
     - RO +135.9
     - RO +182.1

.. list-table:: Port 1, earliest release at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - SW -0.2
     - SW -0.4
     - SW -0.5
   * - 0.005
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - SW -0.2
     - SW -0.4
     - SW -0.5
   * - 0.04
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - SW -0.2
     - SW -0.4
     - SW -0.5
   * - 0.3
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - SW -0.2
     - SW -0.4
     - SW -0.5
   * - 2
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - SW -0.1
     - SW -0.4
     - SW -0.5
     - SW -0.6

.. list-table:: Port 1, fastest release slew at tt_025C_1v80, clock slew (ns) by load (pF)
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
     - SW -1.9
     - SW -1.9
     - SW -1.9
     - SW -1.9
     - SW -1.6
     - SW -1.2
     - SW -0.8
   * - 0.005
     - SW -1.9
     - SW -1.9
     - SW -2.0
     - SW -1.9
     - SW -1.6
     - SW -1.2
     - SW -0.8
   * - 0.04
     - SW -1.8
     - SW -1.9
     - SW -2.0
     - SW -1.9
     - SW -1.6
     - SW -1.2
     - SW -0.8
   * - 0.3
     - SW -1.9
     - SW -1.9
     - SW -2.0
     - SW -1.9
     - SW -1.6
     - SW -1.2
     - SW -0.8
   * - 2
     - SW -1.9
     - SW -1.9
     - SW -2.0
     - SW -1.9
     - SW -1.6
     - SW -1.3
     - SW -0.8

Each case against the earlier tables' case over every grid point, as the smallest and the largest difference in ps of its worst value over the bits and both words (not decided where a point leaves it open):

.. list-table:: Port 0, each case minus the earlier tables' case at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - access
     - access slew
     - release
     - release slew
   * - SW
     - -284.3 to -52.4
     - -397.5 to +171.6
     - -23.0 to -21.3
     - -3.7 to +1.9
   * - OW
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
   * - RS
     - +0.2 to +0.8
     - -0.6 to +0.0
     - -3.4 to -1.0
     - -0.3 to +4.8
   * - RO
     - -286.8 to -52.8
     - -397.4 to +175.6
     - +9.5 to +13.2
     - -2.1 to +7.5
   * - WS
     - -260.3 to -47.2
     - -396.9 to +148.0
     - -550.5 to -530.9
     - -49.8 to -27.6
   * - WO
     - -1.1 to -0.1
     - -0.7 to +0.6
     - -269.2 to -259.3
     - -22.3 to +4.1
   * - D
     - -1.3 to -0.6
     - -0.5 to +0.4
     - -
     - -

.. list-table:: Port 1, each case minus the earlier tables' case at tt_025C_1v80 (ps)
   :header-rows: 1

   * - case
     - access
     - access slew
     - release
     - release slew
   * - SW
     - -323.5 to -46.8
     - -477.3 to +179.3
     - -0.6 to +0.7
     - -2.0 to -0.8
   * - OW
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
   * - RS
     - +0.1 to +0.6
     - -0.6 to -0.5
     - +15.7 to +16.6
     - -0.7 to +1.6
   * - RO
     - -323.7 to -46.8
     - -477.1 to +182.4
     - +9.4 to +10.3
     - +0.7 to +1.8
   * - D
     - -0.0 to +1.0
     - -1.1 to +172.6
     - -
     - -

In a deselected cycle that keeps the address of the read before it, ``dout`` holds the read word instead of releasing it: at the end of that cycle's high phase the bits that read 1 sit at 1.800 V on port 0 and 1.800 V on port 1 (grid decks, every clock slew and load). The release tables stand for a selected next cycle, so this case is left out of their picks.

ss_100C_1v60
------------

At the full macro's point
~~~~~~~~~~~~~~~~~~~~~~~~~

Worst value over the bits of each case, full macro (``build/ss_100C_1v60/history/full_point0.json, build/ss_100C_1v60/history/full_point1.json, build/ss_100C_1v60/history/full_point2.json``) and read cut minus full macro (``build/ss_100C_1v60/history/cut_point.json``).

.. list-table:: Port 0, access and access slew at ss_100C_1v60
   :header-rows: 1

   * - case
     - load (pF)
     - access (ns)
     - cut - full (ps)
     - access slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 2.2555
     - +1.9
     - 0.6742
     - -0.1
   * - SW
     - 0.015
     - 2.6965
     - +1.9
     - 1.3475
     - -0.1
   * - SW
     - 0.06
     - 3.5826
     - +3.3
     - not decided
     - -
   * - OW
     - 0.004
     - 2.6509
     - +1.6
     - 0.7751
     - -0.1
   * - OW
     - 0.015
     - 3.1562
     - +1.6
     - 1.4900
     - -0.0
   * - OW
     - 0.06
     - 4.4112
     - +1.6
     - 2.0540
     - +0.0
   * - RS
     - 0.004
     - 2.6513
     - +2.4
     - 0.7750
     - -0.1
   * - RS
     - 0.015
     - 3.1567
     - +2.4
     - 1.4899
     - +0.1
   * - RS
     - 0.06
     - 4.4114
     - +1.8
     - 2.0536
     - -0.6
   * - RO
     - 0.004
     - 2.2494
     - +2.6
     - 0.6743
     - -0.1
   * - RO
     - 0.015
     - 2.6903
     - +2.6
     - 1.3478
     - -0.1
   * - RO
     - 0.06
     - 3.5263
     - +7.0
     - not decided
     - -
   * - WS
     - 0.004
     - 2.3160
     - +1.8
     - 0.6756
     - -0.1
   * - WS
     - 0.015
     - 2.7583
     - +1.8
     - 1.3470
     - -0.1
   * - WS
     - 0.06
     - 4.0780
     - +1.8
     - 2.3428
     - -0.2
   * - WO
     - 0.004
     - 2.6450
     - +1.6
     - 0.7739
     - -0.1
   * - WO
     - 0.015
     - 3.1512
     - +1.6
     - 1.4887
     - -0.0
   * - WO
     - 0.06
     - 4.4103
     - +1.6
     - 2.0578
     - +0.0
   * - D
     - 0.004
     - 2.2942
     - +1.7
     - 0.6746
     - -0.1
   * - D
     - 0.015
     - 2.7348
     - +1.6
     - 1.3466
     - -0.1
   * - D
     - 0.06
     - 3.9319
     - +2.2
     - 2.5319
     - -1.2

.. list-table:: Port 0, release and release slew at ss_100C_1v60
   :header-rows: 1

   * - case
     - load (pF)
     - release (ns)
     - cut - full (ps)
     - release slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 3.3173
     - -0.3
     - 0.7816
     - -0.2
   * - SW
     - 0.015
     - 3.7879
     - -0.5
     - 1.4774
     - -0.4
   * - SW
     - 0.06
     - 5.2401
     - -0.7
     - not decided
     - -
   * - OW
     - 0.004
     - 3.3659
     - -0.2
     - 0.7848
     - -0.2
   * - OW
     - 0.015
     - 3.8402
     - -0.3
     - 1.4866
     - -0.4
   * - OW
     - 0.06
     - 5.2985
     - -0.6
     - 3.8181
     - +0.4
   * - RS
     - 0.004
     - 3.3167
     - -0.8
     - 0.7824
     - -0.3
   * - RS
     - 0.015
     - 3.7883
     - -1.1
     - 1.4797
     - -0.7
   * - RS
     - 0.06
     - 5.2421
     - -1.6
     - 3.8331
     - +0.0
   * - RO
     - 0.004
     - 3.3714
     - -0.6
     - 0.7864
     - -0.4
   * - RO
     - 0.015
     - 3.8471
     - -0.9
     - 1.4909
     - -0.9
   * - RO
     - 0.06
     - 5.3081
     - -1.4
     - not decided
     - -
   * - WS
     - 0.004
     - 2.6478
     - +0.2
     - 0.8050
     - +0.0
   * - WS
     - 0.015
     - 3.1202
     - +0.2
     - 1.4571
     - -0.1
   * - WS
     - 0.06
     - 4.5291
     - +0.1
     - 3.6316
     - -0.3
   * - WO
     - 0.004
     - 3.1424
     - -0.1
     - 0.7781
     - -0.1
   * - WO
     - 0.015
     - 3.6015
     - -0.2
     - 1.4606
     - -0.2
   * - WO
     - 0.06
     - 5.0349
     - -0.4
     - 3.8001
     - -2.0

.. list-table:: Port 1, access and access slew at ss_100C_1v60
   :header-rows: 1

   * - case
     - load (pF)
     - access (ns)
     - cut - full (ps)
     - access slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 2.6778
     - +1.7
     - 0.7402
     - +0.0
   * - SW
     - 0.015
     - 3.1389
     - +1.7
     - 1.4184
     - -0.0
   * - SW
     - 0.06
     - 4.3595
     - +2.8
     - 2.4982
     - -1.8
   * - OW
     - 0.004
     - 3.0793
     - +1.6
     - 0.8482
     - -0.0
   * - OW
     - 0.015
     - 3.6045
     - +1.5
     - 1.7011
     - +0.0
   * - OW
     - 0.06
     - 4.6755
     - +1.5
     - 1.8915
     - -0.1
   * - RS
     - 0.004
     - 3.0802
     - +1.7
     - 0.8481
     - -0.0
   * - RS
     - 0.015
     - 3.6054
     - +1.7
     - 1.7008
     - -0.1
   * - RS
     - 0.06
     - 4.6757
     - +1.4
     - 1.8908
     - -0.3
   * - RO
     - 0.004
     - 2.6720
     - +2.1
     - 0.7404
     - -0.0
   * - RO
     - 0.015
     - 3.1331
     - +2.1
     - 1.4186
     - -0.0
   * - RO
     - 0.06
     - 4.3069
     - +4.5
     - 2.5867
     - -5.3
   * - D
     - 0.004
     - 2.6928
     - +1.7
     - 0.7402
     - -0.0
   * - D
     - 0.015
     - 3.1533
     - +1.7
     - 1.4182
     - -0.0
   * - D
     - 0.06
     - 4.4350
     - +4.2
     - 2.4144
     - -2.2

.. list-table:: Port 1, release and release slew at ss_100C_1v60
   :header-rows: 1

   * - case
     - load (pF)
     - release (ns)
     - cut - full (ps)
     - release slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 3.1329
     - -0.6
     - 0.7902
     - +0.0
   * - SW
     - 0.015
     - 3.5977
     - -0.6
     - 1.4643
     - -0.0
   * - SW
     - 0.06
     - 5.0205
     - -0.6
     - 3.6633
     - -0.3
   * - OW
     - 0.004
     - 3.2183
     - -0.4
     - 0.7899
     - -0.0
   * - OW
     - 0.015
     - 3.6840
     - -0.4
     - 1.4663
     - -0.0
   * - OW
     - 0.06
     - 5.1095
     - -0.5
     - 3.6735
     - -0.3
   * - RS
     - 0.004
     - 3.1279
     - -2.2
     - 0.7901
     - +0.1
   * - RS
     - 0.015
     - 3.5927
     - -2.2
     - 1.4643
     - -0.1
   * - RS
     - 0.06
     - 5.0155
     - -2.3
     - 3.6605
     - -0.6
   * - RO
     - 0.004
     - 3.2237
     - -1.0
     - 0.7900
     - +0.0
   * - RO
     - 0.015
     - 3.6896
     - -1.1
     - 1.4666
     - -0.1
   * - RO
     - 0.06
     - 5.1156
     - -1.2
     - 3.6805
     - -0.8

Over the grid
~~~~~~~~~~~~~

Each cell names the case that sets the worst value at that point on the read cut and its difference from the earlier tables' case (OW) there in ps (``build/ss_100C_1v60/history/cut_grid0.json, build/ss_100C_1v60/history/cut_grid1.json, build/ss_100C_1v60/history/cut_grid2.json, build/ss_100C_1v60/history/cut_grid3.json, build/ss_100C_1v60/history/cut_grid4.json``). A cell that names cases as not decided holds a case that did not cross its threshold within its cycle.

.. list-table:: Port 0, latest access at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - RS +0.5
     - RS +0.5
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.3
     - RS +0.3
   * - 0.005
     - RS +0.5
     - RS +0.5
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.3
     - RS +0.3
   * - 0.04
     - RS +0.5
     - RS +0.5
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.3
     - RS +0.3
   * - 0.3
     - RS +0.5
     - RS +0.5
     - RS +0.5
     - RS +0.6
     - RS +0.6
     - RS +0.3
     - RS +0.2
   * - 2
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.6
     - RS +0.4
     - RS +0.3

.. list-table:: Port 0, slowest access slew at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - WS +189.5
     - WS +276.9 (not decided: RO, SW)
     - WS +885.1 (not decided: RO, SW)
   * - 0.005
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - WS +189.5
     - WS +277.0 (not decided: RO, SW)
     - WS +884.4 (not decided: RO, SW)
   * - 0.04
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - WS +189.5
     - WS +276.9 (not decided: RO, SW)
     - WS +881.8 (not decided: RO, SW)
   * - 0.3
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - WS +189.6
     - WS +277.4 (not decided: RO, SW)
     - WS +952.9 (not decided: RO, SW)
   * - 2
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - WS +191.4
     - WS +282.6 (not decided: RO, SW)
     - WS +514.0 (not decided: RO, SW, WS)

.. list-table:: Port 0, earliest release at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - WS -730.8
     - WS -727.8
     - WS -725.7
     - WS -727.0
     - WS -746.5
     - WS -771.6
     - WS -826.1
   * - 0.005
     - WS -730.9
     - WS -727.8
     - WS -725.7
     - WS -727.0
     - WS -746.5
     - WS -771.6
     - WS -826.1
   * - 0.04
     - WS -730.7
     - WS -727.7
     - WS -725.6
     - WS -726.8
     - WS -746.3
     - WS -771.4
     - WS -826.0
   * - 0.3
     - WS -732.5
     - WS -729.6
     - WS -727.5
     - WS -728.9
     - WS -748.5
     - WS -773.8
     - WS -827.4
   * - 2
     - WS -745.5
     - WS -743.0
     - WS -741.6
     - WS -743.6
     - WS -764.0
     - WS -790.2
     - WS -843.4

.. list-table:: Port 0, fastest release slew at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - SW -2.7
     - WO -5.5
     - WO -12.0
     - WS -25.5
     - WS -63.9
     - WS -163.1 (not decided: RO, SW)
     - OW +0.0 (not decided: RO, SW, WS)
   * - 0.005
     - SW -2.6
     - WO -5.5
     - WO -12.0
     - WS -25.5
     - WS -63.9
     - WS -162.9 (not decided: RO, SW)
     - OW +0.0 (not decided: RO, SW, WS)
   * - 0.04
     - SW -2.7
     - WO -5.5
     - WO -12.0
     - WS -25.5
     - WS -63.9
     - WS -162.1 (not decided: RO, SW)
     - OW +0.0 (not decided: RO, SW, WS)
   * - 0.3
     - SW -2.8
     - WO -5.7
     - WO -12.3
     - WS -25.9
     - WS -64.5
     - WS -181.7 (not decided: RO, SW)
     - OW +0.0 (not decided: RO, SW, WS)
   * - 2
     - SW -3.3
     - WO -7.3
     - WO -14.0
     - WS -29.1
     - WS -68.6
     - WS -230.6 (not decided: RO, SW)
     - OW +0.0 (not decided: RO, SW, WS)

.. list-table:: Port 1, latest access at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - RS +0.9
     - RS +0.9
     - RS +0.9
     - RS +1.0
     - RS +1.0
     - RS +0.2
     - RS +0.2
   * - 0.005
     - RS +0.9
     - RS +0.9
     - RS +0.9
     - RS +1.0
     - RS +1.0
     - RS +0.2
     - RS +0.2
   * - 0.04
     - RS +0.9
     - RS +0.9
     - RS +0.9
     - RS +1.0
     - RS +1.0
     - RS +0.2
     - RS +0.2
   * - 0.3
     - RS +0.9
     - RS +0.9
     - RS +0.9
     - RS +1.0
     - RS +1.0
     - RS +0.2
     - RS +0.2
   * - 2
     - RS +0.9
     - RS +0.9
     - RS +1.0
     - RS +1.0
     - RS +1.1
     - RS +0.2
     - RS +0.2

.. list-table:: Port 1, slowest access slew at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RS +4.2
     - RO +302.5
     - RO +445.2
     - D +0.4 (not decided: D, RO, SW)
   * - 0.005
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RS +4.0
     - RO +302.6
     - RO +445.2
     - D +0.4 (not decided: D, RO, SW)
   * - 0.04
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RS +4.2
     - RO +302.4
     - RO +444.6
     - D +0.4 (not decided: D, RO, SW)
   * - 0.3
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RS +3.9
     - RO +303.1
     - RO +453.8
     - D +0.4 (not decided: D, RO, SW)
   * - 2
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - RS +5.1
     - RO +308.2
     - RO +581.8
     - D +0.5 (not decided: D, RO, SW)

.. list-table:: Port 1, earliest release at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - SW -94.5
     - SW -93.3
     - SW -92.3
     - SW -93.3
     - SW -94.6
     - SW -96.1
     - SW -108.3
   * - 0.005
     - SW -94.4
     - SW -93.3
     - SW -92.3
     - SW -93.3
     - SW -94.6
     - SW -96.1
     - SW -108.3
   * - 0.04
     - SW -94.6
     - SW -93.5
     - SW -92.4
     - SW -93.4
     - SW -94.7
     - SW -96.2
     - SW -108.5
   * - 0.3
     - SW -91.9
     - SW -90.8
     - SW -89.9
     - SW -90.9
     - SW -92.1
     - SW -93.6
     - SW -105.0
   * - 2
     - SW -75.0
     - SW -73.4
     - SW -73.4
     - SW -74.3
     - SW -75.4
     - SW -76.7
     - SW -83.1

.. list-table:: Port 1, fastest release slew at ss_100C_1v60, clock slew (ns) by load (pF)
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
     - RO -0.1
     - OW +0.0
     - SW -0.8
     - SW -2.0
     - SW -3.7
     - SW -9.7
     - OW +0.0 (not decided: RO, SW)
   * - 0.005
     - RO -0.1
     - RO -0.0
     - SW -0.8
     - SW -2.0
     - SW -3.8
     - SW -9.6
     - OW +0.0 (not decided: RO, SW)
   * - 0.04
     - RO -0.1
     - RO -0.0
     - SW -0.7
     - SW -2.0
     - SW -3.7
     - SW -9.6
     - OW +0.0 (not decided: RO, SW)
   * - 0.3
     - RO -0.1
     - OW +0.0
     - SW -0.8
     - SW -2.0
     - SW -3.7
     - SW -9.8
     - OW +0.0 (not decided: RO, SW)
   * - 2
     - RO -0.1
     - RS -0.2
     - SW -0.9
     - SW -1.8
     - SW -3.4
     - RS -10.1
     - OW +0.0 (not decided: RO, SW)

Each case against the earlier tables' case over every grid point, as the smallest and the largest difference in ps of its worst value over the bits and both words (not decided where a point leaves it open):

.. list-table:: Port 0, each case minus the earlier tables' case at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - access
     - access slew
     - release
     - release slew
   * - SW
     - -2182.4 to -393.6
     - not decided
     - -74.4 to -46.2
     - not decided
   * - OW
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
   * - RS
     - +0.2 to +0.6
     - -0.4 to -0.1
     - -64.1 to -41.7
     - -47.6 to +35.7
   * - RO
     - -2310.0 to -398.2
     - not decided
     - +4.0 to +8.6
     - not decided
   * - WS
     - -499.2 to -116.2
     - not decided
     - -843.4 to -725.6
     - not decided
   * - WO
     - -6.5 to -0.8
     - -2.2 to +4.3
     - -322.9 to -233.8
     - -156.5 to +191.2
   * - D
     - -4.4 to -1.1
     - -1.2 to +2.5
     - -
     - -

.. list-table:: Port 1, each case minus the earlier tables' case at ss_100C_1v60 (ps)
   :header-rows: 1

   * - case
     - access
     - access slew
     - release
     - release slew
   * - SW
     - -1255.6 to -398.1
     - not decided
     - -108.5 to -73.4
     - not decided
   * - OW
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
   * - RS
     - +0.2 to +1.1
     - -0.9 to +5.1
     - -107.2 to -72.3
     - -10.1 to +66.7
   * - RO
     - -1350.6 to -404.0
     - not decided
     - -7.1 to +1.0
     - not decided
   * - D
     - -1.7 to -0.4
     - not decided
     - -
     - -

In a deselected cycle that keeps the address of the read before it, ``dout`` holds the read word instead of releasing it: at the end of that cycle's high phase the bits that read 1 sit at 1.600 V on port 0 and 1.600 V on port 1 (grid decks, every clock slew and load). The release tables stand for a selected next cycle, so this case is left out of their picks.

ff_n40C_1v95
------------

At the full macro's point
~~~~~~~~~~~~~~~~~~~~~~~~~

Worst value over the bits of each case, full macro (``build/ff_n40C_1v95/history/full_point0.json, build/ff_n40C_1v95/history/full_point1.json, build/ff_n40C_1v95/history/full_point2.json``) and read cut minus full macro (``build/ff_n40C_1v95/history/cut_point.json``).

.. list-table:: Port 0, access and access slew at ff_n40C_1v95
   :header-rows: 1

   * - case
     - load (pF)
     - access (ns)
     - cut - full (ps)
     - access slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.2685
     - +1.0
     - 0.9993
     - -0.0
   * - SW
     - 0.015
     - 1.5061
     - +1.0
     - 0.9877
     - -0.1
   * - SW
     - 0.06
     - 2.0724
     - +1.0
     - 1.1497
     - -0.0
   * - OW
     - 0.004
     - 1.4287
     - +0.9
     - 0.9301
     - +0.1
   * - OW
     - 0.015
     - 1.6876
     - +1.0
     - 0.9270
     - -0.0
   * - OW
     - 0.06
     - 2.1061
     - +1.0
     - 1.0876
     - -0.0
   * - RS
     - 0.004
     - 1.4292
     - +1.0
     - 0.9297
     - +0.0
   * - RS
     - 0.015
     - 1.6881
     - +1.0
     - 0.9267
     - -0.0
   * - RS
     - 0.06
     - 2.1063
     - +1.0
     - 1.0873
     - -0.0
   * - RO
     - 0.004
     - 1.2664
     - +1.3
     - 1.0016
     - -0.3
   * - RO
     - 0.015
     - 1.5041
     - +1.3
     - 0.9898
     - -0.4
   * - RO
     - 0.06
     - 2.0722
     - +1.0
     - 1.1514
     - -0.3
   * - WS
     - 0.004
     - 1.2790
     - +1.0
     - 0.9885
     - +0.0
   * - WS
     - 0.015
     - 1.5167
     - +1.0
     - 0.9774
     - -0.0
   * - WS
     - 0.06
     - 2.0744
     - +1.0
     - 1.1406
     - -0.0
   * - WO
     - 0.004
     - 1.4292
     - +0.9
     - 0.9302
     - +0.0
   * - WO
     - 0.015
     - 1.6875
     - +1.0
     - 0.9271
     - -0.0
   * - WO
     - 0.06
     - 2.1061
     - +1.0
     - 1.0876
     - -0.0
   * - D
     - 0.004
     - 1.2756
     - +0.9
     - 0.9898
     - +0.0
   * - D
     - 0.015
     - 1.5134
     - +0.9
     - 0.9790
     - -0.1
   * - D
     - 0.06
     - 2.0735
     - +0.9
     - 1.1425
     - -0.0

.. list-table:: Port 0, release and release slew at ff_n40C_1v95
   :header-rows: 1

   * - case
     - load (pF)
     - release (ns)
     - cut - full (ps)
     - release slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.2808
     - -0.1
     - 0.1409
     - -0.0
   * - SW
     - 0.015
     - 1.3746
     - -0.1
     - 0.2690
     - -0.0
   * - SW
     - 0.06
     - 1.6753
     - -0.1
     - 0.7687
     - -0.0
   * - OW
     - 0.004
     - 1.2873
     - -0.1
     - 0.1411
     - -0.0
   * - OW
     - 0.015
     - 1.3812
     - -0.1
     - 0.2693
     - +0.0
   * - OW
     - 0.06
     - 1.6818
     - -0.1
     - 0.7689
     - -0.0
   * - RS
     - 0.004
     - 1.2984
     - -0.7
     - 0.1421
     - +0.0
   * - RS
     - 0.015
     - 1.3924
     - -0.7
     - 0.2698
     - +0.0
   * - RS
     - 0.06
     - 1.6924
     - -0.7
     - 0.7698
     - -0.1
   * - RO
     - 0.004
     - 1.2979
     - -0.4
     - 0.1419
     - -0.0
   * - RO
     - 0.015
     - 1.3919
     - -0.4
     - 0.2696
     - +0.0
   * - RO
     - 0.06
     - 1.6918
     - -0.4
     - 0.7697
     - -0.1
   * - WS
     - 0.004
     - 0.9280
     - +0.4
     - 0.0921
     - +0.0
   * - WS
     - 0.015
     - 1.0056
     - +0.4
     - 0.2115
     - -0.0
   * - WS
     - 0.06
     - 1.2830
     - +0.4
     - 0.7163
     - +0.1
   * - WO
     - 0.004
     - 1.0353
     - -0.1
     - 0.1284
     - -0.0
   * - WO
     - 0.015
     - 1.1260
     - -0.1
     - 0.2567
     - -0.0
   * - WO
     - 0.06
     - 1.4253
     - -0.1
     - 0.7623
     - +0.0

.. list-table:: Port 1, access and access slew at ff_n40C_1v95
   :header-rows: 1

   * - case
     - load (pF)
     - access (ns)
     - cut - full (ps)
     - access slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.5193
     - +1.0
     - 0.9091
     - -0.1
   * - SW
     - 0.015
     - 1.7544
     - +1.0
     - 0.9016
     - -0.1
   * - SW
     - 0.06
     - 2.1875
     - +1.0
     - 1.0629
     - -0.1
   * - OW
     - 0.004
     - 1.7066
     - +1.0
     - 0.8365
     - -0.1
   * - OW
     - 0.015
     - 2.0809
     - +1.0
     - 0.8357
     - +0.0
   * - OW
     - 0.06
     - 2.2197
     - +1.0
     - 0.9930
     - -0.0
   * - RS
     - 0.004
     - 1.7066
     - +1.0
     - 0.8364
     - -0.1
   * - RS
     - 0.015
     - 2.0810
     - +0.9
     - 0.8357
     - +0.0
   * - RS
     - 0.06
     - 2.2198
     - +1.0
     - 0.9929
     - -0.0
   * - RO
     - 0.004
     - 1.5178
     - +1.2
     - 0.9108
     - -0.2
   * - RO
     - 0.015
     - 1.7527
     - +1.2
     - 0.9032
     - -0.2
   * - RO
     - 0.06
     - 2.1873
     - +1.0
     - 1.0642
     - -0.2
   * - D
     - 0.004
     - 1.5231
     - +0.9
     - 0.9050
     - -0.1
   * - D
     - 0.015
     - 1.7583
     - +0.9
     - 0.8975
     - -0.1
   * - D
     - 0.06
     - 2.1882
     - +0.9
     - 1.0597
     - -0.0

.. list-table:: Port 1, release and release slew at ff_n40C_1v95
   :header-rows: 1

   * - case
     - load (pF)
     - release (ns)
     - cut - full (ps)
     - release slew (ns)
     - cut - full (ps)
   * - SW
     - 0.004
     - 1.2154
     - -0.1
     - 0.1339
     - -0.0
   * - SW
     - 0.015
     - 1.3073
     - -0.1
     - 0.2612
     - -0.0
   * - SW
     - 0.06
     - 1.6064
     - -0.2
     - 0.7656
     - -0.0
   * - OW
     - 0.004
     - 1.2054
     - -0.1
     - 0.1341
     - -0.0
   * - OW
     - 0.015
     - 1.2975
     - -0.1
     - 0.2618
     - -0.0
   * - OW
     - 0.06
     - 1.5972
     - -0.1
     - 0.7664
     - -0.0
   * - RS
     - 0.004
     - 1.2295
     - -1.0
     - 0.1362
     - -0.2
   * - RS
     - 0.015
     - 1.3221
     - -1.1
     - 0.2640
     - -0.1
   * - RS
     - 0.06
     - 1.6222
     - -1.1
     - 0.7685
     - -0.2
   * - RO
     - 0.004
     - 1.2138
     - -0.6
     - 0.1361
     - -0.1
   * - RO
     - 0.015
     - 1.3065
     - -0.7
     - 0.2642
     - -0.1
   * - RO
     - 0.06
     - 1.6070
     - -0.7
     - 0.7689
     - -0.2

Over the grid
~~~~~~~~~~~~~

Each cell names the case that sets the worst value at that point on the read cut and its difference from the earlier tables' case (OW) there in ps (``build/ff_n40C_1v95/history/cut_grid0.json, build/ff_n40C_1v95/history/cut_grid1.json, build/ff_n40C_1v95/history/cut_grid2.json, build/ff_n40C_1v95/history/cut_grid3.json, build/ff_n40C_1v95/history/cut_grid4.json``). A cell that names cases as not decided holds a case that did not cross its threshold within its cycle.

.. list-table:: Port 0, latest access at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - RS +0.5
     - WO +1.3
     - RS +0.5
     - RS +0.5
     - RS +0.2
     - RS +0.2
     - RS +0.2
   * - 0.005
     - RS +0.5
     - WO +1.3
     - RS +0.5
     - RS +0.5
     - RS +0.2
     - RS +0.2
     - RS +0.2
   * - 0.04
     - RS +0.5
     - WO +1.3
     - RS +0.5
     - RS +0.5
     - RS +0.2
     - RS +0.2
     - RS +0.2
   * - 0.3
     - RS +0.5
     - WO +1.2
     - RS +0.5
     - RS +0.5
     - RS +0.2
     - RS +0.2
     - RS +0.2
   * - 2
     - RS +0.5
     - WO +1.2
     - RS +0.5
     - RS +0.5
     - RS +0.2
     - RS +0.2
     - RS +0.2

.. list-table:: Port 0, slowest access slew at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - RO +73.8
     - RO +71.9
     - RO +68.2
     - RO +63.2
     - RO +59.0
     - RO +60.7
     - RO +91.4
   * - 0.005
     - RO +74.0
     - RO +72.0
     - RO +68.4
     - RO +63.0
     - RO +58.9
     - RO +60.7
     - RO +91.4
   * - 0.04
     - RO +74.0
     - RO +71.9
     - RO +68.3
     - RO +63.0
     - RO +58.8
     - RO +60.7
     - RO +91.4
   * - 0.3
     - RO +74.0
     - RO +71.9
     - RO +68.3
     - RO +63.0
     - RO +58.8
     - RO +60.7
     - RO +91.3
   * - 2
     - RO +73.6
     - RO +71.6
     - RO +68.0
     - RO +62.8
     - RO +58.6
     - RO +60.4
     - RO +91.0

.. list-table:: Port 0, earliest release at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - WS -353.8
     - WS -358.4
     - WS -365.2
     - WS -374.8
     - WS -386.9
     - WS -398.1
     - WS -406.7
   * - 0.005
     - WS -353.7
     - WS -358.3
     - WS -365.2
     - WS -374.8
     - WS -386.9
     - WS -398.0
     - WS -406.7
   * - 0.04
     - WS -353.7
     - WS -358.3
     - WS -365.2
     - WS -374.7
     - WS -386.9
     - WS -398.0
     - WS -406.6
   * - 0.3
     - WS -353.5
     - WS -358.1
     - WS -365.0
     - WS -374.6
     - WS -386.7
     - WS -397.8
     - WS -406.4
   * - 2
     - WS -353.6
     - WS -358.2
     - WS -365.0
     - WS -374.6
     - WS -386.8
     - WS -397.9
     - WS -406.5

.. list-table:: Port 0, fastest release slew at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - WS -46.3
     - WS -48.7
     - WS -53.2
     - WS -58.2
     - WS -57.9
     - WS -53.9
     - WS -53.1
   * - 0.005
     - WS -46.0
     - WS -48.5
     - WS -53.2
     - WS -58.3
     - WS -58.0
     - WS -53.9
     - WS -53.2
   * - 0.04
     - WS -46.1
     - WS -48.7
     - WS -53.2
     - WS -58.2
     - WS -57.9
     - WS -53.9
     - WS -53.1
   * - 0.3
     - WS -45.9
     - WS -48.8
     - WS -53.2
     - WS -58.3
     - WS -58.0
     - WS -53.9
     - WS -53.1
   * - 2
     - WS -45.9
     - WS -48.8
     - WS -53.3
     - WS -58.3
     - WS -58.0
     - WS -53.9
     - WS -53.1

.. list-table:: Port 1, latest access at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - D +2.0
     - D +1.9
     - D +1.8
     - D +3.1
     - D +0.1
     - D +0.2
     - D +0.2
   * - 0.005
     - D +2.0
     - D +1.9
     - D +1.9
     - D +3.1
     - D +0.2
     - D +0.2
     - D +0.3
   * - 0.04
     - D +2.0
     - D +1.9
     - D +1.8
     - D +3.0
     - D +0.2
     - D +0.2
     - D +0.3
   * - 0.3
     - D +1.9
     - D +1.9
     - D +1.8
     - D +3.1
     - D +0.2
     - D +0.2
     - D +0.3
   * - 2
     - D +2.0
     - D +1.9
     - D +1.9
     - D +3.2
     - D +0.2
     - D +0.2
     - D +0.3

.. list-table:: Port 1, slowest access slew at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - RO +76.1
     - RO +74.6
     - RO +72.0
     - RO +67.6
     - RO +64.5
     - RO +67.6
     - RO +98.3
   * - 0.005
     - RO +75.9
     - RO +74.6
     - RO +71.8
     - RO +67.8
     - RO +64.6
     - RO +67.6
     - RO +98.3
   * - 0.04
     - RO +75.9
     - RO +74.6
     - RO +71.7
     - RO +67.8
     - RO +64.6
     - RO +67.6
     - RO +98.3
   * - 0.3
     - RO +75.9
     - RO +74.5
     - RO +71.7
     - RO +67.8
     - RO +64.5
     - RO +67.5
     - RO +98.3
   * - 2
     - RO +75.7
     - RO +74.3
     - RO +71.7
     - RO +67.4
     - RO +64.2
     - RO +67.3
     - RO +98.0

.. list-table:: Port 1, earliest release at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
   * - 0.005
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
   * - 0.04
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
   * - 0.3
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
   * - 2
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0
     - OW +0.0

.. list-table:: Port 1, fastest release slew at ff_n40C_1v95, clock slew (ns) by load (pF)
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
     - SW -0.5
     - SW -0.3
     - SW -0.6
     - SW -0.8
     - SW -1.1
     - SW -1.1
     - SW -0.8
   * - 0.005
     - SW -0.5
     - SW -0.6
     - SW -0.6
     - SW -0.8
     - SW -1.1
     - SW -1.1
     - SW -0.8
   * - 0.04
     - SW -0.2
     - SW -0.3
     - SW -0.6
     - SW -0.8
     - SW -1.1
     - SW -1.1
     - SW -0.8
   * - 0.3
     - SW -0.3
     - SW -0.4
     - SW -0.6
     - SW -0.8
     - SW -1.1
     - SW -1.1
     - SW -0.8
   * - 2
     - SW -0.2
     - SW -0.4
     - SW -0.5
     - SW -0.9
     - SW -1.1
     - SW -1.1
     - SW -0.8

Each case against the earlier tables' case over every grid point, as the smallest and the largest difference in ps of its worst value over the bits and both words (not decided where a point leaves it open):

.. list-table:: Port 0, each case minus the earlier tables' case at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - access
     - access slew
     - release
     - release slew
   * - SW
     - -258.8 to -32.9
     - +57.0 to +90.0
     - -8.2 to -8.0
     - -0.6 to -0.1
   * - OW
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
   * - RS
     - +0.2 to +0.5
     - -0.4 to -0.3
     - +9.9 to +10.8
     - -0.3 to +1.7
   * - RO
     - -259.8 to -32.9
     - +58.6 to +91.4
     - +9.7 to +10.5
     - -0.5 to +1.6
   * - WS
     - -247.8 to -30.9
     - +47.4 to +80.7
     - -406.7 to -353.5
     - -58.3 to -45.9
   * - WO
     - -0.1 to +1.3
     - -0.0 to +0.3
     - -256.9 to -250.6
     - -13.0 to -6.3
   * - D
     - -0.3 to +1.1
     - -0.3 to -0.2
     - -
     - -

.. list-table:: Port 1, each case minus the earlier tables' case at ff_n40C_1v95 (ps)
   :header-rows: 1

   * - case
     - access
     - access slew
     - release
     - release slew
   * - SW
     - -199.4 to -31.1
     - +62.8 to +97.2
     - +7.6 to +8.7
     - -1.1 to -0.2
   * - OW
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
     - +0.0 to +0.0
   * - RS
     - -0.0 to +0.1
     - -0.1 to -0.1
     - +23.0 to +24.4
     - +1.6 to +2.3
   * - RO
     - -199.0 to -31.0
     - +64.2 to +98.3
     - +7.7 to +9.7
     - +1.8 to +2.4
   * - D
     - +0.1 to +3.2
     - +59.1 to +94.2
     - -
     - -

In a deselected cycle that keeps the address of the read before it, ``dout`` holds the read word instead of releasing it: at the end of that cycle's high phase the bits that read 1 sit at 1.950 V on port 0 and 1.950 V on port 1 (grid decks, every clock slew and load). The release tables stand for a selected next cycle, so this case is left out of their picks.

Cases carried
-------------

A case that sets a worst value at any grid point is carried. Each table holds, at every point, the latest access with the slowest access slew and the earliest release with the fastest release slew over the carried cases of both words of the row, because a register that captures ``dout`` needs the latest arrival for setup and the earliest loss of data for hold.

The decks of each arc carry the cases of its port at the corner on both words of the row: the access arc (falling_edge, cell_rise and rise_transition) the earlier cycles, the release arc (rising_edge, cell_fall and fall_transition) the later cycles in which the port is selected. A case that a point left undecided can be the worst there, so the read tables carry it too.

.. list-table:: Cases carried and cases left undecided (codes of the Cases table)
   :header-rows: 1

   * - corner
     - port
     - earlier cycles (access)
     - later cycles (release)
     - earlier cycles undecided somewhere
     - later cycles undecided somewhere
   * - tt_025C_1v80
     - 0
     - OW, RS, RO, WO
     - WS
     - -
     - -
   * - tt_025C_1v80
     - 1
     - OW, RS, RO, D
     - SW, OW
     - -
     - -
   * - ss_100C_1v60
     - 0
     - OW, RS, WS
     - SW, OW, WS, WO
     - SW, RO, WS
     - SW, RO, WS
   * - ss_100C_1v60
     - 1
     - OW, RS, RO, D
     - SW, OW, RS, RO
     - SW, RO, D
     - SW, RO
   * - ff_n40C_1v95
     - 0
     - RS, RO, WO
     - WS
     - -
     - -
   * - ff_n40C_1v95
     - 1
     - RO, D
     - SW, OW
     - -
     - -

Projected read stage
~~~~~~~~~~~~~~~~~~~~

The bits of one cycle share its earlier and later cycle, so a chain must hold each carried earlier case before a read of each word and each carried later case after it. The chain below is built greedily from the carried cases of both ports (port 1 deselected where port 0 writes). The clock's high time is the slowest release to the lower slew threshold and its low time the slowest access to the upper threshold, each the 50 % time plus half the slew over every value that the grid decks decided, rounded up to 0.5 ns. The read stage of CI is projected for one corner on two cores, with the grid's clock slews in two decks as today, at the processor time per simulated ns of the study's grid decks (the operating point included). The chain is one that carries every case, not the shortest possible, so the cycles are an upper bound.

.. list-table:: Cycles a point needs and the projected read stage
   :header-rows: 1

   * - corner
     - cycles
     - chain
     - slowest release to 10 % (ns)
     - slowest access to 90 % (ns)
     - high + low (ns)
     - processor s per ns
     - projected stage (s)
   * - tt_025C_1v80
     - 22
     - H1 D H0 H1 H0 H0 W0 H1 H1 W1 H0 D H1 O0 H0 O0 H1 O1 H0 O1 H1 O1
     - 4.47
     - 4.08
     - 4.5 + 4.5
     - 8.1
     - 4851
   * - ss_100C_1v60
     - 23
     - H1 D H0 H1 H0 H0 O0 H1 H1 O1 H0 O1 H1 O0 H0 W0 H0 W1 H1 W0 D H1 W1
     - 8.75
     - 6.12
     - 9 + 6.5
     - 6.7
     - 7156
   * - ff_n40C_1v95
     - 22
     - H1 D H0 H1 H0 H0 W0 H1 H1 W1 H0 D H1 O0 H0 O0 H1 O1 H0 O1 H1 O1
     - 2.57
     - 3.19
     - 3 + 3.5
     - 8.0
     - 3460
   * - all corners
     - 
     - 
     - 
     - 
     - 
     - 
     - 15467

Cases the cut runs
------------------

Both kept rows are whole on both ports of the read cut, and the study's pattern gives each port both levels in the other kept row, so the cut runs every case and no case needs a new kept row. A read of the other kept row turns on folded decoder devices of the port, whose current flows between tied rails. The point decks run the same chains on both netlists, and the largest difference of the cut from the full macro of each case, over both ports, the four kinds and the three loads, is:

.. list-table:: Largest difference of the cut from the full macro (ps)
   :header-rows: 1

   * - case
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - SW
     - 1.5
     - 3.3
     - 1.0
   * - OW
     - 1.2
     - 1.6
     - 1.0
   * - RS
     - 1.9
     - 2.4
     - 1.1
   * - RO
     - 1.9
     - 7.0
     - 1.3
   * - WS
     - 1.3
     - 1.8
     - 1.0
   * - WO
     - 1.2
     - 2.0
     - 1.0
   * - D
     - 1.2
     - 4.2
     - 0.9

