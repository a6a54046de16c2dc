Integrator gain spread by the bias's mismatch
=============================================

The path bench was run with mismatch for the first time at tt, code 17. Two samples read an
integrator gain of 8.35 and 5.23 where the nominal circuit reads 7.48, and with it ``G2`` 0.980
and 0.616 against 0.878 and an interstage ratio of 1.116 and 0.703 against 0.999 (``signoff sim``
of the path bench with two fixed-seed samples, schematic cells, extracted core). The
``integ_gain`` bench, which holds only the bias and the integrator, read 4.97, 6.05, 6.12 and
10.84 in four samples against 8.56 nominal, with the common-mode drop between 0.26 and 0.79 V
(``signoff sim ... integ_gain --corner tt --at trim=17 --samples 4``). ``NBIAS`` after the
warm-up was 0.689 V in one sample and 0.651 V in the other.

Cause
-----

Every device of the constant-gm core that sets the gm ratio is a 0.5 x 0.5 um unit repeated with
``m``. In ngspice all copies made with ``m`` share one mismatch draw (Tool notes, section
ngspice), so each of these devices carries the threshold mismatch of a single 0.25 um2 unit,
about 6.7 mV for ``nfet_01v8`` and 11.7 mV for ``pfet_01v8``, rather than that of all its units
as the comment in ``cells/bias.spice`` expects. In a constant-gm core the threshold difference
of ``M1`` and ``M2`` adds to the voltage across the switched-capacitor resistor, which is only
about 67 mV at tt (``SRC`` after the warm-up), so a few millivolts move the current, and the gain
with it, by tens of percent. We did not run the bias alone to separate the core from the output
leg and the integrator's own pair.

Fix
---

None in this part, which does not own the bias. The devices of the core must be separate
instances (or larger), and the spread checked with mismatch samples on the ``integ_gain`` bench.
The per-process trim cannot remove a spread of this size from one die to the next, so the
``coupling`` row and the model's SNDR will show it once they run with mismatch. The path bench
already reads every sample with its own draw.
