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
       plants +-12 mV at the FE comparator input in a copy of the converter, at ss_cold.
       Row ``logic_bench`` turns front-end decisions by +-2.5 units and checks that the redundancy
       corrects them.
   * - R7
     - minor
     - A bipolar BE search leaves every result at ``k + 1/2`` LSB, a fixed 0.1% of full scale if
       the half bit is dropped.
     - ``DOUT`` carries the half LSB as its bit 0.
     - ``tests/test_rtl.py`` checks bit 0 and the mean code. Rows ``dc_typ`` and ``dc_all``. Row
       ``logic_bench`` checks every merged code against the frame model, with saturation at both
       ends.
   * - R8
     - minor
     - After reset the empty pairs lack their common-mode charge, so the first conversions start
       off level.
     - During reset the pairs sit on the precharged BE top plates. ``DVALID`` stays low for
       conversions 0 and 1.
     - ``tests/test_rtl.py`` checks the reset state and ``DVALID``. The ``dc`` bench holds reset for
       two clock periods and counts 22 codes. Row ``logic_reset`` (RTL and gates) and row
       ``logic_bench``, which resets in each of the 20 cycles and checks the reset state and
       ``DVALID``.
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
     - The whole-circuit rows run with the output delay. The ``flow`` bench constrains ``ctrl``
       with input delays of 7.5 ns and output delays of 8.5 ns from the mean clock arrival at its
       registers, with a 5% derate, and rows ``flow_slack_slow`` and ``flow_slack_fast`` hold its
       slack (0.093 and 0.288 ns, ``signoff sim signoff/tinshade.toml flow`` at commit aaf5fea,
       routed layout). Counting from the mean clock arrival leaves the clock's insertion delay
       (about 0.9 ns at the slow corner) outside the analog decks, which is on the pending list.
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

Third review
------------

A review of the first landing read the netlists and ran the converter with its nodes saved. It
found that the stored error and its injection were held by switches and parasitics rather than by
capacitor ratios, and that at ss_cold the pairs fell partly or wholly out of the back end.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - At ss_cold the pairs' BE switches could not carry the integration current. The inner plate
       of ``K2`` lagged ``BP`` by 144 to 156 mV, the integrator's gain at the first BE strobe read
       10 to 12 instead of about 7.4, and with trim code 31 the BE top plates fell to 0.83 V, where
       the pairs left the load. A -6 dBFS sine read 48.5 to 50.4 dB in band.
     - The inner BE switches of ``K2`` are a 24 um PMOS and a 12 um NMOS, those of ``K1`` half of
       that (note Pairs out of the BE load at ss_cold). At code 0 the lag is now 14 mV. At the
       ss code and above the BE top plates still fall to 0.70 to 0.89 V, where both halves of a
       gate are weak, so the fault is open until the integrator's common-mode drop is bounded.
     - The ``joins`` bench reads the inner-plate lag and the lowest BE top plate at trim codes 0
       and 31. ``make sine`` converts a sine on the transistors at ss_cold and ff_hot. The open
       part stands on the pending list.
   * - T2
     - serious
     - The coupling gains read 0.86 to 0.94 (``G2``) and 0.72 to 0.80 (``G1``), 19.9% to 27.9%
       off against 15%.
     - The BE unit is sized against the real top-plate load, the BE outer switches are smaller,
       and the drawn core keeps the outer-plate wiring short (notes Coupling gains short by 10 to
       28% and the front-end core layout).
     - Row ``coupling`` at every corner on the extracted core (12.4% to 13.3% at tt, ss_cold and
       ss_hot, 23.4% at ff_hot in the CI run of commit f2cc2a1), row ``core_coupling`` of the core
       alone (11.7% at ff_hot). The ff_hot miss stands on the pending list. The 1.45 um BE unit
       moves with the MIM corner about twice as much as the 3 um pair units, so a BE unit that
       tracks the pairs is needed there.
   * - T3
     - serious
     - ``K1`` lost about 15% more than ``K2`` at every corner.
     - The BE array was reset at ``k11`` while the FE top plates held the next residue, and 0.73%
       of the held BE difference reached the residue through the integrator's input devices. The
       BE array is now reset and precharged in cycle 1, while the FE top plates track.
     - Row ``coupling`` reads both gains from the same pair of runs.
   * - T4
     - serious
     - The untrimmed interstage ratio read 0.879 (ss) to 1.039 (ff), and at ss the trim reached
       only 0.966 at code 31. The ``integ_gain`` bench read 0.900 where the converter read 0.879.
     - The BE and ``C_sc`` unit is 1.45 um and ``C_sc`` has 55 fixed units. The trim search runs
       on a short bench of the real cells behind the logic (note on the ratio's reference step).
       The ss process still needs code 28 of 31, and the ratio after trim is 1.116 at ss_cold and
       0.940 at ss_hot, so this stays open.
     - The ``coupling`` bench prints the ratio of every code it tries and the chosen code. The
       ``ratio`` and ``ratio_whole`` benches compare the short bench with the whole converter
       (1.0% apart at tt, against 0.5%). Both misses stand on the pending list.
   * - T5
     - serious
     - The pairs joined through ``k & (kh | ~CLK)`` from two logic outputs, so each pair left the
       BE top plates for the output delay at the instant the window opened (``BN`` spiked to
       1.97 V). The end of precharge and the start of the window also came from two outputs.
     - Every join is a set-reset latch inside its block, set at the falling edge and held by its
       own output. The precharge ends at the rise of ``INTG`` inside ``integ``. ``kfeh`` and
       ``kbeh`` are gone (note Pair switches opening inside their join).
     - Rows ``pair_join_hold`` and ``precharge_hold``: the ``joins`` bench sweeps the output delay
       from 0.5 to 2.5 ns with 0.5 ns of skew each way and reads every join gate and the
       precharge gate.
   * - T6
     - serious
     - After the first FE step the pairs' FE gates left the residue moving (70 mV lag for 20 ns at
       ss_cold, vin -1.05 V).
     - The FE gates of ``K2`` are 24 um PMOS and 12 um NMOS. At ss_cold a plate between 0.85 and
       1.0 V still leaves both halves weak, so D1 and D2 missed their redundancy by 18 and 32 mV at
       vin -1.05 V before the FE reference switches' well moved to VREF (note Residue creep from
       the pairs' FE gates at ss_cold).
     - The ``joins`` bench reads the margin of every FE strobe and the creep before the window.
       The remaining miss stands on the pending list.
   * - T7
     - serious
     - ``dc_all`` read 0.562% at ss_cold, vin -1.05 V.
     - The BE reading carried an extra 6 to 10 mV at the input that built up in the window and
       followed the input, not an interstage gain error (note DC error at ss_cold from an extra
       term in the back-end reading). With the BE reset in cycle 1 (T3) the same run reads
       0.281% on the schematic core, but 0.513% with the drawn core, and ff_hot reads 0.635% at
       the same input.
     - Row ``dc_all``. Its misses stand on the pending list.
   * - T8
     - minor
     - At ss_cold, vin -1.05 V, ``TP`` reached 1.58 V with ``VDD`` at 1.62 V, and an input beyond
       full scale takes a floating top plate above ``VDD``.
     - No change. An input of 1.6 V is a project row.
     - Rows ``overload_recovery`` and ``overload_excursion`` at ss_cold.
   * - T9
     - moderate
     - One 24-conversion run cost 331 s of CPU and the coupling bench ran about eight
       whole-converter runs a corner in sequence, 18 minutes on the critical path of CI.
     - Every run is on one thread (95 s at tt), and the coupling bench runs on the short bench.
     - Simulation cost of each bench (doc, section Simulation cost).
   * - T10
     - serious
     - With mismatch the integrator gain read 4.97 to 10.84 in four samples of ``integ_gain`` at
       tt, code 17 (8.56 nominal), and 5.23 and 8.35 in two samples of the ``path`` bench (7.48
       nominal), so the per-process trim cannot hold the interstage ratio or the coupling gains on
       a die.
     - ``M1`` of 18 units and ``M2`` of 88 with ``K`` = 16, ``M5`` and the tail of 1/1 um units
       at a lower gm/Id, the PMOS mirror of 4/2 um units. The spread falls from 20.6% to 2.92%
       (tt) and from 24.2% to 3.42% (ss_cold), and the bias draws 62.7 uW against the plan's
       6 uW (notes More reference units and a low-gm/Id output leg, Larger density ratio in the
       bias core). Single units had 13.4 mV of threshold sigma (note Integrator gain spread by the
       bias's mismatch), and larger composites moved the gain with temperature (note Stacked
       composites moving with temperature). 0.7% would need about 30 times the ``M1`` and leg
       currents, so it stays open.
     - Row ``integ_gain_spread`` (30 samples at tt and ss_cold). The ``path`` bench reads every
       mismatch sample of the model bench with its own draw.
   * - T11
     - serious
     - On ss devices at -40 C and 1.98 V the DC row fails near +-0.54 V; the crossed record ran
       -1.05 V alone.
     - Not mended.
     - Rows ``dc_all`` and ``fe_settle_high_supply``, both pending.
