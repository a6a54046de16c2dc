Output latch loading the latch nodes
====================================

The first front-end comparator drove a NAND SR latch straight from its latch nodes. With
alternating inputs of +-0.5 mV every decision came out the same way. The NAND whose other input
was high presented its Miller and stack capacitance to one latch node only, so the load of each
node followed the last decision and acted as an offset of more than 0.5 mV that also depended on
history.

We now buffer each latch node with an inverter and hold the result in a NOR SR latch. Both latch
nodes see the same inverter input whatever the stored state, and the nominal trip point is within
the 0.08 mV bisection step of zero.
