Comparator input through a slow gate
====================================

With the outputs fixed, the worst setup path at ``ss_n40C_1v60`` ran from ``fcmp`` through the
input buffer, one placement buffer, an ``or4_1`` (1.46 ns) and an ``a21oi_2`` into ``f_up[2]``. It
missed the 2.5 ns input budget by 0.09 ns. The decode of which group takes the decision, from the
cycle counter and the rotation, was merged with ``fcmp`` into the same gates.

Fix: ``f_take`` and ``b_take`` mark, one cycle ahead, the groups that take ``fcmp`` or ``bcmp`` at
the coming edge. A decision now reaches its flip-flops through one multiplexer. The outputs and
their timing are unchanged, which the self-checking bench confirms.
