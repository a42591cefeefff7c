Step study of the chain decks
=============================

The study runs each corner's read tables' chain deck on the read cut, at its own clock phases and with every case that the chain holds, under the finest setting (a 0.005 ns step limit), a run at that step with a tenfold tighter ``reltol``, and every candidate. Each arc value of every ``dout`` bit, word and case is compared with the finest run, and a setting agrees where every value lies within 1 % or 2 ps of it, whichever is larger. The finest run must agree with its tighter check, and the cheapest setting that agrees at every study slew is chosen. A slew whose finest run or check failed chooses nothing.

This file is written by ``python -m drat.chain_study`` from the reports named in each section. Processor times come from runs that shared the machine's cores with other runs.

ff_n40C_1v95
------------

Run ``drat chain-study --corner ff_n40C_1v95 --report`` (build/ff_n40C_1v95/chain_study/study.json) on the chain ``O0 H0 H0 H1 H0 O0 H1 H1 O1 H0 O1 H1 W1 H0 W0 H1 O0`` with the clock high for 3.5 ns and low for 4 ns. Chosen: none. In use: gear 0.0075 ns.

Clock slew 0.04 ns
~~~~~~~~~~~~~~~~~~

Runs that failed, so nothing is compared at this slew:

* gear 0.005 ns: build/ff_n40C_1v95/chain_study/s2_gear_0.005ns: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.79725e-08, timestep = 6.25e-24: trouble with node "vaddr1_5#branch"'

Clock slew 2 ns
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - setting
     - processor time (s)
     - values over bound
     - worst value against the finest run
   * - gear 0.005 ns
     - 1400
     - 0 of 1216
     - reference
   * - gear 0.005 ns reltol 0.0001
     - 1557
     - 0 of 1216
     - -0.1 ps on 0.0847 ns (``rels_p0_b17_c11``)
   * - gear 0.05 ns
     - 746
     - 499 of 1216
     - +29.8 ps on 0.0650 ns (``rels_p0_b15_c11``)
   * - gear 0.02 ns
     - 728
     - 302 of 1216
     - +8.3 ps on 0.0650 ns (``rels_p0_b15_c11``)
   * - gear 0.01 ns
     - 855
     - 3 of 1216
     - +2.1 ps on 0.0650 ns (``rels_p0_b15_c11``)
   * - gear 0.0075 ns
     - 1227
     - 0 of 1216
     - +0.9 ps on 0.0650 ns (``rels_p0_b15_c11``)
   * - gear 0.05 ns trtol 1
     - 738
     - 61 of 1216
     - +6.2 ps on 0.0847 ns (``rels_p0_b17_c11``)
   * - gear 0.05 ns reltol 0.0001
     - 861
     - 16 of 1216
     - +3.8 ps on 0.0650 ns (``rels_p0_b15_c11``)
   * - gear 0.02 ns reltol 0.0001
     - 916
     - 31 of 1216
     - +4.6 ps on 0.0650 ns (``rels_p0_b15_c11``)
   * - gear 0.01 ns reltol 0.0001
     - 1008
     - 0 of 1216
     - +1.8 ps on 0.0657 ns (``rels_p0_b0_c13``)

Chosen at this slew: gear 0.01 ns reltol 0.0001.
