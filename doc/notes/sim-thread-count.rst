Whole-converter runs on several threads
=======================================

Four decks (``dc``, ``settle``, ``power``, ``festep``) did not set ``num_threads``, so ngspice
loaded the devices of the whole converter on as many threads as it found. The same ``dc`` deck at
tt (vin 0.013 V, schematic) took 128.6 s of CPU on threads against 94.7 s on one thread, with a
wall time of 67 s against 97 s. When signoff runs the corners and samples side by side, the
threads compete for the same cores, so the extra CPU time is lost outright and the wall time is
not gained either.

Fix: ``set num_threads=1`` is one of the ``[spice]`` init lines of the configuration, so every
bench runs on one thread whatever its deck says.
