Output-leg precharge comparing unlike devices
=============================================

To save current, MU6 was made a long device (0.5/2 um), taken as a quarter of the M5 unit, with
MU5 copying 0.7 of a quarter of the leg current. At the same gate and drain voltages the long
device carries 0.53 to 0.75 of a unit across the corners, not 0.25. FILL therefore fell while M5
carried only a quarter to a third of its current, and where exactly depended on the corner.

Fix: MU6 is a unit like M5 and MU5 copies 0.7 of the leg current (0.4 uA at tt), so the point
where MU4 lets go no longer depends on how two unlike devices track. FILL sits below 80 mV in
operation at every corner and supply tried. NBIAS still overshoots during the start-up kick, so
its final settling is set by the 3 pF and M5 (see the start-up section of the integrator
document).
