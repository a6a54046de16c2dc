Residue integrator and its bias
===============================

The residue integrator is an open-loop dynamic amplifier. While ``PREB`` is low (cycle 11) two
PMOS switches precharge the BE top plates ``OUTP`` and ``OUTN`` to ``VDD``. While ``INTG`` is high
(cycle 12, exactly one clock period) an NMOS pair with a switched tail discharges them. The pair's
drains are crossed, so the device on ``INP`` discharges ``OUTN`` and
``OUTP - OUTN = +A_int (INP - INN)``. With a window of one period ``T = 1/f``, the gain is
``A_int = gm T / C_L``.

The bias is a constant-gm (beta-multiplier) loop whose degeneration resistor is a switched MIM
capacitor, ``R = 1/(f C_sc)``, clocked from ``CLK``. The reference device then has
``gm = c f C_sc`` with ``c`` near 1 for ``K = 4``, and the pair runs at the same current density as
that device, so ``A_int`` becomes ``c N C_sc / C_L``, a capacitor ratio times a device count.
``TRIM[4:0]`` sets ``C_sc`` to ``(48 + code)`` units of 2.645 fF (1 x 1 um MIM). Code 16 is the
untrimmed value and one step is 1.6%.

All figures below are from the schematic (``cells/bias.spice``, ``cells/integ.spice``) with the
benches' estimated loads. Each names the command that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - ``bias``
     - ``VDD VSS CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS``
   * - ``integ``
     - ``VDD VSS INP INN OUTP OUTN PREB INTG NBIAS``

``TRIM`` pins are static levels (0 or ``VDD``). ``NBIAS`` is the gate line of the tail and carries
3 pF of MIM inside ``bias``.

Bias
----

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sizes and reason
   * - Phases
     - ``MCN``, ``MCP``, two NOR gates
     - minimum devices. The cross-coupled NORs give ``PH1`` (``CLK`` low) and ``PH2`` (``CLK``
       high) with a gate delay of non-overlap
   * - Resistor
     - ``MS1``, ``MS2``, ``CB`` (48 units), ``C4`` to ``C0`` (16, 8, 4, 2, 1 units), ``MT4`` to
       ``MT0``, ``CH`` (0.48 pF)
     - minimum switches settle 0.2 pF in well under a half period and inject little charge. The
       trim switches ground the bottom plates of their units. ``CH`` holds ``SRC`` to a ripple of
       about a quarter of its 60 mV
   * - Core
     - ``M1`` (1 finger), ``M2`` (4 fingers), ``M3``, ``M4`` (PMOS 2/2)
     - every NMOS finger is 0.5/0.5 um, the pair's finger, so ``M1`` sits at the pair's current
       density. ``K = 4``
   * - Output leg
     - ``M6`` (PMOS 2/2), ``M5`` (1 finger), ``CNB`` (3 pF)
     - keeps the tail's gate-charge kick (about 4 mV during the window) off the core
   * - Start-up
     - ``MU1`` (PMOS 0.42/20), ``MU2`` (2 fingers), ``MU3``
     - ``MU1`` pulls ``KICK`` up while ``NCORE`` is low and ``MU3`` pulls ``DRN`` down, which turns
       the mirror on. ``MU2`` releases it once ``M1`` carries a few hundred nA
   * - Output precharge
     - ``MU5`` (0.9 of ``M6``), ``MU6`` (1 finger), ``MU4``
     - ``MU4`` charges ``NBIAS`` from ``VDD`` until ``M5`` carries 0.9 of the core current

The cell has 29 MOSFETs. The core carries 1.05 uA a branch at tt.

Integrator
----------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``MA``, ``MB`` (pair)
     - 53 fingers of 0.5/0.5 um each
     - gm of 0.87 mS at about 59 uA, gm/Id near 15. Small fingers keep the gate area (13 um2 a
       side) small against the 1.4 pF plates
   * - ``MT`` (tail)
     - 106 fingers of 0.5/0.5 um
     - twice the pair, so the pair runs at the density of ``M1`` and ``M5``
   * - ``MS`` (tail switch)
     - 4/0.15 um
     - a few tens of mV in series with the tail at 120 uA
   * - ``MPP``, ``MPN`` (precharge)
     - PMOS 10/0.15 um
     - 0.52 kohm at ss, -40 C, 1.62 V, so the coupling pairs that join at the fall of ``k11`` are
       reset to 1e-4 before ``k12``

The cell has 6 MOSFETs. The gate-drain capacitance of the pair feeds the output drop back onto
the floating plates. A neutralising pair (26-finger dummies, drain and source on the other output)
raised the gain by 0.4% at tt and 0.6% at ss, and by nothing measurable at ff, so it was left out.

Gain and trim
-------------

``A_int`` is the small-signal gain from two conversions at about +-8 mV on ``INP - INN``, with the
plates' common mode at ``0.72 V + 0.4 (VDD - 0.45 V)``. Untrimmed at 1.8 V and 27 C
(``signoff sim signoff/tinshade.toml integ_gain --corner tt,ss_cold,ff_hot --at vdd=1.8 --at temp=27``):

.. list-table::
   :header-rows: 1

   * - Process (res, cap)
     - A_int, code 16
     - Code nearest 7.4
     - A_int at that code
   * - tt (nominal)
     - 7.344
     - 17
     - 7.414
   * - ss (high)
     - 8.828
     - 0, the end of the range
     - 7.537
   * - ff (low)
     - 5.275
     - 31, the end of the range
     - 6.228

Codes were stepped with ``--at trim=N``. At tt one code moves the gain by 1.0%.

After trim, at the sign-off corners (``signoff sim signoff/tinshade.toml integ_gain --corner NAME
--at trim=CODE``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - A_int
     - lin_pct
     - drop_v
   * - tt
     - 17
     - 7.414
     - +0.18
     - 0.500
   * - ss_cold
     - 0
     - 7.651
     - -1.77
     - 0.465
   * - ss_hot
     - 0
     - 6.851
     - +0.16
     - 0.646
   * - ff_hot
     - 31
     - 7.026
     - -0.01
     - 0.527

Over 1.62 to 1.98 V and -40 to 125 C at the tt process and code 17
(``--corner tt --at trim=17 --at vdd=1.62,1.8,1.98 --at temp=-40,27,125``) the gain runs from
7.090 (1.62 V, 27 C) to 7.896 (1.98 V, -40 C), that is -4.4% to +6.5% about 7.414. Supply is the
larger part: at 27 C the gain is 7.090, 7.414 and 7.689 at 1.62, 1.8 and 1.98 V. Temperature
alone moves it by +2.1% (-40 C) and +0.5% (125 C) at 1.8 V.

Linearity and drop
------------------

``lin_pct`` compares the chord gain from 0 to +24 mV on ``INP - INN`` with ``A_int``. It stays
within 0.2% at 27 C and 125 C, and reads -2.1% at -40 C (tt) and -1.8% at ss_cold, where the pair
runs at a higher gm/Id.

``drop_v`` is the output common-mode drop at zero input. It is 0.50 V at tt and runs from 0.39 V
(tt, -40 C, 1.62 V) to 0.67 V (tt, 125 C, 1.98 V). The constant-gm loop raises the current with
temperature, and the drop follows it.

The differential output keeps moving after the window. The tail switch leaves the pair's common
source floating, and the pair charges it from the outputs. From 4 ns after the window to the end
of the conversion the output grows by 1.1% of its value (tt, hand run of the ``integ_gain`` deck).

Noise and power
---------------

We did not run ``.noise``. A hand estimate from the pair's thermal noise integrated over the
window, ``4 k T gamma / (gm T)`` with gamma = 0.7 and gm = 0.87 mS, plus ``2 k T / C_L`` of the
precharge divided by ``A_int^2``, gives 38 uV rms on ``INP - INN`` at 27 C (44 uV at 125 C), that
is 70 uV (81 uV) referred to the input.

The integrator draws ``2 C_L drop_v`` from ``VDD`` once a conversion: 10.6 uW at tt (1.18 pF,
0.50 V, 1.8 V, 5 MS/s). The bias draws 5.69 uA at tt (``final_ua`` of the start-up bench), 10.2 uW.
Of this, about 1.5 uA is the phase generator switching at 100 MHz and 0.95 uA is ``MU5``.

Start-up
--------

``benches/startup.sp`` ramps ``VDD``, ``VREF`` and ``VCM`` from zero in 1 us with the clock and
the frame running through inverters on the ramped supply, and ``TRIM`` at 10000. The figure is the
time from the end of the ramp until the bias supply current, averaged over each clock period,
stays within 2% of its final value. A second run holds the supplies from t = 0 and starts the
core near its operating point with ``.ic``. Its final current is the reference, and the ramp run
reads ``time_ns = nan`` unless it ends within 3% of it. The measurement is in
``tinshade/startup.py``.

From ``signoff sim signoff/tinshade.toml startup --corner tt,ss_cold,ss_hot,ff_hot``:

.. list-table::
   :header-rows: 1

   * - Corner
     - time_ns
     - final_ua
     - reference_ua
     - nbias_time_ns
   * - tt
     - 50
     - 5.686
     - 5.687
     - 0
   * - ss_cold
     - 500
     - 6.597
     - 6.599
     - 800
   * - ss_hot
     - 20
     - 9.364
     - 9.366
     - 600
   * - ff_hot
     - 130
     - 5.455
     - 5.456
     - 0

``nbias_time_ns`` is the time after the ramp until ``NBIAS``, averaged over each conversion, stays
within 1.5 mV of its final value. With the start-up devices (``MU1`` to ``MU6``) removed from a copy
of the cell, the ramp run stays at 1.49 uA (tt) and 1.34 uA (ss_cold), the phase generator alone,
against references of 4.65 and 5.33 uA, and the bench prints ``time_ns = nan``.

With the supply up at t = 0 and a plain operating point (a copy of the deck without ``.ic``),
``NBIAS`` settles within 1.5 mV in 600, 1000, 800 and 600 ns at tt, ss_cold, ss_hot and ff_hot, so
a whole-circuit run is biased within five conversions.

One start-up run takes 22 s of CPU and one ``integ_gain`` run 7 to 9 s.

What misses
-----------

- The process spread exceeds the trim range. Untrimmed, ss reads +20% and ff -28% at 1.8 V and
  27 C. The cap corner gives about 9% of each, because 1 x 1 um units move more than the larger
  load units. The rest is the core itself: ``gm R`` of ``M1`` is 0.98 at tt, 1.07 at ss and 0.88
  at ff (cap nominal, hand runs). A cascode on ``M2`` made no difference, so drain-induced
  barrier lowering in ``M2`` is not the cause. After the best code, ss_cold reads 7.651 (+3.4%),
  ss_hot 6.851 (-7.4%) and ff_hot 7.026 (-5.1%) against 7.4.
- The 2% budget over supply and temperature is missed at tt, where the gain spans -4.4% to +6.5%.
  Most of it is supply: 1.62 V reads 4.4% low at 27 C.
- Linearity misses 1% at -40 C: -2.1% at tt and -1.8% at ss_cold.
- The drop exceeds 0.6 V at 125 C: 0.65 V at ss_hot after trim, 0.61 to 0.67 V at tt.
- The bias draws 10.2 uW against about 6 uW.
- Noise is a hand estimate, not a ``.noise`` result.
