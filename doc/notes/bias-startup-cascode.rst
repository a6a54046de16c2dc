Start-up fooled by the cascoded reference
=========================================

After the cascodes went in, the start-up bench stayed at 1.85 uA (tt) and 1.65 uA (ss_cold),
the phase generator alone, against references of 5.27 and 5.30 uA. During the ramp NCORE was
pulled to about 1.0 V by M4 while MC1 was still off, so MU2, which watched NCORE, pulled KICK low
and released the start-up with no current in the core.

Moving MU1 and MU2 to VCG fixed tt but not ss_cold. There VCG was left floating at 0.6 V by the
ramp, MD was below its threshold and discharged it only slowly, and the unit-size MU2, with a
lower threshold than the long MD, sank more than the weak MU1 could supply.

Fix: MU2 is two copies of MD, so with the same gate voltage it can only sink about twice what MD
carries, which is nothing until M7 feeds VCG. MU1 also takes its gate from VCG. KICK now stays
high until the PMOS mirror conducts, at every corner, and sits below 26 mV in operation.
