Merge path of one clock period at the slow corner
=================================================

The first run of the OpenROAD flow on ctrl ended its clock tree step with a setup slack of
-5.54 ns at ``ss_n40C_1v60``. The worst path ran from ``f_dn[0]`` through the whole merge into
``dout[5]`` and took 16.1 ns. The merge added the signed weights of all eleven FE groups and five
BE groups in the one cycle before ``k19``, although the FE groups hold their decisions from
``k10`` on. The flow has no way to know that, and a multicycle exception would need its own proof.

Fix: with every group decided, the merged code is ``32 U + 2 B - 1071``, where ``U`` counts the
FE units that went up and ``B`` reads the BE decisions as a binary number. ``U`` is registered at
``k11`` from the FE groups, and the edge of ``k19`` only adds ``B`` and saturates. The codes are
the same in every conversion (the self-checking bench, no failure), and the ports
and the ``d_cosim`` files did not change.
