Bench switches too weak at ss_cold
==================================

The core bench read 9.9% at tt and 26.5% at ss_cold, with ``K1a`` at 0.735
(``signoff run signoff/fe_core.toml``, extracted, on a trial layout with the top plate on the outer
plate). Before any release the top plates already differed by 2.7 mV at ss_cold against 0.8 mV at
tt.

At 1.62 V the back-end levels of the bench are 1.07 to 1.27 V, where the 2 um NMOS and 4 um PMOS
gates on the inner plates barely conduct, and the outer plates went to ``VREF`` through 0.42 and
0.84 um gates. In 40 ns ``K2`` kept part of its earlier charge, and it injected that into the
``K1a`` frame.

Fix: the inner-plate and top-plate switches are 4 um NMOS and 16 um PMOS, whose junctions load only
driven plates, and the outer-plate switches are 1 and 2 um. On that layout the row then read 7.5%
at ss_cold. On the drawn layout it reads 9.9% at ss_cold and 10.5% at tt.
