Setup and hold
==============

Every input register of the macro carries ``setup_rising`` and ``hold_rising`` against its own clock
(``clk0`` for ``addr0``, ``din0``, ``csb0``, ``web0`` and ``wmask0``, ``clk1`` for ``addr1`` and ``csb1``),
each with a ``rise_constraint`` and a ``fall_constraint`` table over clock slew by data slew. The rise table
constrains a rising data edge and the fall table a falling one.

Criterion
---------

A constraint is the data time, from the clock's 50 % point to the data's 50 % point, at which the
register's clock-to-Q delay exceeds its settled value by 10 %, or the register captures the wrong value.
The settled value is the clock-to-Q of the same register at the same clock slew with the data edge half a
period before the clock. Setup is counted before the clock edge and hold after it, as Liberty counts them,
so a negative setup means that the data may arrive after the clock's 50 % point.

Capture cut
-----------

The searches run on the capture cut, which ``drat constraints`` writes next to the read cut, at
``build/CORNER/MACRO.capture.sp``. It holds the 55 input registers (``sky130_fd_bd_sram__openram_dff``),
the clock buffers from ``clk0`` and ``clk1`` to the registers' clock pins, and every logic gate with an input on a clock net or a register output, taken as
the devices joined to that input's transistor through drain and source. An input of such a gate that
nothing in the cut drives is tied to ground (the write drivers' enables and selects). Of the kit's 143,910
devices the cut keeps 1,624.

Search
------

Each probe is a pair of clock cycles on every register at once. The first rising edge captures the probe's
preset level, and the second is the tested edge. A setup probe moves the data from the preset level to the
other level at the probe's time before the tested edge. A hold probe moves it to the other level half a
period before the tested edge and back at the probe's time after it. Only the tested edges take the grid's
clock and data slews, and every other edge is 0.05 ns. The deck samples each register's output with
``FIND ... AT=`` before the tested edge, at 1.1 times the settled clock-to-Q after it, and before the next
falling clock edge. Python passes a probe when both later samples lie on the captured side of half the
supply. A register that does not hold its preset before the tested edge, an ngspice error, a transient that
stops early or a missing sample ends the search with an error.

Every register has its own data source, so one deck carries the probes of all registers. A search call
runs eight decks: the setup probes of both edges at every grid point, dealt in turn over four decks, and the
hold probes over four more. The split is fixed (``DECKS_PER_CHECK``), so every machine writes the same decks,
and its count is part of the search's fingerprint.
The bisection starts from -0.704 ns to +0.320 ns for setup and from -0.320 ns to +0.704 ns for hold, for
every register, edge and grid point, and halves the bracket ten times to 1 ps. The earlier brackets of
0.512 ns held every value at tt, but at ss_100C_1v60 a setup probe passed at their far end (-0.384 ns), so
the search stopped with an error. The ends are whole picoseconds, so the bisection of every corner lands on
the same 1 ps lattice as before. The clock reaches the
registers through a buffer, so setup leans negative and hold positive. A probe that passed at one step
and failed at another shows that its bracket holds a pass and a fail. For any other probe, the end of the bracket that no step tried is run after the
last step, and the search fails if that end gives the wrong outcome. The written value is the end of the
final bracket at which the probe passed.

A bus is written once, with the largest value of its bits at each grid point, where every bit's tables
agree within the 1 ps resolution. Otherwise each bit is written in a ``pin`` group of its own inside the
bus. At tt the address buses are written bit by bit, because their bits drive different predecoder gates
and differ by up to 4 ps. The other buses are written once.

Grid
----

``make characterize`` searches the full grid: the kit's indices (0.00125, 0.005 and 0.04 ns) with 0.3 ns and
2.0 ns added on both axes. Every input's ``max_transition`` is the last slew index of the tables that its slew
indexes, so that STA never extrapolates them. The committed searches that CI's libraries take cover the kit's
indices alone at tt and ss (the full grid at ff). At ss the setup and hold tables are the only tables on the
clocks, so both the data pins and the clocks have a ``max_transition`` of 0.04 ns there. The tt library leaves
setup and hold out, because they miss the kit's shipped tables (see the Kit comparison report), so its clocks
index no table and keep the read grid's 2.0 ns, and its data pins the search's 0.04 ns. The clock slew, data slew and period of the probes are
chosen so that the slowest ramps and the widest bracket fit between the edges.

Constraint replay
-----------------

``drat constraint-replay`` checks the capture cut against the compiled full macro at one grid point (0.04 ns
clock slew, 0.04 ns data slew). Every register's setup and hold are probed with the data edge at the
written value plus 20 ps and at the value minus 20 ps. Each register must pass both plus probes and fail
both minus probes by the criterion above, with the sample taken at 1.1 times the capture cut's settled
clock-to-Q. A miss fails the command and CI. Within a class, the registers alternate between the rising
and the falling data edge, and each register's hold probe takes the edge of its setup probe, so the
address, data, mask and chip-select classes replay all four tables. ``web0`` has no second pin, so its
replay covers the rise tables of setup and hold. ``drat replay-check`` then requires that the replayed
values are the ones the written Liberty holds. An arc that the pending list leaves out of the library, as
every setup and hold arc is at tt, is held to the search's table as the library would write it.

Each probe set is a deck of its own on the full macro:

.. list-table:: Probe sets of the constraint replay
   :header-rows: 1

   * - probe set
     - data edge of every register
     - expected outcome
   * - ``setup_plus``
     - written setup plus 20 ps before the tested clock edge
     - captures
   * - ``setup_minus``
     - written setup minus 20 ps before the tested clock edge
     - keeps its preset
   * - ``hold_plus``
     - written hold plus 20 ps after the tested clock edge
     - captures
   * - ``hold_minus``
     - written hold minus 20 ps after the tested clock edge
     - keeps its preset

Each deck starts from its own operating point with every data input at its probe's preset level, the level
opposite to the one the register must capture. A preset clock edge follows directly and loads that level,
and the tested edge comes one period (4 ns) later, so no deck depends on the outcome of another. The
sample before the tested edge must show the preset, and a register that lost it fails the run.

Probe decks at every corner
---------------------------

The probe decks ran at every corner on 2026-12-26 on the committed searches and written libraries, at the capture
setting in use (a 0.5 ns step limit with ramp points each 0.05 ns), and are committed as
``reference/CORNER/constraint_SET.json`` beside the joined ``constraint.json``. At every corner all 110 plus
probes captured and all 110 minus probes failed. These are the probes, the replayed values and the outcomes of
the committed single-deck replays at each corner, probe by probe.

.. list-table:: Processor time of the probe decks (s), 547 MB each
   :header-rows: 1

   * - corner
     - ``setup_plus``
     - ``setup_minus``
     - ``hold_plus``
     - ``hold_minus``
   * - tt_025C_1v80
     - 382
     - 373
     - 315
     - 306
   * - ss_100C_1v60
     - 327
     - 321
     - 306
     - 297
   * - ff_n40C_1v95
     - 1,139
     - 1,091
     - 1,083
     - 1,031

The decks ran in a clean clone and shared the machine's eight cores with up to eleven other runs. A first
run of the same decks in another clone gave the same outcomes, but its decks named that clone's linked
compiled folder, so their fingerprints were not this build's and those runs were replaced. Each deck is 8 ns long, so the
operating point and the preset edge now take a larger share of each run than in the 24 ns single deck. No probe
deck has run at a candidate setting of the capture study or at a point off the grid, so the time of a replay
at a converged capture step is not known yet.

Figures at tt
-------------

The figures below come from ``make characterize`` at ``tt_025C_1v80`` on the full grid, run on 2026-12-23
in a clean clone (``build/tt_025C_1v80/constraints.json``), with the earlier 0.512 ns brackets, whose
1 ps lattice the present brackets share. The search took 9 calls of two decks each and
the settled deck, 19 runs in all, and 1,894 s with two decks at a time (3,641 s of run time added up). The
settled clock-to-Q lies between 0.317 ns and 0.533 ns. The committed sample in ``lib/`` holds these tables.
``make constraint-replay`` on this library then passed all 110 plus and all 110 minus probes (1,274 s,
548 MB).

.. list-table:: Constraints at 0.04 ns clock slew and 0.04 ns data slew (ns), and their range over the grid
   :header-rows: 1

   * - pin or bus
     - setup rise
     - setup fall
     - hold rise
     - hold fall
   * - ``addr0``, ``din0``, ``wmask0``, ``csb0``, ``web0``
     - -0.232
     - -0.184
     - 0.250
     - 0.193
   * - ``addr1``, ``csb1``
     - -0.181
     - -0.164
     - 0.210
     - 0.171
   * - range over the grid, port 0
     - -0.344 to -0.043
     - -0.295 to 0.017
     - 0.071 to 0.355
     - -0.007 to 0.300
   * - range over the grid, port 1
     - -0.291 to 0.012
     - -0.275 to 0.047
     - 0.025 to 0.313
     - -0.036 to 0.281

Port 1's registers see their clock earlier, because ``clk_buf1`` drives 9 registers and ``clk_buf0``
drives 46, so their setup is 20 to 51 ps larger and their hold 22 to 40 ps smaller at this point. Along
the data-slew axis a table moves by up to 0.221 ns, and along the clock-slew axis by up to 0.118 ns. The address bits of a bus differ by up to
4 ps (setup rise), and every other bus agrees to the picosecond.

The kit-index search at tt that CI's library takes is committed as ``reference/tt_025C_1v80/constraints.json``, with its constraint replay as ``reference/tt_025C_1v80/constraint.json``. Both ran in CI's stages on the commit "References of the slow and fast corners ..." (2026-12-23) in a clean clone on two cores: the search took 10 calls and 21 runs in 720 s, and in the constraint replay every one of the 110 plus probes (55 registers, setup and hold) captured and every one of the 110 minus probes failed. Its tables equal, to the last digit, those of the earlier kit-index search with the 0.512 ns brackets. At the nine points that the kit's indices and the full grid share, the two searches differ by up to 3 ps (median 1 ps), because their decks differ in period (4 ns and 10 ns) and in the other slots they carry. With the present brackets, ``make characterize`` at tt reproduced the full grid's tables of the earlier run except two values, which moved by 1 ps.

Searches split over eight decks a call
--------------------------------------

The committed searches of all three corners were run again with the split on 2026-12-24, on a machine shared
with up to eleven runs (``drat constraints`` with six workers): at tt on the kit's indices 10 calls, 81 runs
and 660 s, at ss on the kit's indices 536 s, and at ff on the full grid 1,982 s. The settled clock-to-Q of
every register is the same as in the searches of two decks a call, but the constraints are not. 235 of the
1,980 values differ at tt (by -1 to +2 ps), 259 of 1,980 at ss (by -2 to +4 ps) and 339 of 5,500 at ff (by
-2 to +2 ps). The two searches differ only in which slots share a transient, so this spread is the numerical
error of the capture decks, and it lies above the search's 1 ps resolution. The pending list holds it. At
the constraint replay's point (0.04 ns clock slew and data slew) every value at tt and ss was unchanged, so
their single replay decks stayed the committed ones. At ff one value moved (port 1's setup fall, -0.127 to
-0.126 ns), and the single deck was run again on the full macro. The probe decks have replaced the single
deck since. The tables below
come from the searches of 2026-12-23, and at the point they show they equal the split searches except that
value.

Figures at ss and ff
--------------------

The searches below ran on 2026-12-23 in clean clones, on a machine shared with other runs
(``build/CORNER/constraints.json``, committed as ``reference/CORNER/constraints.json``). At
``ff_n40C_1v95`` the full grid took 10 calls, 21 runs and 2,963 s. At ``ss_100C_1v60`` the full grid's
search stopped at its end check, first because a setup probe at 0.3 ns clock slew and 0.00125 ns data slew
passed at -0.384 ns, the end of the earlier bracket, and then, with the present brackets, because a hold
probe at 2.0 ns clock slew and 0.00125 ns data slew still failed at +0.704 ns. A bracket that reaches
further would lengthen the full grid's period past 10 ns at every corner, so the ss library is written on
the kit's indices alone (10 calls, 21 runs, 771 s), with a ``max_transition`` of 0.04 ns on the data pins and clocks,
and the pending list holds the full grid at ss.

.. list-table:: Constraints at 0.04 ns clock slew and 0.04 ns data slew (ns), the largest bit of each port
   :header-rows: 1

   * - corner and port
     - setup rise
     - setup fall
     - hold rise
     - hold fall
   * - ss, port 0
     - -0.320
     - -0.272
     - 0.347
     - 0.281
   * - ss, port 1
     - -0.244
     - -0.248
     - 0.292
     - 0.256
   * - ff, port 0
     - -0.185
     - -0.144
     - 0.201
     - 0.148
   * - ff, port 1
     - -0.142
     - -0.127
     - 0.167
     - 0.130

The settled clock-to-Q lies between 0.468 ns and 0.636 ns at ss and between 0.201 ns and 0.351 ns at ff.
Over the full grid at ff, setup runs from -0.207 ns to +0.122 ns and hold from -0.110 ns to +0.220 ns.
