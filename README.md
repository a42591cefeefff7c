# DRAT

DRAT (Data-Read Access Timing) characterises the sky130 SRAM macros of the kit with ngspice and writes one Liberty file per corner for each macro, which OpenSTA and Yosys read. You give it a macro and a corner. It reads the kit's transistor netlist, compiles the kit's devices onto shared model cards, cuts a read-path netlist from the macro, simulates it and writes the Liberty under `build/lib/CORNER/MACRO__CORNER.lib`.

## Set-up

On a fresh machine, from the repository's root:

```
make characterize
make test
```

The first command writes the Liberty of `sky130_sram_1kbyte_1rw1r_32x256_8` at `tt_025C_1v80`, with the setup and hold tables on their full grid. The read tables run five decks, one a clock slew, of about 200 ns at tt, 420 ns at ss and 130 ns at ff. With the three corners' fifteen decks sharing 8 cores, the read stage took 2,367 s at ff and 3,863 s at ss; alone on 8 cores, the setup and hold search at tt took 781 s and the capacitance 83 s (`doc/budgets.rst`). The second runs the tests. Both create the virtual environment `.venv` on first use. `make characterize CORNER=ss_100C_1v60` and `make characterize CORNER=ff_n40C_1v95` write the slow and fast corners.

## Corners

| corner | models section | VDD (V) | temperature (C) | paired cell library |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 | 25 | sky130_fd_sc_hd__tt_025C_1v80 |
| ss_100C_1v60 | ss | 1.60 | 100 | sky130_fd_sc_hd__ss_100C_1v60 |
| ff_n40C_1v95 | ff | 1.95 | -40 | sky130_fd_sc_hd__ff_n40C_1v95 |

The grid's last clock slew is converted at each corner from that corner's `sky130_fd_sc_hd` header. `lib/` holds the library of each corner as `make characterize` wrote it, with the command in its first comment. The kit ships this macro's Liberty at tt alone, so at ss and ff nothing is compared with the kit (`doc/kit_comparison.rst`), and the replay against the full macro judges the arcs there.

## Tools the project needs

| tool | use |
| --- | --- |
| ngspice (45) | every simulation, one thread a run |
| the sky130A kit under `$PDK_ROOT` | macro netlists, device models, shipped Liberty headers, `sky130_fd_sc_hd` corner names |
| `signoff` | the project's sign-off (`signoff run signoff/drat.toml`) |
| OpenSTA (`sta`), Yosys | read the written Liberty inside sign-off and in the tests |
| Python 3.11 with numpy, scipy, liberty-parser, spicelib, pytest | installed by the Makefile |

Only SIGNOFF PASS from `signoff run signoff/drat.toml` is signed off. SIGNOFF OPEN means that every failing item stands on the pending list `signoff/pending`, and no release is cut while that list holds a row.

The macro netlist is read by DRAT's own reader (`drat/netlist.py`), because spicelib's editor refuses the kit's macro files, which end without `.end`, and DRAT needs the hierarchy flattened with bracketed pin names kept. spicelib is installed for reading ngspice raw files while you inspect a run. The shipped Liberty header is read with liberty-parser.

## Running a characterisation

```
.venv/bin/drat characterize --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v80
```

A missing kit path, an unknown macro or corner, a garbled header, an ngspice error or a missing measurement ends the command with an error that names the cause (and the run folder), and no Liberty is written. Run folders are kept under `build/CORNER/runs/` with the deck and ngspice's log.

Arcs whose model misses a bound are listed in `signoff/pending` under keys of the form `arc:MACRO/CORNER/PIN/TIMING_TYPE`, and the writer leaves them out of the library. The two read arcs of a `dout` pin are written together or not at all, so that STA never sees the release of a read without its access.

## What the library states

The cell's `area` is the product of the LEF's `SIZE`, with every decimal of the LEF kept (190712.55 square microns for the first macro). The library states the defaults that OpenSTA reads for a pin that has no value of its own, although every pin that DRAT writes has its own:

| attribute | value |
| --- | --- |
| `default_max_transition` | the smallest `max_transition` of any input pin, so a pin without one is held to the slews that every table covers |
| `default_input_pin_cap`, `default_inout_pin_cap` | the largest measured input capacitance (the macro has no inout pin) |
| `default_output_pin_cap` | 0, because the access tables were measured with the load outside `dout`, so `dout`'s own capacitance lies inside them |
| `default_fanout_load` | 1, each input counting as one load |

`default_max_fanout` is not written, because `dout`'s limit is its `max_capacitance`, the last load of the access tables, and no run gives a fanout count. The wire-load defaults do not apply to a macro's library, the intrinsic delay and pin resistance defaults belong to the linear delay model and not to `table_lookup`, and no OCV derating is characterised. A setup or hold value within half the search's 1 ps resolution of zero is written as 0, because every probe time lies on a whole-picosecond lattice and what remains is rounding.

## The read cut

The read cut keeps whole what switches in a read of the kept rows (127 on port 0 and 0 on port 1): the control logic, clock drivers, registers, predecoders, precharge, column multiplexers, sense amplifiers, write drivers, the dummy rows on the replica word lines, and the cells, row decoders and word-line drivers of the kept rows. Every other bit cell is folded onto the supplies at its stored level, as is the row decoder and word-line driver of every other row on both ports. A folded gate keeps loading the nets that switch, because each device whose gate sits on a predecode line or on `wl_en` stays on that net. Its other nets are tied to the level that they hold while each port reads its kept row, found by a switch-level pass over the port's address decoder, which must select the kept row alone. Devices of one model, size and terminal nets are then merged into one line. The cut of the first macro holds 7,824 device lines (11,256 with the row gates whole). Its tables, stages and capacitances lie within 0.5 % or 1 ps of the cut with the row gates whole at every corner (`doc/budgets.rst`).

The tied levels are those of the read decks, whose row addresses do not change. A stimulus that moves a port's address between its two kept rows (sign-off's vectors do) turns on 40 folded decoder devices on each port that join the two rails (a switch-level count on the first macro), which draws a supply current that the macro does not draw, although no node that switches moves with it. Energy and leakage must therefore not be measured on this cut with such a stimulus.

## Cores and decks

Each measurement splits its work into a fixed number of decks, a constant of the code: the read grid into one deck a clock slew (section Read tables), the input pins into one capacitance deck, and each step of the setup and hold search into four decks for the setup probes and four for the hold probes (`DECKS_PER_CHECK` in `drat/constraints.py`, part of the search's fingerprint). The number of workers, the smaller of the cores this process may use and the free memory over one run's peak, decides only how many decks run at once, one run folder a worker and one thread a run. A machine with 8 cores and CI with 2 therefore write the same decks.

`python scripts/benchmark.py corner --cores 8 --build DIR` times `make characterize` of one corner stage by stage, and `python scripts/benchmark.py sample --cores 2 --build DIR` times CI's characterisation of the three corners. Each prints every stage's time and the peak memory of its largest run, and writes them to `DIR/benchmark-KIND.json`. The figures of the last runs are in `doc/budgets.rst`.

## Setup and hold

Every input register carries `setup_rising` and `hold_rising` against its clock, with `rise_constraint` and `fall_constraint` tables over clock slew by data slew. DRAT finds each value by bisection on the capture cut, which holds the input registers, their clock buffers and the gates on their outputs. A constraint is the data time at which the register's clock-to-Q exceeds its settled value by 10 %, or at which it captures the wrong value. A bus whose bits agree within the 1 ps resolution is written once; otherwise each bit has its own `pin` group. The method, the grid and the figures are in `doc/constraints.rst`.

`make constraints` runs the search alone and writes `build/CORNER/constraints.json`, and `make characterize-rest` then characterises the rest on that search, as CI does on the committed searches. `CONSTRAINT_GRID=kit` limits the search to the kit's own indices.

## Replay on the full macro

The tables come from the cuts, so DRAT checks the cuts against the macro they were cut from:

```
make replay
```

This compiles the whole macro for the corner and runs one read deck on it and the same deck on the read cut (`drat replay --netlist full` and `--netlist cut`). Each deck starts from an operating point in which a switch ties every storage node to the rail of its stored level. The switches open 1 ps into the transient. Each deck then reads back a known word before the measured cycles, and a bit that reads back wrong fails the run. The decks run at a fixed list of clock slews and loads that lie off the characterisation grid in both axes, including the last interval of each.

`drat replay-check` then holds the read cut's clock-to-word-line, clock-to-sense-enable and sense-enable-to-`dout` times against the full macro's, and the arcs of the full macro's case replay against the tables. The case replay (`drat replay --netlist full --cases`) runs the corner's chain of the read tables at each replay clock slew with the replay loads, in pieces of at most 106 ns of simulated time (five cycles of ss's 20 ns period) that each start at a cycle that neither writes nor deselects, and `--piece N` runs one piece so that the pieces can share machines; `drat replay --netlist full --cases --merge` joins them. The check takes at each point the worst value over every bit, word and case, as the tables do, and holds it against the table's bilinear value. Its report also gives each case's own value and error. Each comparison must lie within 5 % or 2 ps, whichever is larger, and a miss fails the command and CI. Where `signoff/pending` holds a `replay-cases:MACRO/CORNER` row, the case replay has not run at that corner, and the check says so and compares no arc. The case replay has run at ff_n40C_1v95 alone (8 pieces, 63,650 s of processor time, 2026-12-25, committed as `reference/ff_n40C_1v95/cases_full.json`): every arc class of port 0 lies within 0.8 % of its table at all 12 replay points, so the ff library holds `dout0`'s arcs, and port 1's access misses at 0.015 pF (4 of 12 points, worst +6.8 %), so `dout1`'s arcs stay out. At tt and ss it has not run, and their rows give the projected cost. The points and errors of the last run are in `doc/replay.rst`, which `python -m drat.replay build/CORNER/replay/report.json doc/replay.rst` writes.

`drat constraint-replay` runs one deck on the full macro in which every register's setup and hold are probed at the value written for it plus 20 ps, which must capture, and minus 20 ps, which must not. `drat replay-check` also requires that the constraint replay passed on the values that the written Liberty holds.

`make stage-replay` runs only the read cut's deck and the stage comparison, against the full-macro results that `make replay` left in `build/`, for the first `FIRST_SLEWS` measured cycles (one by default): the cut's deck stops after them, and every input up to their stages is the same as in the full macro's deck. Sign-off's fault entry uses it.

Every result file of a full-macro run and of the setup and hold search carries a fingerprint: the SHA-256 of each deck, with the build and kit folders replaced by placeholders, and of the netlist files that the deck includes. `drat replay-check` and `drat characterize --reuse-constraints` write the same decks again without running them and refuse a result whose fingerprint differs. `make reference CORNER=...` copies a corner's full-macro results and search, with their fingerprints and the command that wrote them, to `reference/CORNER/`, and `make reuse-reference CORNER=...` copies them back into `build/`. A change to a deck, a stimulus, a cut or the compiled netlist therefore fails the checks until `make replay-full`, `make constraints` and `make constraint-replay` have run again at that corner and `make reference` has been committed.

## Time step of the read decks

Every read deck of a corner (characterisation, replay on both netlists, behaviour and the kit point) runs with the transient setting that `drat/numerics.py` names for that corner, and a deck cannot be written for a corner without one.

| corner | setting | processor time of the study deck against the earlier 0.05 ns step limit |
| --- | --- | --- |
| tt_025C_1v80 | gear, 0.0075 ns step limit | 3.3 times |
| ss_100C_1v60 | gear, 0.01 ns step limit | 2.9 times |
| ff_n40C_1v95 | gear, 0.0075 ns step limit | 1.5 times |

Each setting is the cheapest one at which every arc and stage value of the read cut's study deck lies within 1 % or 2 ps of a run at a 0.005 ns step limit, and that run agrees with one at the same step and a tenfold tighter `reltol`. The replay shares the step with the tables, so it cannot see a step error, and the study is the only check of it. At the 0.05 ns step limit that the decks used before, the figures ran late by up to 62 ps on the access at tt and by 20 ps (18 %) on the release slew at ff. While the decks ran at 0.05 ns, `dout0`'s arcs at ff were left out of the ff library for this reason. At the chosen settings they pass the replay, but the read-history study then left them out again, because a release into a write comes 22 to 29 % earlier than the table (section Read history and the pending list), and the read cut's stages of port 1 at ff agree with the full macro within 0.1 ps, where they differed by up to 55 ps at 0.05 ns. `make step-study CORNER=...` runs the study again, and `doc/step_study.rst` holds its figures.

The clock ramps of the read decks have chamfered corners (5 % of the ramp on either side of each corner, below the lower and above the upper slew threshold), because with sharp corners runs at a 0.01 ns step limit stopped with ngspice's 'Timestep too small' at the end of a 2 ns clock fall. The slew between the thresholds and the 50 % point are those of the straight ramp.

## Time step of the capture and capacitance decks

Every capture deck of a corner (the settled clock-to-Q, the setup and hold search and the constraint replay) runs with the capture setting that `drat/numerics.py` names for that corner: a step limit, the spacing of the PWL points on every ramp (ngspice steps at each point) and the tolerances. A capture deck cannot be written for a corner without one. Every corner still runs the setting from before the study, a 0.5 ns step limit with ramp points each 0.05 ns, because the searches and constraint replays at a chosen setting have not run yet (pending row `numerics:capture-and-capacitance-step`).

`drat capture-study --corner ...` runs the capture cut's settled deck on the kit's indices under every candidate setting and compares each register's clock-to-Q with the run at a 0.0025 ns step limit, within 1 % or 2 ps, whichever is larger. The finest run must agree with one at its step and a tenfold tighter `reltol`. `drat capture-study --search --corner ...` then runs the search on the kit's indices under the finest setting and under the candidates whose settled run agreed, cheapest settled run first, until one gives every searched value within 2 ps of the finest search. `drat capacitance-study --corner ...` runs the capacitance deck at each step limit against a 0.0025 ns run, within 1 %, beside the small-signal figure of `addr0[0]`, which has no time step. It chose 0.005 ns at tt and ff, where the 0.01 ns step limit used before left two clock pin values 1.3 % and 1.4 % off the finest run, and kept 0.01 ns at ss (runs of 2026-12-25, `doc/capture_study.rst`), and the capacitance decks run at those steps. `doc/capture_study.rst` holds the figures of both studies.

## Input capacitance

The characterisation also measures the rise and fall capacitance of every input pin on the read cut, as the charge drawn from a 0.1 ns ramp over the full swing divided by the swing, with the macro deselected and every other pin held. A bus carries the largest value of its bits. The pin's `capacitance` is the mean of its rise and fall values. The method and a small-signal check of one pin are in `doc/capacitance.rst`.

## How the read is modelled

The simulation of the read cut (see the read-behaviour report in `doc/`) shows that read data appears on `dout` after the clock's falling edge and that `dout` returns to 0 after the next rising edge. Each `dout` bus therefore carries two arcs over clock slew by output load.

| arc | timing_type | tables |
| --- | --- | --- |
| read access | falling_edge | cell_rise, rise_transition |
| release | rising_edge | cell_fall, fall_transition |

The clock-slew index holds the kit's shipped indices, 0.3 ns, and the `sky130_fd_sc_hd` default maximum transition converted from its 20/80 thresholds to the macro's 10/90 thresholds (2.0 ns). The load index holds the kit's indices, a point in the middle of each of their intervals on a log scale (0.00345, 0.0138 and 0.0525 pF), and 0.1 pF. The middle points are there because the access slew bends with load, and a linear interpolation over the kit's intervals missed the full macro by up to 16 %. The last index of each is the pin's `max_transition` or `max_capacitance`.

## Read tables

A read's access depends on what the sense amplifier of each bit saw in the cycle before, and its release on what the port does in the cycle that the next rising edge starts (section Read history). Each table therefore holds, at every point, the latest access with the slowest access slew and the earliest release with the fastest release slew over every bit of both words of the row and every earlier and later cycle that the deck measures. A register that captures `dout` needs the latest arrival for its setup check and the earliest loss of data for its hold check, and a table of one history would be optimistic for both.

The cycles that the decks must hold at a corner are the cases that the read-history study carried there: each case that set a worst value at a grid point, and at ss each case that the study's 5 ns high time left undecided (`CARRIED` in `drat/read_arcs.py`). `drat/chain.py` builds one chain of commands from them, an Euler walk over the pairs of cycles that the cases need, in which each port reads each word of its kept row after every carried earlier cycle and releases it into every carried later cycle. Port 1 is deselected where port 0 writes. The first cycle of a chain only sets the history of the second, and the last only releases the read before it. A chain also measures the cycles that link the needed pairs, and those cases enter the tables too. `drat/chain.py` checks that the chain holds every carried case on both words of each port, and `drat/read_arcs.py` checks it again on the measured values at every point.

| corner | chain (tokens) | clock high (ns) | clock low (ns) |
| --- | --- | --- | --- |
| tt_025C_1v80 | 17 | 6.5 | 5.5 |
| ss_100C_1v60 | 21 | 11.5 | 8.5 |
| ff_n40C_1v95 | 17 | 3.5 | 4.0 |

Each clock slew of the grid runs the corner's chain as its own deck, with every clock edge at that slew and every load of the grid on pairs of `dout` bits, so the decks and the tables are the same on any number of workers. The clock's high time is set from the corner's slowest release and its low time from its slowest access in the study (`CLOCK_PHASES_NS` in `drat/macro.py`), so no corner and no phase pays for another. At tt each phase has 0.5 ns more, because the deck at 0.3 ns stopped with ngspice's 'Timestep too small' on port 1's address source wherever the address changed while the sense amplifier fired, 2.6 to 3.0 ns after the falling edge. Each input changes a quarter period ahead of the rising edge that registers it. Every measured access must start below the lower slew threshold (10 % of VDD) at its falling clock edge's 50 % point, and every measured edge must lie within the slew thresholds at the next clock edge's 50 % point. A run in which one does not fails, and the error names the bit, the cycle, the case, the clock slew and the load.

The tables of the last runs, with the case that sets each value, are in `doc/read_tables.rst`. `characterize` writes `build/CORNER/read.json` with the tables, each case's own table beside them, the case that sets each value, every measured arc value by deck and the fingerprint of the decks and the cut. Each library's opening comment names the cases that its arcs stand for. `make reference CORNER=... RESULTS=read.json` commits the file to `reference/CORNER/`, and `make characterize-sample` writes the library from the committed tables after it has checked their fingerprint and that each table is the worst of its cases, and after it has run the first piece (at most 100 ns) of the chain at `SAMPLE_SLEWS` again and found every arc value within the step study's bound (1 % or 2 ps) of the committed one. CI does that at 0.04 ns at every corner, because the whole grid's decks take about 25,000 s of processor time over the three corners (`doc/budgets.rst`).

## When `dout` is valid

A port's `dout` rises to the read word after the clock's falling edge and returns to 0 after the next rising edge, so the word is valid from the access time after the fall until the release time after the following rise. The release arc is measured with the port selected in the cycle that the rising edge starts, and the written arc carries `when : "!csb0"` (`!csb1` on port 1). The library's comment names the earlier and later cycles that both arcs stand for.

In a deselected cycle that follows a read, port 0's `dout` falls only to about 0.68 V and stays there, on the full macro as on the read cut. That is no valid logic level, so `dout0` must not be sampled in a deselected cycle. Port 1 returns to 0 V. Both runs change the column select in the deselected cycle. Where the deselected cycle keeps the address of the read before it, both ports hold the read word at the full supply to the end of that cycle's high phase (read-history study, read cut, every corner). The runs are in `doc/read_behaviour.rst`, which `make behaviour` reproduces after `make characterize`. The tables of events are then written into the document by `python -m drat.behaviour doc/read_behaviour.rst build/CORNER/behaviour/full.json build/CORNER/behaviour/cut.json`, which takes a full and a cut file for each corner and leaves the prose as it is.

## Read history

The access and the release of a read depend on the cycles around it, so `drat history` reads each word after every kind of earlier cycle and releases it into every kind of later cycle, and the read tables carry the cases that it finds (section Read tables):

| earlier cycle (access) | later cycle (release) |
| --- | --- |
| a read of the same word | a read of the same word |
| a read of the other word of the row | a read of the other word |
| a read of the other kept row through the same column, holding the opposite level | a read of the other kept row through the same column |
| a read of the other kept row through the other column, holding the same level | a read of the other kept row through the other column |
| a write of the same word, or of the other word | a write of the same word, or of the other word |
| a deselected cycle | a deselected cycle |

```
make history CORNER=ff_n40C_1v95
python -m drat.history build/*/history/*.json doc/read_history.rst
```

`drat history --netlist cut` runs one chain of 27 cycles at each clock slew of the grid, with every load of the grid on pairs of `dout` bits, and three short chains at the full macro's point (0.02 ns, 0.004, 0.015 and 0.06 pF). `drat history --netlist full` runs those three chains on the full macro, about 1.5 to 2.3 hours of one core each. `--decks grid|point` and `--deck N` run one set or one deck. The study stores the inverse of port 0's pattern in port 1's kept row, so each port finds both levels in the other kept row's cells of its own columns and every case runs on the read cut. Moving a port's address to the other kept row turns on folded decoder devices (section The read cut), whose current flows between tied rails. The point decks run the same chains on both netlists, so the report shows each case of the cut beside the full macro. A value that crosses no threshold, or crosses it past the next clock edge, is reported as not decided and never as a number. The study's decks keep the 10 ns period with the clock high for 5 ns that they ran at. Its results are in `doc/read_history.rst`.

## Code layout

The package `drat/` is built in floors, and a module imports only modules on lower floors. The helpers of the first floor may import each other, without a loop. `tests/test_layout.py` holds the floor of every module and fails on an import that runs up or sideways, on an import inside a function and on a module that has no floor.

| floor | modules | content |
| --- | --- | --- |
| 1 | `kit`, `header`, `netlist`, `compile`, `cut`, `stimulus`, `chain`, `ngspice`, `search`, `table`, `numerics`, `liberty`, `measure`, `reference`, `report` | readers of the kit, the compiler and cutter, the read stimulus, the read chains of both ports and the cases they hold, the batch runner, the bisection, NLDM tables, the transient settings, the Liberty writer and reader, level checks, fingerprints of decks and netlists, the kit comparison report |
| 2 | `macro` | the macro at a corner (`Macro`): kit, corner, headers, read grid, netlists and the read cut, kept rows, column maps, pin nodes, the instance line, storage lines and holds, and deck text from a template in `drat/decks/` |
| 3 | `capture` | the capture cut, its stimulus and the judgement of one probe |
| 4 | `constraints` | the setup and hold grid of a corner, the search's fingerprint and results (`constraints.json`) and the Liberty arcs made from them |
| 5 | `read_arcs`, `capacitance`, `setup_hold`, `constraint_replay`, `behaviour`, `step_study`, `history` | one module a measurement or check: read arcs over the carried read histories, input capacitance, the setup and hold search, the constraint replay, the read-behaviour runs, the step study and the read-history study |
| 6 | `replay`, `capacitance_study` | the read replay: the stages of the cut against the full macro, and the full macro's case replay under the read tables' rule; the step study of the capacitance deck |
| 7 | `flow`, `capture_study` | runs the measurements of a corner in order, writes its Liberty and `characterize.json`, and gives `drat reference` its fingerprints; the step study of the capture decks, which also writes `doc/capture_study.rst` from the reports of the capture and capacitance studies |
| 8 | `cli` | the `drat` command |

`reference` computes and checks digests of the texts and files that it is handed and copies committed results, and it imports no measurement. A new measurement imports `macro` and the helpers, and `flow` runs it.

## Documents

| document | content |
| --- | --- |
| `doc/read_behaviour.rst` | which clock edge raises and lowers `dout`, the events of one read on the full macro and the read cut, and the sense-amplifier fault |
| `doc/kit_comparison.rst` | the kit's tables at each corner, and its shipped tt values beside this project's at the kit's grid points |
| `doc/design_review.rst` | the project's table of the design review |
| `doc/budgets.rst` | device counts, load times and run times measured here |
| `doc/step_study.rst` | the step study of the read decks at each corner and the setting it chose |
| `doc/capture_study.rst` | the step studies of the capture and capacitance decks at each corner and the settings they chose (`python -m drat.capture_study STUDY_JSON... doc/capture_study.rst`) |
| `doc/read_tables.rst` | the read tables of each corner with the case that sets each value, each case against the table, and the runs that made them (`python -m drat.read_arcs build/*/read.json doc/read_tables.rst`) |
| `doc/read_history.rst` | the read-history study: the case that sets each worst read value at every grid point, cut against full macro per case, and the cycles a point needs |
| `doc/replay.rst`, `doc/replay_ss_100C_1v60.rst`, `doc/replay_ff_n40C_1v95.rst` | the replay at each corner from CI's run: the stages of the cut against the full macro, and the arcs of the case replay where it has run (none yet) |
| `doc/capacitance.rst` | input capacitance and its second-method check |
| `doc/constraints.rst` | setup and hold: criterion, capture cut, search, grid, constraint replay and figures |

## CI

`.ci/run` installs what it uses, runs `make test`, characterises the first macro at all three corners from the committed read tables and a simulated sample of them, runs the replay checks at each corner, runs `signoff run signoff/drat.toml` whole and prints `signoff/pending`. CI prints the time of each stage, and a replay miss fails it.

| step | in CI | from `reference/CORNER/` |
| --- | --- | --- |
| read tables on the read cut | the first piece of the 0.04 ns deck simulated at every corner and held against the committed values, tables checked against their cases, fingerprint checked | every corner |
| input capacitance on the read cut | simulated at every corner | |
| stage replay deck on the read cut, stage comparison | simulated and checked at every corner | |
| case replay on the full macro, arc comparison | fingerprint checked where committed | none yet (`replay-cases` rows) |
| setup and hold search on the capture cut | written into the Liberty, fingerprint checked | tt and ss at the kit's indices, ff on the full grid |
| read deck on the full macro | fingerprint checked | every corner |
| constraint replay on the full macro | verdict and values checked against the Liberty, fingerprint checked | every corner |

The full-macro decks, the searches and the read tables' decks of three corners take more of ngspice's time than CI's 60 minutes on two cores hold (`doc/budgets.rst`), so CI holds this commit's cuts and tables against results that `make reference` committed, whose fingerprints must be those of the decks, cuts and netlists that this commit writes. The pending list names what CI does not simulate again.
