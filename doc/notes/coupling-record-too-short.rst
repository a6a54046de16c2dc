Coupling bench read beyond its recorded run
===========================================

In a whole sign-off run the ``coupling`` bench stopped at ss_hot with "2266.0 ns lies outside the
run". The recorded run ended at the first edge of conversion ``last + 2`` plus 2 ns, but the weight-1
gain reads the injection of conversion ``n + 2`` at its ``k4`` plus 1 ns. When the search picked the
last conversion it may choose (``n = last``), the read fell 39 ns past the end.

Fix: the recorded run now stops 1 ns after the injection read of ``last + 2``
(``gain_record_stop``), and a test holds that stop against both reads for several values of
``last``. The ss_hot corner then read 12.5% (CI run of commit f2cc2a1).
