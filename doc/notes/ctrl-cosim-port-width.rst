d_cosim hanging on a wide output port
=====================================

The first ngspice run of the wrapper, with all 114 outputs on one port, stopped advancing at 1.0 ns,
where the first output change left the logic, and used full CPU until it was stopped. In a small
deck, output ports of 33, 34, 40, 48, 63, 65, 100 and 113 bits hung in the same way, and ports of
32 bits or less ran. The Icarus shim of ``d_cosim`` (``ivlng``) keeps one 32-bit word of a port's
value and walks its bits from a 32-bit mask, so its loop never ends on a wider port.

Fix: ``scripts/gen_cosim.py`` splits the outputs into ports of at most 32 bits (32, 32, 32 and 18),
declared in node order. The shim places the ports one after another in the node list, so the SPICE
order is unchanged, and the node check in ``tests/test_rtl.py`` confirms every node.
