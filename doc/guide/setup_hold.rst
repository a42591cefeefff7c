Setup and hold
==============

Every input register carries ``setup_rising`` and ``hold_rising`` against its clock, with ``rise_constraint`` and
``fall_constraint`` tables over clock slew by data slew. DRAT finds each value by bisection on the capture cut,
which holds the input registers, their clock buffers and the gates on their outputs. A constraint is the data time
at which the clock-to-Q of the register exceeds its settled value by 10 %, or at which it captures the wrong value.

A bus whose bits agree within the 1 ps resolution is written once. Otherwise each bit has its own ``pin`` group. A
setup or hold value within half the search's 1 ps resolution of zero is written as 0, because every probe time
lies on a whole-picosecond lattice and what remains is rounding.

Running the search alone
------------------------

``make constraints`` runs the search alone and writes ``build/CORNER/constraints.json``.
``make characterize-rest`` then characterises the rest on that search, as CI does on the committed searches.
``CONSTRAINT_GRID=kit`` limits the search to the kit's own indices.

The method, the grid and the figures are in the report `Setup and hold <../constraints.rst>`__. The time step of
the capture decks is described in chapter `Time steps <time_steps.rst>`__, and the constraint replay on the full
macro in chapter `Replay on the full macro <replay.rst>`__.
