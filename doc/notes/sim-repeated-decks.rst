Sign-off runs that simulated the same decks many times
=====================================================

The CI run of commit ac2fefd took 151 minutes of wall time and 1168 minutes of CPU on this
machine's 8 cores, and the same benches did not finish within CI's 120 minutes on the landing
machine. Read from the run folders, the 120 ``model`` runs took 775 of the 1186 thread-minutes.
Each sample spent about 2.7 minutes on the trim search, 1.8 on a warm-up of the whole converter
held in reset and 3.1 on runs A and B of the path. The trim search is the same set of decks in
all 30 samples of a process and at both ss corners, so 117 of its 120 runs repeated work already
done. The ``agree`` row repeated the nominal path at each of the three inputs of a corner, and its
whole-converter run repeated the ``dc`` bench's run at the same corner and input. The ``coupling``
bench ran a trim search of its own, about 80% of its 25 minutes a corner, which chose the same
codes.

The warm-up ran the whole converter only to give the bias the sample's own mismatch draw, because
a deck of the bias alone drew other values.

Fix:

- ``tinshade.memo`` simulates a deck without mismatch once in a sign-off run. A later run of the
  same deck, the same text and included files less their comments, waits for the first and
  copies its log and wrdata files. The store lies in ``build/signoff/NAME/memo`` and is emptied
  when sign-off starts. The trim decks name no sample, seed or bench input any more, so that they
  are alike across the samples and corners of a process.
- The coupling bench and the sine record take their code from ``tinshade.pairs.trim_code``, the
  product's one trim search.
- The ``dc`` bench is a command that runs ``tinshade.coupling.run_dc``, the deck of the agree
  row's transistor run, so the two rows share one simulation at each corner and input.
- ``tinshade_analog`` lists the bias, the integrator and the VCM divider first. A sample draws its
  mismatch in the order of the deck, so a warm-up of those three cells alone draws the values that
  they have in the converter. Two tt samples at code 22 read the same path parameters to six
  digits, and the curvature terms within 0.2%. Their path took 188 s of CPU against 302 s with the
  warm-up of the whole converter (``signoff sim signoff/tinshade.toml path --corner tt --samples
  2 --at trim=22``, all cells schematic).

The order of the devices changes every sample's draw, so the mismatch samples of the model rows
are new draws of the same statistics.

The CI run of commit b0dff92 then took 96 minutes of wall time and 705 minutes of CPU on the same
machine. The rows outside the model read as before, but for whole-converter figures that moved
within a few codes: the shared run of the dc and agree rows read 0.305% at tt and -1.05 V against
the dc bench's old 0.317%, within the spread of about 0.02% that the two old decks of the same
circuit showed between them, the planted offset of +12 mV at 0.013 V read 0.021% against 0.046%,
and the pair plates' headroom at tt moved by 0.6 mV.
