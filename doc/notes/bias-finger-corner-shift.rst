Finger count moving the corner threshold
========================================

The first core built its ratioed devices with nf: M1 was one 0.5/0.5 um finger, M2 four fingers,
the pair 53 and the tail 106. Untrimmed, with nominal capacitors at 1.8 V and 27 C, the gain read
+20% at ss and -23% at ff against tt. V_SRC read 74, 63 and 52 mV at ss, tt and ff, and at the
same gate and drain voltages the tail carried 1.21 and 0.80 times its finger ratio of the M5
current at ss and ff.

The cause is in the kit's model wrapper. Its corner shift of threshold is scaled by the
instance's total width and area, so the single 0.5 um finger moved by 30 mV at ss (sw_vth0 of
15 mV), while a 26.5 um device of 53 such fingers moved by 16 mV. M1 and M2, and M5 and the
tail, then sat at different thresholds at ss and ff.

Fix: every device that carries the gm ratio is a 0.5/0.5 um unit repeated with m, so each unit
gets the shift of one narrow finger, as it would in silicon. With the first cut's sizes this
alone brought ss and ff to -2.6% and +2.3%. mult is passed with m so that a mismatch run gives
each device the spread of all its units.
