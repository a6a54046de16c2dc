Reset that never took effect
============================

The first run of the smoke bench reported unknown outputs in its reset state. The bench declared
``rst_n`` with an initial value of 0, which gives no falling edge, so the flip-flops with their
asynchronous reset were never reset. A ngspice deck whose ``RST_N`` is high from ``t = 0`` fails in
the same way and leaves every output unknown for the whole run.

Fix: the bench starts with ``rst_n`` high and pulls it low at 3.3 ns. The decks must hold ``RST_N``
low from ``t = 0``, which is written in ``doc/ctrl.rst``.
