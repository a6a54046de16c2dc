Trip point moved with the time step
===================================

To save time we tried the bisection runs with a 50 ps maximum step. One tt mismatch sample moved
from 5.117 mV to 5.742 mV, and 20 ps still gave 5.195 mV. The decisions that set the last bits
hang on a few tens of microvolts built up in the first 200 ps, and a coarse step integrates that
phase with an error of the same size.

Both bisections keep the 10 ps step that ``tran 10p 5n`` implies. At 10, 5 and 2 ps the sample
gave the same 5.117 mV. The longer strobe sequence in the comparator design bench, which only
times edges and integrates current, runs with a 50 ps limit and agrees with a 10 ps run within
2% on delay.
