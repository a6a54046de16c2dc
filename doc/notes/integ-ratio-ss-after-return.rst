Interstage ratio at the ss corners after the common-mode return
===============================================================

With the common-mode return and 59 fixed units of ``C_sc``, the trim search chose code 22 for the
ss process (ratio 1.0037 at 1.8 V and 27 C). At that code the ratio read 1.1398 at ss_cold and
0.9563 at ss_hot against 2% (``signoff sim signoff/tinshade.toml interstage --corner ss_cold``
and ``ratio --corner ss_hot --at trim=22``, short converter bench, ``fe_core`` extracted, other
cells schematic, 19 and 3.6 minutes of CPU).

Cause
-----

The interstage bench reads the ratio as the BE step that an inverted D7 causes over 16 BE LSB
steps. At ss_cold its parts were:

.. list-table::
   :header-rows: 1

   * - Conditions (ss, code 22)
     - FE step of D7 (mV)
     - A_int
     - BE LSB step (mV)
     - Ratio
   * - 1.8 V, 27 C
     - 19.21
     - 7.93
     - 9.49
     - 1.0037
   * - 1.62 V, -40 C
     - 21.79
     - 8.00
     - 9.54
     - 1.1398

The integrator moves by 0.8% and the back end by 0.6%. The FE top-plate step moves by 13%, and at
code 16 the ratio reads 1.1466, so it hardly follows the code. Each condition alone does little:
at code 22 the ratio reads 0.9859 (``A_int`` 7.79) at 1.62 V and 27 C, and 1.0396 (``A_int``
8.16) at 1.8 V and -40 C (``ratio --corner ss_cold --at trim=22`` with ``--at vdd=1.62 --at
temp=27`` and with ``--at vdd=1.8 --at temp=-40``, 141 and 166 s of CPU). This is the FE residue settling at
ss_cold, where the pairs' FE gates are nearly off for plates between 0.85 and 1.0 V (the joins
bench reads strobe margins down to -7 mV and a window creep of 2 to 5 mV there).

At ss_hot ``A_int`` itself reads 7.64, 3.6% under the 27 C figure. The integrator bench at code 22
gives the split: -1.7% from 1.8 V to 1.62 V and -1.6% from 27 C to 125 C for the ss process
(``integ_gain --corner ss_hot --at trim=22 --at vdd=1.62,1.8 --at temp=27,125``). Before the
return the same runs read -2.0% and -2.3%, and -5.3% together.

Fix
---

Not fixed here. The ss_cold part belongs to the FE pair switches, and the ss_hot part to the bias
over supply and temperature. The integrator's own share at ss_cold, where the pairs used to leave
the BE load, is gone.
