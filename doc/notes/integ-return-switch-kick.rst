Common-mode return switches kicking the plates and the source gate
==================================================================

With the return capacitors in place, the switch that starts each source was first put between the
source's drain and ``RAMP``. Between windows the drain then sat at ``VDD``. When the window opened
its charge stepped ``RAMP`` by 0.26 V, the plates jumped 70 mV above ``VDD``, and the drain's fall
pulled ``PBIAS`` 45 mV down through the gate-drain capacitance. The sources returned about 1.5
times the tail's common-mode current, and the plates ended 0.11 V above ``VDD`` (``drop_v``
-0.113 V, ``integ_gain`` at tt, code 16, 55 fixed units, schematic).

Moved to the source side, the switch of a 72 um wide, 2 um long source lifted its source node by
0.34 V at each window, and the gate-source capacitance lifted ``PBIAS`` by 85 mV. The sources then
nearly stopped, and ``RAMP`` followed the plates down to -0.37 V, where the reset device's junction
conducts.

Fix: the switches stay on the source side, and the sources are 12 units of 2/1 um, which divides
their gate area by six. ``PBIAS`` carries 1.8 pF of MIM. The lift is now about 25 mV at tt, the
sources return about 60% of the tail's common-mode current, and ``RAMP`` dips to -0.07 V (ss_cold, code 0) and -0.11 V (ss_hot, code 31) as the window
opens, well short of the junction's conduction.
