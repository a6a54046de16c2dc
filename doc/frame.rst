Conversion frame and block interfaces
=====================================

Tinshade converts once every 20 cycles of the 100 MHz clock. The control logic (``rtl/ctrl.sv``)
changes its outputs only after rising edges. Each output reaches the analog blocks through an
XSPICE bridge with 150 ps edges, 1.5 ns after the edge, which is the budget that the logic is
given for clock-to-output, decode and routing. Actions on a falling edge are formed inside the
blocks from ``CLK`` and one enable, so that the logic never needs the falling edge.

Levels
------

We use these levels throughout. They were chosen so that every floating plate stays between the
rails at every corner.

.. list-table::
   :header-rows: 1

   * - Node
     - Level
     - Set by
   * - ``VREF``
     - 1.2 V
     - pin, fed from the testbench through 10 ohm and 10 nF
   * - ``VCM``
     - 0.6 V, within 40 mV
     - ``vcm_ref``, switched-capacitor divider of ``VREF``
   * - FE top plates ``TP``, ``TN`` while tracking
     - ``VREF``
     - top-plate switch in ``fe_sample`` (PMOS)
   * - FE top plates during the search
     - ``VREF`` common mode
     - no common-mode charge reaches them (see the coupling pairs below)
   * - BE top plates ``BP``, ``BN``
     - precharged to ``VDD``, then 0.4 to 0.7 V lower after integration
     - ``integ``
   * - Coupling pair outer plates
     - ``VREF`` while on the BE, floating while tracking, shorted p to n during the FE search
     - ``be_cdac``, ``fe_switch``
   * - Bottom plates
     - ``VREF``, ``VCM`` or ``VSS``, or the input while tracking
     - ``fe_switch``, ``be_cdac``, ``fe_sample``

A pair stores ``BP - VREF`` and ``BN - VREF``. When it joins the FE top plates during tracking, its
inner plates go to ``VREF`` and its outer plates float at ``2.4 V - BP`` and ``2.4 V - BN``, which
is 0.8 to 1.5 V for BE top plates between ``VDD - 0.7`` and ``VDD - 0.4``. No junction of an off
switch is forward biased. At ``k3`` the two outer plates of the pair are shorted to each other
instead of being driven to a reference. They settle at their own mean, so the pair injects its
differential charge and no common-mode charge. The FE top plates therefore stay at ``VREF`` in
common mode at every corner, and ``VCM`` sees no kick from them. Driving the outer plates to a
reference would step the top plates by ``0.4 (BP + BN)/2 - 0.48 V``, up to 0.2 V, and push
2.5 pF worth of that charge through ``VCM``.

Polarity
--------

The input lands inverted on the FE top plates: ``TP - TN = -alpha (x - est)``, with
``alpha = 64 / 120`` when ``K2`` and one ``K1`` pair are attached. The integrator keeps the polarity
(``BP - BN = A_int (TP - TN)``, ``A_int = 4 / alpha``). A decision ``d = +1`` means that the input
is above the estimate. It moves the group's p-side bottom plate to ``VREF`` and its n-side bottom
plate to ``VSS`` (state UP). ``d = -1`` does the opposite (state DN). Both comparators give ``1``
when their positive input is higher, so a comparator output of ``1`` is ``d = -1``.

Weights
-------

.. list-table::
   :header-rows: 1

   * - Step
     - Front end (units of 18.75 mV)
     - Back end (LSB of 9.375 mV on BP, BN)
   * - 1
     - 32, four 8-unit elements
     - 8
   * - 2
     - 16, two elements
     - 4
   * - 3
     - 8, one element
     - 2
   * - 4
     - 4 (``g4``)
     - 1
   * - 5
     - 2 (``g2``)
     - 0.5
   * - 6
     - 2, redundant (``r2``)
     -
   * - 7
     - 1 (``g1``)
     -

The merged code in half-LSB units is ``16 * sum(d_i w_i) + sum(b_j v_j)`` with ``v = 16, 8, 4, 2, 1``.
It is odd, which is the half LSB that the back end's bipolar search leaves. DOUT carries it as its
bit 0 and saturates at -1024 and +1023 (plus and minus 1.2 V).

Frame
-----

``c`` counts cycles 0 to 19. The table gives the value of each output during cycle ``c``, that is
after the rising edge ``k_c``.

.. list-table::
   :header-rows: 1

   * - Output
     - High during
     - Action
   * - ``trk``
     - 0 to 2
     - bootstrapped input switches on (sampling groups and dummy)
   * - ``topb``
     - low during 0 and 1
     - top-plate switches on, the sampling instant is the rising edge of ``topb`` at ``k2``
   * - ``fmid_<g>``
     - 3 until the group's step
     - group at ``VCM``. ``r2`` is also at ``VCM`` while tracking
   * - ``fup_<g>``, ``fdn_<g>`` and their inverses ``fupb_<g>``, ``fdnb_<g>``
     - the group's step until the next ``k0``
     - group at UP or DN
   * - ``fmid_d``
     - 3 to 19
     - dummy unit at ``VCM``
   * - ``fen``
     - 3 to 9
     - FE comparator strobes at the falls of ``k3`` to ``k9`` (D1 to D7)
   * - ``kfe_<x>``
     - 0 to 10
     - pair joins the FE top plates at the fall of ``k0``, leaves at ``k11``
   * - ``ksh_<x>`` and its inverse ``kshb_<x>``
     - 3 to 10
     - outer plates of the pair shorted to each other
   * - ``kbe_<x>``
     - 11 to 19
     - pair joins the BE top plates, with its outer plates at ``VREF``, at the fall of ``k11``, and
       leaves at the next ``k0``
   * - ``preb``
     - low during 1, 11 and 12
     - BE precharge to ``VDD``. In cycle 12 ``integ`` ends it at the rise of ``intg``
   * - ``intg``
     - 12
     - integration window, exactly one period
   * - ``bmid_<b>``
     - 1 until the group's step
     - BE group at ``VCM``
   * - ``bup_<b>``, ``bdn_<b>``, ``bupb_<b>``, ``bdnb_<b>``
     - the group's step until ``k1`` of the next conversion
     - BE group at UP or DN
   * - ``ben``
     - 13 to 17
     - BE comparator strobes at the falls of ``k13`` to ``k17`` (B1 to B5)
   * - ``dvalid``
     - 19
     - ``dout`` holds the new code from ``k19`` on

Step ``i`` of the front end is decided at the fall of ``k(2+i)`` and applied at ``k(3+i)``. Step
``j`` of the back end is decided at the fall of ``k(12+j)`` and applied at ``k(13+j)``.

``x`` is one of ``k2``, ``k1a``, ``k1b``. ``K2`` is active in every conversion. The two ``K1`` pairs
take turns: the active one (``K1y``) injects and then stores, the other (``K1x``) only holds, with
all its switches open. The roles swap at every ``k0``. After reset ``K1a`` is active.

Each falling-edge join is a latch inside its block, ``en = kfe & (~CLK | en)`` and
``en = kbe & (~CLK | en)``. It is set at the falling edge and held until the enable falls, so no
second output takes part and the output delay cannot open a pair inside its join. One gate drives
the inner and the outer switches of a pair on the BE. Charge injection when they open together at
``k0`` lands mostly in common mode (about 2 mV on ``K2``), far below the back-end LSB.

The BE groups return to ``VCM`` and the BE top plates are precharged in cycle 1, while the
top-plate switches hold ``TP`` and ``TN``, so the reset step of the BE array never reaches a held
residue. The second precharge in cycle 11 restores the BE top plates for the window. ``integ``
ends it at the rise of ``intg`` and keeps it off until ``CLK`` falls after the window, so the end
of the precharge and the start of the window come from one output.

Reset
-----

While ``RST_N`` is low the three pairs sit on the precharged BE top plates with their outer plates
at ``VREF`` (``kbe`` high, ``preb`` low). The front end is idle: the input switches are
open, the top-plate switches are closed and every FE and BE group is at ``VCM``. Both comparators are
disabled and ``dout`` is zero. The input switches stay open in reset because the boost capacitors
charge only while the switches are off, and a run that begins in reset from an operating point
would otherwise track with uncharged boost capacitors. The first rising
edge after reset is ``k0`` of conversion 0. The rotation starts at element 0. ``dvalid`` stays low
for conversions 0 and 1.

Timing budget of each half period
---------------------------------

.. list-table::
   :header-rows: 1

   * - Path
     - Budget
   * - comparator, from the falling edge to a latched output
     - 2.5 ns
   * - logic input, from the latched comparator output to the rising edge (setup, routing)
     - 2.5 ns
   * - logic output, from the rising edge to the switch gate (clock-to-output, decode, routing)
     - 1.5 ns
   * - DAC step, from the switch gate to the next falling edge
     - 3.5 ns

The whole-circuit runs apply the 1.5 ns output delay. The redundant front-end step absorbs an MSB
step that is not fully settled at the next strobe, up to 2 units (37.5 mV at the input).
