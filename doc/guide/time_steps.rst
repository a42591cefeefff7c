Time steps
==========

Read decks
----------

Every read deck of a corner runs with the transient setting that ``drat/numerics.py`` names for that corner. That
covers characterisation, the replay on both netlists, the behaviour runs and the kit point. A deck cannot be
written for a corner without a setting.

.. list-table:: Transient settings of the read decks
   :header-rows: 1

   * - corner
     - setting
     - processor time of the study deck against the earlier 0.05 ns step limit
   * - tt_025C_1v80
     - gear, 0.0075 ns step limit
     - 3.3 times
   * - ss_100C_1v60
     - gear, 0.0075 ns step limit, ``reltol`` 1e-4
     - not run on the study deck
   * - ff_n40C_1v95
     - gear, 0.0075 ns step limit
     - 1.5 times

At tt and ff each setting is the cheapest one at which every arc and stage value of the study deck of the read
cut lies within 1 % or 2 ps of a run at a 0.005 ns step limit. That run agrees with one at the same step and a tenfold
tighter ``reltol``. The replay shares the step with the tables, so it cannot see a step error, and the study is
the only check of it. Run it again with ``make step-study CORNER=...``. The figures are in the report
`Step study <../step_study.rst>`__.

The study deck reads one history at a 10 ns period with the clock high for 5 ns, while the tables run each
corner's chain at its own clock phases. ``drat chain-study`` runs the tables' own chain deck at 0.04 ns and 2.0 ns
clock slew under the finest setting, its tighter check and candidates, and compares every arc value of every
case with the finest run under the same bound. At 0.04 ns the clock's chamfer segments are 0.005 ns long, as long
as the finest step limit, and the 0.005 ns runs of the every-case chain stopped there with 'Timestep too small' at
the first point of a chamfer at every corner, so at that slew the finest run is 0.004 ns with its check at
``reltol`` 1e-4, and the 0.005 ns pair runs as candidates. Each deck is a run of its own, and its values are
written as its run ends to ``reference/CORNER/chain_study/`` with the digest of its deck, to be committed, so the
study can run in pieces over several sessions (``--deck NAME`` runs one deck). A run that fails is kept there with
its cause and no value. A slew whose finest run or check failed chooses nothing, and a candidate that failed or
has not run at every slew is no choice. The deck at the setting in use is the tables' own deck, and its values
are taken from ``build/CORNER/read.json`` where that file holds the same deck. ``--report`` compares the kept
results and writes ``build/CORNER/chain_study/study.json``, from which ``python -m drat.chain_study`` writes the
section Chain decks of the read tables of the report `Step study <../step_study.rst>`__. A test fails when the
tables' chain or clock phases at a corner differ from the ones that its committed study ran.

A setting must also run the tables' own deck at every clock slew of the grid. At ss two settings that agree at
the study slews stopped with 'Timestep too small' on a table deck: gear 0.0075 ns on the 0.3 ns deck at 21.79 ns,
the first point of a clock chamfer, and gear 0.01 ns with ``reltol`` 1e-4 on the 2.0 ns deck at 662 ns, its stop
time (runs of 2026-12-26). On the 0.3 ns deck cut to 23 ns, the first of these stops at the same point with
``itl4`` 100, with ``abstol`` 1e-10, without KLU and with ``rshunt`` 1e12, and passes it with ``reltol`` 1e-4, with
``trtol`` 1, at 0.005 ns and at 0.01 ns with ``reltol`` 1e-4. ``drat chain-study --keep-failure RUN_FOLDER`` keeps
the cause of such a run in ``reference/CORNER/chain_study/grid_failures.json`` with the digest of its deck, and the
study chooses no setting that it names. ss therefore runs gear 0.0075 ns with ``reltol`` 1e-4, the cheapest of
the settings that ran which agrees at both study slews and has run every deck of the grid. The cheaper candidates
that have not run are named in the study.

At the 0.05 ns step limit that the decks used before, the figures ran late by up to 62 ps on the access at tt and
by 20 ps (18 %) on the release slew at ff. While the decks ran at 0.05 ns, ``dout0``'s arcs at ff were left out
of the ff library for this reason. At the chosen settings they pass the replay, but the read-history study then
left them out again, because a release into a write comes 22 to 29 % earlier than the table (chapter
`Read behaviour and history <read_behaviour.rst>`__). The case replay on the full macro has since put them back
(chapter `Replay on the full macro <replay.rst>`__). At the chosen settings the stages of port 1 on the read cut
at ff agree with the full macro within 0.1 ps, where they differed by up to 55 ps at 0.05 ns.

Clock ramps
-----------

The clock ramps of the read decks have chamfered corners, 5 % of the ramp on either side of each corner, below
the lower and above the upper slew threshold. With sharp corners, runs at a 0.01 ns step limit stopped with
ngspice's 'Timestep too small' at the end of a 2 ns clock fall. The slew between the thresholds and the 50 % point
are those of the straight ramp.

Capture and capacitance decks
-----------------------------

Every capture deck of a corner (the settled clock-to-Q, the setup and hold search and the constraint replay) runs
with the capture setting that ``drat/numerics.py`` names for that corner. The setting holds a step limit, the
spacing of the PWL points on every ramp (ngspice steps at each point) and the tolerances. A capture deck cannot be
written for a corner without one. Every corner still runs the setting from before the study, a 0.5 ns step limit
with ramp points each 0.05 ns, because the searches and constraint replays at a chosen setting have not run yet
(pending row ``numerics:capture-step/*``).

Three commands run the studies:

``drat capture-study --corner ...``
   runs the settled deck of the capture cut on the kit's indices under every candidate setting and compares the
   clock-to-Q of each register with the run at a 0.0025 ns step limit, within 1 % or 2 ps, whichever is larger.
   The finest run must agree with one at its step and a tenfold tighter ``reltol``.

``drat capture-study --search --corner ...``
   then runs the search on the kit's indices under the finest setting and under the candidates whose settled run
   agreed, cheapest settled run first, until one gives every searched value within 2 ps of the finest search.

``drat capacitance-study --corner ...``
   runs the capacitance deck at each step limit against a 0.0025 ns run, within 1 %, beside the small-signal
   figure of ``addr0[0]``, which has no time step.

The capacitance study chose 0.005 ns at tt and ff, where the 0.01 ns step limit used before left two clock pin
values 1.3 % and 1.4 % off the finest run, and it kept 0.01 ns at ss (runs of 2026-12-25). The capacitance decks
run at those steps. The figures of both studies are in the report
`Step study of the capture and capacitance decks <../capture_study.rst>`__.
