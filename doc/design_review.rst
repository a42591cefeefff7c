Design review
=============

This table tracks the findings R0 to R13 of the *Design review of the DRAT
architecture* and four further cases, S1 to S4, that a second review of the
plan found by reading rather than by simulation. Each row gives the case that
fails, its severity, the fix (with the section of the *DRAT architecture* that
holds it, where there is one) and the test or run that covers it. A row marked
"not built yet" names the part that is still missing, and that part stands in
``signoff/pending`` until it is built. The second review gives no severities,
so S1 to S4 are rated high, medium or low here. The fourth table holds the
findings of the *Design review of the DRAT architecture*, section Review of
the third turn's changes, as each part that they concern is built. The
table D1 to D12 holds the findings of a review of the module layout, made
before the layout was changed. The last table holds T6 to T11, from the same
review's section Review of the fourth turn's changes: T6 is the finding of a
probe of the read cut, T7 to T11 are the review's own. H1 to H7 come from a
review of the read tables over the carried histories, made with the change in
progress by a reviewer with no part in it, who read the issue, the
architecture and the changed modules and worked each case with the project's
functions. H8 was found by the characterisation runs of that change. T12 to
T16 come from the section Review of the fifth turn's changes. L1 and later
rows are faults found in the written libraries. A row whose fix is not built
yet names its row of ``signoff/pending``.

.. list-table:: Findings R0 to R13
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R0
     - Private model cards stall ngspice
     - Each kit device is a subcircuit with its own model cards, so ngspice
       needs 177 s and 4 GB to expand 4,000 devices. A full-macro transient
       does not reach its analysis.
     - blocker
     - The compile step writes one global ``.model`` card for each distinct
       device and a plain MOSFET line with ``m=`` on the device (section
       Netlists).
     - ``tests/test_compile.py`` compares every distinct device with its kit
       subcircuit at tt, ss and ff and checks the bin choice against
       ngspice. The compiled full macro loads and solves its operating point
       in 84 s (94 s with the storage holds of R2), and the 57 ns replay deck
       of four measured cycles ran in 1,693 s at 569 MB on a shared machine
       (``doc/budgets.rst``).
   * - R1
     - Sign-off on the full netlist takes days
     - By default sign-off would simulate the kit's full netlist bit by bit,
       which is more than 1,077 runs for each corner.
     - blocker
     - The ``netlist`` key points sign-off at the read cut, and the fold is
       extended to the static replicated periphery so that a read cycle on
       the cut takes about 10 s (sections Netlists and Verification).
     - Sign-off (kind models) runs on the tt Liberty in CI. Not built yet:
       fold of the decoder gates and word-line drivers of unselected rows,
       and the count and time of sign-off's items on the read cut.
   * - R2
     - Replay deck loses the stored data
     - With ``.ic`` on the cells and a supply that ramps from 0 V, a stored 1
       leaks away through the cell's pfet before the supply is up. The read
       then returns whatever state the cells settled in.
     - blocker
     - Replay decks start from an operating point with the supply at full
       value, and they read back a known word before the measured cycle
       (section Decks and runs). The storage nodes are held by switches to
       their rails that open 1 ps into the transient, not by ``.nodeset``.
       On the cut, a ``.nodeset`` was lost when the operating point fell back
       to gmin stepping, and port 0 read back ones in every bit. On the full
       macro, 16,642 ``.nodeset`` or ``.ic`` nodes kept the operating point
       from finishing in ten minutes, because ngspice clears each held
       node's matrix row by a search over every node in each iteration.
     - ``tests/test_measure.py`` (a wrong expected word fails),
       ``tests/test_replay.py`` (the holds). ``make replay`` in CI reads back
       the word on the full macro and on the cut.
   * - R3
     - A missing crossing stops the search
     - When data arrives after the clock, the register keeps its old value and
       ``.measure ... WHEN`` finds no crossing. The runner takes this as a
       fatal error, and if it were taken as a fail instead, a stopped
       transient would move the bracket.
     - blocker
     - Search decks sample levels with ``FIND ... AT=`` and Python decides
       pass or fail. An ngspice error, an early stop or a missing sample is an
       error (section Measurements).
     - ``drat/search.py``, ``drat/capture.py`` and ``drat/setup_hold.py``:
       the capture decks sample each register's output before the tested
       edge, at 1.1 times its settled clock-to-Q and before the next falling
       edge, and ``judge`` decides. ``tests/test_capture.py`` covers a pass, a late
       and a wrong capture for every probe, a sample just either side of
       half the supply, a lost preset and a missing or garbled sample;
       ``tests/test_search.py`` covers a missing or garbled outcome, a
       bracket without a pass or a fail, and a bracket just past its step
       count. An ngspice error or missing measure fails the run
       (``tests/test_ngspice.py``).
   * - R4
     - Constraint replay by bisection is too slow
     - A bisection of one setup point on the full macro needs ten runs in
       sequence, each of many minutes.
     - blocker
     - The replay is two independent runs at the Liberty value plus and minus
       20 ps, on a fixed list sized from one timed full-macro run (section
       Verification).
     - ``drat constraint-replay``, whose committed result CI checks: four
       full-macro decks of two clock cycles, one a probe set, probe every
       register's setup and hold at the written value plus and minus 20
       ps, and a merge joins them. The time of the earlier single deck of
       six cycles is in ``doc/budgets.rst``.
   * - R5
     - Kit tt tables cannot be reached by simulation
     - The shipped tt ``rise_transition`` of 0.016 ns at 0.0276 pF needs
       2.5 mA from a 1.26 um pfet, and the shipped access time is shorter
       than the delay chain. An honest model will miss the 25 % median.
     - serious
     - The arcs are measured first. Arcs that miss stay out of the tt library
       and are listed with their measured error in ``signoff/pending``. The
       gate is not eased (section Verification).
     - The tt read characterisation on the cut puts ``dout0[0]`` at 50 %
       about 1.7 ns after the clock fall (0.05 ns clock slew, 1.7 fF),
       against 0.34 to 0.48 ns in the shipped table, so the access arc
       misses. ``tests/test_flow.py`` covers the dropped arcs (S1).
       Not built yet: report of the full-macro run beside the kit values.
   * - R6
     - No kit reference at ss and ff
     - The kit ships no table of this macro at ss_100C_1v60 or ff_n40C_1v95,
       so the reference check has nothing to compare.
     - serious
     - ``unlike_kit`` with that reason is set at those corners only, where
       sign-off needs it, and the replay carries the accuracy there (section
       Corners).
     - Not built yet: ss and ff corners and their sign-off run.
   * - R7
     - An ``.op`` gives no valid leakage state
     - The registers are bistable, ``csb`` and ``web`` reach ``cs`` and
       ``we`` only on a clock edge, and the self-timed precharge loop settles
       with the delay chain near mid-rail. Tie sources of the fold would also
       hide the current of the folded cells.
     - serious
     - States are entered by clock cycles, then the clock is held and the
       supply current is averaged over a fixed window. Folded storage nodes
       are tied to the supply nets (section Measurements).
     - Not built yet: leakage and its comparison with the full macro.
   * - R8
     - Energy is booked to the wrong command
     - With ``when`` conditions at the falling edge, the low-phase energy of a
       command registered at the rising edge would be charged to the next
       command.
     - serious
     - The whole-cycle energy of each command goes on ``rise_power`` with
       ``when``, in steady state, and ``fall_power`` holds the clock buffer
       alone (section Measurements). S3 changes the ``fall_power`` part.
     - Not built yet: energy and its comparison with the full macro.
   * - R9
     - Separate word lines block the fold
     - The fold merges only devices on identical nets, and the access
       transistors of each row sit on their own word line, so about 45,000
       devices would remain.
     - serious
     - Word-line gates of folded rows are tied to ground, and the access
       devices then merge per bit line and stored level. The stimulus
       addresses kept rows only (section Netlists).
     - The read cut reduces the 143,910 kit devices to 11,256 device lines.
       Not built yet: stage replay.
   * - R10
     - Constraint sweep needs thousands of runs
     - One deck for each pin class and grid point gives 8,316 runs for three
       corners.
     - serious
     - Each register bit has a data source of its own, and one deck carries
       the searches of all bits (section Measurements).
     - The setup and hold search runs a setup deck and a hold deck a call,
       each with every register, both edges and every grid point. Its call
       and run counts and its time at each grid are in
       ``doc/constraints.rst``.
   * - R11
     - Sense-amplifier fault hides inside the arc bound
     - Doubling the length of the sense amplifier's enable transistor slows
       the latch by tens of picoseconds, which is within 5 % of an access arc
       longer than 0.7 ns.
     - serious
     - The stage replay from sense enable to ``dout`` must catch the fault,
       and its effect is measured before the ``[[fault]]`` entry is written
       (section Verification). Measured on the read cut at the replay points
       at tt (``make stage-replay`` in a patched copy, 2026-12-24, at the
       step setting of ``drat/numerics.py``), the fault moves the access arc
       by at most +20.8 ps (0.67 %), well inside its bound, and sense enable
       to ``dout`` by up to +14.6 ps (7.6 % of 0.193 ns).
     - The ``[[fault]]`` entry ``sense_amp_enable_length`` in
       ``signoff/drat.toml`` runs ``make stage-replay``. Against the full
       macro, 40 of the 128 sense-enable-to-``dout`` points of the faulty
       cut miss their bound, the worst by +13.9 ps on 0.164 ns (same run).
       On the full macro the fault moves sense enable to latch resolution
       by +21.6 ps (port 0) and +22.0 ps (port 1), and the access arc at
       1.7 fF by less than 0.1 ps (read-behaviour report), so it survives
       the arc replay at tt and stands on the pending list.
   * - R12
     - Parallel runs exhaust memory
     - Eight parallel runs that save every node can take up to 5 GB each on a
       24 GiB machine.
     - serious
     - Decks save only the measured nodes, and the worker count is the
       smaller of the core count and free memory over the peak memory of one
       run (section Decks and runs).
     - ``doc/budgets.rst`` gives the peak of each run kind: 568 MB for a
       full-macro replay deck, 153 MB for a read deck on the cut and 141 MB
       for a capacitance deck.
   * - R13
     - Clock-slew axis ends too early
     - A standard-cell clock at its 1.5 ns limit (20 % to 80 %) is 2.0 ns in
       the macro's 10 % to 90 % thresholds, beyond an axis that ends at
       1.5 ns.
     - minor
     - The last clock-slew index is computed from both Liberty headers
       (section Corners).
     - ``tests/test_header.py`` (slew conversion and largest clock slew).
       Not built yet: timed-path study.

.. list-table:: Second review, S1 to S4
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Dropping only the access arc hides late reads
     - If the access arc misses the kit median and is left out while the
       release arc stays, STA sees only ``dout`` falling after the clock rise.
       It then reports positive slack for a read that arrives too late.
     - high
     - When either ``dout`` arc misses, both ``dout`` arcs of that macro and
       corner are left out of the Liberty and listed by name with the
       measured error in ``signoff/pending``. A library that holds only one
       of the two arcs is not written.
     - ``tests/test_flow.py``, the case in which one arc misses.
   * - S2
     - Pulse-width and period searches miss a disturbed row
     - A short high time can let the word line of the previously addressed
       row open while the write drivers are on. The search does not read that
       row back, so the corruption goes unseen.
     - high
     - Before the write, another row holding opposite data in the same
       columns is accessed. After it, that word and the written word are read
       back with relaxed timing, and any wrong bit fails the probe.
     - Not built yet: pulse width and minimum period.
   * - S3
     - Falling-edge energy is counted twice
     - ``rise_power`` already holds the supply energy of the whole cycle, and
       ``fall_power`` adds the clock buffer a second time.
     - medium
     - ``fall_power`` is written as zero or subtracted from ``rise_power``,
       and the sum of both tables is checked against one simulated cycle.
     - Not built yet: energy.
   * - S4
     - Constraint replay tests another limit than the tables
     - The tables set the limit at 10 % growth of clock-to-Q, while the
       replay at minus 20 ps checks only that the data is not captured.
     - medium
     - Both replay runs use the criterion of the tables. At plus 20 ps the
       data must be right with clock-to-Q within 10 % of its settled value.
       At minus 20 ps the data must be wrong or clock-to-Q beyond 10 %.
     - Not built yet: setup and hold, constraint replay.

.. list-table:: Read behaviour of the cut, checked on the full macro
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - ``dout`` ahead of the sense enable
     - On the cut, ``dout0[0]`` rose 1.71 ns after the clock's fall and
       ``s_en0`` only 2.75 ns after it. If the cut were wrong here, the
       access arc would be set by a path that the macro does not have.
     - high
     - None needed. The full macro does the same to within 0.1 ps: the bit
       lines of the read column are 1.8 V apart when ``s_en`` rises, and
       ``dout`` follows the bit line through the sense amplifier's pfets.
       The user guide states the condition of each arc.
     - ``drat behaviour`` on both netlists (read-behaviour report).
   * - B2
     - Release into a deselected cycle
     - On the cut, port 0's ``dout`` fell only to 0.68 V after a read
       followed by a deselected cycle, while port 1 released.
     - high
     - The full macro does the same (0.682 V against 0.681 V), so the cut
       is right. The release arc is measured with the port selected in the
       next cycle and carries ``when : "!csbN"``, and the user guide says
       that ``dout0`` must not be sampled in a deselected cycle.
     - ``drat behaviour`` on both netlists; ``tests/test_liberty.py`` (the
       condition read by OpenSTA without a warning). The deselected release
       has no model and stands on the pending list.

.. list-table:: Review of the third turn's changes (T1 to T3; T4 and T5 come with their parts)
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Sign-off's arc items on the read cut
     - Sign-off simulates each written ``dout`` arc bit by bit, 2 ports x 32
       bits x 2 arcs x 2 points, 256 read-cut runs a corner. At 89 s for an
       18 ns read deck at tt, and ss and ff slower, ss and ff alone take
       about 19 hours on 2 cores.
     - blocker
     - The row decoders and word-line drivers of the rows that are not kept
       are folded (README, section The read cut), which takes the cut from
       11,256 to 7,824 device lines. One read deck of one measured read
       (read-back cycle, measured cycle and one tail cycle, 32 ns) at each
       corner's step setting takes 322 s at tt, 289 s at ss and 424 s at
       ff of processor time on one core (``doc/budgets.rst``). The target of
       10 s at ff is not met. At ff the operating point alone takes 150 s,
       because ngspice falls back to gmin stepping there, and the step limit
       of 0.0075 ns that the step study chose sets at least 4,200 time steps
       in the deck. Sign-off's arc items cannot run yet, because DRAT writes
       no Verilog model, so they are counted and timed with the Verilog
       model.
     - ``doc/budgets.rst`` (one read deck at each corner);
       ``tests/test_cut.py`` and ``tests/test_decks.py`` (the fold). Not
       built yet: sign-off's arc items, their count and time.
   * - T2
     - Decks split over the workers
     - If the split into decks followed the worker count, ``make
       reference`` on 8 cores and CI on 2 would write different decks, their
       digests would differ and every committed reference would be refused
       on a clean clone. The worker count also follows free memory.
     - blocker
     - Each measurement's split is a constant of the code: two slew groups
       for the read decks, one capacitance deck, and four decks a check for
       each step of the search (``DECKS_PER_CHECK``, which the search's
       fingerprint holds). The worker count decides only how many decks run
       at once. The committed searches of all three corners were run again
       with the split. A split does not give the same numbers as no split:
       the search moves by up to 4 ps in 6 % to 13 % of its values, and a
       read deck of every slew moves the release by up to 63 ps, both on
       the pending list (rows ``split:``).
     - ``tests/test_decks.py`` (the decks and the search's fingerprint with
       2 and with 8 cores are equal, while the worker counts differ);
       ``tests/test_decks.py`` (every slot in one part); the runs named in
       the pending rows ``split:``.
   * - T3
     - A step error grows most at the bend
     - At ff, port 1, 0.015 pF, the cut and the full macro differ by 55 to
       69 ps on ``dout`` while ``s_en`` agrees within 9 ps. The bend, where
       ``dout``'s slow ramp meets the latch, is where a change of step moves
       the crossing most, and indices placed beside it sit where the step
       error is largest.
     - serious
     - The step study runs the read cut at 0.015 pF, at the grid points on
       both sides of it, at both ends and in the last interval of each axis,
       with every candidate setting against a 0.005 ns step limit. Each
       corner's read decks run with the cheapest setting that agrees within
       1 % or 2 ps on every arc and stage value (section Decks and runs).
       The finest run first had to be made to run: with sharp clock-ramp
       corners, decks at 0.01 ns (gear and trapezoidal) stopped with
       'Timestep too small' at the end of a 2 ns clock fall, and the clock
       ramps now have chamfered corners outside the slew thresholds.
       Trapezoidal integration agreed with the finest run at 0.01 ns on the
       study deck but stopped on the characterisation decks, so it is no
       candidate. Indices that the grid adds later are not built yet.
     - ``drat step-study`` at each corner (``doc/step_study.rst``);
       ``tests/test_numerics.py`` (no read deck without its corner's
       setting); ``tests/test_step_study.py``; ``tests/test_stimulus.py``
       (chamfered ramps keep their slew and 50 % point).

.. list-table:: Module layout, D1 to D12
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The constraint replay would import the search
     - The replay needs the search's results, their fingerprint check, the
       written tables and the search's bracket, but not the bisection. With
       the results beside the bisection, one measurement imports another.
     - high
     - ``drat/constraints.py`` holds the constraint grid, the bracket, the
       search's fingerprint, ``constraints.json`` and the Liberty arcs.
       ``drat/setup_hold.py`` holds the bisection alone, and the constraint
       replay imports ``constraints`` and ``capture`` only.
     - ``tests/test_layout.py``: every module has a floor, and an import
       sideways on the floor of the measurements fails.
   * - D2
     - A deck comparison in the build would remove run folders
     - ``ngspice.write_run`` empties a run folder before it writes, and the
       measurement entry points start ngspice at once, so a comparison run in
       ``build/`` would overwrite the full-macro run folders.
     - medium
     - The comparison ran on a copy of the build outside the repository,
       with ``write_run`` and ``run_all`` replaced by stubs that record each
       deck's text and stop before any run.
     - No test of its own. The comparison is the one of D3.
   * - D3
     - The fingerprints cover three decks
     - The committed fingerprints hold the full-macro read deck, the
       constraint replay deck and the settled deck. The read decks, the
       capacitance decks, the bisection decks and the Liberty writer are in
       no fingerprint, so a change of them passes CI's reference checks.
     - high
     - Every kind of deck was written by the code before and after the change
       at all three corners and compared byte for byte: both read decks, the
       capacitance and second-method decks, the settled deck and the first
       round of setup and hold decks on both constraint grids, the replay
       decks on both netlists and at the kit point, the constraint replay
       deck, both behaviour decks and the step-study decks, with their
       measure names, their fingerprints, and the Liberty written from each
       corner's build results (138 files, all equal, in the comparison run
       of 2026-12-24 on the build of the step issue). Golden digests of every
       deck were not added as a test, because every intended change of a
       deck would have to rewrite them.
     - The comparison; the nine fingerprints in ``reference/`` equal those
       that the new code computes. CI's replay checks and ``load`` compare
       them again.
   * - D4
     - The search period needs its bracket
     - ``period_for`` took the search's bracket as a default. Without it the
       full grid's period at ff falls from 10 to 9 ns, which changes the
       settled deck and fails the committed ff search. tt and ss on the
       kit's indices stay at 4 ns and would not show it.
     - medium
     - ``period_for`` takes the bracket as an argument, and the search and
       the constraint replay hand it ``BRACKET_ENDS_NS`` of
       ``drat/constraints.py``.
     - ``tests/test_capture.py`` (10 ns on the full grid, 9 ns with a
       narrower bracket), ``tests/test_constraint_replay.py`` (4 ns at the
       replay point), ``tests/test_constraints.py`` (4 ns and 10 ns).
   * - D5
     - ``drat replay-check`` could lose the constraint verdict
     - The constraint check moves out of the read replay. If the command
       kept only the read check, a missing, stale or failing
       ``constraint.json`` would pass CI.
     - medium
     - The command runs the read check and then the constraint replay's
       check, which takes the search's grid from ``constraints.json``, and
       fails when either fails.
     - ``tests/test_cli.py`` (each verdict in both orders, and
       ``--stages-only``); ``tests/test_constraint_replay.py`` (verdict,
       another deck or netlist, a missing or garbled report).
   * - D6
     - New errors missing from the command's list
     - An error class that ``cli.ERRORS`` does not hold ends the command
       with a traceback instead of ``drat: error``.
     - low
     - ``MacroError``, ``ReadArcError`` and ``FlowError`` are in the list,
       and the behaviour run turns a missing cut into ``BehaviourError``.
     - ``tests/test_cli.py`` (a ``MacroError`` exits 1 with its message).
   * - D7
     - Tests patch names that move
     - Tests patched ``characterize.EXTRA_SLEWS``, ``reference.current`` and
       ``cli.Characterizer``, and imported ``check_constraint``.
     - low
     - Each test moved with its name and kept its assertions.
     - ``pytest --collect-only``: the 709 tests before the change are all
       collected after it under the same names, beside the new ones.
   * - D8
     - ``reference.write`` must look for the result first
     - A fingerprint computed ahead of the loop runs the search's ``load``
       first, so a missing result would be reported as a missing search.
     - low
     - ``write`` takes a callable and calls it after it has found the
       result.
     - ``tests/test_reference.py``, with a callable that fails when it is
       called before the missing result is reported.
   * - D9
     - The compiled full macro as state of the macro at a corner
     - A caller that reads the full macro's files before compiling it would
       fingerprint nothing.
     - low
     - ``Macro.full_files`` compiles the full macro on first use, once, and
       ``full_netlist`` returns its first file.
     - No test of its own. CI's replay checks fingerprint the full macro
       through it at every corner.
   * - D10
     - Modules without a floor
     - The plan named no floor for the capture stimulus, the behaviour runs,
       the step study and the kit report.
     - low
     - The README's code layout and ``tests/test_layout.py`` give every
       module its floor. The *DRAT architecture* lies outside this
       repository and is not changed here. Its layout row names no floor
       for the capture cut or the search results, which sit below the
       measurements.
     - ``tests/test_layout.py`` (a module without a floor fails).
   * - D11
     - One name in two roles
     - ``EXTRA_SLEWS`` and ``PERIOD_NS`` serve both the read grid and the
       capture decks. Importing one for both would tie the constraint grid
       and the capture period to the read grid.
     - low
     - The read grid's ``EXTRA_SLEWS`` and the read cycle's ``PERIOD_NS`` are
       in ``drat/macro.py``, and the constraint grid's ``EXTRA_SLEWS`` and
       the capture period are in ``drat/constraints.py`` and
       ``drat/capture.py``. ``FULL_PEAK_MB`` sets only the worker count and
       is kept once, in ``drat/macro.py``.
     - The comparison (D3).
   * - D12
     - Where the transient setting is read
     - Read only by the read deck, a corner without a setting would let
       ``drat cut`` and ``drat constraints`` run.
     - low
     - The macro at a corner reads its setting when it is made, as before,
       so every command fails at once at a corner without one.
     - ``tests/test_numerics.py`` (no macro at a corner without a setting).


.. list-table:: Review of the fourth turn's changes, T6 to T11
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T6
     - The read arcs follow the reads around the measured one
     - At ff, a read after a read of the same word instead of the other
       word runs up to 259 ps (12.9 %) earlier with an access slew up to
       97 ps slower, and the two words of the row release 33 ps
       (``dout0``) and 85 ps (``dout1``) apart. Today's release table takes
       whichever word a clock slew falls on in its deck, and the replay
       reads the same sequence, so it sees none of this.
     - serious
     - The read-history study (``drat history``) reads each word of the
       kept row after every kind of earlier cycle and releases it into
       every kind of later cycle, on the read cut at every grid point and
       on the full macro at one point, and names the case that sets each
       worst value. The tables and the replay under that rule are not built
       yet (the next issue), and the pending row ``split:read-tables/*``
       holds the figures until then.
     - ``doc/read_history.rst`` (the study's runs);
       ``tests/test_history.py``. Not built yet: tables and replay over
       the carried cases.
   * - T7
     - Sign-off's vectors and the timed paths read in other histories
     - Sign-off's vectors write the kept rows and read them back, and the
       timed-path design reads whatever its stimulus reads. A read after a
       same-word read runs up to 12.9 % early against a latest-access
       table, so direct runs and the 10 % path gate fail on a table that
       is right for setup.
     - serious
     - Each library will name the history that each arc stands for, and
       the Verilog model's vectors and the timed-path stimuli read in that
       history. The study covers a read after a write (of the same and of
       the other word) and after a deselected cycle, and a release into
       each.
     - The study's cases (``tests/test_history.py`` checks that the grid
       chain holds every case around both words of both ports). Not built
       yet: the test of the sign-off vectors' history, with the Verilog
       model.
   * - T8
     - More cases, and a slow release at ss, against CI's time
     - Both words under each case need many more measured transitions a
       point than the five of today, and at ss the release into 0.06 pF
       crosses 50 % 5.3 ns after the rising edge, past the falling edge of
       a 10 ns period with a 50 % duty cycle.
     - serious
     - The study reports how many cycles a point needs to carry every
       carried case, the clock's high time from the slowest release and its
       low time from the slowest access at each corner, and a projected CI
       read stage. The tables issue budgets the filed issues with it.
     - ``doc/read_history.rst``, section Projected read stage. Not built
       yet: CI's stage times with the cases (the tables issue).
   * - T9
     - A case that the cut cannot run
     - A case that sets a worst value and needs a row or pattern that the
       cut does not keep would stay listed while the tables and the replay
       use the cut's cases, so an optimistic arc would stay in the library.
     - serious
     - The study stores the inverse of port 0's pattern in port 1's kept
       row, so each port finds both levels in the other kept row's cells
       of its own columns, and every case runs on the cut without a new
       kept row. The point decks run the same chains on both netlists, so
       each case of the cut stands beside the full macro.
     - ``doc/read_history.rst`` (cases the cut runs, cut against full
       macro per case).
   * - T10
     - An off-grid constraint point fixed at today's grids
     - Fixed at today's grids, the point lies between 0.005 and 0.04 ns at
       ss and in CI's tt library, so the last interval, where the ss hold
       search still failed at +0.704 ns, is never replayed.
     - serious
     - The off-grid point lies in the last interval of both axes of each
       corner's own constraint grid, and CI's tt library takes the
       committed full-grid search.
     - Not built yet (the setup and hold step issue).
   * - T11
     - Cases chosen at one clock slew
     - At ff, ``dout1``'s same-word release is 9.9 ps later than today's
       at some clock slews and 32 to 35 ps earlier at others, so a study
       at one slew would drop a case that wins elsewhere.
     - serious
     - On the cut every case runs at every grid point, and a case that sets
       a worst value at any point is carried. The full macro runs every case
       at one point of each corner.
     - ``doc/read_history.rst`` (the case that sets each worst value at
       every grid point); ``tests/test_history.py`` (the picks).

.. list-table:: Review of the read tables over carried histories, H1 to H8
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test
   * - H1
     - A text substitution broke the Makefile
     - The ``replay-cut`` target was overwritten by a second copy of
       ``characterize-sample``, and ``make -n`` stopped with "missing
       separator" on every target, ``make test`` included.
     - serious
     - ``replay-cut`` restored and the copy removed.
     - ``make -n`` on every target of ``.PHONY`` before the commit.
   * - H2
     - Cases beyond the carried ones set table values that the library's
       comment does not name
     - At tt the chain also measures port 0's access after a read of the
       same word and its release into four reads, which the pick keeps;
       a release table of 0.5 ns from a read of the same word stood under
       a comment that named a write of the same word alone. A case
       measured on one word only would also have passed.
     - serious
     - The opening comment names the cases of ``read.json`` that the
       tables hold, not the carried list. A carried case must be measured
       on both words at every point, and a case that some point lacks
       fails.
     - ``tests/test_flow.py`` (comment names the cases handed in);
       ``tests/test_read_arcs.py`` (carried case on one word, a case at one
       point only, an extra case at every point).
   * - H3
     - A writing port that carries a deselected cycle got no D token
     - With port 0 carrying WS and D before, a write before the read was
       taken for D, as it is for port 1, and the chain missed case D of
       word 0 on port 0.
     - low (no corner carries D on port 0)
     - A write stands for D only on a port that cannot write.
     - ``tests/test_read_arcs.py`` (writing port with D; 300 seeded draws of
       carried cases, each must build and cover every case).
   * - H4
     - The committed tables could go stale or disagree with their cases
     - The fingerprint covers the deck texts and the cut, so a change of
       the pick left old tables passing; a hand-edited table that
       disagreed with its cases passed; the sample check compared the
       worst of each case and ignored what the sample lacked. Neither the
       ngspice version nor the content of the kit's model file is in the
       fingerprint.
     - serious
     - ``characterize --reuse-read`` recomputes every table value and its
       case from the committed cases with the current pick and requires
       exact agreement. The sample compares every arc value of its piece
       with the value of the same measure in the committed deck. The
       fingerprint's coverage of the ngspice version and the model file is
       not changed here, and every committed reference shares it.
     - ``tests/test_read_arcs.py`` (a table that is not the worst of its
       cases, a wrong case name, a missing case or table; sample values
       just inside and past the bound, an unknown measure or deck).
   * - H5
     - The ss phases rested on decided values, and the start of an
       access was not checked
     - At ss the study left the releases into a read of a 1 undecided at
       0.1 pF, and the slowest decided release reaches 10 % of VDD at
       9.73 ns with a 0.73 slew tail, 0.27 ns short of a 10 ns high
       time. An access after an unchecked release could start from a
       level above 10 %.
     - serious
     - Each phase is the slowest 50 % time plus the whole slew, which
       bounds a monotonic edge, rounded up to 0.5 ns, with 0.5 ns more on
       each phase at ss (11.5 and 8.5 ns); tt has 6.5 and 5.5 ns (H8), ff
       3.5 and 4.0 ns. Each measured access must start
       below 10 % of VDD at its falling clock edge's 50 % point. A first
       run checked it at the start of the falling ramp, 1.26 ns earlier at a
       2.0 ns clock slew, where at ff a release into 0.1 pF still stood at
       0.506 V while every release was at 0.012 V or less at the 50 % point.
     - ``tests/test_read_arcs.py`` (start level just under and just over the
       threshold); the characterisation runs of this change at every
       corner.
   * - H6
     - CI cannot simulate every case
     - The case decks of the grid take about 24,900 s of processor time on
       the read cut over three corners, and even one clock slew's whole
       deck at each corner leaves CI above 60 minutes on two cores.
     - serious
     - CI takes the tables from ``reference/CORNER/read.json`` by
       fingerprint and simulates the first piece (at most 100 ns) of the
       0.04 ns deck at each corner, whose every arc value must agree with
       the committed deck's. The pending list names the sample.
     - ``.ci/run``; ``tests/test_read_arcs.py`` (sample checks).
   * - H7
     - The code D merges the reads before the deselected cycle
     - At ss port 1's access slew after a deselected cycle differs by up
       to 440 ps between a read of the same word and of the other word
       before it. The tt and ff chains hold the second alone.
     - medium (that case sets no worst value in the study)
     - Not fixed: listed on the pending list.
     - ``tests/test_read_arcs.py`` (expected failures at tt and ff).
   * - H8
     - An input change that meets the sense amplifier's firing
     - Each input changes a quarter period ahead of the rising edge that
       registers it, which with the per-corner phases falls inside the low
       phase. At tt the deck at 0.3 ns stopped with 'Timestep too small' on
       port 1's address source where the address changed 2.6 to 3.0 ns after
       a falling edge, as the sense amplifier fires: with 6.0 and 5.0 ns,
       6.0 and 5.5 ns (also with ``itl4=100``) and 6.0 and 6.0 ns. Found by
       the characterisation runs of this change, not by the reviewer.
     - serious
     - tt runs at 6.5 and 5.5 ns, where the change comes 2.5 ns after the
       falling edge and every deck finishes. The inputs still change inside
       the access at every corner; moving them to a quiet point of the
       cycle changes every deck and the committed tables, and is not done
       here.
     - The characterisation runs at tt (five decks); the closing note of
       this change lists the open hazard.

.. list-table:: Review of the fifth turn's changes, T12 to T16
   :header-rows: 1
   :widths: 5 15 25 8 27 20

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test
   * - T12
     - No read produces both written tables of an arc
     - At ff ``dout0``'s access table took its delay from RS (30 points) or
       WO (5) and its slew from RO at every point. RS's own slew lay 7.6 %
       under the written slew table, so a direct run in one history missed
       the 5 % bound on a table that no read produces.
     - serious
     - At each point both tables of an arc come from one case: the case
       with the latest access with its own access slew, and the case with
       the earliest release with its own release slew (``pick_case`` in
       ``drat/read_arcs.py``). The committed tables of every corner were
       made again from their cases under this rule. The case replay takes
       the same statistic on the full macro, and each library names the
       history of its arcs and the read that reproduces both tables. The
       history in which sign-off's vectors read is named per corner and
       port in ``doc/read_tables.rst``; sign-off's arc check waits for the
       Verilog model (``drat:arcs``).
     - ``tests/test_read_arcs.py`` (the pick in both orders, a tie, a
       chosen case without a slew, the committed tables under the rule, the
       reproducing history); ``tests/test_replay.py`` (the case replay's
       pick in both orders and a delay without its slew); the ff case
       replay scored again under the rule.
   * - T13
     - The step was studied on another deck than the tables run
     - The read decks' step setting was chosen on the one-history study
       deck with a 10 ns period, while the tables run chains with the clock
       high for 3.5, 6.5 and 11.5 ns and cases that the study deck never
       ran. The ff setting passed with 1.6 ps against the 2 ps floor.
     - serious
     - ``drat chain-study`` runs each corner's production chain deck at
       0.04 and 2.0 ns under the finest setting, its check and candidates,
       one deck a run with its result kept, so that it can run over several
       sessions. At 0.04 ns the finest run is 0.004 ns, because the 0.005
       ns runs stopped at a clock chamfer as long as their step limit. It
       has run on the every-case chains of ff and tt (doc/step_study.rst,
       section Chain decks of the read tables, runs of 2026-12-25) and of
       ss (2026-12-26). A setting whose tables' deck stopped at another
       slew of the grid is kept with its cause and is no choice, which at
       ss leaves out gear 0.0075 ns and gear 0.01 ns with reltol 1e-4.
     - ``tests/test_chain_study.py`` (the decks, the finer reference at
       the chamfer's slew, the choice over slews in both orders, a missing,
       stale or failed result, a candidate not run, a kept failure of a
       tables' deck, and the tables' chain and phases against the committed
       study of each corner).
   * - T14
     - The carried cases were chosen at other phases
     - The read-history study chose the carried cases at a 10 ns period
       with the clock high for 5 ns. At ff a read after a write of the same
       word (WS) is not carried, although its access slew lay within 11 ps
       of the case that set the table there.
     - serious
     - The chains of tt and ff carry every case of the study at their own
       phases (``EVERY_CASE`` in ``drat/read_arcs.py``), and a read after a
       deselected cycle is named by the read before it (DS, DO, DR), so one
       case no longer merges two histories. The tables of tt and ff ran
       again on 2026-12-25 and those of ss on 2026-12-26, at a setting
       that the chain study chose on the every-case chain and that ran
       every deck of the grid.
     - ``tests/test_read_arcs.py`` (the every-case chain at every corner and
       the chain of the committed ff replay, the deselected codes, a
       rebuild of the tables from their values); ``doc/read_tables.rst``
       gives the case that sets each value and each table's move against
       the tables before; ``tests/test_replay.py`` holds each case that
       sets a value on the replay's chain.
   * - T15
     - One changed deck threw away every finished piece
     - The case replay's pieces were merged under one fingerprint of every
       case deck of the corner, and at ss a piece of about 100 ns takes 157
       to 170 minutes on the shared machine.
     - serious
     - Each piece carries the digests of its own deck and of the netlist.
       A merge keeps every piece whose deck is unchanged, runs the missing
       and changed ones, and fails on a piece of another netlist. The piece
       length is stated in ``drat/replay.py`` from the measured rates: 106
       ns at the loaded 132 s a ns is about 14,000 s, which leaves an hour
       of a 300-minute session.
     - ``tests/test_replay.py`` (a merge with one changed deck, a piece of
       another netlist, a garbled piece, and the piece length against the
       session).
   * - T16
     - The constraint replay does not fit a working session
     - Every probe of a point runs in one full-macro run, 1,476 s at tt and
       3,870 s at ff today; with the off-grid point and a converged capture
       step one run would take 8,400 to 26,200 s.
     - serious
     - One deck a probe set, each from its own operating point and preset
       edge and with its own result and fingerprint, joined by a merge
       that fails on a missing probe set or one of another deck or
       netlist. The decks ran at every corner on the grid point on
       2026-12-26 (``doc/constraints.rst``); none has run at a candidate
       capture setting or off the grid
       (``constraint-replay:probe-deck-times`` on the pending list).
     - ``tests/test_constraint_replay.py`` (unchained decks, the merge); the
       constraint replay at both points and every corner, when run.

.. list-table:: Faults found in the written libraries
   :header-rows: 1
   :widths: 5 40 30 25

   * - Id
     - Fault
     - Fix
     - Test
   * - L1
     - tt and ss clocks had a 2 ns ``max_transition`` over setup and hold
       tables ending at 0.04 ns.
     - The least last index of the clock's tables.
     - ``tests/test_limits.py``, ``make limit-check``.
   * - L2
     - tt setup and hold missed the kit's tables by a median 265 to 546 %
       and stayed in the library.
     - Every shipped table compared; misses left out with a pending row.
     - ``tests/test_kit_check.py``, ``make kit-check``.
