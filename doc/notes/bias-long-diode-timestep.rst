Long diode stopping the transient
=================================

With MD at 0.42/20 um, a bias-only hand run from a plain operating point stopped at 124 ns at
ss_hot with "timestep too small" on VCG, the node of that diode.

Fix: MD is 0.42/16 um, and M7 is wider (10/4 um) so that VCG keeps its level. The same run, and
every bench at every corner since, complete.
