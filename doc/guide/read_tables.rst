Read tables
===========

Arcs and indices
----------------

The simulation of the read cut shows that read data appears on ``dout`` after the clock's falling edge and that
``dout`` returns to 0 after the next rising edge (chapter `Read behaviour and history <read_behaviour.rst>`__).
Each ``dout`` bus therefore carries two arcs over clock slew by output load.

.. list-table:: Read arcs
   :header-rows: 1

   * - arc
     - timing_type
     - tables
   * - read access
     - falling_edge
     - cell_rise, rise_transition
   * - release
     - rising_edge
     - cell_fall, fall_transition

The clock-slew index holds the kit's shipped indices, 0.3 ns, and the ``sky130_fd_sc_hd`` default maximum
transition converted from its 20/80 thresholds to the macro's 10/90 thresholds (2.0 ns). The load index holds
the kit's indices, a point in the middle of each of their intervals on a log scale (0.00345, 0.0138 and
0.0525 pF), and 0.1 pF. The middle points are there because the access slew bends with load, and a linear
interpolation over the kit's intervals missed the full macro by up to 16 %. The last load index is the
``max_capacitance`` of each ``dout``. A clock's ``max_transition`` is the last clock slew that every table on the
clock reaches, so it is 2.0 ns only where the setup and hold tables reach it too.

Cases in the tables
-------------------

The access of a read depends on what the sense amplifier of each bit saw in the cycle before, and its release on
what the port does in the cycle that the next rising edge starts (chapter
`Read behaviour and history <read_behaviour.rst>`__). At every point, both tables of an arc therefore come from
one case. The access and its ``rise_transition`` come from the earlier cycle with the latest access, and the
release and its ``fall_transition`` from the later cycle with the earliest release. Within a case each value is
the worst over every bit of both words of the row (the latest access with the slowest slew, the earliest release
with the fastest slew). A tie on the delay goes to the case with the worse slew.

A register that captures ``dout`` needs the latest arrival for its setup check and the earliest loss of data for
its hold check, and a table of one history would be optimistic for both. The slew is taken from the same case
rather than from the worst case of its own, because then a direct run in that history reproduces both tables.
Sign-off's direct runs and the timed paths read in one history. The access slew tables made again under this
rule lie up to 8.8 % (ff), 11.0 % (tt) and 14.9 % (ss) under the slowest slew of any case, which the tables held
before and which no single read reaches, past the 5 % replay bound.
``read.json`` keeps every case's own table and the case chosen at each point, and the full macro's case replay
takes the same statistic.

For each port and arc, ``doc/read_tables.rst`` names the case whose own tables give both tables within 1 % or 2
ps at the most grid points, with its largest error and the points it misses, and counts the points at which each
case sets a value. Each library's opening comment names these histories for its written arcs. Sign-off's vectors
and the timed paths read in them.

At every corner the chain holds every earlier and later cycle of the read-history study at the corner's own
clock phases, so the tables rest on no selection that the study made at its 10 ns period. Port 0 reads after a read of
the same word (SW), of the other word (OW), of the other kept row through the same column (RS) or the other column
(RO), a write of the same word (WS) or of the other word (WO), and a deselected cycle. It releases into each of
these but the deselected cycle. Port 1 cannot write, so a write of port 0 deselects it, and its cases are SW, OW,
RS, RO and the deselected cycle before, and SW, OW, RS and RO after (``EVERY_CASE`` in ``drat/read_arcs.py``).

A deselected cycle leaves the bit lines as the read before it left them, so a read after one is named by that
read: DS after a read of the same word, DO after a read of the other word, DR after a read of the other row, and D
after a write or another deselected cycle. The chain reads each word after DS and after DO.

On the every-case tables of 2026-12-25 (tt and ff) and 2026-12-26 (ss), ``doc/read_tables.rst`` counts the grid
points at which each case sets a value and how far each table moved against the tables before, which carried the
study's selection. The access tables of both ports moved by no more than 0.1 ps at tt and ff, and port 0's release
came 5.6 to 7.4 ps later at tt and 1.0 to 2.5 ps later at ff. At ss every table lies within 2.8 ps (0.2 %) of the
table before, which also ran at another step setting (gear 0.01 ns), and one case sets every point of an arc: RS
the access of both ports, WS port 0's release and SW port 1's.

With D split by the read before it, port 1's access slew at ff lies within 0.3 ps of the table before. A trial
with one code for every deselected cycle had put it 63 to 98 ps higher, because the one case took the latest access
from DO and the slowest slew from the deselected cycles after other reads (DS and DR).

Chains
------

``drat/chain.py`` builds one chain of commands from these cases. The chain is an Euler walk over the pairs of
cycles that the cases need, in which each port reads each word of its kept row after every earlier cycle and
releases it into every later cycle. Port 1 is deselected where port 0 writes. The first cycle of a chain only
sets the history of the second, and the last only releases the read before it. Where DS or DO is missing after
the walk, the missing pairs of reads are walked as one run of reads with a deselected cycle between each two. A
chain also measures the cycles that link the needed pairs, and those cases enter the tables too.
``drat/chain.py`` checks that the chain holds every case on both words of each port, and ``drat/read_arcs.py``
checks it again on the measured values at every point.

.. list-table:: Chain and clock phases by corner
   :header-rows: 1

   * - corner
     - chain (tokens)
     - clock high (ns)
     - clock low (ns)
   * - tt_025C_1v80
     - 33
     - 6.5
     - 5.5
   * - ss_100C_1v60
     - 33
     - 11.5
     - 8.5
   * - ff_n40C_1v95
     - 33
     - 3.5
     - 4.0

The chain of every corner is ``O1 D H0 D H1 H0 H0 H1 H1 O0 H0 O0 H1 O1 H0 O1 H1 W0 H0 W0 H1 W1 H0 W1 H1 H1 D H1 D
H0 D H0 O0``, where H reads the kept row, O the other kept row, W writes the kept row and D deselects both ports,
and the digit is the column select.

The full macro's case replay runs its own chain of the cases in ``REPLAY_CASES`` (``drat/read_arcs.py``), which
must hold every case that sets a value somewhere on the corner's committed tables (``tests/test_replay.py``). At
ff it is the chain that the committed case replay ran, which holds every case that sets a value on the every-case
tables. At ss it holds the three cases that set the tables, in the chain ``O0 H0 H0 W0 O1 H1 H1 W1``.

Each clock slew of the grid runs the chain of the corner as its own deck, with every clock edge at that slew and
every load of the grid on pairs of ``dout`` bits, so the decks and the tables are the same on any number of
workers.

Clock phases
------------

The clock's high time is set from the slowest release of the corner in the study and its low time from its
slowest access (``CLOCK_PHASES_NS`` in ``drat/macro.py``), so no corner and no phase pays for another. At tt each
phase has 0.5 ns more. Without it the deck at 0.3 ns stopped with ngspice's 'Timestep too small' on the address
source of port 1 wherever the address changed while the sense amplifier fired, 2.6 to 3.0 ns after the falling
edge.

Each input changes a quarter period ahead of the rising edge that registers it. Every measured access must start
below the lower slew threshold (10 % of VDD) at the 50 % point of its falling clock edge, and every measured edge
must lie within the slew thresholds at the 50 % point of the next clock edge. A run in which one does not fails,
and the error names the bit, the cycle, the case, the clock slew and the load.

Results and reuse
-----------------

``characterize`` writes ``build/CORNER/read.json``. It holds the tables, the own table of each case beside them,
the case that sets each value, every measured arc value by deck and the fingerprint of the decks and the cut. The
opening comment of each library names the cases that its arcs stand for. The tables of the last runs, with the
case that sets each value, are in the report `Read tables <../read_tables.rst>`__.

The committed tables of 2026-12-25 were run under the earlier rule, which took each table's worst case on its
own, and were made again from their own cases under the one-case rule with
``python -m drat.read_arcs --rescore reference/*/read.json``, which needs no simulation because ``read.json`` keeps
every case's table. The rescored file names the rule under ``rule``.

``make reference CORNER=... RESULTS=read.json`` commits the file to ``reference/CORNER/``.
``make characterize-sample`` then writes the library from the committed tables once it has done three checks:

* the fingerprint of the committed file matches the decks and the cut of the build,
* each table and its chosen case are the ones that its cases give under the one-case rule,
* the first piece (at most 100 ns) of the chain, run again at ``SAMPLE_SLEWS``, gives every arc value within the
  bound of the step study (1 % or 2 ps) of the committed one.

CI does that at 0.04 ns at every corner, because the decks of the whole grid take about 25,000 s of processor time
over the three corners (`Budgets <../budgets.rst>`__).
