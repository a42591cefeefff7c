Running a characterisation
==========================

``make characterize`` runs the ``drat`` command for one macro at one corner. You can call it directly:

.. code-block:: sh

   .venv/bin/drat characterize --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v80

A missing kit path, an unknown macro or corner, a garbled header, an ngspice error or a missing measurement
ends the command with an error that names the cause (and the run folder), and no Liberty is written. Run folders
are kept under ``build/CORNER/runs/`` with the deck and ngspice's log.

Run times
---------

The read tables run five decks, one a clock slew, of about 200 ns at tt, 420 ns at ss and 130 ns at ff. With
the fifteen decks of the three corners sharing 8 cores, the read stage took 2,367 s at ff and 3,863 s at ss.
Alone on 8 cores, the setup and hold search at tt took 781 s and the capacitance 83 s. These figures are from
`Budgets <../budgets.rst>`__.

Cores and decks
---------------

Each measurement splits its work into a fixed number of decks, which is a constant of the code:

* the read grid into one deck a clock slew (chapter `Read tables <read_tables.rst>`__),
* the input pins into one capacitance deck,
* each step of the setup and hold search into four decks for the setup probes and four for the hold probes
  (``DECKS_PER_CHECK`` in ``drat/constraints.py``, part of the search's fingerprint).

The number of workers is the smaller of the cores that the process may use and the free memory over the peak of
one run. It decides only how many decks run at once, with one run folder a worker and one thread a run. A machine
with 8 cores and CI with 2 therefore write the same decks.

Benchmark
---------

Two commands time the flow:

.. code-block:: sh

   python scripts/benchmark.py corner --cores 8 --build DIR
   python scripts/benchmark.py sample --cores 2 --build DIR

The first times ``make characterize`` of one corner stage by stage, and the second times CI's characterisation
of the three corners. Each prints the time of every stage and the peak memory of its largest run, and writes
them to ``DIR/benchmark-KIND.json``. The figures of the last runs are in `Budgets <../budgets.rst>`__.
