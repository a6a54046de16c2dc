Sine record
===========

``make sine`` converts a -6 dBFS sine of 39.06 kHz (one period in 128 conversions, coherent) on
the transistors, with the logic behind ``d_cosim``, at ss_cold and ff_hot and then at tt. Each run
first chooses the trim code at its process, 1.8 V and 27 C, with the product's trim search
(``tinshade.pairs.trim_code``, the one of the sndr and coupling rows), starts
the bias and VCM at the levels of a warm-up run, skips four conversions and keeps the next 128
codes. It prints the in-band SNDR (OSR 16, the sine in bin 1 and the noise in bins 2 to 4, DC left
out) and the error of the codes against a least-squares sine of the known frequency. The record
takes about 22 minutes of CPU a corner with its trim search, so it stays out of CI.

With 128 conversions the band holds four bins, so the SNDR is a coarse figure. It shows whether the
loop shapes at all, not whether the specification's 72 dB is met, which the model carries.

Results
-------

The present design (BE unit of 1.45 um, ``fe_core`` extracted, every other cell schematic) was
recorded with ``signoff sim signoff/tinshade.toml sine --corner tt,ss_cold,ff_hot -j 3`` at commit
2e468e6. Each run chose its own code. The three runs took 3914 s of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - SNDR in band (dB)
     - Fitted amplitude (V)
     - Error rms (LSB)
     - Worst error (LSB)
   * - tt
     - 18
     - 64.9
     - 0.6007
     - 1.30
     - 4.39
   * - ss_cold
     - 26
     - 61.9
     - 0.6023
     - 2.05
     - 12.13
   * - ff_hot
     - 11
     - 55.2
     - 0.5978
     - 1.44
     - 3.69

ss_cold lies within 3 dB of tt and ff_hot 9.7 dB below it, where the coupling gains (0.766 and
0.772 in the CI run) leave the noise-transfer zeros well off DC. The worst error at ss_cold is one
conversion 12 LSB off the fitted sine.

An earlier record, before the BE unit grew to 1.45 um and before the drawn core, came from
``signoff sim signoff/tinshade.toml sine --corner NAME --at trim=CODE`` with the code that the
coupling bench chose for the process (schematic, BE unit of 1.42 um). The tt run was not made.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - SNDR in band (dB)
     - Fitted amplitude (V)
     - Error rms (LSB)
     - Worst error (LSB)
     - CPU (s)
   * - ss_cold
     - 26
     - 68.0
     - 0.6012
     - 0.93
     - 2.56
     - 727
   * - ff_hot
     - 12
     - 53.9
     - 0.5978
     - 0.81
     - 1.81
     - 646

The design before the changes in the notes on the pair joins, the back-end reset and the coupling
gains read 48.5 to 50.4 dB in band for a -6 dBFS sine at ss_cold. At
ff_hot the coupling gains (0.830 and 0.813) leave the noise-transfer zeros well off DC, so the
shaping is shallow.
