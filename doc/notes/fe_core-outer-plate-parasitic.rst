Pair outer plates on the MIM bottom plate
=========================================

The first extracted core had the MIM top plate of every pair on its inner plate, as the schematic
had it. Magic gave the outer plates 45 fF of wiring on ``K2`` and 30 fF on ``K1a``: the met3 plates
to the substrate, a VSS line running beside the pair line in every pair column, and the trunks.
The core bench read ``K2`` 0.885 and ``K1a`` 0.856 at tt, 14.4% against the 15% row
(``signoff sim signoff/fe_core.toml core --corner tt``, extracted). About 4% of that was the
bench's own switches, which a schematic run showed.

The outer plate floats while a pair sits on the FE top plates, so its capacitance to ground takes
its share of the injection. The inner plate is always driven when it moves, so its parasitic does
not matter to the coupling.

Fix: the pairs have their top plate on the outer plate. The dummies of the top and bottom ring rows
are joined through their tabs, so no VSS line runs along a pair column. Past the units the strips
narrow to 0.4 um, and the pair buses are 4 um apart. The outer plates now carry 25 fF (``K2``) and
16 to 18 fF (``K1``), and with the bench switches resized the row reads 8.2% at tt and at most 9.1%
(ff_hot).
