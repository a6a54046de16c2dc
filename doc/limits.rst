Mismatch, overload and input limits
===================================

Besides the locked rows, the project keeps its own rows on the mismatch of the back-end
comparator and of the front-end array, on recovery from an input past full scale, on a front-end
comparator offset planted in a copy of the converter, and on the input common mode. They sit in
their own block of the sign-off configuration. Every figure below is from the schematic, with
estimated wire loads, and names the command that made it. They were taken before the pair
switches, the back-end reset and the drawn core of the error-feedback path changed, so they
record the earlier design. The figures of the present design are those of the sign-off run in the
README.

Mismatch
--------

Both mismatch benches are short, so their rows run 30 fixed-seed samples at each of the four
locked corners.

``beoffset`` finds the signed input-referred offset of ``be_comp`` by bisection, as ``fecomp``
does for the front end. The inputs sit at ``VDD - 0.45 V``, the BE top-plate level after
integration, on 1.2 pF each. The back end has one over-range step, and the loop shapes the offset
of its comparator, so the limit is the architecture's budget of 10 mV sigma.

``feweights`` drives the bottom plates of ``fe_core`` one group at a time in an AC analysis and
reads the differential top-plate response. The weights are capacitor ratios, so sources stand in for
the bottom-plate drivers here. A real driver step is checked by ``festep``. Each weight is 64 times
that response over the response of the 64 units that sample the input, so a nominal element reads 8
units and ``g1`` reads 1. The bench prints ``w_e0`` to ``w_e6``, ``w_g4``, ``w_g2``, ``w_g1``,
``w_r2`` and ``w_d`` in every sample's log, where the model can read them. The row's figure
``worst_spread`` is the largest ``|w - nominal| / sqrt(nominal)`` over the switched groups, in
units. The division makes one limit fit elements and groups, because the error of a group of
independent units grows with the square root of its size. The limit of 0.005 is three sigma of a 16
fF unit (0.166%). The architecture's loop model met 79 dB at its 30-seed minimum with that mismatch
and rotation, inside the 40 uV share of the SNDR budget that array mismatch has.

From ``signoff sim signoff/tinshade.toml BENCH --corner CORNER``, 30 samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - BE comparator offset, sigma (mV)
     - 3.28
     - 3.04
     - 3.15
     - 3.82
     - at most 10
   * - BE comparator offset, range (mV)
     - -6.36 to 7.18
     - -5.60 to 7.41
     - -5.95 to 7.06
     - -7.82 to 7.94
     -
   * - FE weights, ``worst_spread``
     - 0.0027
     - 0.0026
     - 0.0026
     - 0.0028
     - at most 0.005
   * - element weight sigma (units)
     - 0.0023 to 0.0037
     - 0.0022 to 0.0036
     - 0.0022 to 0.0036
     - 0.0024 to 0.0038
     -
   * - ``g4``, ``g2``, ``g1`` weight sigma (units)
     - 0.0021, 0.0016, 0.0009
     - 0.0021, 0.0015, 0.0009
     - 0.0021, 0.0015, 0.0009
     - 0.0022, 0.0016, 0.0009
     -

The 30 row seeds read the BE offset low. With 300 samples at tt the sigma is 4.38 mV (-12.3 to
+15.1 mV, ``--samples 300``, 308 s of CPU), and the ``becomp`` bench reads 4.2 to 4.6 mV on its own
30 seeds, which draw different values because that bench holds four comparators. Either way the
sigma is well inside 10 mV.

With 300 samples at tt the worst weight sample reads 0.0035 and ``g1`` has a sigma of 0.0011
units, so one unit matches to about 0.1% (``--samples 300``, 54 s of CPU). The weights at ss_cold
and ss_hot are equal because the capacitor models have no temperature term.

Overload
--------

``overload`` converts a DC input of 0.013 V, then samples a differential input of +1.6 V or -1.6 V
in conversions 4 to 11, then the DC input again, at ss_cold. The input moves 80 ns before the end
of a conversion with 1 ns edges, behind the bench's 100 ohm sources. The post script reads two
figures:

- ``recovery_conversions`` counts the conversions, from the first one that samples the DC input
  again, until every later code lies within 2 LSB_10 plus 0.5% of full scale of the input. The
  first term is the reach of the loop with its stored error within half an LSB, the second the
  DC rows' limit. The row allows 3.
- ``excursion_v`` is the farthest that any of 50 nodes goes above ``VDD`` or below ``VSS`` from
  conversion 2 on, or 0 when all stay inside. The nodes are both FE top plates, both BE top
  plates, all twelve plates of the coupling pairs, the 24 FE bottom plates and the 10 BE bottom
  plates. The bootstrapped gates are meant to rise above ``VDD`` and are left out. The row allows
  0.3 V.

From ``signoff sim signoff/tinshade.toml overload --corner ss_cold``:

.. list-table::
   :header-rows: 1

   * - Overload
     - Codes from conversion 12
     - ``recovery_conversions``
     - ``excursion_v`` (V)
     - Worst node
   * - +1.6 V
     - 231, -125, 21, 17, 15, 7, 7, 5, 5, 7, 5, 7
     - 3
     - 0.384
     - ``NE3`` to ``NE6``
   * - -1.6 V
     - -213, 147, 17, 17, 17, 17, 17, 17, 17, 17, 15, 7
     - 2
     - 0.361
     - ``NB8``

Codes are in half-LSB units, and 0.013 V is 11.1 of them. The codes saturate at +1023 and -1024
during the overload and recover within the limit. The excursion misses its limit in two places,
which the note Array nodes beyond the rails after an overload describes.

Planted front-end comparator offset
-----------------------------------

The back end has one over-range step so that a front-end comparator offset of three sigma at the
4 mV limit still leaves the residue inside its range. ``dcplanted`` checks this on the whole
converter. It writes a copy of the converter netlist in its run folder with a voltage source of
``offset_mv`` between ``TP`` and the comparator's positive input, so the comparator trips at
``TP - TN = offset_mv``, and then runs the ``dc`` bench's conversion and post script on that copy.
The product netlist is not touched. The row ``fe_offset_planted`` plants +-12 mV at -1.05 V and
0.013 V. It runs at ss_cold, where the integrator and the back end have the least headroom. The
tt figures below were run once to show the planted offset apart from the DC error that ss_cold has
without it (note DC error at ss_cold from an extra term in the back-end reading). Each run costs
100 to 142 s of CPU at either corner.

The column without an offset comes from ``signoff sim signoff/tinshade.toml dc --corner tt --at
vin=-1.05,0.013`` and, at ss_cold, from the runs of that note, a copy of the ``dc`` deck that saves
more nodes.

From ``signoff sim signoff/tinshade.toml dcplanted --corner CORNER --at vin=VIN --at
offset_mv=OFFSET``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (V)
     - -12 mV
     - no offset (``dc_typ``, ``dc_all``)
     - +12 mV
   * - tt
     - -1.05
     - 0.281%
     - 0.147%
     - 0.000%
   * - tt
     - 0.013
     - 0.131%
     - 0.028%
     - 0.125%
   * - ss_cold
     - -1.05
     - 0.098%
     - 0.5615%
     - 0.623%
   * - ss_cold
     - 0.013
     - 0.662%
     - 0.52%
     - 0.632%

Input common mode
-----------------

The input common mode reaches only the bootstrapped input switches, because the array samples on
its bottom plates and the top plates sit at ``VREF``. ``dccm`` is the ``dc`` bench with the input
common mode as a parameter. The row ``dc_common_mode`` runs 0.55 V and 0.65 V at -1.05 V, where one
input pin comes closest to a rail, at ss_cold only, where the switches have the least overdrive.
The 0.77 V figures below were run once beside it.

From ``signoff sim signoff/tinshade.toml dccm --corner ss_cold --at vin=VIN --at vcm_in=VCM``:

.. list-table::
   :header-rows: 1

   * - Input (V)
     - 0.55 V
     - 0.6 V (``dc_all``)
     - 0.65 V
   * - -1.05
     - 0.525%
     - 0.5615%
     - 0.574%
   * - 0.77
     - 0.446%
     - 0.446%
     - 0.385%

The 0.6 V column comes from the runs of the note on the ss_cold DC error. The common mode moves
the error by at most 0.06% of full scale. The misses at -1.05 V are the ss_cold miss of
``dc_all``, not an effect of the common mode. At tt, outside the row, -1.05 V reads 0.147% at
0.55 V and 0.159% at 0.65 V against 0.147% at 0.6 V (``--corner tt``).
