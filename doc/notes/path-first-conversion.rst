Path read in the first conversion after reset
=============================================

The first form of the path bench inverted D7 in conversion 0. At tt it agreed with a later
conversion (code 18: ``G2`` 0.8869 in conversion 0 and 0.8863 in conversion 2). At ss_cold, code
26, it read an FE top-plate step of 0.705 times the residue step at the input, where conversion 2
of the same bench reads 0.510, and with it a ratio of 1.448 against 1.082 and ``G2`` 0.975
against 0.917 (``signoff sim signoff/tinshade.toml path --corner ss_cold --at trim=26``,
schematic cells, extracted core).

Cause
-----

A top-plate factor of 0.705 means that about 91 units loaded the FE top plates where 120 should.
``K2`` and ``K1a`` were largely missing. In reset the pairs sit on the BE top plates at ``VDD``
with their outer plates at ``VREF``, so in conversion 0 they join the FE top plates with levels
that a stored error never gives them. At 1.62 V and -40 C their FE switches then barely conduct,
which is the weakness already open for the pairs' FE gates at ss_cold. We did not probe the pair
plates to find which switch stays off.

Fix
---

The path is read in conversion 2, the first in which every active pair has been stored once by
the back end. The coupling bench never reads earlier than conversion 2 for the same reason.
Conversions 0 and 1 now carry the large residues of the curvature fit.
