Front-end weights read with the coupling pairs grounded
=======================================================

The ``feweights`` deck tied every plate of the three coupling pairs to ground. In a conversion,
``K2`` and the active ``K1`` pair are joined to the top plates during the search (``K2`` straight,
``K1`` crossed) with their outer plates shorted p to n, and the holding ``K1`` pair floats. With
the extracted core the grounded pairs took the coupling of some bottom-plate wiring away from the
top plates. Without mismatch the deck read ``r2`` as 1.9939 and ``g2`` as 2.0024 at tt, a worst
spread of 0.0043 against the row's 0.005, and 26 of 120 mismatch samples above the limit (worst
0.0072 at ff_hot sample 20, CI run of commit 05f4a5f).

Fix
---

The deck now joins ``K2`` and ``K1a`` to the top plates as a conversion does, shorts their outer
plates, and leaves ``K1b`` floating, each floating node with a 1 Gohm leak to set its operating
point. Without mismatch it reads ``r2`` 1.9963 and ``g2`` 2.0043 at tt (worst spread 0.0030,
``signoff sim signoff/tinshade.toml feweights --corner tt --samples 0``). Over 30 samples at the
four corners 10 of 120 are above 0.005, with the worst 0.0061 at ff_hot sample 6
(``--samples 30``, about 1.6 s of CPU a sample). The schematic core reads every weight at its
nominal.

The rest was the drawn core's own wiring. Each array strip started at the capacitor of its lowest
unit, so that unit's tab, which every other unit has under the strip, coupled less to the top
plate. ``g4`` has one of its four units at the foot of a column and ``r2`` one of two, and they
read 0.12% and 0.19% light. The strips now reach down over that tab and narrow to 0.4 um between
the units. Without mismatch the deck then read ``r2`` 1.9994, ``g4`` 3.9976 and ``g2`` 2.0034 at
tt (worst spread 0.0024), and 1 of 120 samples stayed above 0.005 (0.0053 at ff_hot sample 6).

``g2`` was still 0.17% heavy. Both its units sit in the two array columns that have a ``K2``
column on each side, and the elements with most units there read heaviest (``e0`` 8.0032, with
four of its eight units in those columns) while ``e2`` and ``e6``, with none, read lightest
(7.9947 and 7.9950). An array unit coupled to the inner-plate strips of the pair columns beside it,
which join ``TP``, ``TN`` or float depending on the pair and its role. A 0.4 um VSS line on met4
now runs between every two columns. Without mismatch the deck reads every weight within 0.0014 of
the limit's scale (``r2`` 1.9980, ``g2`` 2.0018, elements 7.9979 to 8.0014), and over 30 samples at
the four corners the worst is 0.0040 at ff_hot sample 6, none above 0.005 (``signoff sim
signoff/tinshade.toml feweights --corner tt,ss_cold,ss_hot,ff_hot --samples 30``). The lines add
capacitance to the top plates, which sample 0.7% less of the input at tt (``festep``), about half a
trim step. ``signoff run signoff/fe_core.toml`` passes with the new strips and lines.
