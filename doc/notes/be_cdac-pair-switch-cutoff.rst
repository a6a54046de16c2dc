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

With transmission gates the whole converter still dropped the BE top plates by 1.0 V at ss_hot
against 0.57 V on the integrator bench. During the window half of the integration current, about
60 uA, flows into ``K2`` through its inner switch and out through its outer switch. With 1.5 um
and 2 um devices the inner plate lagged the top plate by 0.17 V, so the pair was partly out of the
load, the top plates fell into the region where the input pair leaves saturation, and the charge
shared back after the window. The inner switches of ``K2`` on the BE are now 6 um NMOS and 4 um
PMOS, its outer switches 12 um PMOS, and the ``K1`` switches half of that.
