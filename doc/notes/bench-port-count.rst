Bench left behind a port change
===============================

When ``kfeh`` and ``kbeh`` were removed from the logic and the cells, ``festep`` still gave
``fe_switch`` four pair controls each, and ngspice refused the deck ("Too many parameters for
subcircuit type fe_switch"). The whole sign-off run reported ``fe_unit`` as an error at every corner.

Fix: the deck drives ``KFE``, ``KSH`` and ``KSHB`` of each pair. ``tests/test_netlists.py`` now counts
the nodes of every instance of a project cell in every bench against the cell's ports, so a port
change that misses a bench fails the tests before any simulation.
