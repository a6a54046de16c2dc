Switched-capacitor settling when hot
====================================

With C_sc raised to 294 fF (370 fF at the high cap corner), the minimum switches MS1 and MS2 no
longer settled within a half period at ss and 125 C. The resistor read high, and NBIAS sat
10.7 mV below the value that an ideal resistor of 1/(f C_sc) gives (ss, cap high, 1.8 V). It was
4.9 mV below at 27 C and 2.7 mV at -40 C, so the gain at ss and 1.62 V fell by 8.6% from -40 to
125 C. Because the switch resistance also depends on VDD, part of the supply sensitivity came
from the same source.

A larger hold capacitor on SRC (3.2 pF instead of 1.17 pF) recovered less than 3 mV of the 10.7 mV.

Fix: both switches are 1.26 um wide. NBIAS is now within 0.4 mV of the ideal resistor at ss and
125 C, and the change of NBIAS from 1.62 to 1.98 V at tt fell from 1.0 to 0.8 mV.
