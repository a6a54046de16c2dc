Design review
=============

The plan was reviewed twice before and during the first transistor-level design. Each row gives the
failing case, how serious it is, what was done, and the test or run in this project that covers it.
Nothing that a row names as a run was skipped unless the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The front end sampled on 66 units while the merge counted 64, a gain of 66/64. A DC input of
       -1.05 V read 2.7% of full scale off.
     - Exactly 64 units a side sample the input. The redundant 2-unit group sits at ``VCM`` while
       tracking. ``K2`` is 32 units and each ``K1`` pair 16.
     - ``tests/test_netlists.py`` counts the units of ``fe_core`` and the banks. The ``festep``
       bench reads one unit as ``VREF/64`` (row ``fe_unit``). Rows ``dc_typ`` and ``dc_all``.
   * - R2
     - serious
     - The input lands inverted on the top plates. With the BE holding ``+4r``, a straight ``K2``
       and crossed ``K1`` gave the noise transfer ``1 + 2z^-1 - z^-2``.
     - The integrator keeps the top-plate polarity, so the BE and the pairs hold ``-4E``. ``K2``
       lands straight and ``K1`` crossed.
     - ``tests/test_netlists.py`` checks the landing of each pair. The ``coupling`` row reads signed
       gains (a polarity error reads ``G = -1``). ``tests/test_rtl.py`` checks every code against
       ``x + 2E[n-1] - E[n-2] - E[n]`` in an ideal model of the path. Rows ``dc_typ`` and ``dc_all``.
   * - R3
     - serious
     - The trim aimed the interstage figure at 4 instead of 1 and would pick the top code, with
       ``A`` near 5.
     - The trim picks the code whose interstage ratio is nearest 1.
     - ``tests/test_measure.py`` (``test_trim_choice_aims_at_a_ratio_of_one``). The ``coupling``
       bench prints every code it tried and its ratio.
   * - R4
     - serious
     - The weight-1 gain read in conversion ``n+2`` also carried the weight-2 injection of the
       residue change of ``n+1``. A design with ``G2 = 1.05`` and ``G1 = 1.00`` read ``G1`` far off.
     - ``G1 = (2 G2 dV_res(n+1) - dV_inj(n+2)) / dV_res(n)``, all read on the FE top plates of the
       same pair of runs.
     - ``tests/test_measure.py`` recovers known ``G2`` and ``G1`` from synthetic steps.
   * - R5
     - serious
     - With a poly resistor setting gm, ``A`` followed ``1/(R C)``, beyond the trim at ``ss`` and
       ``ff`` and 3% to 6% off over temperature.
     - The constant-gm bias uses a switched MIM capacitor clocked by ``CLK``. The gain is then
       ``k C_sc / C_L``.
     - ``make interstage`` runs the interstage ratio at the four corners before and after trim and
       writes Interstage ratio over corners. Row ``startup``.
   * - R6
     - serious
     - The BE spanned one FE unit and the integrator was linear over 20 mV. A 3-sigma FE comparator
       offset pushed the residue out of the BE range.
     - The BE has one over-range step (five decisions, +-150 mV on its top plates). The
       integrator stays within 1% of its small-signal gain over +-45 mV input-referred.
     - ``tests/test_rtl.py`` converts with FE offsets of +-8 mV in the ideal model. The
       ``integ_gain`` bench prints the linearity at +24 mV on the top plates. Row ``fe_offset_planted``
       plants +-12 mV at the FE comparator input in a copy of the converter, at tt and ss_cold.
   * - R7
     - minor
     - A bipolar BE search leaves every result at ``k + 1/2`` LSB, a fixed 0.1% of full scale if
       the half bit is dropped.
     - ``DOUT`` carries the half LSB as its bit 0.
     - ``tests/test_rtl.py`` checks bit 0 and the mean code. Rows ``dc_typ`` and ``dc_all``.
   * - R8
     - minor
     - After reset the empty pairs lack their common-mode charge, so the first conversions start
       off level.
     - During reset the pairs sit on the precharged BE top plates. ``DVALID`` stays low for
       conversions 0 and 1.
     - ``tests/test_rtl.py`` checks the reset state and ``DVALID``. The ``dc`` bench holds reset for
       two clock periods and counts 22 codes.
   * - R9
     - minor
     - A 3 uW divider cannot hold ``VCM`` to a quarter LSB against the array's kick.
     - ``VCM`` is a common-mode level with a +-40 mV tolerance.
     - The ``festep`` bench prints ``VCM``. Row ``dc_common_mode`` converts with an input common
       mode of 0.55 and 0.65 V at ss_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The logic was asked only to meet 100 MHz. At ``ss`` a comparator decision and the DAC step
       that follows it leave no time for clock-to-output and routing, yet a flow with ordinary I/O
       delays would report positive slack.
     - Each half period is divided between comparator, logic and DAC (Conversion frame and block
       interfaces, section Timing budget). The whole-circuit runs apply the logic's output delay in
       ``d_cosim``. The flow's constraints are to use the same input and output delays.
     - The whole-circuit rows run with the output delay. The flow and its slack rows are not built
       yet and stand on the pending list with this rule.
   * - S2
     - serious
     - With the pairs' outer plates left undefined, a pair that stores ``BP - VCM`` near 1 V at
       ``ff_hot`` floats its outer plate below ground when it joins the FE top plates, and junctions
       leak the stored error.
     - The BE precharge level is ``VDD``. The outer plates are driven to ``VREF`` while a pair is on
       the BE and shorted p to n during the FE search, so they float between about 0.65 and 1.45 V.
     - Rows ``k_outer_low`` and ``k_outer_headroom`` read the lowest outer-plate level and its
       distance from ``VDD`` in every ``dc`` run.
   * - S3
     - serious
     - The start-up bench timed the bias current until it stayed within 2% of its final value. A
       bias stuck in its zero-current state settles at once and would pass.
     - The bench also runs the bias from its operating point and fails unless the final current is
       within 3% of that known current.
     - Row ``startup``. The planted fault ``startup_gate_tied`` ties the gate of the start-up
       pull-down to VSS and makes the row fail at every corner.
