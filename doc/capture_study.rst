Step study of the capture and capacitance decks
===============================================

The capture and capacitance decks take a transient setting that ``drat/numerics.py`` names for each corner, chosen by the studies below against a finer step, as the read decks' setting is chosen by the study in ``doc/step_study.rst``. This file is written by ``python -m drat.capture_study`` from the reports named in each section. Processor times come from runs that shared the machine's cores with other runs, so they compare settings of one corner and are no budget figure.

Capture decks
-------------

The capture decks (settled clock-to-Q, the setup and hold search and the constraint replay) run with the corner's capture setting in ``drat/numerics.py``: a step limit and the spacing of the PWL points on every ramp, because ngspice steps at each point. The study runs the capture cut's settled deck on the kit's indices under every setting below and compares each register's clock-to-Q with the run at a 0.0025 ns step limit, within 1 % or 2 ps, whichever is larger. The finest run must itself agree with a run at its step and a tenfold tighter ``reltol``. The search on the kit's indices then runs under the candidates whose settled run agrees, cheapest settled run first. The finest setting runs one round of the search at each candidate's values plus 2 ps, which must pass, and minus 3 ps, which must fail. Pass and fail are monotone in the data time and every probe time lies on the search's 1 ps lattice, so that round places the finest search's value within 2 ps of the candidate's without the finest search itself. The first candidate whose every value passes that round is chosen.

tt_025C_1v80
~~~~~~~~~~~~

Run ``drat capture-study --corner tt_025C_1v80`` (build/tt_025C_1v80/capture_study/study.json), run folders under ``build/tt_025C_1v80/capture_study/``.

.. list-table::
   :header-rows: 1

   * - setting
     - settled run (s)
     - settled values over bound
     - worst settled value against the finest run
     - search (s)
     - searched values more than 2 ps from the finest run
   * - gear 0.0025 ns
     - 235
     - reference
     - reference
     - not run
     - reference
   * - gear 0.0025 ns reltol 0.0001
     - 246
     - 0 of 330
     - +0.0 ps on 0.3096 ns (``addr1[0]/0.00125/rise``)
     - not run
     - not run
   * - gear 0.5 ns points 0.05 ns
     - 20
     - 330 of 330
     - +11.9 ps on 0.3352 ns (``addr1[6]/0.04/rise``)
     - not run
     - not run
   * - gear 0.5 ns points 0.05 ns trtol 1
     - 38
     - 0 of 330
     - +2.8 ps on 0.3187 ns (``addr1[1]/0.00125/rise``)
     - 2360 (finest round 3210)
     - 43 of 1980, first ``['setup_rise', 0.00125, 0.00125, 2]``
   * - gear 0.5 ns points 0.01 ns
     - 35
     - 330 of 330
     - +13.1 ps on 0.3352 ns (``addr1[6]/0.04/rise``)
     - not run
     - not run
   * - gear 0.05 ns
     - 32
     - 330 of 330
     - +12.1 ps on 0.3352 ns (``addr1[6]/0.04/rise``)
     - not run
     - not run
   * - gear 0.02 ns
     - 42
     - 330 of 330
     - +10.4 ps on 0.3273 ns (``addr1[6]/0.005/rise``)
     - not run
     - not run
   * - gear 0.01 ns
     - 74
     - 36 of 330
     - +3.9 ps on 0.3272 ns (``addr1[1]/0.04/rise``)
     - not run
     - not run
   * - gear 0.005 ns
     - 130
     - 0 of 330
     - +1.1 ps on 0.3272 ns (``addr1[1]/0.04/rise``)
     - not run
     - not run
   * - gear 0.02 ns reltol 0.0001
     - 67
     - 0 of 330
     - +1.8 ps on 0.3187 ns (``addr1[1]/0.00125/rise``)
     - not run
     - not run
   * - gear 0.01 ns reltol 0.0001
     - 95
     - 0 of 330
     - +2.2 ps on 0.3193 ns (``addr1[1]/0.005/rise``)
     - not run
     - not run
   * - gear 0.05 ns trtol 1
     - 46
     - 0 of 330
     - +2.8 ps on 0.3187 ns (``addr1[1]/0.00125/rise``)
     - 3013 (finest round 2883)
     - 46 of 1980, first ``['setup_rise', 0.00125, 0.00125, 2]``
   * - gear 0.02 ns trtol 1
     - 63
     - 0 of 330
     - +2.8 ps on 0.3187 ns (``addr1[1]/0.00125/rise``)
     - not run
     - not run

No setting was chosen at this corner. In use when the study ran: gear 0.5 ns points 0.05 ns.

ss_100C_1v60
~~~~~~~~~~~~

Run ``drat capture-study --corner ss_100C_1v60`` (build/ss_100C_1v60/capture_study/study.json), run folders under ``build/ss_100C_1v60/capture_study/``.

.. list-table::
   :header-rows: 1

   * - setting
     - settled run (s)
     - settled values over bound
     - worst settled value against the finest run
     - search (s)
     - searched values more than 2 ps from the finest run
   * - gear 0.0025 ns
     - 256
     - reference
     - reference
     - not run
     - reference
   * - gear 0.0025 ns reltol 0.0001
     - 264
     - 0 of 330
     - -0.0 ps on 0.4651 ns (``addr1[1]/0.005/rise``)
     - not run
     - not run
   * - gear 0.5 ns points 0.05 ns
     - 27
     - 330 of 330
     - +22.6 ps on 0.4758 ns (``addr1[6]/0.005/rise``)
     - not run
     - not run
   * - gear 0.5 ns points 0.05 ns trtol 1
     - 40
     - 17 of 330
     - +6.0 ps on 0.5366 ns (``addr1[5]/0.00125/fall``)
     - not run
     - not run
   * - gear 0.5 ns points 0.01 ns
     - 35
     - 330 of 330
     - +22.6 ps on 0.4758 ns (``addr1[6]/0.005/rise``)
     - not run
     - not run
   * - gear 0.05 ns
     - 29
     - 330 of 330
     - +22.7 ps on 0.4758 ns (``addr1[6]/0.005/rise``)
     - not run
     - not run
   * - gear 0.02 ns
     - 46
     - 330 of 330
     - +10.0 ps on 0.5366 ns (``addr1[5]/0.00125/fall``)
     - not run
     - not run
   * - gear 0.01 ns
     - 68
     - 0 of 330
     - +2.7 ps on 0.5263 ns (``addr1[1]/0.00125/fall``)
     - not run
     - not run
   * - gear 0.005 ns
     - 126
     - 0 of 330
     - +0.5 ps on 0.4609 ns (``csb1/0.00125/rise``)
     - not run
     - not run
   * - gear 0.02 ns reltol 0.0001
     - 56
     - 0 of 330
     - +4.3 ps on 0.5126 ns (``addr1[0]/0.00125/fall``)
     - not run
     - not run
   * - gear 0.01 ns reltol 0.0001
     - 85
     - 0 of 330
     - +2.5 ps on 0.5263 ns (``addr1[1]/0.00125/fall``)
     - not run
     - not run
   * - gear 0.05 ns trtol 1
     - 46
     - 17 of 330
     - +6.0 ps on 0.5366 ns (``addr1[5]/0.00125/fall``)
     - not run
     - not run
   * - gear 0.02 ns trtol 1
     - 48
     - 23 of 330
     - +5.7 ps on 0.5269 ns (``addr1[1]/0.005/fall``)
     - not run
     - not run

No setting was chosen at this corner. In use when the study ran: gear 0.5 ns points 0.05 ns.

ff_n40C_1v95
~~~~~~~~~~~~

Run ``drat capture-study --corner ff_n40C_1v95`` (build/ff_n40C_1v95/capture_study/study.json), run folders under ``build/ff_n40C_1v95/capture_study/``.

.. list-table::
   :header-rows: 1

   * - setting
     - settled run (s)
     - settled values over bound
     - worst settled value against the finest run
     - search (s)
     - searched values more than 2 ps from the finest run
   * - gear 0.0025 ns
     - 233
     - reference
     - reference
     - not run
     - reference
   * - gear 0.0025 ns reltol 0.0001
     - 251
     - 0 of 330
     - +0.0 ps on 0.2422 ns (``addr1[0]/0.005/rise``)
     - not run
     - not run
   * - gear 0.5 ns points 0.05 ns
     - 36
     - 265 of 330
     - +8.4 ps on 0.2494 ns (``addr1[1]/0.00125/rise``)
     - not run
     - not run
   * - gear 0.5 ns points 0.05 ns trtol 1
     - 44
     - 0 of 330
     - +1.6 ps on 0.2499 ns (``addr1[1]/0.005/rise``)
     - not run
     - not run
   * - gear 0.5 ns points 0.01 ns
     - 50
     - 322 of 330
     - +8.4 ps on 0.2494 ns (``addr1[1]/0.00125/rise``)
     - not run
     - not run
   * - gear 0.05 ns
     - 45
     - 265 of 330
     - +8.4 ps on 0.2494 ns (``addr1[1]/0.00125/rise``)
     - not run
     - not run
   * - gear 0.02 ns
     - 57
     - 276 of 330
     - +7.8 ps on 0.3274 ns (``addr0[5]/0.00125/fall``)
     - not run
     - not run
   * - gear 0.01 ns
     - 83
     - 231 of 330
     - +5.2 ps on 0.2471 ns (``csb1/0.00125/rise``)
     - not run
     - not run
   * - gear 0.005 ns
     - 144
     - 0 of 330
     - +1.3 ps on 0.2499 ns (``addr1[1]/0.005/rise``)
     - not run
     - not run
   * - gear 0.02 ns reltol 0.0001
     - 82
     - 0 of 330
     - +1.1 ps on 0.2471 ns (``csb1/0.00125/rise``)
     - not run
     - not run
   * - gear 0.01 ns reltol 0.0001
     - 99
     - 0 of 330
     - +1.1 ps on 0.2499 ns (``addr1[1]/0.005/rise``)
     - not run
     - not run
   * - gear 0.05 ns trtol 1
     - 51
     - 0 of 330
     - +1.6 ps on 0.2499 ns (``addr1[1]/0.005/rise``)
     - not run
     - not run
   * - gear 0.02 ns trtol 1
     - 61
     - 0 of 330
     - +1.6 ps on 0.2499 ns (``addr1[1]/0.005/rise``)
     - not run
     - not run

No setting was chosen at this corner. In use when the study ran: gear 0.5 ns points 0.05 ns.

Capacitance deck
----------------

The capacitance deck runs with the corner's step limit in ``drat/numerics.py``. The study runs it at each step below and compares every input pin's rise and fall capacitance with the run at a 0.0025 ns step limit, within 1 %. The cheapest step that agrees is chosen. The second method, the small-signal capacitance of ``addr0[0]`` at both levels, has no time step, and each row gives the ramp figure over it.

tt_025C_1v80
~~~~~~~~~~~~

Run ``drat capacitance-study --corner tt_025C_1v80`` (build/tt_025C_1v80/capacitance_study/study.json), run folders under ``build/tt_025C_1v80/capacitance_study/``. Small-signal capacitance of ``addr0[0]``: 0.00487 pF low, 0.00351 pF high.

.. list-table::
   :header-rows: 1

   * - step limit (ns)
     - processor time (s)
     - values over 1 %
     - worst value against the finest run
     - ``addr0[0]`` ramp over small-signal
   * - 0.0025
     - 178
     - 0 of 114
     - reference
     - 1.135
   * - 0.04
     - 63
     - 59 of 114
     - -2.63% on 0.00184 pF (``clk0/fall``)
     - 1.144
   * - 0.02
     - 80
     - 57 of 114
     - +1.98% on 0.00477 pF (``addr0[0]/rise``)
     - 1.150
   * - 0.01
     - 73
     - 2 of 114
     - -1.30% on 0.00184 pF (``clk0/fall``)
     - 1.132
   * - 0.005
     - 117
     - 0 of 114
     - -0.61% on 0.00184 pF (``clk0/fall``)
     - 1.135

Chosen: 0.005 ns. In use when the study ran: 0.01 ns.

ss_100C_1v60
~~~~~~~~~~~~

Run ``drat capacitance-study --corner ss_100C_1v60`` (build/ss_100C_1v60/capacitance_study/study.json), run folders under ``build/ss_100C_1v60/capacitance_study/``. Small-signal capacitance of ``addr0[0]``: 0.00480 pF low, 0.00344 pF high.

.. list-table::
   :header-rows: 1

   * - step limit (ns)
     - processor time (s)
     - values over 1 %
     - worst value against the finest run
     - ``addr0[0]`` ramp over small-signal
   * - 0.0025
     - 186
     - 0 of 114
     - reference
     - 1.136
   * - 0.04
     - 59
     - 58 of 114
     - -3.59% on 0.00178 pF (``clk0/rise``)
     - 1.149
   * - 0.02
     - 69
     - 58 of 114
     - +1.47% on 0.00471 pF (``addr0[0]/rise``)
     - 1.146
   * - 0.01
     - 90
     - 0 of 114
     - -0.74% on 0.00178 pF (``clk0/rise``)
     - 1.137
   * - 0.005
     - 131
     - 0 of 114
     - -0.11% on 0.00178 pF (``clk0/fall``)
     - 1.136

Chosen: 0.01 ns. In use when the study ran: 0.01 ns.

ff_n40C_1v95
~~~~~~~~~~~~

Run ``drat capacitance-study --corner ff_n40C_1v95`` (build/ff_n40C_1v95/capacitance_study/study.json), run folders under ``build/ff_n40C_1v95/capacitance_study/``. Small-signal capacitance of ``addr0[0]``: 0.00492 pF low, 0.00362 pF high.

.. list-table::
   :header-rows: 1

   * - step limit (ns)
     - processor time (s)
     - values over 1 %
     - worst value against the finest run
     - ``addr0[0]`` ramp over small-signal
   * - 0.0025
     - 277
     - 0 of 114
     - reference
     - 1.127
   * - 0.04
     - 156
     - 58 of 114
     - +2.39% on 0.00190 pF (``clk1/rise``)
     - 1.134
   * - 0.02
     - 195
     - 58 of 114
     - +1.79% on 0.00190 pF (``clk1/rise``)
     - 1.140
   * - 0.01
     - 209
     - 2 of 114
     - -1.41% on 0.00190 pF (``clk1/fall``)
     - 1.124
   * - 0.005
     - 247
     - 0 of 114
     - -0.35% on 0.00190 pF (``clk1/fall``)
     - 1.127

Chosen: 0.005 ns. In use when the study ran: 0.01 ns.
