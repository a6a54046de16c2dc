Slow regeneration at ss_cold
============================

With a 2 um, 0.3 um PMOS cross pair the front end took up to 2.2 ns for a 1 mV input at ss_cold.
At 1.62 V and -40 C both latch nodes fell to 0.6 to 0.7 V before the PMOS pair had enough
overdrive to pull one back, so the pair regenerated slowly and both output inverters were half on
for about 1 ns.

A shorter and wider PMOS pair (3 um, 0.15 um) regenerates from a higher common mode. The output
inverters keep a NOR latch behind them, which takes its state from whichever side ends at VDD, so
a slow decision delays OUT but cannot store the wrong value.
