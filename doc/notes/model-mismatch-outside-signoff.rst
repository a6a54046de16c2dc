Mismatch decks outside signoff
==============================

The model bench builds its own copies of the ``feweights``, ``fecomp`` and ``beoffset`` decks
behind the sample's header and netlist. Run by hand with that header (tt, sample 30), the copy of
``fecomp`` read an offset of -0.039 mV, which is inside its last bisection step, and ``beoffset``
-0.029 mV. The FE weights did move from sample to sample. signoff's own ``fecomp`` run of the same
sample read -2.695 mV.

The hand run had no init file. signoff points ``SPICE_USERINIT_DIR`` at a folder whose
``.spiceinit`` sets the kit's compatibility mode (``ngbehavior=hsa``) and one thread, and without
it the MOS mismatch of the sample did not act. With that variable set, the copy reads -2.695 mV
(fe) and -5.479 mV (be), the figure of signoff's own run.

The bench now fails unless ``SPICE_USERINIT_DIR`` is set, so its decks run only inside signoff,
and a test holds that refusal.
