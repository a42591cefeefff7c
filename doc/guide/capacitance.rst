Input capacitance
=================

The characterisation measures the rise and fall capacitance of every input pin on the read cut. Each value is the
charge drawn from a 0.1 ns ramp over the full swing divided by the swing, with the macro deselected and every
other pin held. A bus carries the largest value of its bits. The ``capacitance`` of a pin is the mean of its rise
and fall values.

The step limit of the capacitance deck at each corner is given in chapter `Time steps <time_steps.rst>`__. The
method and a small-signal check of one pin are in the report `Input capacitance <../capacitance.rst>`__.
