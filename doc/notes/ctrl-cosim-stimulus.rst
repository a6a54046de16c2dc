Node check that could not tell nodes apart
==========================================

The first version of the ngspice node check drove ``fcmp`` with a period of two cycles and ``bcmp``
with three. Every node matched, but 17 nodes shared their waveform with another node, for example
``fup_g4`` with ``fdn_g1`` and ``dout8`` with ``dout0``, so a swap between them would have passed.
Two cycles divide the 20-cycle frame, and steps three apart saw the same ``bcmp`` phase.

Fix: the periods are now 7 and 11 cycles over 13 conversions, and the test fails when two nodes
carry the same waveform. Only ``fen`` and ``fmid_g1`` remain alike, because both are high in cycles
3 to 9 by design.
