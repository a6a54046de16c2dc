Timestep too small on pulse edges
=================================

An early hand bench stopped at 111 ns and at 131 ns with "timestep too small", on a node that had
nothing to do with the edge. The pulse sources had edges that end on round sums (121 ns + 150 ps +
9.85 ns), and a 10 ps print step with them left two breakpoints almost on top of each other.

Fix: the benches use a 0.5 ns step and let ngspice choose its own points, and every source keeps
150 ps edges. The decks have run at all four corners and every trim code tried without the error.
