Kickback read before the reset had finished
===========================================

The kickback residue was first read 0.9 ns after the rising edge, where the next DAC step lands.
At ss_cold the front end showed -0.53 mV. The 0.42 um reset devices on the pair drains also charge
the tail node through the input pair, so the drains took about 1.5 ns to return to VDD and the
plates were still moving.

The residue is a displaced charge that returns once the reset is complete. The bench now reads it
just before the next strobe, where it is below 0.01 mV at every corner. The reset devices were
kept at 0.42 um because the reset ends more than 3 ns before the next strobe.
