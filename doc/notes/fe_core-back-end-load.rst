Back-end load of the drawn pairs
================================

With the extracted core the converter's coupling bench read ``G2 = 0.809`` and ``G1 = 0.690`` at tt
(31.0%), against 0.899 and 0.802 (19.9%) with the schematic core and its estimated wire loads
(``signoff sim signoff/tinshade.toml coupling --corner tt``). The trim ratio stayed within 2.5% of
1 in both runs, and the residue step was 19.3 mV against 19.9 mV. The injection fell from 35.8 mV to
31.2 mV.

The BE unit of ``be_cdac`` (4.59 fF) is sized so that its 2-unit step moves ``BP - BN`` by
9.375 mV against 1.17 pF on each BE top plate. The trim holds the interstage gain to that step, so
the error stored on the pairs scales with one over the BE top-plate capacitance. The drawn pairs
add about 110 fF to it: the inner-plate wiring of ``K2`` and one ``K1`` pair (45 and 30 fF) and
the fringe between the plates of every unit (24 and 12 fF). That is 9% of 1.17 pF, and the outer
plates of ``K2`` carry about 10 fF more than estimated, which together account for the drop in
``G2``. With the top plate on the inner plate instead, a copy read ``G2 = 0.806``, because the
outer plates then carry the larger wiring.

Fix: the BE unit is to be sized against the extracted load, about 1.28 pF, which belongs to
``be_cdac``. Until then the coupling row stays on the pending list.
