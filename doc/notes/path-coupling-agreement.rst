Path bench against the coupling bench
=====================================

At tt, code 18, the path bench read ``G2`` 0.8870, ``G1`` 0.8849 and a ratio of 1.0093, where the
coupling bench reads 0.8755, 0.8874 and 1.0048. ``G2`` is 1.3% apart against the 0.5% aimed at.
At ss_cold, code 26, ``G2`` is 1.9% apart (0.9154 against 0.898) and at ff_hot, code 11, 1.0%
(0.7736 against 0.766). ``G1`` agrees within 0.3% at all three.

Causes
------

- **Time step of the converter deck with the logic in d_cosim.** We replayed the coupling bench's
  own decisions of its tt run (input 0.213 V, ``D7`` inverted in conversion 7, cancelled in 8) on
  the path deck, whose controls are PWL sources. It read ``G2`` 0.8797 and ``G1`` 0.8894. The FE
  residue step was the same in both decks (18.709 mV and 18.708 mV), the BE step of ``D7`` was
  141.63 mV in the coupling deck and 142.34 mV in the path deck. On the one-conversion trim plan
  the coupling deck read a ratio of 1.0083 at its default settings and 1.0122 with
  ``reltol=1e-4`` and a 50 ps step limit (90 s of CPU instead of 31 s), while the path deck read
  1.0105 and 1.0110. A 2 ns step limit moved the path deck by 0.04%. Moving every control edge of
  the path deck 85 ps or 300 ps later, which covers the 106 ps by which the bridges' edges lag the
  PWL edges, moved the ratio by less than 0.05%. The coupling deck therefore reads the integrator
  about 0.4% low at its default settings. Its time points fall 25 to 90 ps apart across a
  bridge's 150 ps edge, where the PWL sources put a breakpoint at both corners of every edge.
- **Integrator gain settling after the warm start.** The bias and the VCM divider start from a
  2 us run of those blocks alone. With five plain conversions ahead of the plan, so that the path
  is read in conversion 7 as in the coupling run, the path bench read ``G2`` 0.8810, ``G1`` 0.8845,
  ratio 1.0078 and ``A_int`` 7.530 against 7.555 in conversion 2. ``NBIAS`` still falls by about
  0.1 mV from conversion 2 to 7 and ``VCM`` moves within 1.5 mV.

Fix
---

None in the coupling bench, which is not part of this work. The path bench keeps its PWL
controls, which read within 0.12% of the converged coupling deck, and reads conversion 2, because
conversion 7 costs twice the CPU. Its ``G2`` is then about 0.7% above a later conversion at tt.
At ss_cold conversion 7 is no better: the pairs leave the BE load there and the BE LSB reads
12.7 mV instead of 9.5 mV.
