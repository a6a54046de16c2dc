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

From ``signoff sim signoff/tinshade.toml joins --corner ss_cold --at trim=0,31`` (output delay
1.5 ns, no skew) and ``signoff sim signoff/tinshade.toml ratio -j 1 --corner ss_cold --at
trim=0,31`` (short converter bench, schematic, ``vin = 0.213``, BE unit of 1.42 um). The BE
step is read from B1. The
first pair of rows is the design before this change, with 10 um inner and 12 um outer switches.

.. list-table::
   :header-rows: 1

   * - Design
     - Code
     - Inner lag (mV)
     - Lowest BE top plate (V)
     - BE LSB step (mV)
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
   * - now
     - 0
     - 14
     - 1.24
     - 9.72
     - 6.03
   * - now
     - 31
     - 230
     - 0.86
     - 9.71
     - 12.3

At code 0 the pairs stay in the load. At code 31 they still drop out during the window: the gain
reads 12.3 where the 86 units of ``C_sc`` should give about 8, and the inner plate of ``K2`` lags
by 230 mV. The ss process is trimmed to code 26 (ratio 0.994 at 1.8 V and 27 C), and there the
lowest BE top plate at ss_cold reads 0.89 V with ``vin = -1.05`` and 0.70 V with ``vin = 0.77``
(``joins --corner ss_cold --at vin=-1.05,0.77 --at trim=26``), so the pairs are partly out of the
load at the code in use too. The BE step, read after the plates have recovered, is right in both
cases.

Open
----

No width of transmission gate keeps a pair in the load once the drop takes its plates into the
dead zone. The drop has to be bounded instead. Two ways remain, neither tried:

- Replace part of the tail current during the window with a PMOS mirror of the bias into each BE
  top plate, so that the common-mode drop shrinks while the differential integration stays. It
  costs noise from the mirror and needs the mirror to stay below the tail at every corner.
- Keep the pairs off the FE top plates during the search (see the note on the residue creep),
  which lowers ``A_int`` from about 7.4 to about 4.5 and the drop with it.
