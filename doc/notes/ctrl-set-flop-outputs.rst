Outputs from set flip-flops too slow at the slow corner
=======================================================

The 58 outputs that are high in reset mapped to ``sky130_fd_sc_hd__dfstp_1``. After routing, the
output ``fmid_e6`` arrived 2.59 ns after the clock edge at the pin, against 1.5 ns after the mean
clock arrival of 0.92 ns, a setup slack of -0.17 ns at ``ss_n40C_1v60`` with the 5% derate. The
flip-flop alone took 1.39 ns from clock to Q, and the port buffer 0.26 ns. The platform's
``MATCH_CELL_FOOTPRINT`` keeps the resizer from swapping in another flip-flop.

Fix: the flow does not use the set flip-flops (``dfstp``, ``dfsbp``, ``dfbbp``, ``dfbbn`` and their
scan forms), so Yosys maps those registers to ``dfrtp`` with an inverter before and after. The
worst setup slack at the slow corner is now 0.093 ns, on ``preb``, an output that was always
reset low (Conversion control, section Flow). The RTL did not change.
