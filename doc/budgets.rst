Budgets
=======

The figures below were measured on this machine on 2026-12-22 with ngspice 45, one thread a run.

.. list-table::
   :header-rows: 1

   * - item
     - figure
     - run
   * - kit devices of sky130_sram_1kbyte_1rw1r_32x256_8
     - 143,910
     - ``Netlist.count`` on the kit netlist
   * - distinct devices (model and instance parameters) per macro
     - 22, 22, 22 and 26, compiled to 21 cards each
     - ``tests/test_compile.py``
   * - compiled full macro, load and 1 ps transient at tt, KLU
     - 80 s wall (load 8.1 s, operating point and transient 72 s), 593 MB peak
     - ``ngspice -b`` on a deck with the kit section, the cards and the compiled netlist
   * - read cut, device lines
     - 11,256 (264 cells kept whole, 8,316 folded into 402 merged lines)
     - ``drat characterize``
   * - read cut, one 18 ns read deck (4 ns period, one measured cycle), 0.05 ns step limit
     - 89 s, 142 MB
     - probe deck on the cut
   * - read cut, characterisation at tt (two decks of 85 ns and 75 ns in parallel)
     - 224 s and 194 s, 184 MB each
     - ``drat characterize`` (run folders ``read0`` and ``read1``)
   * - compiled full macro, load, operating point with 16,642 storage holds and a 20 ps transient
     - 94 s wall, 581 MB peak (84 s and 561 MB without the holds)
     - probe decks cut from the kit-point deck, ``ngspice`` under ``/usr/bin/time -v``
   * - compiled full macro, one 65 ns replay deck (two measured cycles, 0.05 ns step limit)
     - 1,526 s and 1,507 s, 568 MB each
     - ``drat replay --netlist full`` (run folders ``replay0`` and ``replay1``), with up to eight runs
       sharing the machine
   * - compiled full macro, one 55 ns deck at a kit grid point
     - 1,229 s, 568 MB
     - ``drat replay --netlist full --kit-point`` (run folder ``kit0``)
   * - compiled full macro, one 60 ns behaviour deck with the read path saved
     - 1,405 s, 568 MB (1,425 s with the doubled X1000 length)
     - ``drat behaviour --netlist full`` (run folder ``behaviour/full``)
   * - read cut, the same behaviour deck
     - 146 s, 148 MB
     - ``drat behaviour --netlist cut``
   * - read cut, the same two replay decks
     - 165 s and 164 s, 152 MB each
     - ``drat replay --netlist cut``
   * - read cut, capacitance of 57 input pins in one 7.6 ns deck (0.01 ns step limit)
     - 120 s, 141 MB
     - ``drat capacitance`` (run folder ``deck0``)
   * - sign-off run on the read cut (8 items: liberty 6, logic 1, arcs 1)
     - 80 s
     - .ci/run on a clean clone, 2026-12-22
