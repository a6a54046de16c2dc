Pairs out of the BE load at ss_cold
===================================

At ss_cold the pairs' BE switches could not carry the integration current, about 60 uA into
``K2``. The inner plate of ``K2`` lagged ``BP`` by 144 to 156 mV (17 to 30 mV at tt), so the
pairs were partly out of the integrator's load and its gain at the first BE strobe read 10 to 12
instead of about 7.4. With trim code 31 the BE top plates fell to 0.83 to 0.87 V, the pairs left
the load altogether and the first BE step moved ``BP - BN`` by 146 to 211 mV instead of about
71 mV. A -6 dBFS sine at ss_cold read 48.5 to 50.4 dB in band.

Cause
-----

The integrator's common-mode drop is ``A_int I_D / gm`` of its input pair. With ``A_int`` near
7.4 and the pair already close to weak inversion (doubling the pair at the same tail moved the
drop at tt from 0.434 V to 0.419 V, ``integ_gain`` bench), it is 0.4 V at code 16 and grows with
the code. At 1.62 V and -40 C the BE top plates then sit where both halves of a transmission gate
are weak: the PMOS sees a small gate drive and the NMOS, with its gate at ``VDD``, a large body
effect. The lag itself is harmless while the switch conducts, because the charge reaches the pair
once the window ends. Once a plate falls into the dead zone the pair drops out, the load shrinks,
the drop grows faster and the plate falls further.

Fix
---

The inner BE switches of ``K2`` are now a 24 um PMOS with the 12 um NMOS, and those of ``K1``
half of that, with the latch gate sized up to drive them. The outer switches, which always conduct
at ``VREF``, went down to 8 um and 4 um to keep their drains off the floating outer plates.

Results
-------

From ``signoff sim signoff/tinshade.toml joins --corner ss_cold --at trim=0,31`` and the ``ratio``
bench at the same settings (short converter bench, schematic, ``vin = 0.213``). The first pair of
rows is the design before this change (10 um inner and 12 um outer switches).

.. list-table::
   :header-rows: 1

   * - Design
     - Code
     - Inner lag (mV)
     - Lowest BE top plate (V)
     - BE step (mV)
     - A_int
   * - before
     - 0
     - 25
     - 1.26
     -
     -
   * - before
     - 31
     - 272
     - 0.85
     -
     -
