Gain bench read before the bias settled
=======================================

The gain bench started its four conversions at 1.6 us. NBIAS was then still moving by 0.1 to
0.3 mV a conversion, up to about 0.5% of tail current, so the chord against the small-signal
gain read 0.25% too negative at tt. Starting at 3 us gives the same figures as 4 us to 0.02%.

The sign-off configuration ran every deck with device bypass at that time. It moved the gain
read from 8 mV steps by +1.06% at tt (7.452 against 7.374), and bypass is now off in every run.
The bench starts at 3 us.
