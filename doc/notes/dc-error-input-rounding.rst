DC error moved by the rounding of the input
===========================================

The planted-offset bench at ss_cold, -1.05 V and -12 mV read 0.5127% in the CI run of commit
05f4a5f and again on that tree with ``signoff sim signoff/tinshade.toml dcplanted --corner
ss_cold --at vin=-1.05 --at offset_mv=-12``. After its deck was built by the shared DC deck
builder, which writes the input sources as ``0.075`` instead of ``0.07499999999999996``, the same
command read 0.5371% (mean -1.0564 V against -1.0562 V).

Cause
-----

The two inputs differ by 4e-17 V, far below any physical effect. A decision that lies within the
simulator's own error of its threshold goes the other way in one conversion, and the loop carries
the change through the following ones, so the mean of 16 codes moves by about 0.3 mV (0.024% of
full scale). The DC rows are therefore undecided within a few hundredths of a percent of their
limit.

Fix
---

None is needed in the circuit. The bench keeps the rounded input, and a DC figure within 0.03% of
its limit is read as undecided.
