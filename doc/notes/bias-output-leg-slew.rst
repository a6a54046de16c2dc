Slow output leg
===============

With the tail line on its own 3 pF leg, NBIAS charged only from the 1 uA of M6 and took 1.2 us to
settle after the core had started. At 1.62 V the start-up released earlier still, and a run that
measured at 1.4 us read NBIAS 18 mV low, which first looked like a 10% supply sensitivity of the
gain.

Fix: MU5 copies 0.9 of the core current into FILL against MU6, a copy of M5. FILL stays high, and
MU4 charges NBIAS from VDD, until M5 carries nine tenths of its final current. NBIAS now settles
within 1.5 mV 600 to 1000 ns after the supply is up, at all four corners.

The second design compares at 0.7 of the leg current with a unit-size MU6 (see the note on the
output-leg precharge comparing unlike devices), and the settling times are in the start-up
section of the integrator document.
