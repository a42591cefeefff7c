User guide
==========

DRAT measures every table of a macro on netlists cut out of the kit's macro, a read cut for the read arcs and
the input capacitance and a capture cut for setup and hold, and it checks the cuts against the whole macro.
Each chapter below describes one method and the commands that run it. The front page of the project,
``README.md`` in the repository's root, gives the set-up commands, the tools, the corners and the contents of
each library.

#. `Running a characterisation <running.rst>`__
#. `The read cut <read_cut.rst>`__
#. `Read behaviour and history <read_behaviour.rst>`__
#. `Read tables <read_tables.rst>`__
#. `Time steps <time_steps.rst>`__
#. `Replay on the full macro <replay.rst>`__
#. `Setup and hold <setup_hold.rst>`__
#. `Input capacitance <capacitance.rst>`__
#. `Code layout <code_layout.rst>`__

The runs and figures behind these chapters are in the reports one folder up, such as
`Read tables <../read_tables.rst>`__, `Read history <../read_history.rst>`__ and `Budgets <../budgets.rst>`__.
