Pair switches that stopped conducting during the integration
============================================================

The first coupling-bench run at tt read an integrator gain near 15 at the end of the window, and
the back-end difference then collapsed by half within 3 ns. The pairs joined the BE top plates
through PMOS switches alone. With a 37.5 mV residue step the BE top plate fell to 0.71 V, where a
PMOS switch with its gate at 0 V barely conducts, so the pairs dropped out of the load part way
through the window and shared their charge back afterwards. The same holds on the FE side, where a
full-scale input takes a top plate down to about 0.85 V during the first steps.

Fix: the inner switches of every pair, on both sides, are transmission gates. An inverter in each
block makes the NMOS gate from the PMOS gate signal.
