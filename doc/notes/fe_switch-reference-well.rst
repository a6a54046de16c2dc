FE reference switches slowed by their well at VDD
=================================================

At the crossed corner ss_n40_1v98_rclow (ss devices, -40 C, 1.98 V, low passives) the DC row
failed at ``vin = -1.05`` with 0.537%, while the same die at 1.62 V read 0.366%. The ``joins``
bench at that corner read the D2 strobe margin between -58 and -137 mV over the logic's output
delays and skews, against -12.8 mV at worst at 1.62 V (``make crossed`` at commit 7419df3,
fe_core extracted, other cells schematic).

Cause
-----

We saved every FE bottom plate in the ``joins`` deck at delay 1.5 ns and skew 0. At D2 the four
``e`` elements of the p side step from ``VCM`` to ``VREF``. Their n side reached ground within
1 ns, but the p plates rose from 0.60 V to only 1.12 V in the 10 ns up to the next step, with no
sign of settling, and the top-plate difference crept by 100 mV over the same time.

Each ``VREF`` switch is a 2/0.15 um PMOS with its source at ``VREF`` and its body at ``VDD``.
Its gate drive is ``VREF`` alone, 1.2 V whatever the supply, while the source-to-body bias is
``VDD - VREF``, 0.42 V at 1.62 V and 0.78 V at 1.98 V. At ss and -40 C the extra threshold left
the switch with little overdrive, so the higher supply made the front end slower.

Fix
---

The ``VREF`` switches of every FE element now sit in an n-well tied to ``VREF``. The drive no
longer depends on ``VDD``. A bottom plate stays below ``VREF`` in normal operation, and the
overload test takes an input pin to 1.4 V at most, 0.2 V above the well.

Widening the switch was tried as well. A faster step overshoots at ss_cold, because the pairs'
FE gates (note Residue creep from the pairs' FE gates at ss_cold) join their capacitors to the
top plates only after the step, and the top plates then sag while the strobe reads them. The
width therefore stays at 2 um.

Results
-------

Worst FE strobe margin over the seven steps at the logic's nominal output delay (``joins`` bench,
``signoff sim signoff/tinshade.toml joins --corner ss_cold [--at supply=1.98]``, fe_core extracted,
other cells schematic). The old well was run on a copy of commit 7419df3. The limit is 0 mV.

.. list-table::
   :header-rows: 1

   * - VREF switch
     - ss_cold (1.62 V)
     - ss_cold at 1.98 V
   * - 2 um, well at ``VDD``
     - -36.8 (D2)
     - -104.7 (D2)
   * - 2 um, well at ``VREF``
     - 5.1 (D6; D2 16.9)
     - -9.6 (D2)
   * - 2.5 um, well at ``VREF``
     - -12.7 (D2)
     - 5.0 (D6)
   * - 3 um, well at ``VREF``
     - -25.0 (D2)
     - 4.8 (D6)
   * - 4 um, well at ``VREF``
     - -29.0 (D2)
     - 4.6 (D6)

With the new well the DC row at ss_n40_1v98_rclow and ``vin = -1.05`` reads 0.391%, and ss_cold
is unchanged at 0.293% (``signoff sim benches/crossed.toml dc --at vin=-1.05``). The row
``fe_strobe_margin`` now holds the margin at the four corners and ``fe_settle_high_supply`` at
ss_cold with 1.98 V. The second is still missed by 9.6 mV and stands on the pending list, since
the rest of its settling belongs to the pairs' FE gates. The planted fault
``fe_reference_well_vdd`` puts the well back at ``VDD`` and must fail ``fe_strobe_margin``.
