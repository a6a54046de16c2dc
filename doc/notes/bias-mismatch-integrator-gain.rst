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

A device repeated with ``m`` is one instance with one draw, but the kit's wrapper divides its
threshold term by ``sqrt(l w mult)``, and ``cells/bias.spice`` passes ``mult`` with ``m``. ``M2``,
the tail and the pair therefore carry the spread of all their units. ``M1`` and ``M5``, however,
were single 0.5/0.5 um units. The wrapper also multiplies the mismatch term of ``nfet_01v8`` by
the same width and length factors that it applies to the corner shift, which come to 1.99 for
this unit. One unit therefore carries 13.4 mV sigma of threshold, not the 6.7 mV that the
3.36 mV um coefficient alone gives. ``pfet_01v8`` has no such factor (1.04 mV for an 8/4 um unit).

We planted a 2 mV gate shift on one device at a time in a copy of the bench without mismatch
(tt, code 16, nominal ``a_int`` 8.483) and read the change of ``a_int``:

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Change per mV
     - Threshold sigma
     - Share of the gain sigma
   * - ``M1``
     - 1
     - -1.05%
     - 13.4 mV
     - 14.1%
   * - ``M5``
     - 1
     - -1.14%
     - 13.4 mV
     - 15.3%
   * - ``M2``
     - 12
     - +1.03%
     - 3.9 mV
     - 4.0%
   * - tail ``MT``
     - 162
     - +1.15%
     - 1.05 mV
     - 1.2%
   * - ``M3``, ``M4``, ``M6`` (PMOS)
     - 6, 2, 2
     - +2.05%, -1.00%, -1.09%
     - 0.42, 0.73, 0.73 mV
     - 1.4% together
   * - cascodes, pair, ``MU5``, ``MU6``
     -
     - below 0.04%
     -
     - negligible

The shares add to 21.3% in quadrature. Thirty fixed-seed samples read a sigma/mean of
``a_int`` of 20.6% at tt (mean 8.13) and 24.2% at ss_cold (mean 7.90), with ``drop_v`` between
0.25 and 0.78 V (``signoff sim signoff/tinshade.toml integ_gain --corner tt --samples 30`` and
the same at ss_cold, code 16, schematic). The core and the output leg are therefore about equal
causes, through the 60 mV across the switched-capacitor resistor and the 162:1 mirror of ``M5``
into the tail.

Fix
---

No fix has landed. Every device that sets the ratio would need hundreds to thousands of units
for 0.7%, because each carries about 1% of gain per millivolt, and the units must stay 0.5/0.5 um
and at their current densities. We built the larger devices as series-parallel composites of
the unit (``s`` in series, each of ``p`` units in parallel), which keeps the ratio of widths to
lengths and the current. They did not track the single units that they are ratioed to, as the
note on stacked composites moving with temperature gives. The tail cannot grow either, because
its gate charge kicks ``NBIAS`` at every window (the note on the tail gate charge), and at 162
units it alone leaves 1.2%.

The ``integ_gain_spread`` row holds ``sigma/mean`` of ``a_int`` to 0.007 over 30 samples at tt
and ss_cold, and reads 0.206 and 0.242 with the cells as they are.

Two later attempts kept the unit of ``M1`` and raised the unit counts, moved ``M5`` and the tail
to a 1/1 um unit and raised ``K`` to 16. They brought the spread to 2.92% at tt and 3.42% at
ss_cold (notes on more reference units and a low-gm/Id output leg, and on a larger density ratio
in the bias core).
