Read behaviour and history
==========================

When ``dout`` is valid
----------------------

The ``dout`` of a port rises to the read word after the clock's falling edge and returns to 0 after the next
rising edge. The word is therefore valid from the access time after the fall until the release time after the
following rise. The release arc is measured with the port selected in the cycle that the rising edge starts,
and the written arc carries ``when : "!csb0"`` (``!csb1`` on port 1). The opening comment of the library names
the earlier and later cycles that both arcs stand for.

In a deselected cycle that follows a read, ``dout`` of port 0 falls only to about 0.68 V and stays there, on the
full macro as on the read cut. That is no valid logic level, so you must not sample ``dout0`` in a deselected
cycle. Port 1 returns to 0 V. Both runs change the column select in the deselected cycle. Where the deselected
cycle keeps the address of the read before it, both ports hold the read word at the full supply to the end of the
high phase of that cycle (read-history study, read cut, every corner).

The runs are in the report `Read behaviour of sky130_sram_1kbyte_1rw1r_32x256_8 <../read_behaviour.rst>`__,
which ``make behaviour`` reproduces after ``make characterize``. The tables of events are then written into the
report by the command below, which takes a full and a cut file for each corner and leaves the prose as it is:

.. code-block:: sh

   python -m drat.behaviour doc/read_behaviour.rst build/CORNER/behaviour/full.json build/CORNER/behaviour/cut.json

Read history
------------

The access and the release of a read depend on the cycles around it. ``drat history`` reads each word after
every kind of earlier cycle and releases it into every kind of later cycle, and the read tables carry the cases
that it finds (chapter `Read tables <read_tables.rst>`__).

.. list-table:: Cycles of the read-history study
   :header-rows: 1

   * - earlier cycle (access)
     - later cycle (release)
   * - a read of the same word
     - a read of the same word
   * - a read of the other word of the row
     - a read of the other word
   * - a read of the other kept row through the same column, holding the opposite level
     - a read of the other kept row through the same column
   * - a read of the other kept row through the other column, holding the same level
     - a read of the other kept row through the other column
   * - a write of the same word, or of the other word
     - a write of the same word, or of the other word
   * - a deselected cycle
     - a deselected cycle

Run the study at a corner and write its report with:

.. code-block:: sh

   make history CORNER=ff_n40C_1v95
   python -m drat.history build/*/history/*.json doc/read_history.rst

``drat history --netlist cut`` runs one chain of 27 cycles at each clock slew of the grid, with every load of the
grid on pairs of ``dout`` bits. It also runs three short chains at the full macro's point (0.02 ns, and 0.004,
0.015 and 0.06 pF). ``drat history --netlist full`` runs those three chains on the full macro, which takes about
1.5 to 2.3 hours of one core each. ``--decks grid|point`` runs one set, and ``--deck N`` runs one deck.

The study stores the inverse of port 0's pattern in the kept row of port 1, so each port finds both levels in the
cells of its own columns in the other kept row, and every case runs on the read cut. Moving the address of a port
to the other kept row turns on folded decoder devices (chapter `The read cut <read_cut.rst>`__), whose current
flows between tied rails. The point decks run the same chains on both netlists, so the report shows each case of
the cut beside the full macro.

A value that crosses no threshold, or crosses it past the next clock edge, is reported as not decided and never
as a number. The decks of the study keep the 10 ns period with the clock high for 5 ns that they ran at. The
results are in the report `Read history <../read_history.rst>`__.
