Residue creep from the pairs' FE gates at ss_cold
=================================================

After the first FE step the residue kept moving. At ss_cold with ``vin = -1.05`` the inner plate
of ``K2`` lagged ``TN`` by up to 70 mV for about 20 ns, and at tt with ``vin = 0.77`` the
difference of the FE top plates crept by about 70 mV with a time constant near 3 ns after D1.

The ``joins`` bench reads, at every FE strobe of conversions 1 and 2, how far the top-plate
difference still is from the level that its step settles to just before the next step lands,
referred to the input. Steps 1 to 5 may spend two units (37.5 mV) of redundancy, steps 6 and 7
half a unit. It also reads the creep of the residue from 3.5 ns after D7 to the opening of the
window, and its drift over the last 2 ns before the window.

Cause
-----

A pair on the FE top plates follows every FE step through its transmission gate. At 1.62 V and
-40 C a plate between about 0.85 V and 1.0 V leaves both halves of the gate nearly off: the PMOS
has its source there and its well at ``VDD``, and the NMOS has its gate at ``VDD`` and a large
body effect. A large input takes ``TN`` to 0.87 V after D1. In a run at ss_cold, code 24 and
``vin = -1.05`` the inner plate of ``K2`` was still at 0.98 V 6.5 ns after D1 while ``TN`` sat at
0.87 V, so the pair's charge reached the top plate only as the plates came back up.

Fix
---

The FE gates of ``K2`` were widened from 4 um PMOS and 2 um NMOS to 24 um and 12 um, those of
``K1`` to half of that, with the latch gate and its inverter sized up. At tt (``vin = 0.213``)
the strobe margins are now 16 mV or more for steps 1 to 5 and 6 mV or more for steps 6 and 7, at
output delays of 0.5 to 2.5 ns with skew 0 or -0.5 ns (``joins`` sweep of the note on the pair
joins; the runs with skew +0.5 ns read the step levels with the window's delay and are left out).
At ss_cold the dead zone remains, and no width removes it.

.. list-table::
   :header-rows: 1

   * - Run (ss_cold, code 26)
     - D1
     - D2
     - D3
     - D4
     - D5
     - D6
     - D7
     - Creep
     - Drift
   * - ``vin = -1.05``
     - -18.2
     - -32.0
     - 1.5
     - 11.4
     - 21.7
     - 6.4
     - 5.7
     - 2.37
     - 0.04
   * - ``vin = 0.77``
     - -9.9
     - 9.7
     - -1.5
     - 15.3
     - 23.5
     - 1.7
     - 2.0
     - 5.22
     - 0.03

All figures are margins in mV, input-referred, from ``signoff sim signoff/tinshade.toml joins -j 2
--corner ss_cold --at vin=-1.05,0.77 --at trim=26`` (schematic, 52 s of CPU). A negative margin
is an error larger than the redundancy that the step may spend. The residue no longer drifts at
the window (0.04 mV over the last 2 ns), but it crept by 2.4 mV and 5.2 mV after D7, which the
integrator then takes.

Open
----

The remedy is to keep the pair off the top plates while the FE steps: join at the fall of ``k0``,
inject at ``k3``, and leave before the first step lands, so that the search runs on 64 units plus
parasitics. The residue at the integrator input then grows from ``64/120`` to about ``64/72`` of
the input, ``A_int`` falls from about 7.4 to about 4.5 and, with it, the integrator's common-mode
drop, which also keeps the BE top plates out of the dead zone of the BE gates. This changes the
frame, the integrator and the model, and needs its own review.
