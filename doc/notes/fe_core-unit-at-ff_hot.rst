One front-end unit reads 1.4% heavy at ff_hot with the drawn core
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

Not found yet. The error does not follow the MIM corner (tt with low passives reads 18.769 mV),
and it grows with temperature and with the fast process, so it points at a leakage path. The
narrower FE pair gates did not change it, so the path is not the gates that join the pairs to the
top plates. In ``festep`` the pairs float for the whole run, and the drawn core couples their
plates and wiring to the top plates, which the schematic core does not.

Next step
---------

Save the pair plates in ``festep`` at ff_hot and compare their drift with the schematic core's.
The row stays on the pending list until then.
