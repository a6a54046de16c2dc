Second pair released after the first
====================================

The first core bench joined ``K2`` and ``K1a`` to the top plates, released ``K2`` at 36 ns, stepped
32 sampling units, and then released ``K1a``. ``K2`` read 0.90 and ``K1a`` 1.41 at tt.

The outer plates of ``K1a`` were still floating while the top plates moved by 116 mV (the ``K2``
injection and the reference step), so they followed the top plates through ``K1a`` itself. The
short then released that difference as well as the stored one.

Fix: both pairs are released at once, as in a conversion, and only one pair holds ``vd`` in a
frame. The other is charged with no difference, so the step is that pair's alone.
