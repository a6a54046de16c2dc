Interstage ratio scattered by the back-end reference step
=========================================================

On the short converter bench the trim search at the ff process (1.8 V, 27 C) read a ratio of
1.071 at code 15 and 1.019 at code 16, although one more unit of ``C_sc`` can only raise the gain.
At the ss process two conversions of the same run read 0.940 and 1.045 at code 26. The trim code,
and with it every coupling gain, moved by one or two codes with the conversion that the bench
happened to pick.

Cause
-----

The ratio divides the BE step from the inverted D7 (about 145 mV) by 16 times the step from the
inverted B5 (about 9 mV), both read as the difference of a recorded run and its replay.

- The held difference of the D7 step droops by about 0.3 mV over the BE search at tt. Read from
  the first BE strobe to the end of the conversion, the B5 step carried that droop, 3% of an LSB.
- At the ff process the B5 step read 8.02 to 8.12 mV when B5 went from UP to DN and 8.56 to
  8.57 mV the other way (1.1% apart at tt). We did not find the cause. A few tenths of a millivolt
  are a large part of a 9 mV step and a negligible part of a 150 mV one.

Fix
---

- The BE step is read from just before the reference decision lands to the end of the conversion.
- The reference decision is B1, whose group holds 16 LSB capacitors, so its step is compared with
  the D7 step directly. At the ff process the ratio then reads 1.0361 at code 15 (1.0367 and 1.0355
  in the two conversions) and 1.0455 at code 16 (1.0425 and 1.0485), with a BE LSB of 8.348 mV in
  all four (``signoff sim signoff/tinshade.toml ratio -j 2 --corner ff_hot --at vdd=1.8 --at
  temp=27 --at trim=15,16 --at bestep=1``, schematic, 221 s of CPU). ``bestep=5`` gives the old
  reading back.
- Every ratio is the mean over a conversion with ``K1a`` and one with ``K1b`` attached, and falls
  back to one of them where the other kind has no conversion whose residue stays in range.

Short bench against the whole converter
---------------------------------------

At tt, 1.8 V, 27 C and code 16 (BE unit of 1.42 um), the short form read 0.9789 (0.9785 and
0.9792 in its two conversions, ``signoff sim signoff/tinshade.toml ratio``, 123 s of CPU) and the
whole-converter form, which measures the seventh and later conversions from reset, read 0.9886
(0.9955 and 0.9817, ``ratio_whole``, 152 s of CPU). Both read a BE LSB of 9.05 mV, and the gain
differs by 1.0% (7.37 against 7.44). The two forms therefore agree within 1.0%, not within the
0.5% aimed at, and the whole form scatters by 1.4% between its own two conversions. We did not
compare them at ss, nor compare the coupling gains of the two forms.
