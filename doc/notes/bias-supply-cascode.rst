Degenerated device following the supply
========================================

In the first core the drain of M2 sat one PMOS diode drop below VDD, so it moved by the whole
supply change, while M1's drain stayed at its own gate voltage. From 1.62 to 1.98 V at tt, V_SRC
rose from 61.2 to 64.7 mV, NBIAS by 4.3 mV and the tail current from 109 to 117 uA. The gain
moved by -3.2% and +2.5% about 1.8 V. Longer PMOS mirror devices (6 um) changed nothing, and an
ideal cascode on M2 alone cut the NBIAS change to 1.7 mV.

Fix: M1 and M2 both sit under an NMOS cascode (MC1, MC2) whose gate VCG comes from a PMOS copy
(M7) into a long diode (MD). Their drains are now equal and set from VSS, about 0.25 V at
ss_cold and 0.46 V at ss_hot, with at least 0.19 V left for the cascodes. The output leg got the
same cascode (MC5), so M5 sits at the tail's drain voltage. The PMOS mirror went to 8/4 um units
to keep DRN high enough for the cascodes at ss_cold.

With an ideal resistor in place of the switched capacitor, gm R of M1 now moves by -0.5% and
+0.5% over the supply range and stays within 0.7% from -40 to 125 C, where the uncascoded core
moved by -2.1% and +2.8% over temperature.
