Read behaviour of sky130_sram_1kbyte_1rw1r_32x256_8
==================================================

.. The tables between the comments "generated tables begin: CORNER" and "generated tables end" are written by
   python -m drat.behaviour doc/read_behaviour.rst build/CORNER/behaviour/full.json build/CORNER/behaviour/cut.json
   with a full and a cut file for each corner. The rest of this file is not generated.

The tables of events below are laid out as ``python -m drat.behaviour`` writes them, but their numbers are still
those of the runs of 2026-12-23 and 2026-12-24 named under each table, which a script outside the repository put
into this file. The behaviour runs have not been repeated since the generator was added, so the generator has not
yet written these tables.

Read data appears on ``dout`` after the clock's falling edge, and ``dout`` returns to 0 after the next rising
edge. DRAT therefore writes a falling_edge access arc (cell_rise, rise_transition) and a rising_edge release
arc (cell_fall, fall_transition) on ``dout0`` and ``dout1``. The full macro and the read cut do the same
thing in both cases below, to within 2 mV and 0.3 ps at every corner.

The runs
--------

The figures come from ``drat behaviour --netlist full`` and ``drat behaviour --netlist cut`` at
``tt_025C_1v80``, run on 2026-12-23 and 2026-12-24 on a machine shared with other runs (run folders
``behaviour/full`` and ``behaviour/cut``). Each deck starts from an
operating point with every storage node held at its stored level, reads back the opposite word of the kept
row, reads once with a 0.00125 ns clock slew and 1.7 fF on every ``dout`` bit, and then deselects both ports
for a whole cycle. The clock period is 10 ns, and the transient setting is the corner's setting of the step
study (``doc/step_study.rst``): gear with a 0.0075 ns step limit at tt and ff and a 0.01 ns limit at ss. The
deck saves the clock, the selected word line, ``s_en``, the bit lines of the read column at the bit cells and
at the sense amplifier's inputs (``bl_out_0``, ``br_out_0``), the sense amplifier's ``dint`` and ``dint_bar``
and ``dout[0]``, and writes them to ``behaviour.raw`` in the run folder. ``dout[0]`` of each port reads a 1.
Times are 50 % crossings after the clock edge named. The latch has resolved once ``dint`` and ``dint_bar`` are
90 % of the supply apart.

.. generated tables begin: tt_025C_1v80

.. list-table:: Events of one read at tt_025C_1v80
   :header-rows: 1

   * - event
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - word line rises, after the fall (ns)
     - 0.967
     - 0.967
     - 0.937
     - 0.937
   * - ``dout[0]`` rises, after the fall (ns)
     - 1.685
     - 1.685
     - 1.983
     - 1.983
   * - ``s_en`` rises, after the fall (ns)
     - 2.684
     - 2.684
     - 2.809
     - 2.809
   * - latch resolved, after the fall (ns)
     - 2.773
     - 2.773
     - 2.899
     - 2.900
   * - sense-amplifier inputs apart as ``s_en`` rises (V)
     - 1.930
     - 1.930
     - 1.930
     - 1.930
   * - bit lines of the read column apart as ``s_en`` rises (V)
     - 1.797
     - 1.797
     - 1.788
     - 1.788
   * - word line falls, after the next rise (ns)
     - 0.884
     - 0.884
     - 0.835
     - 0.835
   * - ``s_en`` falls, after the next rise (ns)
     - 0.992
     - 0.992
     - 0.682
     - 0.682
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 0.647
     - 0.646
     - 0.010
     - 0.010

Values from ``build/tt_025C_1v80/behaviour/full.json`` (run time 3,199 s, peak memory 570 MB) and ``build/tt_025C_1v80/behaviour/cut.json`` (348 s, 148 MB).

.. generated tables end

Data ahead of the sense enable
------------------------------

``dout`` rises about 1.0 ns (port 0) and 0.8 ns (port 1) before the sense enable, on both netlists. By the
time ``s_en`` rises, the read column's bit lines are 1.8 V apart and the sense amplifier's inputs 1.9 V
apart, so the bit line has discharged fully. While the enable is low, the sense amplifier's pfets (X1005,
X1006) connect its inputs to the bit lines, and its output follows the discharging bit line. The enable's
footer (X1000) then latches a value that is already on ``dout``. At tt the access arc is therefore set by
the word line and the bit line's discharge, and the sense amplifier's own speed shows only where a heavy
load keeps ``dout`` from crossing before the enable.

Release into a deselected cycle
-------------------------------

When the cycle after a read is deselected (``csb0`` high), port 0's ``dout`` falls only to 0.65 V and stays
there to the end of that cycle, on the full macro as on the cut. Port 1 releases to 0 V. A 0.65 V level is
neither a valid 0 nor a valid 1 for a ``sky130_fd_sc_hd`` input, so after a deselected cycle ``dout0`` must
not be sampled. The release arc is therefore measured with the port selected in the cycle that the rising
edge starts, and the written arc carries ``when : "!csb0"`` (``!csb1`` on port 1).

At the slow and fast corners
----------------------------

The same decks ran at ``ss_100C_1v60`` and ``ff_n40C_1v95`` on 2026-12-23 and 2026-12-24, each at its own
supply and transient setting, on a machine shared with other runs (run folders ``behaviour/full`` and
``behaviour/cut``). The full macro and
the read cut agree to within 0.3 ps and 0.3 mV at both corners.

.. generated tables begin: ss_100C_1v60

.. list-table:: Events of one read at ss_100C_1v60
   :header-rows: 1

   * - event
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - word line rises, after the fall (ns)
     - 1.455
     - 1.455
     - 1.413
     - 1.413
   * - ``dout[0]`` rises, after the fall (ns)
     - 2.522
     - 2.522
     - 2.941
     - 2.941
   * - ``s_en`` rises, after the fall (ns)
     - 4.238
     - 4.239
     - 4.453
     - 4.453
   * - latch resolved, after the fall (ns)
     - 4.390
     - 4.390
     - 4.607
     - 4.607
   * - sense-amplifier inputs apart as ``s_en`` rises (V)
     - 1.695
     - 1.695
     - 1.691
     - 1.691
   * - bit lines of the read column apart as ``s_en`` rises (V)
     - 1.584
     - 1.584
     - 1.587
     - 1.587
   * - word line falls, after the next rise (ns)
     - 1.276
     - 1.276
     - 1.207
     - 1.207
   * - ``s_en`` falls, after the next rise (ns)
     - 1.356
     - 1.356
     - 0.930
     - 0.930
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 1.530
     - 1.530
     - 0.023
     - 0.023

Values from ``build/ss_100C_1v60/behaviour/full.json`` (run time 2,618 s, peak memory 570 MB) and ``build/ss_100C_1v60/behaviour/cut.json`` (272 s, 148 MB).

.. generated tables end

.. generated tables begin: ff_n40C_1v95

.. list-table:: Events of one read at ff_n40C_1v95
   :header-rows: 1

   * - event
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - word line rises, after the fall (ns)
     - 0.730
     - 0.730
     - 0.707
     - 0.707
   * - ``dout[0]`` rises, after the fall (ns)
     - 1.313
     - 1.313
     - 1.657
     - 1.657
   * - ``s_en`` rises, after the fall (ns)
     - 1.968
     - 1.968
     - 2.054
     - 2.054
   * - latch resolved, after the fall (ns)
     - 2.023
     - 2.023
     - 2.110
     - 2.110
   * - sense-amplifier inputs apart as ``s_en`` rises (V)
     - 2.101
     - 2.101
     - 2.100
     - 2.100
   * - bit lines of the read column apart as ``s_en`` rises (V)
     - 1.973
     - 1.973
     - 1.935
     - 1.935
   * - word line falls, after the next rise (ns)
     - 0.702
     - 0.702
     - 0.664
     - 0.664
   * - ``s_en`` falls, after the next rise (ns)
     - 0.819
     - 0.819
     - 0.553
     - 0.553
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 0.094
     - 0.094
     - 0.008
     - 0.008

Values from ``build/ff_n40C_1v95/behaviour/full.json`` (run time 3,318 s, peak memory 570 MB) and ``build/ff_n40C_1v95/behaviour/cut.json`` (358 s, 148 MB).

.. generated tables end

At ss the word line rises 1.46 ns after the fall and ``dout`` crosses 1.72 ns (port 0) and 1.51 ns
(port 1) before the sense enable, so the access arc there is again set by the word line and the bit line.
At ff ``dout`` leads the enable by 0.66 ns and 0.40 ns.

The deselected cycle after a read depends on the corner. Port 0's ``dout[0]`` stays at 1.53 V of 1.60 V at
ss, falls to 0.65 V at tt and returns to 0.09 V at ff. Port 1 returns to within 23 mV of 0 V at every corner.
The release arc of every corner is therefore written for a selected next cycle only, as at tt.

The sense-amplifier fault
-------------------------

The same deck was run on the full macro and on the cut with X1000 of ``sky130_fd_bd_sram__openram_sense_amp``
twice as long (0.30 um), in every sense amplifier, at tt and its step setting, on 2026-12-24. On the cut the
length comes from the patch in ``tests/faults/`` (``drat behaviour --netlist cut`` in a patched copy, 331 s). On
the full macro it was set in a copy of the compiled netlist, with the model card of that size taken from the
patched cut (run folder ``behaviour/full_fault``, 2,927 s, 571 MB).

.. list-table:: Effect of the doubled X1000 length
   :header-rows: 1

   * - figure
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - access, clock fall to ``dout[0]`` rise (ps)
     - +0.03
     - +0.03
     - -0.07
     - -0.07
   * - ``s_en`` rise to latch resolved (ps)
     - +21.6 (0.0891 to 0.1107 ns)
     - +21.6
     - +22.0 (0.0907 to 0.1127 ns)
     - +22.0
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 0.751
     - 0.749
     - 0.010
     - 0.010

At this light load the fault does not move the access arc at all, because ``dout`` has crossed before the
enable rises. Over the replay points on the cut it moves the access arc by at most +20.8 ps (0.67 %) at tt,
+27.3 ps (0.58 %) at ss and +16.3 ps (0.69 %) at ff, far inside the arc's bound, so the fault survives the
arc replay and stands on the pending list. The stage replay of sense enable to ``dout`` rejects it at every
corner: 40 of 128 points over bound at tt and ss, 60 of 128 at ff (``make stage-replay`` in a patched copy at
each corner, 2026-12-24), and the ``[[fault]]`` entry of sign-off runs it at tt.

The kit's Verilog model raises ``dout`` 3 ns after the falling edge and sets it unknown 1 ns after the
rising edge, and its Liberty gives the falling_edge access as 0.34 to 0.48 ns. Neither was used here.
