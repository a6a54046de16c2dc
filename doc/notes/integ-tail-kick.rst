Tail gate charge kicking the bias line
======================================

The first integrator mirrored its tail (64 fingers of 1/1 um) straight from the core device M1,
with 0.85 pF on the gate line. Between windows the tail drain sits at 0 V, so the tail is in
triode. When the window opens its drain rises to about 0.45 V and the device saturates, which
releases about a third of its channel charge into the gate. NBIAS rose by 25 mV for the whole
window and the tail carried 1.35 times its mirrored current at -40 C and 1.27 times at 125 C,
which moved the gain by 7% over temperature.

Fix: the pair, tail and reference devices were cut to 0.5/0.5 um fingers, which divides the tail
gate area by four, and the tail line was moved to its own output leg (M6, M5) with 3 pF of MIM.
The kick is now about 4 mV (measured on NBIAS during the window at tt), and the core loop no
longer sees it.

With the 162-unit tail of the second design the kick is about 6 mV at tt, 4.6 mV at ss_cold and
7.7 mV at ff_hot.
