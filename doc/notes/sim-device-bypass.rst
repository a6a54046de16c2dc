Device bypass moved the integrator gain
=======================================

Device bypass (``.option bypass=1``) cut the CPU time of a whole-converter run by about a fifth,
because most switches are idle at any moment. It also moved the integrator gain read by the
``integ_gain`` bench by 1.06%: during the slow discharge of the window, a device whose voltages
change by less than the tolerance keeps its old current. The interstage ratio and the coupling
gains are read to better than that.

Fix: bypass stays off in every run. Only ``set xtrtol=7`` is kept, which gives the bridges of the
logic the default truncation-error tolerance instead of the value 1 that XSPICE sets.
