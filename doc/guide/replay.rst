Replay on the full macro
========================

The tables come from the cuts, so DRAT checks the cuts against the macro they were cut from:

.. code-block:: sh

   make replay

Stage replay
------------

``make replay`` compiles the whole macro for the corner and runs one read deck on it and the same deck on the
read cut (``drat replay --netlist full`` and ``--netlist cut``). Each deck starts from an operating point in which
a switch ties every storage node to the rail of its stored level. The switches open 1 ps into the transient. Each
deck then reads back a known word before the measured cycles, and a bit that reads back wrong fails the run. The
decks run at a fixed list of clock slews and loads that lie off the characterisation grid in both axes,
including the last interval of each.

``drat replay-check`` then holds the clock-to-word-line, clock-to-sense-enable and sense-enable-to-``dout``
times of the read cut against those of the full macro.

Case replay
-----------

``drat replay-check`` also holds the arcs of the full macro's case replay against the tables. The case replay
(``drat replay --netlist full --cases``) runs a chain of the cases that set the corner's table values at each
replay clock slew with the replay loads. The cases are named in ``REPLAY_CASES`` (``drat/read_arcs.py``), and a
test fails when a case that sets a value somewhere on the committed tables is missing from the replay's chain.
The replay's measures name each value's case, so a committed replay takes the case names of this build. It runs in pieces of at most 106 ns of simulated time (five cycles of the 20 ns period of
ss), each starting at a cycle that neither writes nor deselects. The piece length is set so that a piece of the
full macro ends within a working session on a loaded machine: at the 132 s a simulated ns that ff's pieces ran at
beside twelve other ngspice runs, 106 ns is about 14,000 s. ``--piece N`` runs one piece and writes
``build/CORNER/replay/pieces_full/DECK.json`` with the digests of its own deck and of the netlist, so that the
pieces can share machines and sessions. ``drat replay --netlist full --cases --merge`` keeps every piece whose
deck is unchanged, runs the missing and changed ones, fails on a piece of another netlist, and joins them into
``cases_full.json``.

At each point and port the check takes the case with the latest access (the earliest release) over every bit and
word, with that case's own slew, as the tables do, and holds both values against the bilinear values of the
tables. Its report also gives the own value and error of each case. Each comparison must lie within 5 % or 2 ps,
whichever is larger, and a miss fails the command and CI. Where ``signoff/pending`` holds a
``replay-cases:MACRO/CORNER`` row, the case replay has not run at that corner, and the check says so and compares
no arc.

.. list-table:: Case replay by corner
   :header-rows: 1

   * - corner
     - state
   * - tt_025C_1v80
     - not run, ``replay-cases`` row with the projected cost
   * - ss_100C_1v60
     - not run, ``replay-cases`` row with the projected cost
   * - ff_n40C_1v95
     - run in 8 pieces, 63,650 s of processor time, 2026-12-25, committed as
       ``reference/ff_n40C_1v95/cases_full.json``

At ff_n40C_1v95, scored under the one-case rule on the rescored tables, every arc class of port 0 lies within
0.8 % of its table at all 12 replay points, so the ff library holds ``dout0``'s arcs. The access of port 1 misses
at 0.015 pF (4 of 12 points, worst +133.6 ps, +6.8 %), so ``dout1``'s arcs stay out. Its access slew lies within
1.9 ps and its release arc within 0.6 % at every point.

The points and errors of the last runs are in the reports
`Replay on the full macro at tt_025C_1v80 <../replay.rst>`__,
`at ss_100C_1v60 <../replay_ss_100C_1v60.rst>`__ and `at ff_n40C_1v95 <../replay_ff_n40C_1v95.rst>`__. Write a
report from a run with:

.. code-block:: sh

   python -m drat.replay build/CORNER/replay/report.json doc/replay.rst

Constraint replay
-----------------

``drat constraint-replay`` probes the setup and hold of every register on the full macro at the value written
for it plus 20 ps, which must capture, and minus 20 ps, which must not. Each of the four probe sets
(``setup_plus``, ``setup_minus``, ``hold_plus`` and ``hold_minus``) is a deck of its own, with its own operating
point and preset edge. A probe deck simulates 8 ns at the 4 ns period, against 24 ns for the earlier single deck
of six cycles, and the four runs can be spread over working sessions. Without options the command runs the four
decks side by side and joins them. To spread the runs over sessions or machines, run one probe set at a
time and join them when all four have ended:

.. code-block:: sh

   drat constraint-replay --macro MACRO --corner CORNER --constraint-grid GRID --probe-set setup_plus
   drat constraint-replay --macro MACRO --corner CORNER --constraint-grid GRID --merge

A probe set writes ``build/CORNER/replay/constraint_SET.json`` with its measured samples and the digests of its
own deck and of the netlist. ``--merge`` runs no deck. It judges every probe set's samples again, writes
``build/CORNER/replay/constraint.json`` with the verdict and every probe set's fingerprint, and fails when a
probe set is missing or unreadable, or was made by another deck or netlist than this build's.

``drat replay-check`` also requires that the constraint replay passed on the values that the written Liberty
holds, or for an arc that the pending list leaves out of the library, on the search's values as the library
would write them, and that each of the four probe sets in ``constraint.json`` carries the fingerprint of the deck that this
build writes. A replay committed before the probe sets were split holds none, so the check fails and names the
first probe set that it lacks.

Stage replay of the first slews
-------------------------------

``make stage-replay`` runs only the deck of the read cut and the stage comparison, against the full-macro results
that ``make replay`` left in ``build/``. It covers the first ``FIRST_SLEWS`` measured cycles (one by default). The
deck of the cut stops after them, and every input up to their stages is the same as in the deck of the full
macro. The fault entry of sign-off uses it.

Fingerprints and committed results
----------------------------------

Every result file of a full-macro run and of the setup and hold search carries a fingerprint. It is the SHA-256 of
each deck, with the build and kit folders replaced by placeholders, and of the netlist files that the deck
includes. ``drat replay-check`` and ``drat characterize --reuse-constraints`` write the same decks again without
running them and refuse a result whose fingerprint differs.

``make reference CORNER=...`` copies the full-macro results and the search of a corner, with their fingerprints
and the command that wrote them, to ``reference/CORNER/``. The constraint replay is committed both joined and as
its four probe sets. ``make reuse-reference CORNER=...`` copies them back into ``build/``. A change to a deck, a
stimulus, a cut or the compiled netlist therefore fails the checks until ``make replay-full``,
``make constraints`` and ``make constraint-replay`` have run again at that corner and ``make reference`` has
been committed.
