Step study
==========

The read decks of every corner run with one transient setting, which ``drat/numerics.py`` names for the corner. The study runs one read deck on the read cut with every setting below. Each arc value of every ``dout`` bit and each stage value is compared with the run at the finest step, a 0.005 ns step limit, and a setting agrees where every value lies within 1 % or 2 ps of it, whichever is larger. The finest run must itself agree with a run at its step and a tenfold tighter ``reltol``. The cheapest setting that agrees is chosen, by ngspice's processor time, so the finest step is chosen where nothing cheaper agrees. The deck reads at the first and last clock slew of the grid and at 1.2 ns in its last interval, and at the first and last load, in the last load interval, at the bend near 0.015 pF and at the grid points on both sides of it.

This file is written by ``python -m drat.step_study`` from the reports named in each section, except its last section, Chain decks of the read tables, which ``python -m drat.chain_study`` writes. Processor times come from runs that shared the machine's cores with other runs, so they compare settings of one corner and are no budget figure.

tt_025C_1v80
------------

Run ``drat step-study --corner tt_025C_1v80`` (build/tt_025C_1v80/step/study.json), run folders under ``build/tt_025C_1v80/step/``. Slews 0.00125, 1.2, 2 ns, loads 0.0017225, 0.0138, 0.015, 0.02756, 0.072457, 0.1 pF.

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.005 ns
     - 940
     - 0 of 492
     - reference
   * - gear 0.005 ns reltol 0.0001
     - 1014
     - 0 of 492
     - -0.4 ps on -0.1500 ns (sense enable to dout, ``sd_p0_b18_c2``)
   * - gear 0.05 ns
     - 199
     - 283 of 492
     - -51.9 ps on -0.1500 ns (sense enable to dout, ``sd_p0_b18_c2``)
   * - gear 0.02 ns
     - 307
     - 115 of 492
     - -246.4 ps on 1.1642 ns (access slew, ``accs_p1_b0_c2``)
   * - gear 0.01 ns
     - 516
     - 9 of 492
     - -3.0 ps on -0.1504 ns (sense enable to dout, ``sd_p0_b19_c1``)
   * - gear 0.0075 ns
     - 651
     - 0 of 492
     - -1.4 ps on -0.1504 ns (sense enable to dout, ``sd_p0_b19_c1``)
   * - gear 0.05 ns trtol 1
     - 364
     - 103 of 492
     - -13.5 ps on -0.1500 ns (sense enable to dout, ``sd_p0_b18_c2``)
   * - gear 0.05 ns reltol 0.0001
     - 429
     - 68 of 492
     - -9.6 ps on -0.1500 ns (sense enable to dout, ``sd_p0_b18_c2``)
   * - gear 0.02 ns reltol 0.0001
     - 510
     - 56 of 492
     - -8.5 ps on -0.1504 ns (sense enable to dout, ``sd_p0_b19_c1``)
   * - gear 0.01 ns reltol 0.0001
     - 660
     - 9 of 492
     - -3.2 ps on -0.1500 ns (sense enable to dout, ``sd_p0_b18_c0``)

Chosen: gear 0.0075 ns. In use when the study ran: gear 0.0075 ns.

Classes over bound, gear 0.05 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access p0, 48, 21, +62.4, 2.8939
   access p1, 48, 8, +49.7, 3.0479
   access slew p0, 48, 45, +40.5, 1.2581
   access slew p1, 48, 48, -272.5, 1.1640
   release slew p0, 48, 27, +19.5, 0.2286
   release slew p1, 48, 27, +17.4, 0.2244
   clock to sense enable p0, 3, 3, +70.6, 2.6806
   clock to sense enable p1, 3, 3, +61.6, 2.8055
   sense enable to dout p0, 48, 48, -51.9, -0.1500
   sense enable to dout p1, 48, 48, -41.6, 0.0655
   clock to word line p0, 3, 2, +32.7, 0.9646
   clock to word line p1, 3, 3, +25.7, 0.9348

Classes over bound, gear 0.02 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access slew p1, 48, 9, -246.4, 1.1642
   release slew p0, 48, 9, +2.9, 0.2286
   release slew p1, 48, 9, +3.3, 0.2224
   sense enable to dout p0, 48, 42, -13.2, -0.1504
   sense enable to dout p1, 48, 40, -8.1, 0.0655
   clock to word line p0, 3, 3, +16.4, 0.9646
   clock to word line p1, 3, 3, +15.9, 0.9348

Classes over bound, gear 0.01 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 9, -3.0, -0.1504

Classes over bound, gear 0.05 ns trtol 1:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   release slew p0, 48, 6, +2.6, 0.2286
   release slew p1, 48, 9, +2.7, 0.2224
   sense enable to dout p0, 48, 44, -13.5, -0.1500
   sense enable to dout p1, 48, 44, -11.9, 0.0655

Classes over bound, gear 0.05 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 35, -9.6, -0.1500
   sense enable to dout p1, 48, 33, -9.1, 0.0655

Classes over bound, gear 0.02 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 29, -8.5, -0.1504
   sense enable to dout p1, 48, 27, -7.0, 0.0655

Classes over bound, gear 0.01 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 9, -3.2, -0.1500


ss_100C_1v60
------------

Run ``drat step-study --corner ss_100C_1v60`` (build/ss_100C_1v60/step/study.json), run folders under ``build/ss_100C_1v60/step/``. Slews 0.00125, 1.2, 2 ns, loads 0.0017225, 0.0138, 0.015, 0.02756, 0.072457, 0.1 pF.

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.005 ns
     - 978
     - 0 of 492
     - reference
   * - gear 0.005 ns reltol 0.0001
     - 1049
     - 0 of 492
     - +0.8 ps on -0.6339 ns (sense enable to dout, ``sd_p0_b18_c2``)
   * - gear 0.05 ns
     - 187
     - 230 of 492
     - -29.9 ps on -0.3971 ns (sense enable to dout, ``sd_p1_b18_c2``)
   * - gear 0.02 ns
     - 315
     - 15 of 492
     - -6.5 ps on -0.3987 ns (sense enable to dout, ``sd_p1_b19_c1``)
   * - gear 0.01 ns
     - 540
     - 0 of 492
     - -1.7 ps on -0.3987 ns (sense enable to dout, ``sd_p1_b19_c1``)
   * - gear 0.0075 ns
     - 685
     - 0 of 492
     - -3.7 ps on 1.5879 ns (access slew, ``accs_p1_b14_c2``)
   * - gear 0.05 ns trtol 1
     - 324
     - 101 of 492
     - -7.9 ps on 0.2388 ns (sense enable to dout, ``sd_p0_b20_c2``)
   * - gear 0.05 ns reltol 0.0001
     - 388
     - 56 of 492
     - -7.7 ps on 0.2388 ns (sense enable to dout, ``sd_p0_b20_c2``)
   * - gear 0.02 ns reltol 0.0001
     - 433
     - 12 of 492
     - -5.5 ps on -0.3971 ns (sense enable to dout, ``sd_p1_b18_c2``)
   * - gear 0.01 ns reltol 0.0001
     - 620
     - 0 of 492
     - -1.3 ps on -0.3971 ns (sense enable to dout, ``sd_p1_b18_c2``)

Chosen: gear 0.01 ns. In use when the study ran: gear 0.01 ns.

Classes over bound, gear 0.05 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access p0, 48, 39, +36.9, 2.5191
   access p1, 48, 21, +58.8, 4.8381
   access slew p0, 48, 22, +27.9, 1.9112
   access slew p1, 48, 31, -50.9, 1.5879
   release slew p1, 48, 9, +7.9, 0.6257
   clock to sense enable p0, 3, 3, +72.7, 4.2346
   clock to sense enable p1, 3, 3, +66.8, 4.5537
   sense enable to dout p0, 48, 48, -33.9, -0.6349
   sense enable to dout p1, 48, 48, -29.9, -0.3971
   clock to word line p0, 3, 3, +39.6, 1.4515
   clock to word line p1, 3, 3, +34.3, 1.4096

Classes over bound, gear 0.02 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access slew p1, 48, 6, -17.6, 1.5879
   sense enable to dout p1, 48, 9, -6.5, -0.3987

Classes over bound, gear 0.05 ns trtol 1:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access slew p1, 48, 18, -23.0, 1.5814
   release slew p1, 48, 3, +6.4, 0.6259
   sense enable to dout p0, 48, 43, -7.9, 0.2388
   sense enable to dout p1, 48, 37, -12.1, -0.3971

Classes over bound, gear 0.05 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access slew p1, 48, 6, -18.3, 1.7012
   sense enable to dout p0, 48, 29, -7.7, 0.2388
   sense enable to dout p1, 48, 21, -7.7, -0.3971

Classes over bound, gear 0.02 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access slew p1, 48, 3, -16.3, 1.5879
   sense enable to dout p1, 48, 9, -5.5, -0.3971


ff_n40C_1v95
------------

Run ``drat step-study --corner ff_n40C_1v95`` (build/ff_n40C_1v95/step/study.json), run folders under ``build/ff_n40C_1v95/step/``. Slews 0.00125, 1.2, 2 ns, loads 0.0017225, 0.0138, 0.015, 0.02756, 0.072457, 0.1 pF.

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.005 ns
     - 951
     - 0 of 492
     - reference
   * - gear 0.005 ns reltol 0.0001
     - 1032
     - 0 of 492
     - +0.1 ps on 0.1049 ns (release slew, ``rels_p1_b0_c0``)
   * - gear 0.05 ns
     - 455
     - 255 of 492
     - -67.9 ps on 0.0245 ns (sense enable to dout, ``sd_p1_b16_c2``)
   * - gear 0.02 ns
     - 426
     - 186 of 492
     - -14.8 ps on 0.0245 ns (sense enable to dout, ``sd_p1_b16_c2``)
   * - gear 0.01 ns
     - 532
     - 33 of 492
     - -3.6 ps on -0.1262 ns (sense enable to dout, ``sd_p1_b15_c1``)
   * - gear 0.0075 ns
     - 671
     - 0 of 492
     - -1.6 ps on -0.1263 ns (sense enable to dout, ``sd_p1_b14_c0``)
   * - gear 0.05 ns trtol 1
     - 410
     - 91 of 492
     - -10.9 ps on 0.0331 ns (sense enable to dout, ``sd_p0_b18_c0``)
   * - gear 0.05 ns reltol 0.0001
     - 483
     - 51 of 492
     - -6.5 ps on 0.0246 ns (sense enable to dout, ``sd_p1_b16_c0``)
   * - gear 0.02 ns reltol 0.0001
     - 598
     - 66 of 492
     - -9.1 ps on 0.0331 ns (sense enable to dout, ``sd_p0_b18_c0``)
   * - gear 0.01 ns reltol 0.0001
     - 700
     - 27 of 492
     - -3.4 ps on -0.1262 ns (sense enable to dout, ``sd_p1_b15_c1``)

Chosen: gear 0.0075 ns. In use when the study ran: gear 0.0075 ns.

Classes over bound, gear 0.05 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access p0, 48, 7, +15.8, 1.3104
   access p1, 48, 9, -49.4, 2.2998
   access slew p0, 48, 42, +23.5, 0.9247
   access slew p1, 48, 33, +19.4, 0.8347
   release slew p0, 48, 36, +20.4, 0.1118
   release slew p1, 48, 24, +12.1, 0.1049
   clock to sense enable p0, 3, 3, +32.7, 1.9643
   clock to sense enable p1, 3, 1, +27.3, 2.0500
   sense enable to dout p0, 48, 48, -46.1, 0.0331
   sense enable to dout p1, 48, 48, -67.9, 0.0245
   clock to word line p0, 3, 3, +13.1, 0.7273
   clock to word line p1, 3, 1, +8.9, 0.7040

Classes over bound, gear 0.02 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   access p0, 48, 7, +16.5, 1.3104
   access slew p0, 48, 27, +12.8, 0.9302
   access slew p1, 48, 27, +10.5, 0.8365
   release slew p0, 48, 9, +4.0, 0.1118
   release slew p1, 48, 9, +4.8, 0.1049
   clock to sense enable p0, 3, 3, +27.2, 1.9643
   clock to sense enable p1, 3, 2, +24.6, 2.0500
   sense enable to dout p0, 48, 48, -12.2, 0.0331
   sense enable to dout p1, 48, 48, -14.8, 0.0245
   clock to word line p0, 3, 3, +16.7, 0.7273
   clock to word line p1, 3, 3, +15.5, 0.7040

Classes over bound, gear 0.01 ns:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 15, -2.7, 0.0331
   sense enable to dout p1, 48, 18, -3.6, -0.1262

Classes over bound, gear 0.05 ns trtol 1:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   release slew p0, 48, 9, +2.7, 0.1124
   release slew p1, 48, 9, +2.5, 0.1049
   sense enable to dout p0, 48, 42, -10.9, 0.0331
   sense enable to dout p1, 48, 31, -9.1, 0.0245

Classes over bound, gear 0.05 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 27, -4.7, 0.0331
   sense enable to dout p1, 48, 24, -6.5, 0.0246

Classes over bound, gear 0.02 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 39, -9.1, 0.0331
   sense enable to dout p1, 48, 27, -6.6, 0.0245

Classes over bound, gear 0.01 ns reltol 0.0001:

.. csv-table::
   :header: class, points, over bound, worst error (ps), reference (ns)

   sense enable to dout p0, 48, 9, -2.7, 0.0331
   sense enable to dout p1, 48, 18, -3.4, -0.1262

.. The section below is written by python -m drat.chain_study.

Chain decks of the read tables
------------------------------

The study runs each corner's read tables' chain deck on the read cut, at its own clock phases and with every case that the chain holds, under the finest setting (a 0.005 ns step limit, or 0.004 ns at a clock slew whose chamfer segment is 0.005 ns long, where the 0.005 ns runs stopped at a chamfer's first point), a run at that step with a tenfold tighter ``reltol``, and candidates. Each arc value of every ``dout`` bit, word and case is compared with the finest run, and a setting agrees where every value lies within 1 % or 2 ps of it, whichever is larger. The finest run must agree with its tighter check, and the cheapest setting that agrees at every study slew is chosen. A slew whose finest run or check failed chooses nothing, and a candidate that failed or was not run at a slew is no choice, nor is a setting under which a tables' own deck stopped at another slew of the grid. A test fails when the read tables' chain or clock phases differ from the ones that the study ran.

This section is written by ``python -m drat.chain_study`` from the reports named in each part. Processor times come from runs that shared the machine's cores with other runs.

tt_025C_1v80
~~~~~~~~~~~~

Run ``drat chain-study --corner tt_025C_1v80 --report`` (build/tt_025C_1v80/chain_study/study.json) on the chain ``O1 D H0 D H1 H0 H0 H1 H1 O0 H0 O0 H1 O1 H0 O1 H1 W0 H0 W0 H1 W1 H0 W1 H1 H1 D H1 D H0 D H0 O0`` with the clock high for 6.5 ns and low for 5.5 ns. Chosen among the settings that ran at every slew: gear 0.0075 ns. In use: gear 0.0075 ns.

Clock slew 0.04 ns
^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.004 ns
     - 4563
     - 0 of 1920
     - reference
   * - gear 0.004 ns reltol 0.0001
     - 4755
     - 0 of 1920
     - +0.4 ps on 0.6879 ns (``accs_p1_b15_c2``)
   * - gear 0.0075 ns
     - 2858
     - 0 of 1920
     - +0.5 ps on 0.2281 ns (``rels_p0_b15_c8``)

* gear 0.005 ns failed, so it is no choice: build/tt_025C_1v80/chain_study/s2_gear_0.005ns: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.59725e-08, timestep = 6.25e-24: trouble with node "vaddr1_7#branch"'
* Not run at this slew, so no choice: gear 0.005 ns reltol 0.0001, gear 0.05 ns, gear 0.02 ns, gear 0.01 ns, gear 0.05 ns trtol 1, gear 0.05 ns reltol 0.0001, gear 0.02 ns reltol 0.0001, gear 0.01 ns reltol 0.0001.

Chosen at this slew: gear 0.0075 ns.

Clock slew 2 ns
^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.005 ns
     - 4171
     - 0 of 1920
     - reference
   * - gear 0.005 ns reltol 0.0001
     - 4438
     - 0 of 1920
     - +0.5 ps on 0.6878 ns (``accs_p1_b15_c2``)
   * - gear 0.0075 ns
     - 2908
     - 0 of 1920
     - +0.4 ps on 0.2244 ns (``rels_p1_b0_c4``)

* Not run at this slew, so no choice: gear 0.05 ns, gear 0.02 ns, gear 0.01 ns, gear 0.05 ns trtol 1, gear 0.05 ns reltol 0.0001, gear 0.02 ns reltol 0.0001, gear 0.01 ns reltol 0.0001.

Chosen at this slew: gear 0.0075 ns.


ss_100C_1v60
~~~~~~~~~~~~

Run ``drat chain-study --corner ss_100C_1v60 --report`` (build/ss_100C_1v60/chain_study/study.json) on the chain ``O1 D H0 D H1 H0 H0 H1 H1 O0 H0 O0 H1 O1 H0 O1 H1 W0 H0 W0 H1 W1 H0 W1 H1 H1 D H1 D H0 D H0 O0`` with the clock high for 11.5 ns and low for 8.5 ns. Chosen among the settings that ran at every slew: gear 0.0075 ns reltol 0.0001. In use: gear 0.0075 ns reltol 0.0001.

Clock slew 0.04 ns
^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.004 ns
     - 6607
     - 0 of 1920
     - reference
   * - gear 0.004 ns reltol 0.0001
     - 6837
     - 0 of 1920
     - -0.7 ps on 1.9267 ns (``accs_p0_b23_c4``)
   * - gear 0.0075 ns
     - 3723
     - 0 of 1920
     - -1.5 ps on 1.5387 ns (``accs_p1_b20_c7``)
   * - gear 0.0075 ns reltol 0.0001
     - 3944
     - 0 of 1920
     - +1.9 ps on 2.1339 ns (``acc_p0_b15_c12``)

* gear 0.005 ns failed, so it is no choice: build/ss_100C_1v60/chain_study/s2_gear_0.005ns: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.19725e-08, timestep = 6.25e-24: trouble with node "vaddr1_7#branch"'
* gear 0.005 ns reltol 0.0001 failed, so it is no choice: build/ss_100C_1v60/chain_study/s2_gear_0.005ns_reltol_0.0001: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.19725e-08, timestep = 6.25e-24: trouble with node "vaddr1_7#branch"'
* Not run at this slew, so no choice: gear 0.05 ns, gear 0.02 ns, gear 0.01 ns, gear 0.05 ns trtol 1, gear 0.05 ns reltol 0.0001, gear 0.02 ns reltol 0.0001, gear 0.01 ns reltol 0.0001.

Chosen at this slew: gear 0.0075 ns.

Clock slew 2 ns
^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.005 ns
     - 5423
     - 0 of 1920
     - reference
   * - gear 0.005 ns reltol 0.0001
     - 5741
     - 0 of 1920
     - -1.0 ps on 1.9268 ns (``accs_p0_b23_c4``)
   * - gear 0.0075 ns
     - 3821
     - 0 of 1920
     - +1.7 ps on 2.2318 ns (``acc_p0_b15_c25``)
   * - gear 0.0075 ns reltol 0.0001
     - 4139
     - 0 of 1920
     - +0.5 ps on 0.6145 ns (``rels_p0_b15_c16``)

* gear 0.01 ns failed, so it is no choice: build/ss_100C_1v60/chain_study/s4_gear_0.01ns: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 4.3125e-08, timestep = 1.25e-23: trouble with node "vaddr1_7#branch"'
* Not run at this slew, so no choice: gear 0.05 ns, gear 0.02 ns, gear 0.05 ns trtol 1, gear 0.05 ns reltol 0.0001, gear 0.02 ns reltol 0.0001, gear 0.01 ns reltol 0.0001.

Chosen at this slew: gear 0.0075 ns.

The tables' own decks stopped at these clock slews of the grid, so their settings are no choice:

* gear 0.0075 ns at 0.3 ns: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.17937e-08, timestep = 9.375e-24: trouble with node "vaddr1_7#branch"'
* gear 0.01 ns reltol 0.0001 at 2 ns: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 6.62e-07, timestep = 1.25e-23: trouble with node "vaddr1_7#branch"'


ff_n40C_1v95
~~~~~~~~~~~~

Run ``drat chain-study --corner ff_n40C_1v95 --report`` (build/ff_n40C_1v95/chain_study/study.json) on the chain ``O1 D H0 D H1 H0 H0 H1 H1 O0 H0 O0 H1 O1 H0 O1 H1 W0 H0 W0 H1 W1 H0 W1 H1 H1 D H1 D H0 D H0 O0`` with the clock high for 3.5 ns and low for 4 ns. Chosen among the settings that ran at every slew: gear 0.0075 ns. In use: gear 0.0075 ns.

Clock slew 0.04 ns
^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.004 ns
     - 3205
     - 0 of 1920
     - reference
   * - gear 0.004 ns reltol 0.0001
     - 3484
     - 0 of 1920
     - +0.1 ps on 0.1044 ns (``rels_p1_b15_c5``)
   * - gear 0.0075 ns
     - 2087
     - 0 of 1920
     - +0.8 ps on 0.0851 ns (``rels_p0_b17_c20``)

* gear 0.005 ns failed, so it is no choice: build/ff_n40C_1v95/chain_study/s2_gear_0.005ns: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.04725e-08, timestep = 6.25e-24: trouble with node "vaddr1_7#branch"'
* Not run at this slew, so no choice: gear 0.005 ns reltol 0.0001, gear 0.05 ns, gear 0.02 ns, gear 0.01 ns, gear 0.05 ns trtol 1, gear 0.05 ns reltol 0.0001, gear 0.02 ns reltol 0.0001, gear 0.01 ns reltol 0.0001.

Chosen at this slew: gear 0.0075 ns.

Clock slew 2 ns
^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.005 ns
     - 3063
     - 0 of 1920
     - reference
   * - gear 0.005 ns reltol 0.0001
     - 3312
     - 0 of 1920
     - -0.1 ps on 0.0858 ns (``rels_p0_b16_c18``)
   * - gear 0.0075 ns
     - 2137
     - 0 of 1920
     - +0.9 ps on 0.0661 ns (``rels_p0_b0_c18``)

* Not run at this slew, so no choice: gear 0.05 ns, gear 0.02 ns, gear 0.01 ns, gear 0.05 ns trtol 1, gear 0.05 ns reltol 0.0001, gear 0.02 ns reltol 0.0001, gear 0.01 ns reltol 0.0001.

Chosen at this slew: gear 0.0075 ns.
