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
interpolation over the kit's intervals missed the full macro by up to 16 %. The last index of each is the pin's
``max_transition`` or ``max_capacitance``.

Cases in the tables
-------------------

The access of a read depends on what the sense amplifier of each bit saw in the cycle before, and its release on
what the port does in the cycle that the next rising edge starts (chapter
`Read behaviour and history <read_behaviour.rst>`__). At every point, each table therefore holds the latest
access with the slowest access slew and the earliest release with the fastest release slew. These are taken over
every bit of both words of the row and every earlier and later cycle that the deck measures. A register that
captures ``dout`` needs the latest arrival for its setup check and the earliest loss of data for its hold check,
and a table of one history would be optimistic for both.

The cycles that the decks must hold at a corner are the cases that the read-history study carried there. These
are each case that set a worst value at a grid point, and at ss each case that the study's 5 ns high time left
undecided (``CARRIED`` in ``drat/read_arcs.py``).

Chains
------

``drat/chain.py`` builds one chain of commands from the carried cases. The chain is an Euler walk over the pairs of
cycles that the cases need, in which each port reads each word of its kept row after every carried earlier cycle
and releases it into every carried later cycle. Port 1 is deselected where port 0 writes. The first cycle of a
chain only sets the history of the second, and the last only releases the read before it. A chain also measures
the cycles that link the needed pairs, and those cases enter the tables too. ``drat/chain.py`` checks that the
chain holds every carried case on both words of each port, and ``drat/read_arcs.py`` checks it again on the
measured values at every point.

.. list-table:: Chain and clock phases by corner
   :header-rows: 1

   * - corner
     - chain (tokens)
     - clock high (ns)
     - clock low (ns)
   * - tt_025C_1v80
     - 17
     - 6.5
     - 5.5
   * - ss_100C_1v60
     - 21
     - 11.5
     - 8.5
   * - ff_n40C_1v95
     - 17
     - 3.5
     - 4.0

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

``make reference CORNER=... RESULTS=read.json`` commits the file to ``reference/CORNER/``.
``make characterize-sample`` then writes the library from the committed tables once it has done three checks:

* the fingerprint of the committed file matches the decks and the cut of the build,
* each table is the worst of its cases,
* the first piece (at most 100 ns) of the chain, run again at ``SAMPLE_SLEWS``, gives every arc value within the
  bound of the step study (1 % or 2 ps) of the committed one.

CI does that at 0.04 ns at every corner, because the decks of the whole grid take about 25,000 s of processor time
over the three corners (`Budgets <../budgets.rst>`__).
