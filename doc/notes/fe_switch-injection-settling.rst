Slow injection through the outer-plate short
============================================

The first coupling run read ``G2 = 0.64`` and ``G1 = 0.54`` at tt. The replayed run showed the
injection on the FE top plates still rising 3 ns after the outer plates were shorted: 26 mV at the
bench's sample point, 35 mV 1.5 ns later and 36 mV once settled, against 40 mV for ``G2 = 1``. The
short was a 1 um NMOS and 2 um PMOS transmission gate, and the outer plates sit near 1.2 V, where
both halves conduct poorly. The bench also sampled only 3 ns after the short.

Fix: the short of ``K2`` is a 3 um NMOS and 6 um PMOS gate, and those of ``K1`` half of that. The
bench reads the injection 1 ns after ``k4``, just before the first DAC step arrives. The settled
injection still reads about 11% short, which is the outer-plate parasitic of the pairs.
