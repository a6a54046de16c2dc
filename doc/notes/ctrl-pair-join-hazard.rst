Pair switches opening inside their join
=======================================

The pairs joined the BE top plates through ``kbe & (kbeh | ~CLK)``, formed in ``be_cdac`` from
two logic outputs. ``kbeh`` rose 1.5 ns after ``k12``, while ``CLK`` had already risen at ``k12``,
so every attached pair left the BE top plates for 1.5 ns at the instant the integration window
opened. In a whole-circuit run at tt with ``vin = 0.77`` the released top plate ``BN`` spiked to
1.97 V at 1546.7 ns. The FE side had the same 1.5 ns gap at ``k1`` through ``kfeh``. The end of
the BE precharge (``preb``) and the start of the window (``intg``) also came from two outputs, so
any skew between them moved the integrated charge.

Cause
-----

A falling-edge action was formed from ``CLK`` and a second logic output that only held the first
one. The two outputs change at different edges, and the gap between them equals the output
delay.

Fix
---

- Each join in ``fe_switch`` and ``be_cdac`` is now a set-reset latch,
  ``en = k & (~CLK | en)``. The enable's own buffered output replaces ``kfeh`` or ``kbeh`` in
  the same complex gate. It is set at the falling edge and held until ``kfe`` or ``kbe`` falls
  after the next frame edge, so no other output takes part. ``kfeh`` and ``kbeh`` are removed from
  the logic, the ``d_cosim`` wrapper and the top level.
- ``preb`` now stays low through cycle 12. Inside ``integ`` the precharge gate is
  ``PRE = PREB | HOLD`` with ``HOLD = INTG | (HOLD & CLK)``. The precharge therefore ends exactly
  at the rise of ``INTG``, and ``HOLD`` keeps it off until ``CLK`` falls after the window, so
  ``PREB`` may rise on either side of the fall of ``INTG``. The common-source hold device takes
  its source from ``PRE`` instead of ``PREB`` for the same reason.

Check
-----

The ``joins`` bench runs the converter for three conversions with the real logic behind
``d_cosim``, its output delay set to 0.5, 1.5 or 2.5 ns, and 0.5 ns of extra delay on the pair
enables and ``intg`` (skew +0.5) or on every other output (skew -0.5). It reads every pair's
active-low join gate inside its join (from 1 ns after the setting edge to the falling enable), the
precharge gate from 1 ns after the window opens to the next precharge, and the BE top plates
around the window. The figures below come from ``signoff sim signoff/tinshade.toml joins -j 2
--corner tt --at delay=0.5,1.5,2.5 --at skew=-0.5,0,0.5 --at trim=17`` (schematic, 9 runs,
199 s of CPU), after every change of this part.

.. list-table::
   :header-rows: 1

   * - Delay (ns)
     - Skew -0.5, 0, +0.5 (ns): highest join gate (% of VDD)
     - Deepest precharge-gate dip (% of VDD)
     - BE overshoot (mV)
     - Integrator gain
   * - 0.5
     - 0.76, 0.76, 0.76
     - 6.8, 6.8, 6.6
     - 26, 26, 25
     - 7.63, 7.63, 7.72
   * - 1.5
     - 0.77, 0.76, 0.76
     - 6.8, 6.8, 6.5
     - 28, 28, 28
     - 7.62, 7.63, 7.63
   * - 2.5
     - 0.76, 0.76, 0.76
     - 6.8, 6.8, 6.5
     - 28, 28, 28
     - 7.75, 7.62, 7.63

No join gate rises above 0.8% of VDD inside a join at any delay or skew, against the whole
supply for 1.5 ns before. The remaining BE overshoot is common mode, 2 ns after ``k12``, and comes
from the precharge gate's edge through the overlap of the precharge devices. The gain column is
the mean over conversions 1 and 2 of the BE difference at the first strobe over the FE difference
before the window. The residues there are only 2 to 5 mV, so it scatters by about 1.5% with the
recorded decisions and is not a precise gain.
