Back-end reset fed back onto the held residue
=============================================

In a pair of replayed converter runs at tt (code 23, short form of the coupling bench, schematic)
that differ in the BE difference held from the previous conversion (164 mV), the difference of the
FE top plates moved from -4.16 mV to -2.96 mV at 1.7 ns after ``k11``, before the integration
window. The BE groups returned to ``VCM`` and the BE precharge started at ``k11``, so ``BP`` and
``BN`` stepped by the held error while the FE top plates floated with their residue. The
integrator's input devices couple their drains to their gates through the overlap capacitance, and
0.73% of the BE step landed on ``TP - TN``. Input-referred, about 5% of the previous conversion's
error was added to the residue after the FE search, which is an error-feedback term of its own.
It also biased the weight-1 gain of the coupling bench, which reads the residue of conversion
``n+1`` before ``k11``.

Cause
-----

The BE array was reset while the FE top plates held the residue that the integrator was about to
take.

Fix
---

The BE groups return to ``VCM`` and the BE top plates are precharged in cycle 1, while the
top-plate switches still hold ``TP`` and ``TN`` at ``VREF`` and absorb the step. The pairs have
left the BE at ``k0``, so the held error is no longer needed. The BE top plates then float at
``VDD`` until the precharge of cycle 11, which only restores their leakage and the charge of the
joining pairs, and no longer depends on the previous error.
