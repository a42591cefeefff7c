Read behaviour of sky130_sram_1kbyte_1rw1r_32x256_8
==================================================

Read data appears on ``dout`` after the clock's falling edge, and ``dout`` returns to 0 after the next rising
edge. DRAT therefore writes a falling_edge access arc (cell_rise, rise_transition) and a rising_edge release
arc (cell_fall, fall_transition) on ``dout0`` and ``dout1``. The full macro and the read cut do the same
thing in both cases below, to within 2 mV and 0.2 ps.

The runs
--------

The figures come from ``drat behaviour --netlist full`` and ``drat behaviour --netlist cut`` at
``tt_025C_1v80``, run on 2026-12-22 (run folders ``behaviour/full``, 1,405 s and 568 MB, and
``behaviour/cut``, 146 s and 148 MB). Each deck starts from an operating point with every storage node
held at its stored level, reads back the opposite word of the kept row, reads once with a 0.00125 ns clock
slew and 1.7 fF on every ``dout`` bit, and then deselects both ports for a whole cycle. The clock period is
10 ns and the time-step limit 0.05 ns. The read decks now run at each corner's setting of the step
study (``doc/step_study.rst``), and the behaviour runs of this report were not repeated at those settings.
The deck saves the clock, the selected word line, ``s_en``, the bit
lines of the read column at the bit cells and at the sense amplifier's inputs (``bl_out_0``, ``br_out_0``),
the sense amplifier's ``dint`` and ``dint_bar`` and ``dout[0]``, and writes them to ``behaviour.raw`` in
the run folder. ``dout[0]`` of each port reads a 1. Times are 50 % crossings after the clock edge named.
The latch has resolved once ``dint`` and ``dint_bar`` are 90 % of the supply apart.

.. list-table:: Events of one read
   :header-rows: 1

   * - event
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - word line rises, after the fall (ns)
     - 0.995
     - 0.995
     - 0.963
     - 0.963
   * - ``dout[0]`` rises, after the fall (ns)
     - 1.705
     - 1.705
     - 2.001
     - 2.001
   * - ``s_en`` rises, after the fall (ns)
     - 2.749
     - 2.749
     - 2.870
     - 2.870
   * - latch resolved, after the fall (ns)
     - 2.849
     - 2.849
     - 2.965
     - 2.965
   * - sense-amplifier inputs apart as ``s_en`` rises (V)
     - 1.925
     - 1.925
     - 1.920
     - 1.921
   * - bit lines of the read column apart as ``s_en`` rises (V)
     - 1.799
     - 1.799
     - 1.792
     - 1.792
   * - word line falls, after the next rise (ns)
     - 0.901
     - 0.901
     - 0.853
     - 0.853
   * - ``s_en`` falls, after the next rise (ns)
     - 1.004
     - 1.004
     - 0.691
     - 0.691
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 0.682
     - 0.681
     - 0.010
     - 0.010

Data ahead of the sense enable
------------------------------

``dout`` rises about 1.0 ns (port 0) and 0.9 ns (port 1) before the sense enable, on both netlists. By the
time ``s_en`` rises, the read column's bit lines are 1.8 V apart and the sense amplifier's inputs 1.9 V
apart, so the bit line has discharged fully. While the enable is low, the sense amplifier's pfets (X1005,
X1006) connect its inputs to the bit lines, and its output follows the discharging bit line. The enable's
footer (X1000) then latches a value that is already on ``dout``. At tt the access arc is therefore set by
the word line and the bit line's discharge, and the sense amplifier's own speed shows only where a heavy
load keeps ``dout`` from crossing before the enable.

Release into a deselected cycle
-------------------------------

When the cycle after a read is deselected (``csb0`` high), port 0's ``dout`` falls only to 0.68 V and stays
there to the end of that cycle, on the full macro as on the cut. Port 1 releases to 0 V. A 0.68 V level is
neither a valid 0 nor a valid 1 for a ``sky130_fd_sc_hd`` input, so after a deselected cycle ``dout0`` must
not be sampled. The release arc is therefore measured with the port selected in the cycle that the rising
edge starts, and the written arc carries ``when : "!csb0"`` (``!csb1`` on port 1).

At the slow and fast corners
----------------------------

The same decks ran at ``ss_100C_1v60`` and ``ff_n40C_1v95`` on 2026-12-23, each at its own supply, on a machine
shared with other runs (run folders ``behaviour/full`` and ``behaviour/cut``: 814 s and 94 s at ss,
1,872 s and 199 s at ff, 568 MB and 154 MB). The full macro and the read cut agree to within 1 ps
and 1 mV at ss, and to within 2 ps and 3 mV at ff.

.. list-table:: Events of one read at ss_100C_1v60
   :header-rows: 1

   * - event
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - word line rises, after the fall (ns)
     - 1.494
     - 1.494
     - 1.444
     - 1.444
   * - ``dout[0]`` rises, after the fall (ns)
     - 2.559
     - 2.559
     - 2.973
     - 2.973
   * - ``s_en`` rises, after the fall (ns)
     - 4.310
     - 4.310
     - 4.512
     - 4.512
   * - latch resolved, after the fall (ns)
     - 4.469
     - 4.469
     - 4.674
     - 4.674
   * - sense-amplifier inputs apart as ``s_en`` rises (V)
     - 1.693
     - 1.693
     - 1.689
     - 1.689
   * - bit lines of the read column apart as ``s_en`` rises (V)
     - 1.586
     - 1.587
     - 1.589
     - 1.589
   * - word line falls, after the next rise (ns)
     - 1.308
     - 1.308
     - 1.230
     - 1.230
   * - ``s_en`` falls, after the next rise (ns)
     - 1.371
     - 1.371
     - 0.943
     - 0.943
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 1.532
     - 1.532
     - 0.023
     - 0.023

.. list-table:: Events of one read at ff_n40C_1v95
   :header-rows: 1

   * - event
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - word line rises, after the fall (ns)
     - 0.744
     - 0.744
     - 0.716
     - 0.716
   * - ``dout[0]`` rises, after the fall (ns)
     - 1.329
     - 1.330
     - 1.664
     - 1.665
   * - ``s_en`` rises, after the fall (ns)
     - 1.998
     - 1.997
     - 2.082
     - 2.082
   * - latch resolved, after the fall (ns)
     - 2.060
     - 2.058
     - 2.143
     - 2.143
   * - sense-amplifier inputs apart as ``s_en`` rises (V)
     - 2.087
     - 2.089
     - 2.079
     - 2.078
   * - bit lines of the read column apart as ``s_en`` rises (V)
     - 1.974
     - 1.974
     - 1.938
     - 1.938
   * - word line falls, after the next rise (ns)
     - 0.711
     - 0.711
     - 0.675
     - 0.675
   * - ``s_en`` falls, after the next rise (ns)
     - 0.826
     - 0.826
     - 0.557
     - 0.557
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 0.093
     - 0.091
     - 0.008
     - 0.008

At ss the word line rises 1.49 ns after the fall and ``dout`` crosses 1.75 ns (port 0) and 1.54 ns
(port 1) before the sense enable, so the access arc there is again set by the word line and the bit line.
At ff ``dout`` leads the enable by 0.67 ns and 0.42 ns.

The deselected cycle after a read depends on the corner. Port 0's ``dout[0]`` stays at 1.53 V of 1.60 V at
ss, falls to 0.68 V at tt and returns to 0.09 V at ff. Port 1 returns to within 23 mV of 0 V at every corner.
The release arc of every corner is therefore written for a selected next cycle only, as at tt.

The sense-amplifier fault
-------------------------

The same deck was run on the full macro and on the cut with X1000 of ``sky130_fd_bd_sram__openram_sense_amp``
twice as long (0.30 um), in every sense amplifier. On the cut the length comes from the patch in
``tests/faults/``. On the full macro it was set in a copy of the compiled netlist, with the model card of
that size taken from the patched cut (run folder ``behaviour/full_fault``, 1,425 s).

.. list-table:: Effect of the doubled X1000 length
   :header-rows: 1

   * - figure
     - port 0, full macro
     - port 0, read cut
     - port 1, full macro
     - port 1, read cut
   * - access, clock fall to ``dout[0]`` rise (ps)
     - +0.04
     - +0.04
     - -0.05
     - -0.05
   * - ``s_en`` rise to latch resolved (ps)
     - +17.5 (0.1005 to 0.1179 ns)
     - +17.8
     - +26.6 (0.0952 to 0.1218 ns)
     - +27.0
   * - lowest ``dout[0]`` in the deselected cycle (V)
     - 0.792
     - 0.790
     - 0.010
     - 0.010

At this light load the fault does not move the access arc at all, because ``dout`` has crossed before the
enable rises. Over the replay points on the cut it moves the access arc by at most +21.3 ps (0.70 %), far
inside the arc's bound, so the fault survives the arc replay at tt and stands on the pending list. The stage
replay of sense enable to ``dout`` rejects it (``doc/replay.rst`` and the ``[[fault]]`` entry of sign-off).

The kit's Verilog model raises ``dout`` 3 ns after the falling edge and sets it unknown 1 ns after the
rising edge, and its Liberty gives the falling_edge access as 0.34 to 0.48 ns. Neither was used here.
