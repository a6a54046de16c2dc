Model of errors and noise
=========================

The model in ``model/`` converts one sample a conversion with the equations of the loop, from
reset, and carries the SNDR rows that the transistors cannot reach in CI time. Every parameter
comes from a block simulation at the corner and sample of the run, so a sample of the ``sndr`` row
is the converter of that sample with its own mismatch. ngspice devices make no noise in transient,
so every noise term is an estimate from a ``.noise`` run and is marked as such below.

Equations
---------

All quantities are differential volts referred to the input. ``U`` is one FE unit (18.75 mV),
``L`` one LSB_10 (2.344 mV), and ``q[n]`` the error that the BE top plates hold after B5 of
conversion ``n``, stored on ``K2`` and on the active ``K1`` pair.

#. Sample and injection. ``v[n] = x[n] + s[n] + (2 G2 (q[n-1] + p2[n-1]) - G1 (q[n-2] + p1[n-2])) / rho``,
   where ``s`` is the kT/C noise of the array, ``p2`` and ``p1`` that of ``K2`` and ``K1`` as an
   error on the charge they store, ``rho`` the interstage ratio and ``G1`` that of the ``K1`` pair
   active in ``n`` (``K1a`` in even conversions). ``G2`` and ``G1`` are path gains from the FE
   residue to the injection, as the coupling bench reads them, so they carry ``rho`` once and the
   model divides it out.
#. FE search. Step ``i`` uses the groups that the rotation gives it in conversion ``n`` (step 1 on
   elements ``n`` to ``n+3`` modulo 7, step 2 on ``n+4`` and ``n+5``, step 3 on ``n+6``, then
   ``g4``, ``g2``, ``r2``, ``g1``) with their measured weights ``W_i`` in units. The decision is
   ``d_i = +1`` when ``v - U sum(d_k W_k, k < i) >= -(o_F + n_F) / alpha``, where ``o_F`` and
   ``n_F`` are the comparator's offset and noise at its inputs and ``alpha`` the FE top-plate
   attenuation.
#. Residue and integrator. ``r = v - U sum(d_i W_i)`` and ``y = rho (r (1 + k2 r + k3 r^2) + n_I)``,
   with ``n_I`` the integrator noise referred to the input.
#. BE search. Starting from ``q = y``, ``b_j = +1`` when ``q >= -(o_B + n_B) L / V_B``, then
   ``q = q - b_j v_j L / 2`` with ``v = 16, 8, 4, 2, 1``. ``V_B`` is the BE LSB on the BE top
   plates (9.375 mV nominal), so a BE offset of one ``V_B`` is one LSB_10 at the input.
#. Merge. ``DOUT = 16 sum(d_i w_i) + sum(b_j v_j)`` with the nominal ``w = 32, 16, 8, 4, 2, 2, 1``,
   saturated to -1024 and +1023, exactly as ``rtl/ctrl.sv`` does it.

With every parameter nominal, ``DOUT L/2 = x - (1 - z^-1)^2 q``. An interstage ratio off 1 adds
``-(1 - rho) r`` unshaped, and FE weight errors add ``U sum(d_i (W_i - w_i))``, which the rotation
moves towards ``k fs/7 +- f_in``. Comparator offsets and noise only move ``q``, so the loop shapes
them as long as the residue stays inside the BE range of +-37.5 mV.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
     - Kind
   * - ``W`` of ``e0`` to ``e6``, ``g4``, ``g2``, ``g1``, ``r2``
     - the ``feweights`` deck, behind the run's header (mismatch of the sample)
     - AC analysis of ``fe_core``
   * - ``o_F``
     - the ``fecomp`` deck, bisection of the trip point
     - transient, mismatch of the sample
   * - ``o_B``
     - the ``beoffset`` deck, bisection of the trip point
     - transient, mismatch of the sample
   * - trim code
     - ``tinshade.pairs.trim_code``, chosen at the corner's process, 1.8 V and 27 C
     - short converter bench
   * - ``G2``, ``G1``, ``rho``, ``A_int``, ``k2``, ``k3``, ``V_B``, ``alpha``
     - ``tinshade.pairs.path`` at the corner and the trim code
     - short converter bench, pairs of runs
   * - ``n_F``, ``n_B``, ``s``, ``p2``, ``p1``
     - ``tinshade.pairs.noise`` at the corner
     - ``.noise`` of each comparator held in its first integration phase, kT/C from the
       capacitances of ``fe_core`` in an AC run

Where ``path`` gives no ``alpha``, the model takes ``alpha = rho V_B / (L A_int)``, because one
input volt moves the BE top plates by ``A_int alpha`` and by ``rho V_B / L`` alike. The path bench
reads ``G1`` on ``K1a`` only, and the model gives ``K1b`` the same gain. No integrator noise
estimate is taken yet, so ``n_I`` is zero unless the noise run gives ``integ_noise_v``. The BE weights are
nominal, because no bench reads the BE array's mismatch yet. Their error would add
``L/2 sum(b_j (V_j - v_j))`` unshaped.

Each deck draws its own devices from the sample's seed, in the order of its own netlist, so a
sample of the model is not one die. The ``fecomp`` and ``beoffset`` copies read the same offsets as
the rows of those benches for the same sample, and, because both comparators are drawn from one
seed in decks of the same shape, the BE offset of a sample is close to twice its FE offset. The
loop shapes both, and the comparator terms stay below 2 uV in band, so this costs nothing here.

Benches
-------

``model`` (``python3 -m tinshade.modelbench sndr``) runs the three decks, the trim, the path and
the noise estimate, then converts 64 conversions from reset and a record of 2^14 conversions of a
-6 dBFS sine of 39.06 kHz (128 periods, coherent). The record is taken under a periodic Hann
window, so a tone leaks into one bin each side only. The signal is bins 127 to 129, and the noise
is bins 2 to 512 less those, the band of 156.25 kHz. The noise is drawn from ``SIGNOFF_SEED``. It
prints ``sndr_db`` and ``in_band_uv``, every parameter, and the in-band noise of each group of
terms alone on an otherwise ideal converter (``term_<group>_uv``), which shows the term that
dominates at a corner.

``agree`` (``python3 -m tinshade.modelbench agree``) takes the parameters at trim code 16, the code
of the ``dc`` bench, converts 24 conversions of ``{vin}`` from reset with every noise term off, and
compares the mean of the last 16 codes with that of the whole-converter run of the ``dc`` bench at
the same corner and input (``tinshade.coupling.run_dc``), the same deck, which one sign-off run
simulates once for both rows (``tinshade.memo``). ``err_pct`` is the difference in % of 1.2 V.

``sweep`` (``make sweep``, not in CI) measures the parameters once at tt and writes the SNDR at
every 5 dB from -80 to 0 dBFS and the spectrum at -6 dBFS into its run folder.

Planted fault
-------------

``k2_landed_crossed`` copies the join switches of the ``K1`` blocks in ``fe_switch`` for ``K2``,
so ``K2`` lands crossed. The path bench then reads ``G2`` near -1, the noise transfer becomes
``1 + 2 z^-1 - z^-2``, and the ``sndr`` row must fail. With that noise transfer and nothing else
the model gives 54.3 dB (``tests/test_model.py`` holds it below 60 dB, and a straight ``K1`` below
70 dB).

Results
-------

The CI run of commit 05f4a5f ran the ``sndr`` row in full, 30 samples at each corner, with the
path figures of every sample read with its own mismatch draw and the trim chosen without mismatch
(codes tt 17, ss 25, ff 11). The terms are medians over the samples, each group alone on an
otherwise ideal model, in uV in band.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR worst, median, best (dB)
     - At 72 dB or more
     - Ratio after trim
     - Ratio term
     - FE weights term
     - Curvature term
     - Largest term in
   * - tt
     - 50.3, 62.9, 79.9
     - 7 of 30
     - 0.37 to 1.45
     - 199
     - 50
     - 2.8
     - ratio 26, weights 4
   * - ss_cold
     - 39.1, 59.3, 77.0
     - 2 of 30
     - 0.44 to 1.99
     - 306
     - 42
     - 31
     - ratio 25, curvature 3, weights 2
   * - ss_hot
     - 49.8, 64.1, 82.2
     - 5 of 30
     - 0.49 to 1.01
     - 114
     - 42
     - 2.8
     - ratio 26, weights 3, sampling 1
   * - ff_hot
     - 53.4, 62.2, 77.1
     - 6 of 30
     - 0.44 to 1.34
     - 179
     - 61
     - 2.4
     - ratio 24, weights 6

The interstage ratio after the per-process trim spreads as the integrator gain does under
mismatch (row ``integ_gain_spread``, 20.6% sigma at tt and 24.2% at ss_cold), and its leak of the
FE residue is the largest term in 101 of the 120 samples. The worst sample (ss_cold, sample 28)
has a ratio of 1.21 and a curvature term of 3216 uV, where its integrator leaves the cubic that
the path bench fits.

The earlier runs below were made before the path bench drew each sample's warm-up with its own
mismatch. The figures below come from the model with the path figures of ``tinshade.pairs``, with
``fe_core`` extracted and every other block schematic. Each corner was run with
``signoff sim signoff/tinshade.toml model --corner CORNER`` (``--samples 2`` where the table
says so). The terms are each group alone on an otherwise ideal model, in uV in band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - SNDR (dB)
     - Below 72 dB
     - Largest terms
   * - tt
     - 30
     - 58.4 to 78.3, median 72.5
     - 15
     - ratio after trim at the end of the trim range, integrator curvature, FE group weights
   * - ss_cold
     - 2
     - 58.7, 60.5
     - 2
     - ratio 1.24 and 1.28 after trim (316 and 349 uV), curvature (387 uV in sample 1)
   * - ff_hot
     - 2
     - 71.7, 75.3
     - 1
     - FE weights (80 and 62 uV), curvature (41 and 17 uV), couplings (29 and 21 uV)
   * - ss_hot
     - 2
     - 76.3, 69.3
     - 1
     - ratio 0.945 and 0.918 after trim at codes 28 and 31 (69 and 87 uV), FE weights (61 and 43 uV)

The notes Front-end group weights in the model's noise floor, SNDR at tt from the ratio spread and
the trim range, and SNDR at ss_cold from the interstage ratio after trim give the causes. The
model is not tuned to them.

The ``agree`` bench at tt and vin 0.013 read a model mean of 0.012891 V against 0.013037 V on
the transistors, 0.0122% of full scale against 0.1% (``signoff sim signoff/tinshade.toml agree
--corner tt --at vin=0.013``). At -1.05 V it missed at tt (0.281%), ss_cold (0.281%) and ff_hot
(0.635%), because the transistors carry a DC error there that the model lacks (note Model against
the transistors at -1.05 V). The other inputs and ss_hot were not run.

With the planted fault ``k2_landed_crossed`` the path bench read ``G2`` as -0.874 and -0.878 and
the model 53.6 and 57.0 dB at tt (``--samples 2``, on a patched copy).

Sweep at tt
-----------

``make sweep`` ran ``signoff sim signoff/tinshade.toml sweep --corner tt``, which has no
mismatch, with the noise drawn from seed 1 (model, ``fe_core`` extracted and every other block
schematic). The trim chose code 17 (ratio 1.000), and the path bench read ``G2`` 0.878 and ``G1``
0.877.

.. list-table::
   :header-rows: 1

   * - Input (dBFS)
     - SNDR (dB)
     - Input (dBFS)
     - SNDR (dB)
   * - -80
     - 3.5
     - -35
     - 48.6
   * - -75
     - 9.2
     - -30
     - 49.7
   * - -70
     - 15.0
     - -25
     - 56.4
   * - -65
     - 19.4
     - -20
     - 65.2
   * - -60
     - 24.4
     - -15
     - 61.9
   * - -55
     - 30.8
     - -10
     - 75.6
   * - -50
     - 36.1
     - -5
     - 82.5
   * - -45
     - 39.9
     - 0
     - 84.3
   * - -40
     - 44.0
     - -6 (the row's input)
     - 76.6

In the spectrum at -6 dBFS the third harmonic stands at -84.0 dBFS and the in-band floor at about
-117 dBFS a bin. The harmonic comes from the drawn core's group weights: on an otherwise ideal
model those weights alone give it at -83.5 dBFS and the integrator's curvature alone at
-123.8 dBFS. The group weights alone also give the flat step at -30 dBFS and the dip at -15 dBFS
(49.8 and 62.2 dB on an otherwise ideal model). The two tables are written to ``build/sweep`` and
are not committed.

Cost
----

In the CI run of commit b0dff92 a model bench run took 210 s of CPU on average (``cpu_s``, eight
runs side by side on this machine): 197 s of path, about 6 s for the three mismatch decks, 2 s of
noise and about 1 s for the trim, whose decks one run of the process simulated and the others
copied (``tinshade.memo``). The 120 runs took 443 thread-minutes. On a faster machine one run at
tt had taken 85 to 166 s with its own trim search, and the model 0.8 to 1.5 s for the record and
its eight term runs. The ``agree`` runs took 155 s each on average, their whole-converter runs
shared with the ``dc`` bench.
