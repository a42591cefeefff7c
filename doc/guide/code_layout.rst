Code layout
===========

Floors
------

The package ``drat/`` is built in floors, and a module imports only modules on lower floors. The helpers of the
first floor may import each other, without a loop. ``tests/test_layout.py`` holds the floor of every module. It
fails on an import that runs up or sideways, on an import inside a function and on a module that has no floor.

.. list-table:: Floors of the drat package
   :header-rows: 1
   :widths: 8 30 62

   * - floor
     - modules
     - content
   * - 1
     - ``kit``, ``header``, ``netlist``, ``compile``, ``cut``, ``stimulus``, ``chain``, ``ngspice``, ``search``,
       ``table``, ``numerics``, ``liberty``, ``measure``, ``reference``, ``sample``, ``pending``
     - readers of the kit, the compiler and cutter, the read stimulus, the read chains of both ports and the
       cases they hold, the batch runner, the bisection, NLDM tables, the transient settings, the Liberty writer
       and reader, level checks, fingerprints of decks and netlists, the written library against its sample, and
       the reader of the pending list
   * - 2
     - ``macro``, ``limits``, ``kit_check``
     - the macro at a corner (``Macro``): kit, corner, headers, read grid, netlists and the read cut, kept rows,
       column maps, pin nodes, the instance line, storage lines and holds, and deck text from a template in
       ``drat/decks/``. ``limits`` holds each input's ``max_transition`` of a written library within the tables
       that its slew indexes, and ``kit_check`` holds a written library to the kit's shipped tables
   * - 3
     - ``capture``
     - the capture cut, its stimulus and the judgement of one probe
   * - 4
     - ``constraints``
     - the setup and hold grid of a corner, the search's fingerprint and results (``constraints.json``) and the
       Liberty arcs made from them
   * - 5
     - ``read_arcs``, ``capacitance``, ``setup_hold``, ``constraint_replay``, ``behaviour``, ``step_study``,
       ``history``, ``report``
     - one module a measurement or check: read arcs over the read histories, input capacitance, the
       setup and hold search, the constraint replay, the read-behaviour runs, the step study and the
       read-history study, and the kit comparison report
   * - 6
     - ``replay``, ``capacitance_study``, ``chain_study``
     - ``replay`` is the read replay (the stages of the cut against the full macro, and the case replay of the
       full macro under the rule of the read tables). ``capacitance_study`` is the step study of the capacitance
       deck, and ``chain_study`` the step study of the read tables' chain decks
   * - 7
     - ``flow``, ``capture_study``
     - ``flow`` runs the measurements of a corner in order, writes its Liberty and ``characterize.json``, and
       gives ``drat reference`` its fingerprints. ``capture_study`` is the step study of the capture decks, and
       it also writes ``doc/capture_study.rst`` from the reports of the capture and capacitance studies
   * - 8
     - ``cli``
     - the ``drat`` command

``reference`` computes and checks digests of the texts and files that it is handed and copies committed results,
and it imports no measurement. A new measurement imports ``macro`` and the helpers, and ``flow`` runs it.

Netlist reader
--------------

The macro netlist is read by DRAT's own reader (``drat/netlist.py``), because the editor of spicelib refuses the
kit's macro files, which end without ``.end``, and DRAT needs the hierarchy flattened with bracketed pin names
kept. spicelib is installed for reading ngspice raw files while you inspect a run. The shipped Liberty header is
read with liberty-parser.
