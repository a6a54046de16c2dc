Slow synthesis from the rotation decode
=======================================

``synth -noabc`` of ctrl took 24 s and 790 MB. The element step decode computed
``(group + 7 - rotation) % 7`` on 32-bit integers, and Yosys spent most of the time mapping and
reducing a 32-bit modulo for each of the seven elements.

Fix: the decode subtracts on 4 bits and wraps with one compare and subtract. Synthesis now takes
1.4 s, and the mapped netlist is the same size as before (686 cells).
