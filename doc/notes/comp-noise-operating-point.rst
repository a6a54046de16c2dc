Noise at the balanced evaluating point
======================================

Our first noise estimate ran ``.noise`` on the comparator held in evaluation with equal inputs.
At that DC point the input pair is in deep triode (drains at 54 mV), the gain from the input to
the latch nodes is 0.04, and the input-referred density is dominated by flicker noise. It does not
describe the comparator at the instant that matters.

The design bench now holds a second copy of each cell in the state of the first integration
phase, with the pair drains at 0.75 VDD and the latch nodes at VDD, and reads the difference of the
drain currents. The input-referred density is then weighted by the window of the integration time
measured in the transient of the working copy.
