Return capacitors disturbing the held plates
============================================

After the window the joins open and ``RAMP`` was left floating until the next precharge. The last
charge of the source node then flowed through the source into a node with only junctions to
ground, and ``RAMP`` rose from 0.23 V to 1.0 V within 0.3 ns. The far plate of the return
capacitor followed it to 2.43 V, above ``VDD``, so the join switch conducted with its gate at
``VDD`` and both BE top plates rose by 11 mV before the store edge (``integ_gain`` at tt, code 16,
schematic, waveforms of a copy of the run deck).

Fix: ``RAMP`` is also held at ``VSS`` once the joins are open, by a second reset device on
``JOIND``, which lags ``JOIN`` by two inverters so that the reset never meets a closed join. The
far plate then sits about 1 V below the held plate, and the plates hold within 0.3 mV.

With the joins 4/0.15 um, their off current at ff_hot then moved the held difference by
``hold_pct`` -0.099% (against -0.004% before the return). They are now 0.3 um long and read
-0.002%.
