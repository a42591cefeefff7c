Input capacitance
=================

Every input pin of both ports carries ``rise_capacitance`` and ``fall_capacitance``, measured on the
read cut at each corner by ``drat characterize``. A pin is driven by a 0.1 ns ramp over the full swing,
and its capacitance is the charge drawn from its own source over the ramp and the 1.0 ns after it,
divided by the swing. The macro is deselected during the run (``csb`` and ``web`` high, the clocks and
every other input low). The pin's ``capacitance`` is the mean of its rise and fall values, and a bus
carries the largest value of its bits.

The address, data, mask and control pins move together in one window, because each drives only the input
of its own register, which holds its output while the clock is low. Each clock moves alone in a window of
its own. The charge over the last 0.5 ns of each window must stay under 1 % of the whole, or the run
fails. The step limit is the corner's capacitance step in ``drat/numerics.py`` (0.005 ns at tt and ff, 0.01 ns at ss, chosen by the capacitance study in ``doc/capture_study.rst``).

Figures at tt
-------------

The figures below come from ``drat capacitance --second-method`` at ``tt_025C_1v80``, run on
2026-12-22 into a scratch build folder (run folder ``capacitance/deck0``, 120 s, 141 MB). CI measures
them again in every characterisation.

.. list-table::
   :header-rows: 1

   * - pin or bus
     - bits
     - rise (pF)
     - fall (pF)
   * - ``din0``
     - 32
     - 0.004771
     - 0.004709
   * - ``addr0``, ``addr1``
     - 8 each
     - 0.004771
     - 0.004709
   * - ``wmask0``
     - 4
     - 0.004771
     - 0.004709
   * - ``csb0``, ``csb1``, ``web0``
     - 1 each
     - 0.004731
     - 0.004746
   * - ``clk0``
     - 1
     - 0.001827
     - 0.001816
   * - ``clk1``
     - 1
     - 0.001841
     - 0.001816

The kit netlist holds no wiring, and its devices carry no junction area, so these values are the gate
loads of the registers and clock buffers alone.

An earlier run of the same cut moved one pin at a time, in four decks of about 340 s each. Its values
differ from the ones above by at most 0.8 % (``wmask0[1]`` rise, 0.004735 pF against 0.004771 pF), and its
own bits differed by up to 0.4 % with their place in the deck.

Sign-off does not simulate these values. With the configuration's own read sequence (``vectors``), its
arcs check notes every input capacitance as not simulated, because no allowed input sequence shows it. The
second method below is therefore the only check of these figures.

Second method
-------------

``addr0[0]`` is checked against small-signal runs on the same cut, with the pin held at 0 V and at 1.8 V
and a 1 V source at 10 MHz on it. The capacitance is the imaginary part of the pin's current over
2 pi f. The ramp figure over the mean of the two small-signal figures must lie between 0.7 and 1/0.7, which
catches a factor of 2 either way.

.. list-table::
   :header-rows: 1

   * - figure
     - pF
     - run
   * - ramp, rise
     - 0.004770
     - ``second_ramp``, 88 s
   * - ramp, fall
     - 0.004708
     - ``second_ramp``
   * - small-signal at 0 V
     - 0.004866
     - ``second_ac_low``, 33 s
   * - small-signal at 1.8 V
     - 0.003508
     - ``second_ac_high``, 29 s
   * - ratio of the ramp mean to the small-signal mean
     - 1.132
     -

The ramp figure is the larger because both transistors of the register's input stage conduct in the
middle of the swing, where the small-signal runs do not look.

A hand estimate agrees. The net of ``addr0[0]`` reaches two gates, an nfet of W = 1.0 um and a pfet of
W = 3.0 um, both of L = 0.15 um. With the oxide capacitance from ``toxe`` of the compiled cards (8.32 fF/um2
for the nfet, 8.16 fF/um2 for the pfet), W L Cox gives 1.25 fF and 3.67 fF, 4.92 fF in all, beside the
4.74 fF of the ramp.
