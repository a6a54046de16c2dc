Results lost between analyses
=============================

In the design bench, values computed after the first transient disappeared at the next
``destroy all`` and the noise section then failed. A ``let`` after an analysis creates the vector
in that analysis' plot. Only vectors made before the first analysis live in the constants plot and
survive.

Every result is now declared at the top of the control section. Figures are printed one vector
a line, because one ``print`` of vectors from several plots prefixes the names with the plot
(``const.fe_power_uw``), which does not read as a figure. A ``save`` list also stays in force for
later analyses, and ``.noise`` refused to run with one, so ``delete all`` clears it first.
