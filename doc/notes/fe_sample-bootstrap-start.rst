Bootstrap switch tracking before its first charge
=================================================

The first front-end step bench began tracking at t = 0. At ss_cold the p-side input switches never
closed: the operating point left the boost capacitor uncharged and the switch gate at 0.41 V, and a
bootstrap circuit only charges its capacitor while the switch is off. The sampled difference read
+46 mV for a 300 mV input.

Fix: the front end is idle during reset (input switches open, every group at VCM), so the boost
capacitors charge before the first tracking phase. The step bench now begins with 100 ns idle, and
reads one unit as 18.75 mV at all four corners.
