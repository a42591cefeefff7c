Budgets
=======

The figures below were measured on this machine from 2026-12-22 to 2026-12-24 with ngspice 45, one thread
a run. Where a row says that the machine was shared, other runs used the remaining cores, and the time is
longer than on an idle machine. The peak memory of a run is the largest resident set that ``wait4`` reports for the ngspice
process. Linux counts in it the pages that the child shares with its parent between the fork and the
exec, so the figure depends on the process that starts the run and is an upper bound: decks of the
folded read cut show 145 MB when started by a short script and 228 MB when started by ``drat
characterize``.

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
   * - compiled full macro, load, operating point with 16,642 storage holds and a 20 ps transient
     - 94 s wall, 581 MB peak (84 s and 561 MB without the holds)
     - probe decks cut from the kit-point deck, ``ngspice`` under ``/usr/bin/time -v``
   * - compiled full macro, one 65 ns replay deck (two measured cycles, 0.05 ns step limit, two idle cycles)
     - 1,526 s and 1,507 s, 568 MB each
     - ``drat replay --netlist full`` (run folders ``replay0`` and ``replay1``), 2026-12-22, with up to eight
       runs sharing the machine
   * - compiled full macro, the replay deck of four measured cycles (57 ns, no idle cycle)
     - 1,693 s, 569 MB
     - CI on commit "Setup and hold brackets a check ...", 2026-12-23, machine shared
   * - compiled full macro, one 55 ns deck at a kit grid point
     - 1,229 s, 568 MB
     - ``drat replay --netlist full --kit-point`` (run folder ``kit0``)
   * - compiled full macro, one 60 ns behaviour deck with the read path saved
     - 1,405 s, 568 MB (1,425 s with the doubled X1000 length)
     - ``drat behaviour --netlist full`` (run folder ``behaviour/full``)
   * - read cut, the same behaviour deck
     - 146 s, 148 MB
     - ``drat behaviour --netlist cut``
   * - read cut, the same replay deck
     - 173 s, 154 MB
     - CI on commit "Setup and hold brackets a check ...", 2026-12-23, machine shared
   * - read cut, characterisation at tt (two decks of 47 ns and 37 ns, no idle cycle)
     - 182 s and 142 s, 154 MB each
     - ``make characterize``, 2026-12-23 (run folders ``read0`` and ``read1``)
   * - read cut, capacitance of 57 input pins in one 7.6 ns deck (0.01 ns step limit, the step before the capacitance study)
     - 120 s, 141 MB
     - ``drat capacitance`` (run folder ``deck0``)
   * - sign-off run on the read cut (8 items: liberty 6, logic 1, arcs 1)
     - 80 s
     - .ci/run on a clean clone, 2026-12-22
   * - capture cut, device lines
     - 1,624 (55 registers of 22 devices, 24 clock-buffer devices, 390 load devices)
     - ``drat constraints``
   * - capture cut, settled clock-to-Q deck (10 slots at a 10 ns period, or 6 at 4 ns)
     - 46 s at the full grid, 19 s at the kit's indices, 202 MB and 164 MB
     - ``make characterize`` and CI, 2026-12-23
   * - capture cut, one search call (a setup deck and a hold deck, every register, both edges, every grid
       point)
     - about 180 s for two decks of 50 slots (full grid), about 150 s for two decks of 18 slots (kit's
       indices, machine shared)
     - run folders ``capture/deck*`` of the same runs
   * - setup and hold search, full grid
     - 9 calls, 19 runs, 1,894 s with two decks at a time
     - ``make characterize``, 2026-12-23
   * - setup and hold search, the kit's indices
     - 9 calls, 19 runs, 1,380 s
     - CI on commit "Setup and hold brackets a check ...", 2026-12-23, machine shared
   * - compiled full macro, constraint replay deck (six 4 ns cycles)
     - 1,273 s, 548 MB
     - CI on commit "Setup and hold brackets a check ...", 2026-12-23, machine shared
   * - compiled full macro, the replay deck of four measured cycles ending at the rising edge after the last
       measured one (62 ns), at tt, ss and ff
     - 1,819 s, 1,891 s and 4,470 s, 569 MB each
     - ``make replay-full`` at each corner, 2026-12-23, with five to eleven runs sharing the machine's eight
       cores (run folders ``replay/full/replay0``, committed as ``reference/CORNER/full.json``)
   * - compiled full macro and read cut, the behaviour deck at ss and ff
     - 814 s and 94 s at ss, 1,872 s and 199 s at ff, 568 MB and 154 MB
     - ``make behaviour`` at each corner, 2026-12-23, machine shared
   * - read cut, characterisation decks at ss and ff (52 ns and 42 ns)
     - 243 s and 262 s at ss, 757 s and 817 s at ff, 154 MB each
     - ``make characterize-rest`` at each corner, 2026-12-23, machine shared (run folders ``read0`` and
       ``read1``)
   * - read cut and capture cut, device lines at ss and ff
     - 11,256 and 1,624, as at tt (one netlist, the corner's cards)
     - ``drat cut`` and ``drat constraints`` at each corner
   * - setup and hold search at ss, kit's indices (1.024 ns brackets)
     - 10 calls, 21 runs, 771 s with two decks at a time (1,446 s of run time added up), 165 MB
     - ``make constraints CORNER=ss_100C_1v60 CONSTRAINT_GRID=kit``, 2026-12-23, machine shared
   * - setup and hold search at ss, full grid
     - stopped at its end check after 2,473 s (0.512 ns brackets) and after 2,493 s (1.024 ns brackets)
     - ``make constraints CORNER=ss_100C_1v60``, 2026-12-23, machine shared
   * - setup and hold search at ff, full grid (1.024 ns brackets)
     - 10 calls, 21 runs, 2,963 s with two decks at a time (5,579 s of run time added up), 165 MB
     - ``make constraints CORNER=ff_n40C_1v95``, 2026-12-23, machine shared
   * - fingerprints of a corner's full-macro and cut decks, written again without a run
     - 10 s
     - ``Replay.current_fingerprints`` at ss
   * - CI on a clean clone, two cores, with six of the machine's eight cores busy
     - install 31 s, test 30 s, characterize 2,105 s, replay 175 s, sign-off 475 s (liberty 6 items, logic 1,
       arcs 1, faults 1 in 390 s), replay check 0 s, 2,816 s in all
     - CI on commit "Setup and hold brackets a check ...", 2026-12-23
   * - read cut, characterisation decks at the chosen step settings (gear, 0.0075 ns at tt and ff, 0.01 ns
       at ss; 52 ns and 42 ns)
     - processor time 594 s and 477 s at tt, 589 s and 469 s at ss, 851 s and 709 s at ff, 148 MB each
     - ``make characterize-rest`` at each corner, 2026-12-23, with up to eleven runs sharing the machine's
       eight cores (run folders ``read0`` and ``read1``)
   * - read cut, the replay deck at the chosen step settings (62 ns)
     - processor time 678 s at tt, 558 s at ss, 686 s at ff, 148 MB
     - ``make replay-cut`` at each corner, 2026-12-23, machine shared (run folder ``replay/cut/replay0``)
   * - compiled full macro, the replay deck of four measured cycles (62 ns) at the chosen step settings
     - processor time 6,829 s at tt, 5,498 s at ss, 7,047 s at ff, 573 MB
     - ``make replay-full`` at each corner, 2026-12-23, with up to eleven runs sharing the machine's eight
       cores (run folders ``replay/full/replay0``, committed as ``reference/CORNER/full.json``)
   * - compiled full macro, one 55 ns deck at a kit grid point, at the tt step setting
     - 3,373 s, 570 MB
     - ``drat replay --netlist full --kit-point`` (run folder ``kit0``), 2026-12-23 and 2026-12-24, with eight
       runs sharing
       the machine's eight cores
   * - compiled full macro and read cut, the behaviour deck at each corner's step setting
     - 3,199 s and 348 s at tt, 2,618 s and 272 s at ss, 3,318 s and 358 s at ff, 570 MB and 148 MB; with
       the doubled X1000 length at tt, 2,927 s and 331 s
     - ``drat behaviour`` at each corner, 2026-12-23 and 2026-12-24, with eight runs sharing the machine's
       eight cores
   * - read cut with the doubled X1000 length, the replay deck at each corner's step setting
     - 671 s at tt, 563 s at ss, 672 s at ff, 154 MB
     - ``make stage-replay`` in a patched copy at each corner, 2026-12-23 and 2026-12-24, machine shared
   * - CI on a clean clone at the step settings of ``drat/numerics.py``, three corners, pinned to two cores,
       with the machine's other six cores busy with six full-macro and cut runs
     - install 26 s, test 31 s, characterize 3,768 s (read decks of the three corners, each beside the
       previous corner's cut replay deck), replay and sign-off 1,481 s (sign-off's fault entry 1,251 s),
       replay check 21 s, 5,327 s in all: over CI's 60 minutes
     - CI on commit "Pending row for the capture and capacitance decks ...", 2026-12-23 and 2026-12-24
   * - read cut, the step study deck (52 ns) at each setting of the study
     - processor time 199 s (0.05 ns) to 940 s (0.005 ns) at tt, 187 s to 978 s at ss, 455 s to 951 s at ff,
       148 MB
     - ``drat step-study`` at each corner, 2026-12-23, machine shared (``doc/step_study.rst``)
   * - read cut with the row decoders and word-line drivers of the unkept rows folded, device lines
     - 7,824 (264 cells kept whole, 8,316 cells and the 3,528 devices of 252 row decoders and word-line
       drivers folded into 498 merged lines), at every corner
     - ``drat cut``, 2026-12-24
   * - folded read cut, characterisation decks at the chosen step settings (52 ns and 42 ns)
     - processor time 430 s and 351 s at tt, 360 s and 297 s at ss, 574 s and 466 s at ff
     - ``ReadArcs.run`` at each corner, 2026-12-24, with up to eleven runs sharing the machine's eight cores
       (run folders ``read0`` and ``read1``)
   * - folded read cut, capacitance deck and the replay deck (62 ns)
     - capacitance 84 s at tt, 100 s at ss, 194 s at ff; replay deck processor time 551 s at tt, 495 s at
       ss, 559 s at ff
     - ``capacitance.measure`` and ``drat replay --netlist cut`` at each corner, 2026-12-24, machine shared
   * - folded read cut, one read deck of one measured read (read-back cycle, measured cycle, one tail
       cycle, 32 ns; 0.04 ns clock slew, 0.0138 pF)
     - processor time 322 s at tt, 289 s at ss, 424 s at ff, 145 MB; at ff the operating point alone
       (the same deck with a 20 ps transient) takes 150 s, because ngspice falls back to gmin stepping
     - one deck at each corner on one core each, 2026-12-24, with up to eight runs sharing the machine's
       eight cores
   * - folded read cut at tt, the five clock slews in one deck (72 ns)
     - 699 s, processor time 642 s, 146 MB (the two-deck split: 430 s and 351 s)
     - one deck, 2026-12-24, machine shared (run folder ``runs/unsplit``)
   * - setup and hold search with four decks a check (eight decks a step) on six workers
     - tt, kit's indices: 10 calls, 81 runs, 660 s (2,322 s of processor time added up); ss, kit's
       indices: 536 s (2,168 s); ff, full grid: 1,982 s (6,951 s); 158 MB a run
     - ``drat constraints`` at each corner, 2026-12-24, with up to eleven runs sharing the machine's eight
       cores, committed as ``reference/CORNER/constraints.json``
   * - ``make characterize`` of one corner on 8 workers, tt, full constraint grid
     - 1,226 s in all: cut 7 s, read arcs 354 s (two decks, so six cores idle), capacitance 83 s, setup and
       hold 781 s (10 calls, 81 runs), library 0 s; 228 MB the largest run. The target of one corner in
       10 minutes is not met
     - ``python scripts/benchmark.py corner --cores 8``, 2026-12-24, with one full-macro run sharing the
       machine's eight cores
   * - folded read cut against the cut with the row gates whole (bound 0.5 % or 1 ps)
     - tables (280 values a corner) and capacitances (57 pins) within the bound at every corner: largest
       table change +1.14 ps at tt, +1.58 ps at ss, +0.96 ps at ff (dout0 access), capacitance within
       0.002 %; replay-deck values (656 a corner) within the bound, largest +1.15 ps at tt, +1.46 ps at ss
       (word line and access), +0.95 ps at ff
     - the folded runs of the rows above against CI on the commit "One macro-at-a-corner module ...",
       2026-12-24
   * - compiled full macro, the constraint replay deck at ff on the split search (six 4 ns cycles)
     - 3,945 s, processor time 3,870 s, 548 MB; 110 plus probes captured and 110 minus probes failed
     - ``drat constraint-replay`` at ff, 2026-12-24, machine shared, committed as
       ``reference/ff_n40C_1v95/constraint.json``
   * - CI's characterisation of the three corners on 2 workers (committed searches placed, read arcs and
       capacitance at each corner, the cut's replay deck of each corner beside the next corner)
     - 2,460 s in all: read arcs 364 s at tt, 411 s at ss, 811 s at ff; capacitance 78 s, 81 s, 176 s; cut
       7 s to 15 s; cut replay decks 688 s, 670 s, 493 s; 228 MB the largest run. The target of CI within
       30 minutes on 2 cores is not met by this stage alone
     - ``python scripts/benchmark.py sample --cores 2``, 2026-12-24, beside CI on two other cores
   * - CI on a clean clone, three corners, pinned to two cores, with the characterisation benchmark on two
       other cores
     - install 30 s, test 54 s (744 passed, 4 expected failures), characterize 2,108 s, replay and sign-off
       1,124 s (sign-off's fault entry 957 s), replay check 32 s, 3,348 s in all: within CI's 60 minutes
     - CI on commit "Constraint replay at ff on the split search ...", 2026-12-24
   * - read-history study, read cut, one grid deck (27 cycles, 272 ns, one clock slew, eight loads)
     - 1,742 s to 2,324 s wall, processor time 1,692 s to 2,301 s (tt 2,105 to 2,301 s, ss 1,692 to
       1,900 s, ff 2,065 to 2,276 s), 149 MB; five decks a corner
     - ``drat history --netlist cut --decks grid --deck N`` at each corner, 2026-12-24, with eight to ten
       runs sharing the machine's eight cores
   * - read-history study, read cut, the full macro's point decks (5, 5 and 7 cycles)
     - 403 s to 635 s wall, processor time 362 s to 582 s, 152 MB
     - ``drat history --netlist cut --decks point`` at each corner, 2026-12-24, nine runs on eight cores
   * - read-history study, compiled full macro, the point decks (52, 52 and 72 ns)
     - tt 6,961, 6,911 and 8,849 s wall (processor 5,978, 5,902 and 7,894 s); ss 5,916, 5,300 and
       7,577 s (4,943, 5,221 and 6,633 s); ff 6,907, 6,979 and 9,049 s (5,958, 6,037 and 8,065 s);
       574 MB
     - ``drat history --netlist full --decks point --deck N`` at each corner, 2026-12-24, with eight to
       ten runs sharing the machine's eight cores
   * - CI on a clean clone, three corners, unpinned, with eight read-history runs sharing the machine's
       eight cores
     - install 50 s, test 59 s (787 passed, 4 expected failures), characterize 2,322 s, replay and
       sign-off 1,153 s (sign-off's fault entry 1,046 s), replay check 31 s, 3,615 s in all
     - CI on commit "ff dout0 read arcs left out ...", 2026-12-24

   * - read cut at ff, one 42 ns history deck, with ngspice's own operating point and with
       ``.option gminsteps=0``
     - 320 s and 345 s wall, on two otherwise idle cores: source stepping saved nothing on this deck
     - probe copies of ``history/cut/grid2`` cut to 42 ns, 2026-12-25
   * - read cut at tt, the stage replay deck stopped after its first measured cycle (42 ns), for the
       fault entry
     - 249 s with the sense-amplifier fault patched in, with seventeen runs sharing the machine's eight
       cores; its stages agree with the full macro's first cycle within 1.3 ps unpatched, and the patched
       cut fails 10 of 32 sense-to-dout points (worst +13.9 ps on 0.164 ns)
     - ``make stage-replay`` in a patched and an unpatched copy, 2026-12-25
   * - read cut, the read tables' chain decks (one a clock slew, five a corner; 17 tokens at 7.5 ns at
       ff, 129.5 ns; 21 tokens at 20 ns at ss, 422 ns)
     - processor time 1,204 to 1,227 s a deck at ff and 2,306 to 2,377 s at ss; wall 2,332 to 2,366 s at
       ff and 3,781 to 3,862 s at ss with fifteen runs sharing the machine's eight cores; 229 MB
     - ``drat characterize --reuse-constraints`` at each corner, 2026-12-25 (run folders
       ``runs/read0`` to ``runs/read4``, committed as ``reference/CORNER/read.json``)
   * - read cut at ff, CI's sample: the first 13 tokens of the 0.04 ns chain (99.5 ns)
     - 877 s wall with eleven runs sharing the machine's eight cores; its 992 arc values equal the
       committed deck's within 0.0001 ps
     - ``make characterize-sample`` in a copy of the repository, 2026-12-25
   * - read cut at tt, the read tables' chain decks (17 tokens at 12 ns, 206 ns)
     - processor time 1,491 to 1,551 s a deck, 228 MB, with the five decks and up to three other runs on
       the machine's eight cores
     - ``drat characterize --reuse-constraints`` at tt, 2026-12-25 (committed as
       ``reference/tt_025C_1v80/read.json``)
   * - read cut at ff and tt, the read tables' every-case chain decks (33 cycles of 7.5 ns at ff and of
       12 ns at tt)
     - processor time 2,087 to 2,137 s a deck at ff and 2,840 to 2,912 s at tt, with twenty to
       twenty-seven runs sharing the machine's eight cores
     - ``drat characterize --reuse-constraints`` at ff and tt in a copy of the repository, 2026-12-25
       (committed as ``reference/CORNER/read.json`` after ``drat rebuild-read``)
   * - read cut at ff and tt, the chain study's reference decks of the every-case chain
     - processor time at ff 3,205 s (0.004 ns) and 3,484 s (its check) at 0.04 ns, 3,063 s (0.005 ns) and
       3,312 s (its check) at 2.0 ns; at tt 4,563 s, 4,755 s, 4,171 s and 4,438 s; the 0.005 ns runs at
       0.04 ns stopped at 20.5 ns (ff) and 26.0 ns (tt)
     - ``drat chain-study --deck ...`` at ff and tt, 2026-12-25 (``reference/CORNER/chain_study``)
   * - CI on a clean clone, three corners, pinned to two cores while four other cores ran ss's chain study
       candidates
     - install 24 s, test 72 s (973 passed, 5 expected failures), characterize 1,754 s (the samples of tt and
       ss ended after 1,582 s, ff's after 1,754 s), replay and sign-off 511 s, replay check 18 s, sample
       check 2 s, 2,381 s in all
     - CI on commit "Budgets wording" (2d790ec), 2026-12-25
   * - CI on a clean clone, three corners, pinned to two cores with the machine otherwise idle
     - install 34 s, test 57 s (834 passed, 6 expected failures), characterize 2,103 s (every corner's
       sample, capacitance and cut replay deck side by side: samples 1,829 s at tt, 1,309 s at ss,
       1,875 s at ff; cut replay decks 1,523 s, 1,237 s, 1,540 s; capacitance 100 s at tt, 379 s at ss, 175 s at ff),
       replay and sign-off 559 s (sign-off's fault entry 450 s), replay check 24 s, 2,777 s in all
     - CI on commit "Read tables of tt over the carried cases committed ...", 2026-12-25
   * - CI on a clean clone, three corners, pinned to two cores while the other six ran the every-case read
       tables, the chain study and ss probes
     - install 39 s, test 64 s (951 passed, 6 expected failures), characterize 2,095 s (samples 1,729 s at
       tt, 1,300 s at ss, 1,828 s at ff; cut replay decks 1,479 s, 1,226 s, 1,491 s; capacitance 148 s at
       tt, 284 s at ss, 208 s at ff), replay and sign-off 655 s (sign-off's fault entry 530 s), replay check
       27 s, sample check 3 s, 2,883 s in all; it failed at its sample check alone, because ``lib/`` still
       held the samples of an earlier commit, and its libraries became the committed samples
     - CI on commit "A wildcard pending key is named in a library comment ...", 2026-12-25
   * - compiled full macro, the constraint replay's probe decks (one a probe set, 8 ns at the 4 ns period)
     - processor time 306 to 382 s a deck at tt, 297 to 327 s at ss, 1,031 to 1,139 s at ff, 547 MB, with
       up to eleven other runs sharing the machine's eight cores
     - ``drat constraint-replay`` at each corner, 2026-12-26 (committed as
       ``reference/CORNER/constraint_SET.json``)
   * - read cut at ss, the chain study's decks of the every-case chain (33 tokens at 20 ns, 662 ns)
     - processor time 6,607 s (0.004 ns) and 6,837 s (its check) at 0.04 ns, 5,423 s (0.005 ns) and 5,741 s
       (its check) at 2.0 ns, 3,723 s and 3,821 s (gear 0.0075 ns), with eleven to fourteen runs sharing the
       machine's eight cores
     - ``drat chain-study --deck ...`` at ss, 2026-12-26 (``reference/ss_100C_1v60/chain_study``)
   * - read cut at ss, the read tables' chain decks at gear 0.0075 ns with ``reltol`` 1e-4 (five a corner)
     - processor time 3,918 to 4,139 s a deck, wall 4,001 to 4,226 s, 235 MB, with eight to fourteen runs
       sharing the machine's eight cores; at gear 0.01 ns with ``reltol`` 1e-4 the decks at 0.00125 to 0.3 ns
       took 4,239 to 4,360 s wall and the 2.0 ns deck stopped at its stop time, and at gear 0.0075 ns the 0.3 ns
       deck stopped at 21.79 ns after about 120 s
     - ``drat characterize --reuse-constraints`` at ss, 2026-12-26 (committed as
       ``reference/ss_100C_1v60/read.json``)
   * - compiled full macro at ss, the replay deck of four measured cycles (62 ns) at gear 0.0075 ns with
       ``reltol`` 1e-4
     - 7,135 s, processor time 6,835 s, 573 MB, with eight to fourteen runs sharing the machine's eight cores
     - ``drat replay --netlist full`` at ss, 2026-12-26 (committed as ``reference/ss_100C_1v60/full.json``)
