Comparison in the control language wrote a file
===============================================

The first offset bisection read the decision with ``let decision = v(out)[last] > ...``. In the
ngspice control language ``>`` redirects output, so the line wrote a file named after the right
hand side and the decision was never formed. All 30 samples printed the same 39.96 mV, which the
signoff run flagged because nothing showed that mismatch acted.

Comparisons in the control sections now use ``gt`` and ``lt``.
