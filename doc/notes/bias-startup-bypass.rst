Start-up injector holding a false state
=======================================

An injector from DRN to NCORE, gated by the start-up node, left the core at NCORE = 0.54 V and
SRC = 14 mV for the whole run. The injected current reached M1 without passing through M2, so the
loop never needed M2 and the sense device MU2 never saw enough current to release the start-up.

Fix: MU3 now only pulls DRN to VSS. The PMOS mirror then drives NCORE, M1 and M2 conduct, MU2 pulls
KICK low, and no current enters the loop after release.
