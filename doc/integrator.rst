Residue integrator and its bias
===============================

The residue integrator is an open-loop dynamic amplifier. Two PMOS switches precharge the BE top
plates ``OUTP`` and ``OUTN`` to ``VDD`` while ``PREB`` is low (cycles 1 and 11) and until
``INTG`` rises in cycle 12. While ``INTG`` is high
(cycle 12, exactly one clock period) an NMOS pair with a switched tail discharges them. The pair's
drains are crossed, so the device on ``INP`` discharges ``OUTN`` and
``OUTP - OUTN = +A_int (INP - INN)``. With a window of one period ``T = 1/f``, the gain is
``A_int = gm T / C_L``.

The bias is a constant-gm (beta-multiplier) loop whose degeneration resistor is a switched MIM
capacitor, ``R = 1/(f C_sc)``, clocked from ``CLK``. The reference device then has ``gm`` in
proportion to ``f C_sc``, and the pair runs at the same current density as that device, so
``A_int`` follows ``C_sc / C_L``. ``C_sc`` is built of the BE array's own unit (1.45 x 1.45 um,
5.1 fF), ``(55 + code)`` units for ``TRIM[4:0] = code``. The interstage ratio that the converter
trims is ``A_int`` times the BE top-plate capacitance over the BE LSB capacitor, so ``C_L`` drops
out and the ratio follows ``C_sc`` over the BE unit. Code 16 is the untrimmed value.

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
     - ``VDD VSS INP INN OUTP OUTN PREB INTG CLK NBIAS``

``TRIM`` pins are static levels (0 or ``VDD``). ``NBIAS`` is the gate line of the tail and carries
3 pF of MIM inside ``bias``. ``PREB`` and ``INTG`` come from the logic and ``CLK`` from the clock
pin. The precharge gate ``PRE`` is formed inside the cell and also sources the common-source hold
device.

Bias
----

``M1``, ``M2`` and the pair are built of one 0.5/0.5 um unit, and ``M5`` and the tail of one
1/1 um unit, each repeated with ``m``. The kit scales its corner shift of threshold with the
instance width, so a device drawn with ``nf`` does not track a single unit at ss and ff, and a
mirror tracks only between devices of the same unit. ``mult`` is passed with ``m`` so that a
mismatch run gives each device the spread of all its units. The PMOS mirror devices are 4/2 um
units.

The unit counts are set by the gain spread under mismatch. Each device that sets a ratio moves
``A_int`` by 0.5% to 1.6% a millivolt of threshold, so every such device has many units, ``K`` is
16 to raise ``V_SRC`` to about 0.1 V, and ``M5`` and the tail run at 4.5 times the pair's current
density (notes on more reference units and a low-gm/Id output leg, and on a larger density ratio
in the bias core).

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
     - ``MS1``, ``MS2`` (1.26/0.15 um), ``XCB0`` to ``XCB54`` (one unit each), ``XC4`` to ``XC0``
       (16, 8, 4, 2, 1 units), ``MT4`` to ``MT0``, ``CH`` (1.17 pF)
     - the switches settle 370 fF within a half period at ss and 125 C. The 55 fixed units are
       separate instances. The trim groups use ``m`` because the code is chosen from a
       measurement and a unit's mismatch moves a group by far less than a step
   * - Core
     - ``M1`` (18 units), ``M2`` (88 units), ``M3`` (11 PMOS units), ``M4`` (36 PMOS units)
     - ``M2`` carries 11/36 of the current of ``M1``, so the density ratio ``K`` is 16 while
       ``M1`` runs at the pair's density
   * - Cascodes
     - ``MC1``, ``MC2`` (2/0.5 um, 144 and 44 copies), ``M7`` (PMOS 10/4 um), ``MD`` (0.42/16 um)
     - ``M1`` and ``M2`` sit at equal drain voltages set from ``VSS`` (0.26 V at ss_cold, 0.52 V
       at ss_hot). ``VCG`` is the diode voltage of ``MD`` fed by ``M7``. The copies run at about
       0.09 uA, which leaves ``M2`` 0.17 V from drain to source at ss_cold, with its source
       0.09 V up
   * - Output leg
     - ``M6`` (36 PMOS units), ``MC5`` (144 copies), ``M5`` (4 units of 1/1 um), ``CNB`` (3 pF)
     - copies the ``M1`` current. The tail's 36 units carry 9 times the leg current, so the pair
       runs at the density of ``M1``. ``M5`` sits near the tail's drain voltage, and the line is
       kept off the core because the tail's gate charge kicks it at every window
   * - Start-up
     - ``MU1`` (PMOS 0.42/20 um), ``MU2`` (two copies of ``MD``), ``MU3``
     - ``KICK`` stays high, and ``MU3`` pulls ``DRN`` down, until ``MD`` carries current.
       ``NCORE`` cannot be watched, because it floats high behind ``MC1`` while nothing flows
   * - Output precharge
     - ``MU5`` (PMOS 12.6/2 um, 2 copies), ``MU6`` (one 1/1 um unit), ``MU4``
     - ``MU5`` copies 0.7 of the current of one ``M5`` unit, so ``MU4`` charges ``NBIAS`` from
       ``VDD`` until ``M5`` carries 0.7 of its final current

The cell has 34 MOSFETs and 62 MIM instances. ``V_SRC`` reads 105 mV at tt, so ``M2`` carries
about 3.8 uA (``V_SRC f C_sc``), and ``M1`` and the leg about 12.5 uA each.

Integrator
----------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``MA``, ``MB`` (pair)
     - 81 units of 0.5/0.5 um each
     - gm of 0.96 mS at 54 uA a side at tt, gm/Id near 18
   * - ``MT`` (tail)
     - 36 units of 1/1 um
     - the unit of ``M5``, at 9 times the leg current, so the pair runs at the density of ``M1``
   * - ``MS`` (tail switch)
     - 4/0.15 um
     - about 40 mV in series with the tail at 110 uA
   * - ``MH`` (common-source hold)
     - PMOS 1/0.15 um, gate ``INTG``, source ``PRE``
     - ties the common source to ``VDD`` from the window's end to the next precharge, so no
       pair current flows while the BE searches. During the precharge it lets the node fall to
       about one PMOS threshold (0.67 V at ff_hot, 0.92 V at ss_cold), and each window starts
       from there whatever ``VDD``. On ff devices at 125 C and 1.62 V a large residue takes an
       output below the pair's gates by more than a threshold, and the pair conducts after the
       window all the same (item integ_hold_low_supply)
   * - ``MPP``, ``MPN`` (precharge)
     - PMOS 20/0.3 um
     - the on-resistance of the first cut's 10/0.15 um at a fraction of its off current, which
       moved the held residue at ff_hot
   * - ``HOLD`` latch and ``PRE`` gate
     - AOI21 and inverter for ``HOLD = INTG | (HOLD & CLK)``, NOR and inverter for
       ``PRE = PREB | HOLD``, the last inverter 4/2 um
     - the precharge ends exactly at the rise of ``INTG``, and ``HOLD`` keeps it off until
       ``CLK`` falls after the window, so ``PREB`` may rise on either side of the fall of ``INTG``.
       The last inverter drives 40 um of precharge gates in about 0.1 ns

The cell has 21 MOSFETs. The whole bias and integrator came from 35 to 41 MOSFETs.

Gain and trim
-------------

``benches/integ_gain.sp`` runs four conversions from 3 us, when ``NBIAS`` has settled. The FE
plates are reset to ``VREF`` and their bottom plates step about ``VCM``, so the pair sees
``VREF`` in common mode, as in the converter. The loads are K2 and one K1 pair of FE units, the
31-unit BE array, the comparator input and 30 fF of wire on each plate. Device bypass is off, as
in every run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``a_int``
     - output step over input step for +-4 mV on ``INP - INN``, inputs 1 ns before the window,
       outputs at the first BE strobe
   * - ``lin_pct``
     - chord gain from 0 to about +24.4 mV on ``INP - INN`` (45 mV at the input) against
       ``a_int``
   * - ``drop_v``
     - output common-mode drop at zero input
   * - ``hold_pct``
     - change of the held difference of the large step from the first BE strobe to 2 ns before
       the store edge
   * - ``lsb_mv``, ``ratio``
     - step of one plate when the BE LSB (two units) moves from ``VCM`` to ``VREF``, and the
       interstage ratio that these loads give with the nominal alpha of 64/120

The trim code is not chosen on this bench. Its pairs are ideal capacitors to ``VREF`` without
switches, so it does not load the integrator as the converter does (at ss it read a ratio of 0.900
where the converter read 0.879). The code was chosen on the short converter bench, the real cells
with the logic behind ``d_cosim``, warm-started from a run of the bias and VCM divider alone, and
two replays of a recorded run (``ratio`` bench, and the trim search that the ``coupling`` bench
had then). The BE step there is taken from the inverted B1, as the note on the interstage ratio
explains. The product's trim search is now ``tinshade.pairs.trim_code`` (Path measurements, section The
bench), which every row that trims uses; in the CI run of commit b72838c both searches
chose the same code at each process (tt 22, ss 31, ff 16).

At 1.8 V and 27 C, from the trim searches of ``signoff sim signoff/tinshade.toml coupling
--corner NAME`` with the coupling bench's search of that time (schematic):

.. list-table::
   :header-rows: 1

   * - Process (res, cap)
     - Codes tried and ratio
     - Code chosen
     - Step near the chosen code
   * - ff (low)
     - 12: 1.0043, 13: 1.0127, 16: 1.0455
     - 12
     - 0.84%
   * - tt (nominal)
     - 16: 0.9789, 17: 0.9888, 18: 0.9987
     - 18
     - 0.99%
   * - ss (high)
     - 16: 0.9105, 22: 0.9620, 26: 0.9943
     - 26
     - 0.81%

With 55 fixed units every process reaches 1 within half a step, with 12 codes to spare below ff
and 5 above ss. One code moves the ratio by 0.8% to 1.0% near the chosen codes.

After trim, at the sign-off corners (``signoff sim signoff/tinshade.toml ratio --corner NAME --at
trim=CODE``, short converter bench, schematic, 114 to 171 s of CPU a corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ratio
     - BE LSB step (mV)
     - A_int
   * - tt
     - 18
     - 0.9987
     - 9.05
     - 7.52
   * - ss_cold
     - 26
     - 1.1163
     - 9.62
     - 8.80
   * - ss_hot
     - 26
     - 0.9398
     - 9.61
     - 7.52
   * - ff_hot
     - 12
     - 0.9893
     - 8.32
     - 7.23

tt and ff_hot are within 2%, ss_cold and ss_hot are not (+11.6% and -6.0%). At ss_cold the pairs
drop partly out of the BE load during the window (the note on the pairs out of the BE load), so
the gain rises, and the two conversions read 1.136 and 1.097. At ss_hot the plates sit 0.67 V
below ``VDD`` after the window, where the input pair starts to leave saturation. Both follow from
the common-mode drop and stay open with it.

These figures, like the trim table above, were taken with a BE unit of 1.42 um. With the final
1.45 um unit the tt process reads 0.9692 at code 16, 0.9889 at 18 and 0.9980 at 19 and picks 19,
and the ff process reads 0.9946 at 12, 1.0157 at 14 and 1.0343 at 16 and picks 12 (trim searches
of the coupling bench).

The spread over supply and temperature below was taken with this bench before the BE unit grew
from 1.365 um to 1.42 um, ``C_sc`` from 48 to 55 fixed units and the precharge gate was added, and
was not run again.

Over supply and temperature at tt and code 16 (``--corner tt --at vdd=1.62,1.98 --at
temp=-40,27,125``, and ``--at temp=-40,125`` at 1.8 V), against 7.367:

.. list-table::
   :header-rows: 1

   * - VDD
     - -40 C
     - 27 C
     - 125 C
   * - 1.62 V
     - 7.313 (-0.7%)
     - 7.280 (-1.2%)
     - 7.327 (-0.5%)
   * - 1.8 V
     - 7.406 (+0.5%)
     - 7.367
     - 7.431 (+0.9%)
   * - 1.98 V
     - 7.476 (+1.5%)
     - 7.417 (+0.7%)
     - 7.497 (+1.8%)

The spread is -1.2% to +1.8%, inside the 2% budget. The first cut spanned -4.4% to +6.5%. Three
changes removed most of it: the cascodes that hold ``M2`` at the drain voltage of ``M1``, wider
switches in the switched-capacitor resistor, and a common source that starts each window from a
level that does not follow ``VDD``. The notes on the degenerated device following the supply, on
switched-capacitor settling when hot and on the common source held at ``VDD`` give the figures
before each change.

Linearity, drop and hold
------------------------

At code 16 on the sign-off corners (``signoff sim signoff/tinshade.toml integ_gain --corner NAME``
for each corner, schematic, 9.5 to 10.5 s of CPU a run):

.. list-table::
   :header-rows: 1

   * - Corner
     - A_int
     - lin_pct
     - drop_v
     - hold_pct
   * - tt
     - 8.483
     - -1.07
     - 0.537
     - -0.002
   * - ss_cold
     - 8.370
     - -1.53
     - 0.479
     - -0.002
   * - ss_hot
     - 7.989
     - -0.62
     - 0.692
     - -0.424
   * - ff_hot
     - 8.722
     - -0.73
     - 0.627
     - -0.004

These figures are from the bias with single units for ``M1`` and ``M5``. With the present bias
(``K`` = 16, ``M1`` of 18 units) the same runs read ``a_int`` 8.366, 8.221, 7.847 and 8.649,
``lin_pct`` -0.95, -1.32, -0.57 and -0.59, ``drop_v`` 0.528, 0.469, 0.672 and 0.621 V and
``hold_pct`` -0.002, -0.003, -0.257 and -0.004 (32 s of CPU for the four).

Code 16 is now 71 units of the 1.45 um BE unit (5.1 fF), so the gain and the drop are higher than
at the first cut's code 16. With the 1.42 um unit the same runs read 8.291, 8.193, 7.852 and
8.511. ``lin_pct`` is within 1% only when hot. The pair runs at gm/Id near 18 at 27 C and above
20 when cold, and its transconductance is already compressed by 1% to 2% at 24 mV. A lower density
would help the linearity but raise the drop. At ss_hot the held difference now droops by 0.42%
before the store edge (0.25% with the 1.42 um unit), where the first cut read 0.03%, because its
plates sit 0.69 V below ``VDD`` and the precharge devices leak more when hot.

We did not reach 1% and give instead what the curvature costs. The chord gain falls as
``c r^2`` with the input-referred residue ``r``, so the integrator adds ``-c r^3`` to the residue
that the BE converts. That error is not shaped, because the merged code carries it directly and
the stored error does not contain it. With the residue spread evenly over one FE unit on each side
of the last step (``a`` = 18.75 mV), its rms value is ``c a^3 / sqrt(7)`` and about ``1/OSR`` of
its power lies in band. At -2.0% at 45 mV (``c`` = 9.9 /V^2) this is 25 uV rms and 6 uV in band,
against 107 uV allowed in band at 72 dB. Even a residue spread over the whole BE range (+-37.5 mV)
would give 49 uV in band. The mean compression over the same spread, about 0.1% of gain, adds to
the interstage gain error and is trimmed with it.

The pair's gate-drain capacitance couples any step of the BE top plates into the FE plates. When
the BE array was reset at ``k11``, while the FE plates held the next residue, a held difference of
180 mV left 1.2 mV on ``INP - INN``, so about 5% of the previous error was added to the next
residue. The BE array is now reset and precharged in cycle 1, while the top-plate switches hold
the FE plates, and the note on the back-end reset gives the figures.

Mismatch
--------

Every device that sets the ratio moves ``a_int`` by 0.5% to 1.6% a millivolt of threshold.
The largest shares of the gain sigma are now ``M1`` (1.7%), ``M5`` (1.6%) and ``M3`` (1.0%). The
note on the integrator gain spread by the bias's mismatch gives the shares of the first cell, with
single units for ``M1`` and ``M5``. The notes on stacked composites moving with temperature, on
more reference units and a low-gm/Id output leg, and on a larger density ratio in the bias core
give the three attempts and each device's share. Thirty fixed-seed samples at code 16
(``signoff sim signoff/tinshade.toml integ_gain --corner NAME --samples 30 -j 2``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean a_int
     - sigma/mean
     - Range of a_int
     - Range of drop_v (V)
     - CPU
   * - tt
     - 8.308
     - 2.92%
     - 7.90 to 8.68
     - 0.49 to 0.56
     - 241 s
   * - ss_cold
     - 8.154
     - 3.42%
     - 7.70 to 8.57
     - 0.43 to 0.50
     - 243 s

With single units for ``M1`` and ``M5`` the same runs read 20.6% (tt) and 24.2% (ss_cold).

The ``integ_gain_spread`` row holds this figure to 0.007 at both corners.

Noise and power
---------------

We did not run ``.noise``. A hand estimate from the pair's thermal noise integrated over the
window, ``4 k T gamma / (gm T)`` with gamma = 0.7 and gm = 0.96 mS, plus ``2 k T / C_L`` of the
precharge divided by ``A_int^2``, gives 37 uV rms on ``INP - INN`` at 27 C (43 uV at 125 C), that
is 69 uV (81 uV) referred to the input.

The integrator draws ``2 C_L drop_v`` from ``VDD`` once a conversion: 9.0 uW at tt (1.16 pF,
0.433 V, 1.8 V, 5 MS/s). The bias draws 34.83 uA at tt (``final_ua`` of the start-up bench),
62.7 uW, and 55.4 uA at ss_hot. From ``V_SRC f C_sc`` and the mirror ratios, about 3.8 uA of it
is the ``M2`` branch, 12.5 uA each the ``M1`` branch and the leg, 2.2 uA ``MU5`` and the rest the
phase generator and ``M7``. The unit counts that keep the gain spread low cost this current
(section Mismatch). The cell with single units for ``M1`` and ``M5`` drew 6.44 uA (11.6 uW). The
whole converter reads 116.3 uW at tt (``signoff sim signoff/tinshade.toml power --corner tt``,
schematic, 176 s of CPU).

Start-up
--------

``benches/startup.sp`` ramps ``VDD``, ``VREF`` and ``VCM`` from zero in 1 us with the clock and
the frame running through inverters on the ramped supply, and ``TRIM`` at 10000. The figure is the
time from the end of the ramp until the bias supply current, averaged over each clock period,
stays within 2% of its final value. A second run holds the supplies from t = 0 and starts the
core near its operating point with ``.ic``. Its final current is the reference, and the ramp run
reads ``time_ns = nan`` unless it ends within 3% of it. The measurement is in
``tinshade/startup.py``.

From ``signoff sim signoff/tinshade.toml startup --corner NAME`` (schematic, about 14 s of CPU a
run):

.. list-table::
   :header-rows: 1

   * - Corner
     - time_ns
     - final_ua
     - reference_ua
     - nbias_time_ns
   * - tt
     - 170
     - 34.833
     - 34.844
     - 600
   * - ss_cold
     - 350
     - 36.457
     - 36.467
     - 600
   * - ss_hot
     - 270
     - 55.430
     - 55.446
     - 400
   * - ff_hot
     - 110
     - 34.795
     - 34.809
     - 600

The bench's BE load is still the 1.365 um unit. The cell with single units for ``M1`` and ``M5``
read 120, 360, 180 and 90 ns and 6.44 to 9.19 uA. An earlier run of the bench read 5.451,
5.494, 7.778 and 5.808 uA, and the figures of the next paragraph (``NBIAS`` overshoot, runs
without the start-up devices) are from that earlier run.

``nbias_time_ns`` is the time after the ramp until ``NBIAS``, averaged over each conversion, stays
within 1.5 mV of its final value. ``NBIAS`` overshoots while the start-up pulls ``DRN`` down (at
tt its conversion mean reaches 84 mV above the final value), and the 3 pF then settle through ``M5`` with a time constant near 0.3 us. With the
start-up and output precharge devices (``MU1`` to ``MU6``) removed from a copy of the cell, the
ramp run stays at 1.84 uA (tt) and 1.64 uA (ss_cold), the phase generator alone, against
references of 5.06 and 5.08 uA, and the bench prints ``time_ns = nan``.

The loop carries almost no current while ``CLK`` is still, so it starts again each time the clock
starts or restarts with the supply already up. We ran the bench once at ss_cold with the clock and
frame sources held low through the ramp and for 3 us after it, and the run lengthened to 10 us (a
copy of the deck, ``signoff sim signoff/tinshade.toml startup --corner ss_cold`` on commit
4154b1c, schematic, 97 s of CPU). A plain operating point need not find this stopped state, so
the figure comes from that transient. While the clock is still, the bias current falls to 0.30 uA.
After the first clock edge the current comes within 2% of its final 36.467 uA in 1990 ns, and
``NBIAS`` within 1.5 mV of its final 0.8237 V in 2400 ns, against the startup row's 1000 ns.
``RST_N`` must therefore stay low for at least 2.4 us after the clock starts or restarts (the
datasheet, section Timing). The other corners were not run with the clock held still.

One start-up run takes about 14 s of CPU and one ``integ_gain`` run 8 to 10 s.

What misses
-----------

- Linearity misses 1% except when hot: -1.23% at tt and 27 C, -1.84% at -40 C, -1.97% at
  1.98 V and -40 C, -1.79% at ss_cold. No change that keeps the drop below 0.6 V at ss_hot was
  found in this pass.
- The switched-capacitor branch alone needs ``V_SRC f C_sc``, 3.8 uA with ``K`` = 16 and the
  larger BE-unit ``C_sc``, and the phase generator 1.84 uA, so the bias cannot reach its 6 uW
  budget as drawn.
- The ratio does not follow the cap corner exactly. It reads -7.2% at ss and +8.5% at ff at
  code 16, because the tail's gate charge lifts ``NBIAS`` by about 6 mV during the window. The
  tail then carries 18% more than its unit ratio at tt and less at higher current, so ``A_int``
  grows only as about the 0.7th power of ``C_sc``. The trim still covers it, but its range is
  -19% to +16% rather than +-25%. These figures are from the 162-unit tail of 0.5/0.5 um units.
  With the 1/1 um tail the lift reads 4.5 mV at tt, and the ratio was not run again.
- The precharge step adds about 5% of the previous residue to the next one through the pair's
  gate-drain capacitance.
- After the clock starts with the supply already up, ``NBIAS`` settles more slowly than the
  startup row allows after a supply ramp (section Start-up), so the reset must cover it.
- Noise is a hand estimate, not a ``.noise`` result.
- Supply and temperature were swept at tt only. ss and ff were run at their sign-off corners and
  at 1.8 V and 27 C.
- The gain spreads by 2.92% (tt) and 3.42% (ss_cold) sigma/mean under mismatch, against 0.7%
  (section Mismatch). Three attempts are recorded, and the note on a larger density ratio in the
  bias core gives why the row is out of reach at this power.
- The bias draws 62.7 uW against about 6 uW, most of it to keep the gain spread low. The whole
  converter stays within its 150 uW (116.3 uW at tt).
- The nominal gain at ss_hot fell by 0.4% against tt, and at ff_hot rose by 0.55%, beyond the
  corner drift of the cell with single units for ``M1`` and ``M5`` (note on a larger density
  ratio in the bias core).
- The trim searches and the after-trim table were not run again with the present bias. The short
  converter bench reads 0.9936 at tt and code 18 where it read 1.0048 before, so tt moves by
  about one code.
