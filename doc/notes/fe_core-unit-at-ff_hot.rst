One front-end unit read 1.4% heavy at ff_hot with the drawn core
=================================================================

With the extracted core in the converter's configuration, the ``festep`` bench read one unit as
19.018 mV at ff_hot against 18.656 to 18.844 mV, and 18.765 mV at tt (CI run of commit f2cc2a1).
The sampled difference on the top plates was 2.8% smaller than with the schematic core, while the
unit step was only 1.3% smaller.

.. list-table::
   :header-rows: 1

   * - Run (``festep``)
     - Unit (mV)
   * - ff_hot, schematic core (``--schematic``)
     - 18.750
   * - ff_hot, extracted core
     - 19.018
   * - ff_hot, extracted core, FE pair gates cut to 4/2 um and 2/1 um
     - 19.053
   * - ss_hot, extracted core
     - 18.795
   * - tt at 27 C with low passives, extracted core (``benches/crossed.toml``)
     - 18.769
   * - ff at 125 C and 1.62 V with high passives, extracted core (``benches/crossed.toml``)
     - 18.938

Cause
-----

The ``festep`` bench left all three coupling pairs floating with every switch open, a state that
no conversion has. We saved the top plates and the pair plates in a copy of the ff_hot deck with
the unit step removed. With the extracted core, the sampling step of the top plates (135 mV on
``TP``) coupled 26 mV into ``K2PI`` through the drawn core's wiring, and the floating pair plates
then leaked back towards their own level with a time constant near 100 ns (``K2PI`` 1.671 V at
440 ns, 1.692 V at 700 ns). That charge reached the top plates, whose difference moved from
-269.02 mV to -268.07 mV over 350 ns. The schematic core has no such wiring, so its pair plates did
not move and the difference held within 0.03 mV.

Between the two averaging windows of the bench the difference drifted by about 0.22 mV, towards
zero, so the step read 0.22 mV too large at ``vin`` 0.3 V and too small at -0.3 V (19.018 and
18.524 mV). The drift is proportional to the sampled difference, so the bench read it as a unit
that was 1.4% heavy.

Fix
---

In a conversion, ``K2`` and the active ``K1`` pair are joined to the top plates from ``k0`` and
their outer plates are shorted from ``k3``, while only the holding ``K1`` pair floats. The bench now
drives the pair controls that way (``K2`` and ``K1a`` joined from 100 ns and shorted from 440 ns,
``K1b`` holding). With the extracted core ``festep`` reads 18.726 mV (tt), 18.763 mV (ss_cold),
18.729 mV (ss_hot) and 18.741 mV (ff_hot) against 18.656 to 18.844 mV, and the schematic core
18.753 mV at ff_hot (``signoff sim signoff/tinshade.toml festep --corner tt,ss_cold,ss_hot,ff_hot
--samples 0``, 8 to 9 s of CPU a corner).

At ``vin`` -0.3 and 0.6 V the same bench reads 18.691 and 18.779 mV at ff_hot, and 18.701 and
19.668 mV at ss_cold (``--at vin=-0.3,0.6``). The last one is the slow settling of the joined
pairs through their FE gates at ss_cold, already listed as the pending item on the FE residue's
settling, and it stays there. The holding pair still floats in a conversion, so the drift that it
adds stays in the converter's own runs.
