The read cut
============

The read cut keeps whole what switches in a read of the kept rows (127 on port 0 and 0 on port 1). That is the
control logic, the clock drivers, the registers, the predecoders, the precharge, the column multiplexers, the sense
amplifiers, the write drivers, the dummy rows on the replica word lines, and the cells, row decoders and
word-line drivers of the kept rows. Every other bit cell is folded onto the supplies at its stored level, and so
is the row decoder and word-line driver of every other row on both ports.

A folded gate still loads the nets that switch, because each device whose gate sits on a predecode line or on
``wl_en`` stays on that net. Its other nets are tied to the level that they hold while each port reads its kept
row. That level is found by a switch-level pass over the port's address decoder, which must select the kept row
alone. Devices of one model, size and terminal nets are then merged into one line.

The cut of the first macro holds 7,824 device lines (11,256 with the row gates whole). Its tables, stages and
capacitances lie within 0.5 % or 1 ps of the cut with the row gates whole at every corner
(`Budgets <../budgets.rst>`__).

Stimuli the cut does not model
------------------------------

The tied levels are those of the read decks, whose row addresses do not change. A stimulus that moves the
address of a port between its two kept rows, as the vectors of sign-off do, turns on 40 folded decoder devices
on each port that join the two rails (a switch-level count on the first macro). They draw a supply current that
the macro does not draw, although no node that switches moves with it. You must therefore not measure energy
or leakage on this cut with such a stimulus.
