Common source held at VDD
=========================

The first fix for the drift after the window tied the pair's common source to VDD through a
PMOS gated by INTG. The drift went from 1.1% to 0.003%, but the gain fell by 5 to 6% and
followed temperature: -2.7% at -40 C and +2.6% at 125 C at tt, where the floating source had
given -0.2% and +0.6%. Each window first had to discharge the common source from VDD to its
operating level with the tail current, about half a nanosecond that grows with VDD and with the
lower tail current at cold.

Fix: the hold device takes PREB as its source instead of VDD. It still holds the common source
at VDD from the end of the window to the next precharge, but during the precharge it lets the
node fall to about one PMOS threshold, so the window starts from there whatever the supply.
With the same sizes the gain went from 7.32 to 7.62. The temperature drift that remained came
from the bias core and the pair, and the cascodes described in the note on the degenerated
device following the supply removed most of it.
