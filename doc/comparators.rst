Comparators
===========

Both comparators are StrongARM latches with an NMOS input pair, followed by two inverters and a
NOR SR latch that holds the decision. ``fe_comp`` works on the FE top plates ``TP``, ``TN`` and
``be_comp`` on the BE top plates ``BP``, ``BN``. The two cells have the same 29-device netlist and
differ only in sizes. Every figure below is from the schematic (``cells/fe_comp.spice``,
``cells/be_comp.spice``) and names the command that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``VDD``, ``VSS``
     - supply
     - 1.62 to 1.98 V
   * - ``INP``, ``INN``
     - input
     - top plates
   * - ``CLK``
     - input
     - clock. The comparator evaluates while ``CLK`` is low and resets while it is high
   * - ``EN``
     - input
     - strobe enable, changed only while ``CLK`` is high (``fen`` or ``ben``)
   * - ``OUT``
     - output
     - 1 when ``INP > INN``, held until the next evaluation

Operation
---------

The strobe is ``EN`` and not ``CLK``, formed by a NOR of ``CLK`` and the inverted ``EN``. The
inverted enable drives the PMOS next to ``VDD``, so a disabled comparator draws no supply current
while ``CLK`` runs. ``CLK`` sees one NOR input (a 1 um PMOS and a 0.42 um NMOS).

While the strobe is high the tail conducts. The pair discharges its drain nodes, the cross-coupled
NMOS then discharge the latch nodes, and the cross-coupled PMOS regenerate. The latch node above
the ``INP`` device falls when ``INP`` is higher. While the strobe is low, four PMOS pull the
latch and drain nodes back to ``VDD``.

Each latch node drives an inverter, and the inverters set and clear a NOR latch. In reset both
inverter outputs are low and the NOR latch keeps the last decision, so the logic can read ``OUT``
at the next rising edge while the comparator resets. The inverters keep the latch state off the
latch nodes, which would otherwise load one side more than the other.

Sizes
-----

All devices are single fingers. The Vth sigma of a device comes from the kit's mismatch model,
3.356 mV um for the NMOS with its short-channel factors.

.. list-table::
   :header-rows: 1

   * - Group
     - ``fe_comp`` W/L (um)
     - ``be_comp`` W/L (um)
     - Reason
   * - input pair
     - 10/0.7
     - 4/0.5
     - Vth sigma 1.37 mV and 2.80 mV a device. The pair is the largest share of the offset
   * - tail
     - 1/0.15
     - 0.5/0.15
     - a narrow tail stretches the first integration phase to about 200 ps, which raises the gain
       ahead of the latch and lowers both the latch's share of the offset and the noise
   * - cross NMOS
     - 4/0.3
     - 2/0.3
     - next largest offset share after the pair
   * - cross PMOS
     - 3/0.15
     - 1.5/0.15
     - short and wide, so the latch regenerates from a high common mode at 1.62 V and -40 C
   * - reset PMOS (4)
     - 0.42/0.15
     - 0.42/0.15
     - the reset ends 1.5 ns after the rising edge at ss_cold
   * - strobe NOR
     - PMOS 1/0.15, NMOS 0.42/0.15
     - same
     - drives the tail and four reset gates in about 140 ps at ss_cold
   * - enable inverter, output inverters, NOR latch
     - PMOS 0.84/0.15, NMOS 0.42/0.15
     - same
     - minimum logic

We sized the front end on 300-sample offset runs, because the 30 row seeds read low (see the
open points). With a 4 um tail the first phase lasted half as long. Narrowing the tail to
1 um lowered the offset by about a quarter at ss_hot and also lowered the energy a strobe.

Results
-------

Offset sigma, from ``signoff sim signoff/tinshade.toml fecomp --corner CORNER --samples N`` and,
for the back end, ``signoff sim signoff/tinshade.toml becomp --corner CORNER --samples 30``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Target
   * - ``fe_comp``, 30 row seeds (mV)
     - 1.63
     - 1.67
     - 1.89
     - 1.72
     - at most 4 (fe_offset), aim 2.5
   * - ``fe_comp``, 300 seeds (mV)
     - 2.17
     - 2.22
     - 2.48
     - 2.23
     -
   * - ``be_comp``, 30 seeds (mV)
     - 4.33
     - 4.21
     - 4.22
     - 4.57
     - at most 10

The other figures are from ``signoff sim signoff/tinshade.toml becomp --corner CORNER``, at
1.25 V common mode for the front end and ``VDD - 0.45 V`` for the back end:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Target
   * - ``fe_delay_ns``, 1 mV past the trip point
     - 0.76
     - 1.20
     - 1.17
     - 0.59
     - 3.5 at ss_cold
   * - ``be_delay_ns``, 2 mV past the trip point
     - 0.70
     - 1.09
     - 1.08
     - 0.54
     - 3.5 at ss_cold
   * - ``fe_power_uw``, 7 strobes a conversion
     - 11.6
     - 9.3
     - 10.7
     - 15.6
     - about 12
   * - ``be_power_uw``, 5 strobes a conversion
     - 3.98
     - 2.90
     - 3.33
     - 6.06
     - 6
   * - ``fe_noise_mv``, estimate
     - 0.42
     - 0.33
     - 0.50
     - 0.55
     - at most 1
   * - ``be_noise_mv``, estimate
     - 0.65
     - 0.51
     - 0.78
     - 0.85
     - at most 2
   * - ``fe_kickback_mv``, differential, after reset
     - 0.006
     - 0.005
     - 0.003
     - 0.005
     - small
   * - ``be_kickback_mv``, differential, after reset
     - 0.007
     - 0.006
     - 0.004
     - 0.004
     - within 1
   * - ``fe_kickback_peak_mv``, during the strobe
     - 5.0
     - 2.4
     - 3.5
     - 7.3
     -
   * - ``be_kickback_peak_mv``, during the strobe
     - 1.7
     - 0.9
     - 1.4
     - 2.5
     -
   * - ``fe_kickback_cm_mv``, common mode, after reset
     - -1.12
     - -0.98
     - -1.23
     - -1.13
     -
   * - ``be_kickback_cm_mv``, common mode, after reset
     - -0.60
     - -0.51
     - -0.65
     - -0.60
     -

Over the common-mode range at ss_cold (``--at fe_cm=1.05,1.5`` and ``--at be_cm=0.95,1.62``) the
front-end delay is 1.25 ns at 1.05 V and 1.30 ns at 1.5 V, and the back-end delay is 1.33 ns at
0.95 V and 1.20 ns at 1.62 V.

How the figures are taken
-------------------------

- Offset. The deck strobes once from reset and reads ``OUT`` 4 ns later, and bisects ``INP - INN``
  over +-40 mV (+-60 mV for the back end) to 0.08 mV. The printed offset is the trip point, so a
  positive value means ``INP`` must be that much above ``INN`` for ``OUT`` to go high. A copy of
  ``benches/fecomp.sp`` with a 5 mV source in series with ``INP`` read 5.04 mV at tt, against
  -0.04 mV without it. The locked deck feeds 2.4 pF plates through 1 kohm. One run takes 2.2 to
  2.5 s of CPU.
- Delay. ``becomp`` sets each plate pair at its own trip point minus the overdrive and then moves
  the bottom plates, so strobe 3 sees the overdrive above the trip point and strobe 4 below it.
  Delay runs from ``CLK`` at ``VDD/2`` on the cell pin to ``OUT`` at ``VDD/2`` with 5 fF on
  ``OUT``, and the worse of the two strobes is printed.
- Kickback. The plates float (100 Gohm to their level, 2.4 pF or 1.2 pF to bottom plates driven
  through 100 ohm). The residue is the plate difference just before strobe 2 against just before
  strobe 1. The peak is the largest excursion in between, which occurs as the latch resolves and
  returns by the end of the reset.
- Power. The supply charge of strobes 2 to 4 with their resets (the output flips on two of them)
  gives an energy a strobe, which is multiplied by the strobes a conversion at 5 MS/s. The charge
  of the ``CLK`` input comes from the clock source and is not included.
- Noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the
  figure is an estimate. A second copy of each cell is held in evaluation with its pair drains at
  0.75 ``VDD`` and its latch nodes at ``VDD``, the state of the first integration phase, and
  ``.noise`` gives the input-referred density of the pair. It is weighted by
  ``sinc(pi f T)^2`` and integrated from 1 kHz to 100 GHz, where ``T`` is the first-phase time
  measured in the transient (``fe_integration_ps`` and ``be_integration_ps``, 130 to 290 ps).
  Taking only the first phase overstates the noise, since the pair keeps integrating while the
  latch nodes fall. Latch noise is left out because it arrives behind the gain of the first phase.
  The bench holds the nodes by their schematic names (``xfe_noise.drain_p``), so it needs the
  schematic of the cells.

Open points
-----------

- The 30 seeds of the fe_offset row read about 25% below the 300-sample sigma (1.63 mV against
  2.17 mV at tt). The 300-sample sigma at ss_hot is 2.48 mV, at the 2.5 mV aim.
- ``be_comp`` draws 6.06 uW at ff_hot and 1.98 V, at its 6 uW budget. It draws 3.98 uW at tt.
- The noise figures are estimates and leave out the latch.
- While a front-end strobe resolves, the plate difference swings by up to 7.3 mV (ff_hot) and
  returns once the comparator resets. Nothing else should sample ``TP``, ``TN`` during a strobe.
- ``becomp`` takes about 12 s of CPU at one corner. The two noise copies are present in every
  transient and account for half of it.
