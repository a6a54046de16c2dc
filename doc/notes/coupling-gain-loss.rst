Coupling gains short by 10 to 28%
=================================

The coupling row read ``G2`` 0.899 and ``G1`` 0.802 at tt, 0.864 and 0.742 at ff_hot, 0.943 and
0.739 at ss_hot and 0.927 and 0.721 at ss_cold (schematic), 19.9% to 27.9% off nominal against
the specification's 15%. ``K1`` lost about 15% more than ``K2`` at every corner.

We replayed a pair of converter runs at tt (code 23, short form of the coupling bench, schematic)
with the plates of every pair probed, and followed the difference of the stored voltage across
``K2`` from the store edge to the injection. Four causes add up.

Causes
------

- **BE step short of its nominal value.** The ratio bench read a BE step of 8.82 mV instead of
  9.375 mV at tt. The trim sets the stored error to 16 real BE steps per FE LSB, so the stored
  error, and every coupling gain with it, was 6% low. The 4.59 fF BE unit had been sized against
  an estimated 1.17 pF of top-plate load; the load with the pair switches and the parasitics is
  1.24 pF.
- **Outer-plate parasitics at the join.** When a pair joins the FE top plates at the fall of
  ``k0``, its inner plates go from the BE level to ``VREF`` and its outer plates float, so they
  carry their own parasitic capacitance along. The stored difference on ``K2`` fell from
  142.0 mV to 134.2 mV there (5.5%), and on ``K1a`` from 141.3 mV to 132.8 mV (6.0%), which
  fits about 37 fF on each outer plate of ``K2``: 20 fF of bottom-plate wiring in ``fe_core``, the
  drain of the BE outer switch (then 18 um) and the FE short switches.
- **BE reset fed back onto the residue.** The BE array was reset at ``k11`` while the FE plates held
  the next residue, and 0.73% of the held BE difference reached ``TP - TN`` through the
  integrator's input devices (see the note on the back-end reset). The weight-1 figure reads the
  residue of conversion ``n+1`` before ``k11``, so ``G1`` read 0.786 although ``K1`` itself lost
  no more than ``K2``. In the converter the same path added about 5% of the previous error to the
  residue.
- **MIM corner of the small BE unit.** The kit widens every MIM plate by ``dw`` (0.15 um
  nominal, 0.245 um at cap high, 0.055 um at cap low). That moves a 1.42 um unit by +12.5% and
  -11.7%, and the 3 um units of the pairs and the FE array by only +6.1% and -5.9%. The BE step
  therefore moves by about 6% against the pairs between the cap corners, and the trim carries that
  into the stored error. At code 16, 1.8 V and 27 C the ratio bench read a BE step of 10.07 mV
  with ss (cap high), 9.39 mV with tt and 8.34 mV with ff (cap low).

Fix
---

- The BE unit and the bias's ``C_sc`` unit grew to 1.42 x 1.42 um and then to 1.45 x 1.45 um
  (5.1 fF). With 1.42 um the BE LSB read from B1 was 9.05 mV at tt, 3.5% short, so the unit was
  widened once more. ``C_sc`` has 55 fixed units.
- The BE outer switches are 8 um on ``K2`` and 4 um on ``K1``. They always conduct at ``VREF``, so
  their lag during the window settles before the first BE strobe, and a smaller drain takes less
  of the stored charge at the join.
- The BE array is reset and precharged in cycle 1.

The outer-plate wiring in ``fe_core`` and the short switches still take about 4.5% at the join,
and the MIM corner still moves the BE step by about 6% each way. Neither can be removed inside
the blocks of this part without a change of architecture (driving the outer plates during the
join puts a common-mode step of up to 0.2 V on the FE top plates).

Results
-------

From ``signoff sim signoff/tinshade.toml coupling --corner NAME`` (short form, schematic, 410 to
490 s of CPU a corner with its trim search, 100 s at ss_hot, which took the code of ss_cold). Each
run first picks the trim code at the corner's process, 1.8 V and 27 C, with the BE step taken from
B1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - G2 before
     - G1 before
     - G2
     - G1
     - Worse error (%)
   * - tt
     - 18
     - 0.899
     - 0.802
     - 0.926
     - 0.916
     - 8.4
   * - ss_cold
     - 26
     - 0.927
     - 0.721
     - 0.956
     - 0.885
     - 11.5
   * - ss_hot
     - 26
     - 0.943
     - 0.739
     - 0.931
     - 0.901
     - 9.9
   * - ff_hot
     - 12
     - 0.864
     - 0.742
     - 0.830
     - 0.813
     - 18.7

These four runs used the 1.42 um BE unit. With the final 1.45 um unit we re-ran tt and ff_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - G2
     - G1
     - Worse error (%)
     - CPU (s)
   * - tt
     - 19
     - 0.957
     - 0.946
     - 5.4
     - 425
   * - ss_cold
     - 28
     - 0.977
     - 0.899
     - 10.1
     - 407
   * - ff_hot
     - 12
     - 0.847
     - 0.831
     - 16.9
     - 492

ss_hot was not re-run with it. The ss process now needs code 28, which leaves three codes above
it; four more fixed units of ``C_sc`` would centre the three processes (ff 12, tt 19, ss 28). ``K1`` no longer loses much more than ``K2``. The row
is met at tt, ss_cold and ss_hot and missed at ff_hot. There the MIM corner leaves the BE step at 8.35 mV (11% short) and the join
takes about 4.5% more. Before the BE step was read from B1 the ff search picked code 16, whose
ratio is 1.046, and the same corner read 0.866 and 0.849.

What would close it, with numbers:

- BE units that widen with the MIM corner as the 3 um units do, which needs units of the same
  size, for example a BE array of 3 um units behind a bridge capacitor of 3 um units. That removes
  the +-6% spread between the ss and ff processes.
- Less outer-plate capacitance. The 20 fF of bottom-plate wiring estimated in ``fe_core`` is the
  largest part; with the BE outer switches at 8 um and 4 um and the short switches as they are,
  each 10 fF less on the outer plates of ``K2`` gains about 1.5% on ``G2``.
