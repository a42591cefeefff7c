# DRAT

DRAT (Data-Read Access Timing) characterises the SRAM macros of the sky130 kit with ngspice and writes one Liberty file per corner for each macro, for OpenSTA and Yosys to read. You name a macro and a corner. DRAT reads the kit's transistor netlist, compiles the kit's devices onto shared model cards, cuts a read-path netlist out of the macro, simulates it and writes the library to `build/lib/CORNER/MACRO__CORNER.lib`. The kit's netlist holds no layout wiring, so the wire capacitance of the drawn macro is in none of the written tables and capacitances.

## Set-up

On a fresh machine, run from the repository's root:

```sh
make characterize
make test
```

`make characterize` writes the library of `sky130_sram_1kbyte_1rw1r_32x256_8` at `tt_025C_1v80`, with the setup and hold tables on their full grid. `make test` runs the tests. Both create the virtual environment `.venv` on first use. `make characterize CORNER=ss_100C_1v60` and `make characterize CORNER=ff_n40C_1v95` write the slow and fast corners. The run times and the `drat` command behind these targets are in [Running a characterisation](doc/guide/running.rst), and what a library contains is listed under [What each library holds and leaves out](#what-each-library-holds-and-leaves-out).

## Tools the project needs

| tool | use |
| --- | --- |
| ngspice (45) | every simulation, one thread a run |
| the sky130A kit under `$PDK_ROOT` | macro netlists, device models, shipped Liberty headers, `sky130_fd_sc_hd` corner names |
| `signoff` | the project's sign-off (`signoff run signoff/drat.toml`) |
| OpenSTA (`sta`), Yosys | read the written Liberty inside sign-off and in the tests |
| Python 3.11 with numpy, scipy, liberty-parser, spicelib, pytest | installed by the Makefile |

Only SIGNOFF PASS from `signoff run signoff/drat.toml` is signed off. SIGNOFF OPEN means that every failing item stands on the pending list `signoff/pending`, and no release is cut while that list holds a row.

## Corners

| corner | models section | VDD (V) | temperature (C) | paired cell library |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 | 25 | sky130_fd_sc_hd__tt_025C_1v80 |
| ss_100C_1v60 | ss | 1.60 | 100 | sky130_fd_sc_hd__ss_100C_1v60 |
| ff_n40C_1v95 | ff | 1.95 | -40 | sky130_fd_sc_hd__ff_n40C_1v95 |

The last clock slew of the grid is converted at each corner from that corner's `sky130_fd_sc_hd` header. `lib/` holds the library of each corner as CI writes it, with the command in its first comment, so the tt and ss samples take setup and hold from a search at the kit's indices alone, and the tt sample leaves them out (below). CI fails when a library that it writes differs from its sample in any group, pin, arc, `when` or attribute, or in a number by more than 1 % (a table value of a timing group by more than 1 % or 2 ps, whichever is larger), and the error names the first difference (`make sample-check CORNER=...`). The kit ships this macro's Liberty at tt alone, so nothing is compared with the kit at ss and ff ([Kit comparison](doc/kit_comparison.rst)), and the replay against the full macro judges the arcs there.

## What each library holds and leaves out

| content | what is written |
| --- | --- |
| pins of port 0 (read and write) | `clk0`, `csb0`, `web0`, `wmask0`, `addr0`, `din0`, `dout0` |
| pins of port 1 (read) | `clk1`, `csb1`, `addr1`, `dout1` |
| supply pins | `vccd1`, `vssd1` |
| read access of each `dout` | `falling_edge` from the port's clock, with `cell_rise` and `rise_transition` over clock slew by output load, both from the earlier cycle with the latest access at each point |
| release of each `dout` | `rising_edge` from the port's clock, with `cell_fall` and `fall_transition`, both from the later cycle with the earliest release at each point, for a port selected in the cycle that the edge starts (`when : "!csb0"`, `!csb1` on port 1) |
| setup and hold | `setup_rising` and `hold_rising` on every input register against its clock, with `rise_constraint` and `fall_constraint` over clock slew by data slew |
| input capacitance | `rise_capacitance`, `fall_capacitance` and their mean as `capacitance` on every input pin, a bus carrying the largest value of its bits |
| limits | `max_transition` on every input, the least last slew index of the written tables that its slew indexes (clock slew on a clock, data slew of the setup and hold tables on the other inputs), so that STA never extrapolates a table; an input that indexes no written table takes the last clock slew of the read grid if it is a clock, and the last data slew of the setup and hold search if not; `max_capacitance` on each `dout` (the last load of the read tables) |
| library defaults | the table below |
| area | the product of the LEF's `SIZE`, with every decimal of the LEF kept (190712.55 square microns for the first macro) |

The library states the defaults that OpenSTA reads for a pin that has no value of its own, although every pin that DRAT writes has its own:

| attribute | value |
| --- | --- |
| `default_max_transition` | the smallest `max_transition` of any input pin, so a pin without one is held to the slews that every table covers |
| `default_input_pin_cap`, `default_inout_pin_cap` | the largest measured input capacitance (the macro has no inout pin) |
| `default_output_pin_cap` | 0, because the access tables were measured with the load outside `dout`, so `dout`'s own capacitance lies inside them |
| `default_fanout_load` | 1, each input counting as one load |

`default_max_fanout` is not written, because the limit of `dout` is its `max_capacitance`, the last load of the access tables, and no run gives a fanout count. The wire-load defaults do not apply to the library of a macro. The intrinsic delay and pin resistance defaults belong to the linear delay model and not to `table_lookup`, and no OCV derating is characterised.

An arc whose model misses a bound stands in `signoff/pending` under a key of the form `arc:MACRO/CORNER/PIN/TIMING_TYPE`, with the reason, and the writer leaves it out of the library. The two read arcs of a `dout` pin are written together or not at all, so that STA never sees the release of a read without its access. Each library's opening comment names every arc and table kind that it leaves out, with its pending key and the first clause of the row's reason, and for each written read arc the cycles that set it and the read that reproduces both of its tables ([Read tables](doc/guide/read_tables.rst)). `drat characterize` also records the left-out arcs under `left_out` in `build/CORNER/characterize.json`.

At the time of writing, the ff library holds `dout0`'s read arcs, and every other `dout` arc is left out. At ff, `dout1`'s arcs are out because the full macro's case replay puts 4 of 12 of its access points over the 5 % bound, every miss at 0.015 pF. At tt, both ports' arcs are out because their access tables miss the kit's shipped tt tables by a median +415 % (`dout0`) and +494 % (`dout1`) on `cell_rise`, and the check is not eased. Setup and hold are out of the tt library too, because every one of their tables misses the kit's shipped tables by a median of 265 to 546 % (`make kit-check`, [Kit comparison](doc/kit_comparison.rst)). The kit's tables are one value over every slew (setup 0.103 ns, hold -0.056 ns), while the registers of the kit's netlist capture data that arrives up to 0.24 ns after the clock edge and need it held for up to 0.26 ns. At ss, they are out because the full macro's case replay has not run there.

No library states `min_pulse_width`, `minimum_period`, `internal_power`, `leakage_power` or a function yet, and the release of a read into a deselected cycle has no model. The pending list carries these as the rows `pulse-width`, `minimum-period`, `energy`, `leakage`, `drat:logic` and `release-deselected`.

## CI

`.ci/run` installs what it uses, runs `make test`, characterises the first macro at all three corners from the committed read tables and a simulated sample of them, runs the replay checks at each corner, runs `signoff run signoff/drat.toml` whole, compares each written library with its sample in `lib/`, holds every input's `max_transition` within the tables that its slew indexes (`make limit-check`), compares the tt library with every table that the kit ships at tt (`make kit-check`) and prints `signoff/pending`. CI prints the time of each stage, and a replay miss, a library that differs from its sample, a `max_transition` past a table's last index or a written table whose median error against the kit's is over 25 % fails it.

| step | in CI | from `reference/CORNER/` |
| --- | --- | --- |
| read tables on the read cut | the first piece of the 0.04 ns deck simulated at every corner and held against the committed values, tables checked against their cases, fingerprint checked | every corner |
| input capacitance on the read cut | simulated at every corner | |
| stage replay deck on the read cut, stage comparison | simulated and checked at every corner | |
| case replay on the full macro, arc comparison | at ff_n40C_1v95, fingerprint checked and arcs compared with the tables by `drat replay-check` | ff_n40C_1v95 (`reference/ff_n40C_1v95/cases_full.json`). Not run at tt and ss, which stand on the pending list as `replay-cases` rows |
| setup and hold search on the capture cut | written into the Liberty at ss and ff, left out at tt (below), fingerprint checked | tt and ss at the kit's indices, ff on the full grid |
| read deck on the full macro | fingerprint checked | every corner |
| constraint replay on the full macro | verdict and values checked against the Liberty, fingerprint checked | every corner |
| written library against its sample | every corner, within 1 % or 2 ps | `lib/` |
| `max_transition` of every input against the last slew index of each table that its slew indexes | every corner | |
| written library against the kit's shipped tables, median error at most 25 % on every written table that the kit ships, each other shipped table named as left out, not built or without a counterpart | tt, the one corner at which the kit ships a Liberty | |

The full-macro decks, the searches and the read tables' decks of three corners take more of ngspice's time than CI's 60 minutes on two cores hold ([Budgets](doc/budgets.rst)). CI therefore holds this commit's cuts and tables against results that `make reference` committed, whose fingerprints must be those of the decks, cuts and netlists that this commit writes. The pending list names what CI does not simulate again.

## Documents

The user guide ([contents](doc/guide/index.rst)) has a chapter for each method:

| chapter | content |
| --- | --- |
| [Running a characterisation](doc/guide/running.rst) | the `drat characterize` command, its errors and run folders, run times, how the work is split into decks over the cores, the benchmark script |
| [The read cut](doc/guide/read_cut.rst) | what the read cut keeps and folds, and the stimuli it must not be used with |
| [Read behaviour and history](doc/guide/read_behaviour.rst) | when `dout` is valid, and the read-history study of the cycles around a read |
| [Read tables](doc/guide/read_tables.rst) | the read arcs and their indices, the cases and chains that the tables hold, the clock phases, and the committed tables that CI reuses |
| [Time steps](doc/guide/time_steps.rst) | the transient settings of the read, capture and capacitance decks and the studies that chose them |
| [Replay on the full macro](doc/guide/replay.rst) | the stage replay, the case replay, the constraint replay and the fingerprints of committed results |
| [Setup and hold](doc/guide/setup_hold.rst) | the search on the capture cut and the targets that run it |
| [Input capacitance](doc/guide/capacitance.rst) | how the input capacitance is measured |
| [Code layout](doc/guide/code_layout.rst) | the floors of the `drat` package and the netlist reader |

The reports hold the runs and figures:

| document | content |
| --- | --- |
| [Read behaviour](doc/read_behaviour.rst) | which clock edge raises and lowers `dout`, the events of one read on the full macro and the read cut, and the sense-amplifier fault |
| [Kit comparison](doc/kit_comparison.rst) | the kit's tables at each corner, and its shipped tt values beside this project's at the kit's grid points |
| [Design review](doc/design_review.rst) | the project's table of the design review |
| [Budgets](doc/budgets.rst) | device counts, load times and run times measured here |
| [Step study](doc/step_study.rst) | the step study of the read decks at each corner and the setting it chose, and in its last section the study of the read tables' own chain decks (`python -m drat.chain_study STUDY_JSON... doc/step_study.rst`) |
| [Step study of the capture and capacitance decks](doc/capture_study.rst) | the step studies of the capture and capacitance decks at each corner and the settings they chose (`python -m drat.capture_study STUDY_JSON... doc/capture_study.rst`) |
| [Read tables](doc/read_tables.rst) | the read tables of each corner with the case that sets each value, each case against the table, and the runs that made them (`python -m drat.read_arcs build/*/read.json doc/read_tables.rst`) |
| [Read history](doc/read_history.rst) | the read-history study: the case that sets each worst read value at every grid point, cut against full macro per case, and the cycles a point needs |
| [Replay at tt](doc/replay.rst), [at ss](doc/replay_ss_100C_1v60.rst), [at ff](doc/replay_ff_n40C_1v95.rst) | the replay at each corner from CI's run: the stages of the cut against the full macro, and the arcs of the case replay where it has run (ff_n40C_1v95 alone) |
| [Input capacitance](doc/capacitance.rst) | input capacitance and its second-method check |
| [Setup and hold](doc/constraints.rst) | setup and hold: criterion, capture cut, search, grid, constraint replay and figures |
