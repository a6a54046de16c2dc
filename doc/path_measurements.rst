Path measurements for the model
===============================

The model of errors and noise takes the trim code, the coupling gains, the interstage ratio, the
integrator's gain and curvature, the BE LSB step and the noise of the comparators and of sampling
from ``tinshade/pairs.py``. Its command bench calls three functions at the corner and mismatch
sample of its own run, so every figure comes from the same circuit as the model's other inputs.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
     - Simulations
   * - ``trim_code(folder)``
     - ``(code, {code: ratio})``, the code whose interstage ratio is nearest 1 at the corner's
       process, 1.8 V and 27 C
     - two or three pairs of one-conversion runs
   * - ``path(folder, conditions, code)``
     - ``g2``, ``g1``, ``ratio``, ``a_int``, ``be_lsb_v``, ``alpha``, ``curvature_k2_per_v``,
       ``curvature_k3_per_v2`` and checks (table below)
     - one pair of five-conversion runs
   * - ``noise(folder, conditions)``
     - ``fe_comp_noise_v``, ``be_comp_noise_v``, ``array_sampling_noise_v``,
       ``k2_sampling_noise_v``, ``k1_sampling_noise_v``, ``method`` and the capacitances used
     - one deck with a transient, two ``.noise`` and one ``.ac``

``conditions`` is ``{"vdd": V, "temp": C}``. Every deck includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` with the supply and temperature set from ``conditions``, runs on one thread,
and a failed simulation, a missing output or a figure that cannot be read raises ``PathError``.
``python3 -m tinshade.pairs`` prints all of it (bench ``path``). ``--at trim=CODE`` skips the trim
search, ``--at only=1`` stops after it, and ``--at prefix=N`` adds N plain conversions ahead of
the plan, so the path is read in conversion ``2 + N``.

The bench
---------

The deck holds the analog part of the converter (``tinshade_analog`` of ``top/tinshade.spice``)
with every cell as in the converter runs. The logic is not in the deck. Its outputs come from one
PWL source each, and the values of those sources come from the logic itself: ``rtl/ctrl.sv``
behind the replaying logic of the coupling bench runs in Icarus on a planned list of decisions
(``benches/pairs_frame.sv``) and writes its outputs after every rising edge. Each output then
changes 1.5 ns after its edge with 150 ps edges, as the bridges of the converter runs do. Both
comparators stay in the deck and are strobed, so they load and kick the top plates as in the
converter, but their outputs go nowhere.

Because the decisions are planned, the bench never needs a recorded run. Run A takes the plan and
run B the same plan with chosen decisions inverted. Both runs are two transient analyses of one
ngspice session, the second set up by altering the values of the PWL sources whose levels differ,
so they share the mismatch draw of the sample.

The bias and the VCM divider start from warmed-up levels: 2 us of the bias, the integrator and the
VCM divider alone, with the integrator's precharge and window pulsed every 200 ns, with the
sample's mismatch or without any. A sample's devices draw their mismatch in the order in which
the deck lists them, and ``tinshade_analog`` lists these three cells first, in the warm-up's order,
so the warm-up gives their devices the values that they have in the converter runs
(``tinshade.pairs.warm_up`` fails if the netlist lists other cells first). A bias warmed with
another draw was still settling in conversion 2 (the integrator gain read 3% to 6% apart in two
samples). Against the warm-up on the whole converter held in reset, which the bench used before,
two tt samples at code 22 read the same ``g2``, ``g1``, ``be_lsb_v`` and ``alpha`` to six digits,
``ratio`` and ``a_int`` within 1e-6, and ``k2`` and ``k3`` within 0.2% and 0.04%, and the path
took 188 s of CPU against 302 s (``signoff sim signoff/tinshade.toml path --corner tt --samples 2
--at trim=22``, both on the netlist with the three cells first, all cells schematic).

The trim code belongs to the process, not to the die, so ``trim_code`` runs without mismatch
(``MC_MM_SWITCH`` set to 0 in its copy of the header, which then names no sample, seed or bench
input) and gives every sample of a process the same code. It is the product's one trim search:
the coupling bench and the sine record take their code from it too. Its decks are the same in
every sample, at both corners of a process and in the coupling bench, so one sign-off run
simulates each of them once and the other runs copy its files (``tinshade.memo``). The nominal
path of the agree row is shared the same way between the three inputs of a corner. ``path`` and
``noise`` run with the sample's mismatch.

Plans
-----

The trim plan has one conversion of an input of 12 units (225 mV). Its residue is +U
(``U`` = 18.75 mV at the input) in run A and -U in run B, which inverts D7 and B1.

The path plan has five conversions of an input of 11 units (206.25 mV). Conversions 0 and 1 put
the integrator's input near -2U and +2U. Conversion 2 is the first in which every active pair has
been stored once by the back end (note Path read in the first conversion after reset), and run B
inverts its D7. Run A converts plainly from there on, with its residue in conversion 2 at -U and
every error below one LSB_10, as the coupling bench finds a conversion in a converter run. Run B
cancels the change of its injection in conversion 3 with a 2-unit group and inverts B1 of
conversion 4. The plan is checked in the ideal loop to keep every residue of both runs within
2.5U for coupling gains from 0.8 to 1.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Read at
   * - ``g2``, ``g1``
     - ``G2 = dV_inj(n+1) / (2 dV_res(n))`` and ``G1 = (2 G2 dV_res(n+1) - dV_inj(n+2)) / dV_res(n)``
       on ``TP - TN``, signed (``measure.coupling_gains``)
     - residue 1 ns before ``k11``, injection 1 ns after ``k4``
   * - ``ratio``
     - BE top-plate step of the inverted D7 over 16 times the BE LSB step, each signed by run A's
       own decision
     - D7 step 4.5 ns after ``k13`` of n, B1 step from 1 ns after ``k14`` of n+2 to 0.5 ns after
       the next ``k0``
   * - ``a_int``
     - D7 step on ``BP - BN`` over D7 step on ``TP - TN`` at the start of the window
     - ``k12`` and 4.5 ns after ``k13``
   * - ``be_lsb_v``
     - B1 step on ``BP - BN`` over 16
     - as for ``ratio``
   * - ``alpha``
     - D7 step on ``TP - TN`` over the 2U step at the input
     - 1 ns before ``k11``
   * - ``curvature_k2_per_v``, ``curvature_k3_per_v2``
     - cubic fit of ``BP - BN`` at the first strobe against ``TP - TN`` at the window's start over
       the eight conversions read (five of run A, three of run B), returned for the
       input-referred residue ``r`` as ``y = A (r + k2 r^2 + k3 r^3)``
     - as for ``a_int``
   * - ``gain_change_45mv_pct``, ``curvature_fit_worst_v``
     - ``100 k3 (45 mV)^2``, the chord gain change at 45 mV, and the worst residual of the fit
     -

The model applies the curvature to the residue that the back end converts. The fit's worst
residual says how far the integrator is from a cubic. At tt it is 0.4 mV on ``BP - BN``, which is
the scatter of the offset from one conversion to the next. An earlier plan with residues out to
48 mV read ``k3`` = -5.7 /V^2 at tt, code 18, where this plan reads -3.3 /V^2, so ``k3`` is
uncertain by about half its value. At ss_cold the pairs leave the BE load at large residues and
the residual reaches 6 mV.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure is an estimate.

- Comparators. Each comparator has a copy held in its first integration phase (pair drains at
  0.75 VDD, latch nodes at VDD), as the ``becomp`` bench does, at the FE top-plate common mode
  (1.2 V) and at ``VDD - 0.45`` for the back end. ``.noise`` gives the input-referred density of
  the pair, which is weighted by ``sinc(pi f T)^2`` and integrated from 1 kHz to 100 GHz. ``T`` is
  the first-phase time of a working copy strobed once in transient with 0.5 mV on its inputs.
  Latch noise is left out. The figures are rms at the comparator's own input (``TP - TN`` or
  ``BP - BN``). Divide the FE figure by ``alpha`` to refer it to the converter input.
- Array. ``.ac`` of ``fe_core`` gives the capacitance of the p-side top plate at the sampling
  instant (sampling units, ``r2`` at ``VCM``, ``K2`` and ``K1a`` joined with floating outer
  plates, and the core's parasitics) and of the sampling units alone. The top-plate switch leaves
  ``kT C_top`` of charge on each plate, which is ``sqrt(2 kT C_top) / C_sampled`` at the input.
- Pairs. ``.ac`` of ``fe_core`` gives ``K2`` and ``K1a``. A pair leaving the BE top plates keeps
  ``2 kT / C`` differentially, and the BE holds four times the error, so the figure at the input is
  ``sqrt(2 kT / C) / 4``. The model injects it with the pair's weight, 2 or -1.

At tt (``signoff sim signoff/tinshade.toml path --corner tt``, schematic cells, extracted core):
``fe_comp_noise_v`` 0.40 mV with ``T`` = 219 ps, ``be_comp_noise_v`` 0.64 mV with ``T`` = 163 ps,
``array_sampling_noise_v`` 83 uV (``C_top`` 1.482 pF, ``C_sampled`` 1.338 pF),
``k2_sampling_noise_v`` 28 uV (0.659 pF) and ``k1_sampling_noise_v`` 40 uV (0.329 pF). The
comparator figures agree with the ``becomp`` bench (0.42 and 0.65 mV).

Results and comparison with the coupling bench
----------------------------------------------

Every figure below is from ``signoff sim signoff/tinshade.toml path --corner NAME --at trim=CODE``
(schematic cells, extracted core), read in conversion 2. The coupling bench's figures are from the
CI run of commit f2cc2a1, and at tt the same figures came back from ``signoff sim
signoff/tinshade.toml coupling --corner tt --at trim=18`` on this branch (``G2`` 0.8755, ``G1``
0.8874, conversion 7).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Bench
     - ``g2``
     - ``g1``
     - ``ratio``
     - ``a_int``
     - ``be_lsb_v`` (mV)
     - ``k3`` (1/V^2), fit residual
   * - tt, 18
     - path
     - 0.8870
     - 0.8849
     - 1.0093
     - 7.555
     - 8.842
     - -3.3, 0.39 mV
   * - tt, 18
     - coupling
     - 0.8755
     - 0.8874
     - 1.0048
     -
     -
     -
   * - ss_cold, 26
     - path
     - 0.9154
     - 0.8645
     - 1.074
     - 8.48
     - 9.489
     - 62, 6.0 mV
   * - ss_cold, 26
     - coupling
     - 0.898
     - 0.867
     -
     -
     -
     -
   * - ff_hot, 11
     - path
     - 0.7736
     - 0.7704
     - 0.9845
     - 7.117
     - 8.068
     - -4.0, 0.29 mV
   * - ff_hot, 11
     - coupling
     - 0.766
     - 0.772
     -
     -
     -
     -

A full run at ss_hot (``signoff sim signoff/tinshade.toml path --corner ss_hot``), whose trim
picks code 25, read ``g2`` 0.8870, ``g1`` 0.8730 and a ratio of 0.9414. The coupling bench read
0.888 and 0.875 there at code 26.

``g1`` agrees within 0.3% at all three corners of the table. ``g2`` reads 1.3% (tt), 1.9% (ss_cold) and 1.0%
(ff_hot) above the coupling bench, against the 0.5% aimed at, and the ratio reads 0.45% above the
coupling bench's trim figure at tt. Two causes were separated at tt, code 18 (note Path bench
against the coupling bench):

- The coupling bench's converter deck, with the logic in ``d_cosim``, is not converged at its
  default time step. Replayed with the coupling bench's own decisions of conversion 7, the path
  deck read ``G2`` 0.8797 and ``G1`` 0.8894 where the coupling bench read 0.8755 and 0.8874. On the
  trim plan the coupling deck read a ratio of 1.0083 by default and 1.0122 with ``reltol=1e-4`` and
  a 50 ps step limit, while the path deck read 1.0105 and 1.0110.
- The integrator gain still settles after the warm start. With five more conversions ahead of the
  plan (``--at prefix=5``, conversion 7) the path bench reads ``g2`` 0.8810, ``g1`` 0.8845, ratio
  1.0078 and ``a_int`` 7.530, within 0.2% of the replayed coupling decisions. At ss_cold the same
  change gives ``g2`` 0.9107 and ``g1`` 0.8523, but a BE LSB of 12.7 mV, because the pairs leave
  the BE load there as the coupling bench's own ratio runs show.

Trim codes
----------

``trim_code`` measures code 16, the code that ``1/(48 + code)`` predicts from it, and one step
along the measured slope, and takes the nearest to 1 with ``measure.trim_choice``, as the
coupling bench does. At 1.8 V and 27 C (``signoff sim signoff/tinshade.toml path --corner NAME
--at only=1``):

.. list-table::
   :header-rows: 1

   * - Process
     - Codes and ratios
     - Code
     - Coupling bench
   * - tt
     - 16: 0.9908, 17: 1.0003
     - 17
     - 18 (17: about 0.995, 18: 1.0048)
   * - ss
     - 16: 0.9195, 22: 0.9715, 25: 0.9966
     - 25
     - 26 (0.9986)
   * - ff
     - 16: 1.0599, 12: 1.0151, 11: 1.0027
     - 11
     - 11 (0.9989)

The trim bench reads 0.4% to 0.6% above the coupling bench at the same code (0.9908 against
0.9851 at tt, code 16, ``signoff sim signoff/tinshade.toml ratio --corner tt --at trim=16``). One
code moves the ratio by 0.85% to 1.0%, so that shift moves the choice to the neighbouring code
wherever two codes lie about equally far from 1. At tt the coupling bench's codes 17 and 18 read
about 0.995 and 1.0048, and at ss the trim bench's codes 25 and 26 read 0.9966 and, by the
measured slope, about 1.005. At ff both benches pick 11.

Full runs
---------

``signoff sim signoff/tinshade.toml path --corner NAME`` runs the trim search, the path at the
code found and the noise, without mismatch (schematic cells, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ``g2``
     - ``g1``
     - ``ratio``
     - ``a_int``
     - ``be_lsb_v`` (mV)
     - ``gain_change_45mv_pct``
     - CPU (s)
   * - tt
     - 17
     - 0.8780
     - 0.8760
     - 0.9990
     - 7.477
     - 8.842
     - -0.67
     - 79.6
   * - ss_cold
     - 25
     - 0.9117
     - 0.8618
     - 1.0457
     - 8.268
     - 9.499
     - +7.6 (fit residual 5.8 mV)
     - 125.6
   * - ss_hot
     - 25
     - 0.8870
     - 0.8730
     - 0.9414
     - 7.519
     - 9.455
     - -0.76
     - 106.2
   * - ff_hot
     - 11
     - 0.7736
     - 0.7704
     - 0.9845
     - 7.117
     - 8.068
     - -0.80
     - 110.2

Simulation cost
---------------

User time on this machine with two to four other simulations running (load average 2.4 to 4),
one thread a run. The last full run at tt (``signoff sim signoff/tinshade.toml path --corner
tt``, load 2.8) took 79.6 s: 24.5 s of trim, 52.7 s of path and 0.6 s of noise.

.. list-table::
   :header-rows: 1

   * - Call
     - Runs
     - CPU (s)
   * - ``trim_code``
     - two or three warm-ups and pairs of 225 ns runs
     - 24.5 (tt, two codes) to 46 (ss, three codes)
   * - ``path``, no mismatch
     - one warm-up of the bias alone and a pair of 1025 ns runs
     - 47 to 53 at tt (deck 43.0, warm-up 3.7), up to 109 under heavier load
   * - ``path``, a mismatch sample
     - one warm-up of the bias alone and a pair of 1025 ns runs
     - 188 at tt with two samples side by side, on a machine that ran the older warm-up of the
       converter in reset in 302 s (the figures above it in this table came from a faster
       machine)
   * - ``noise``
     - one deck
     - 0.6 to 1.0
   * - all three
     -
     - about 80 without mismatch and 100 with it at typical load

The coupling command took about 12 minutes of CPU a corner with a trim search of its own, and its
gain runs alone at one code took 297 s; it now takes its code from ``trim_code``. Each 100 ns of the five-conversion deck costs about 2 s of CPU, and the expansion of
the netlist about 3 s a session. What is left on the table: runs A and B are identical up to D7 of conversion 2, 53% of the path
deck, so restarting run B from a saved state of run A would cut ``path`` by about a quarter.

Mismatch
--------

With mismatch the integrator gain moves far more than the trim step (note Integrator gain spread
by the bias's mismatch). Two samples at tt, code 17, read:

.. list-table::
   :header-rows: 1

   * - Sample
     - ``a_int``
     - ``g2``
     - ``g1``
     - ``ratio``
     - ``k3`` (1/V^2)
   * - none
     - 7.477
     - 0.878
     - 0.876
     - 0.999
     - -3.3
   * - 1
     - 8.351
     - 0.980
     - 0.978
     - 1.116
     - -2.6
   * - 2
     - 5.233
     - 0.616
     - 0.607
     - 0.703
     - -6.4

The BE LSB (8.82 to 8.85 mV), ``alpha`` (0.4986 to 0.4998) and the noise figures hardly move.
