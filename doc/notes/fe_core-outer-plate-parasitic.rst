Wiring on the pair outer plates
===============================

The first extraction gave the outer plate of ``K2`` 72 fF of wiring besides its own 32 units. Half
of it went to VSS: a dummy line ran beside the pair line the full height of every pair column,
to reach the top and bottom ring, and the pair trunks sat 0.22 um from those of ``PD`` and
``K1a``. The outer plate floats while a pair sits on the FE top plates, so this capacitance takes
its share of the injected charge.

Fix: the dummies of the top and bottom ring rows are joined through their tabs and reach VSS
through the end columns, so no VSS line runs along a pair column. The pair trunks come first below
the array with a 0.72 um gap. The outer plate of ``K2`` now carries 45 fF, and ``K1a`` 30 fF.

Moving the MIM top plate to the outer plate took ``K2`` down to 25 fF and the row from 10.5% to
8.2% at tt, but it put the bottom plates of the pairs on ``TP`` and ``TN`` during the search, where
their coupling to the array columns beside them added 4.2% to 6.0% to the group weights. The top
plate stays on the inner plate (Front-end core layout, section Plate orientation of the pairs).
