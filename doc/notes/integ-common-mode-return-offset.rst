Common-mode return offsetting the converter at ss_cold
======================================================

To bound the integrator's common-mode drop (the pending item on the pairs in the BE load), we gave
the integrator a common-mode return. During the precharge and the window, a PMOS switch joined a
0.8 pF MIM capacitor to each BE top plate. The far node of the capacitor started from ``VSS`` and
was charged by a PMOS source of 12 units of 2/1 um, whose gate came from a replica of 7 tail units
and a PMOS diode inside the cell. The sources returned about 60% of the tail's common-mode current.
With the earlier bias, ``integ_gain`` read a drop of 0.23 to 0.33 V against 0.48 to 0.69 V, and
at ss_cold the ``joins`` bench read the lowest BE top plate at 1.135 to 1.395 V and the inner
lag at 4.8 to 34 mV at codes 0, 22 and 31. A whole-converter run at ss_cold, ``vin`` -1.05 V and
code 16 read 0.073% (``signoff sim signoff/tinshade.toml dc``, ``fe_core`` extracted).

A whole sign-off run with the return and the K = 16 bias then read, at ss_cold, DC errors of
0.70%, 1.25% and 1.02% at ``vin`` -1.05, 0.013 and 0.77 V, a coupling error of 33.2%, and 12
conversions of overload recovery against 3. At ``vin`` 0.013 V the codes sat 10 to 20 above the
input's 5 and moved by up to 10 from one conversion to the next.

We ran the same DC point (ss_cold, ``vin`` 0.013, ``signoff sim signoff/tinshade.toml dc --corner
ss_cold --at vin=0.013 --samples 0``, about 200 s of CPU each) on three sets of cells:

.. list-table::
   :header-rows: 1

   * - Cells
     - ``err_pct``
   * - earlier integrator and bias
     - 0.046
   * - K = 16 bias, no return
     - 0.034
   * - return, earlier bias
     - 0.613

Cause
-----

The return alone offsets the converter at ss_cold, by about six codes at mid-scale. The cause was
not found in the time available. Candidates are the difference of the two sources' currents, which
the replica sets at the pair's own level only at nominal, and the return capacitors' charge left
on the plates when the joins open after the window.

Fix
---

The return was not kept, and the pending item on the pairs in the BE load stays open. It needs a
mismatch and corner study on a bench of the integrator with the real BE load before it comes back.
