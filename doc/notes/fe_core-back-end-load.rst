Back-end load of the drawn pairs
================================

With the extracted core the converter's coupling bench read ``G2 = 0.806`` and ``G1 = 0.739`` at tt
(26.1%), against 0.899 and 0.802 (19.9%) with the schematic core and its estimated wire loads
(``signoff sim signoff/tinshade.toml coupling --corner tt``). The trim ratio was within 2.5% of 1
in both runs, and the residue step was 19.7 mV against 19.9 mV. The injection fell from 35.8 mV to
31.7 mV.

The BE unit of ``be_cdac`` (4.59 fF) is sized so that its 2-unit step moves ``BP - BN`` by
9.375 mV against 1.17 pF on each BE top plate. The trim holds the interstage gain to that step, so
the error stored on the pairs scales with one over the BE top-plate capacitance. The drawn pairs
add about 77 fF to it: the inner-plate wiring of ``K2`` and one ``K1`` pair (25 and 16 fF) and the
fringe between the plates of every unit (24 and 12 fF). That is 6.6% of 1.17 pF. The outer plate of
``K2`` also carries 45 fF against the 20 fF estimate, another 3.5%. Together they account for the
drop in ``G2``. A trial layout with the top plate on the outer plate read ``G2 = 0.809``.

Fix: the BE unit is to be sized against the extracted load, about 1.25 pF, and this belongs to
``be_cdac``. Until then the coupling row stays on the pending list.
