Icarus asked to run backwards in the whole converter
====================================================

The first whole-converter run stopped converting at 66 ns with "time reversal in Icarus Shim VPI"
and "XSPICE time is behind vtime". The wrapper delayed every output by ``assign #1.0`` and the
``d_cosim`` delay was 1 ps. Icarus then produced its outputs 1 ns into a SPICE time step, so
``d_cosim`` truncated that step at the output time. The analog solver, which rejects steps near the
switching edges, then took a shorter step that ended before the time Icarus had already reached,
and ``d_cosim`` cannot take back a step. A deck with no analog load never rejects a step, which is
why the bridge test had passed.

Fix: the wrapper has no delay, and the 1.0 ns output budget is the ``d_cosim`` delay parameter.
Icarus answers at the clock edge and the outputs are scheduled on the XSPICE side, so no step is
truncated.
