Narrow reference device
=======================

The first core used a single 0.42/0.5 um device for M1 against a 3.36 um M2 and a 32 um tail.
The core settled with NBIAS at 0.74 V instead of about 0.5 V: the narrow device has a much higher
threshold in the kit's 0.42 um bin, so the ratio K and the tail mirror ratio were both far from
their drawn values.

Fix: every device that carries the gm ratio (M1, M2, M5, the pair and the tail) is built from the
same 0.5/0.5 um finger, and the models bin on the finger width. A 32-finger device then
carries 32 times the current of one finger at the same bias at tt (checked at 0.5, 1 and 2 um
lengths). At ss and ff it does not when the fingers are drawn with nf, which is the subject of
the note on finger count moving the corner threshold.
