Conversion control
==================

``rtl/ctrl.sv`` is the only logic in Tinshade. It runs the 20-cycle conversion frame from the
rising edge of ``CLK``, resolves both searches from the comparator outputs, rotates the seven
8-unit elements, alternates the two ``K1`` pairs and merges the decisions into ``DOUT``. It has one
clock, an asynchronous active-low reset, no latches and no gated clock, and every one of its 117
outputs comes straight from a flip-flop. The levels, the polarity and the cycle of every output are
those of the conversion frame document (Conversion frame and block interfaces, section Frame), and
this note does not repeat them.

State
-----

A cycle counter steps 0 to 19 and wraps. Every output flip-flop is loaded at a rising edge with the
value that the frame gives for the cycle that the edge starts, so the decode looks one cycle ahead.
The front-end decisions are kept in the group outputs themselves (``fup_<g>``, ``fdn_<g>``), and so
are the back-end decisions, which is why the merge needs no separate decision register.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Content
   * - ``cycle``
     - 5
     - 19
     - cycle of the frame that is running
   * - ``rotation``
     - 3
     - 6
     - element that starts step 1 in this conversion (0 to 6)
   * - ``k1b_active``
     - 1
     - 1
     - ``K1b`` injects and stores in this conversion, ``K1a`` holds
   * - ``conversions``
     - 2
     - 0
     - conversions started since reset, saturating at 3
   * - ``f_up``, ``f_dn``, ``f_upb``, ``f_dnb``, ``f_mid``
     - 5 x 11
     - tracking, ``r2`` at ``VCM``
     - front-end groups ``e0`` to ``e6``, ``g4``, ``g2``, ``g1``, ``r2``
   * - ``b_up``, ``b_dn``, ``b_upb``, ``b_dnb``, ``b_mid``
     - 5 x 5
     - ``VCM``
     - back-end groups ``b8``, ``b4``, ``b2``, ``b1``, ``bh``
   * - ``k_fe``, ``k_feh``, ``k_outb``, ``k_be``, ``k_beh``
     - 5 x 3
     - on the BE top plates
     - pairs ``k2``, ``k1a``, ``k1b``
   * - ``trk``, ``topb``, ``fmid_d``, ``fen``, ``preb``, ``intg``, ``ben``, ``dvalid``
     - 8
     - tracking, precharge on
     - single controls
   * - ``dout``
     - 11
     - 0
     - merged code

The reset values of ``cycle``, ``rotation`` and ``k1b_active`` are those of the last cycle of a
conversion before conversion 0. All three advance at every ``k0``, so the first rising edge after
reset starts conversion 0 with step 1 on elements 0 to 3 and with ``K1a`` active, as the frame
requires. In conversion ``n`` step 1 uses elements ``n``, ``n+1``, ``n+2`` and ``n+3``, step 2 uses
``n+4`` and ``n+5``, and step 3 uses ``n+6``, all modulo 7.

A front-end decision is sampled from ``fcmp`` at the edges ``k4`` to ``k10`` and a back-end decision
from ``bcmp`` at ``k14`` to ``k18``. Both comparators give 1 for ``d = -1``, so a group takes
``fup = ~fcmp`` and ``fdn = fcmp``. The input is used at no other edge.

Merge and saturation
--------------------

At the edge that starts cycle 19 the logic adds ``16 * sum(d_i w_i) + sum(b_j v_j)`` over the held
decisions, with front-end weights 32, 16, 8, 4, 2, 2, 1 units (the seven elements count 8 each) and
back-end weights ``v`` = 16, 8, 4, 2, 1. The sum is in half-LSB units (1.17 mV at the input) and
ranges over +-1071, so it is formed on 12 bits and saturated to -1024 and +1023 before it is loaded
into ``dout``. Every unsaturated code is odd, so ``dout[0]`` is the half LSB.

``dout`` changes only at the edge that starts cycle 19 and holds for the whole next conversion.
``dvalid`` is high for that one cycle, from conversion 2 on. ``dout`` is loaded in conversions 0 and
1 as well, but ``dvalid`` does not flag those codes.

Co-simulation in ngspice
------------------------

The whole-circuit decks run ctrl in ``d_cosim`` through ``rtl/ctrl_cosim.spice``. The subcircuit
``ctrl_cosim`` has the pins ``VDD VSS CLK RST_N FCMP BCMP`` and then the 117 outputs, in upper case,
in exactly the order of ``scripts/gen_cosim.py``. That script also writes the wrapper
``rtl/ctrl_cosim.sv`` from the same list and checks the port list of ``rtl/ctrl.sv`` against it,
so the order is kept in one place. Both generated files must be rewritten with it after any port
change. The decks need ``build/rtl/ctrl.vvp``, compiled from the wrapper and ``rtl/ctrl.sv``
(``iverilog -g2012``).

.. list-table::
   :header-rows: 1

   * - Element
     - Setting
   * - input bridges
     - ``adc_bridge``, threshold ``{vdd/2}``, 1 ps delays
   * - ``d_cosim``
     - ``simulation="ivlng"``, ``delay=1.5e-9``, the 1.5 ns output budget
   * - output bridges
     - ``dac_bridge`` from 0 to ``{vdd}``, 150 ps edges

The wrapper has one input vector (``clk``, ``rst_n``, ``fcmp``, ``bcmp``, first node as its MSB) and
four output ports of 32, 32, 32 and 21 bits, which follow each other in the node list. A single
117-bit output port hangs ngspice at the first output event, because the Icarus shim of ``d_cosim``
handles at most 32 bits a port. Note that with Icarus the first listed node of a port is its most
significant bit.

The output delay must sit in the ``d_cosim`` model and not in the Verilog. With ``assign #1.0`` in
the wrapper, Icarus makes its outputs inside a SPICE time step, ``d_cosim`` truncates that step, and
in the whole converter a later, shorter step then asked Icarus to run backwards ("time reversal in
Icarus Shim VPI"). With the delay in the model, Icarus answers at the time of the clock edge and
``d_cosim`` schedules the outputs 1.5 ns later on the XSPICE side.

Each deck must hold ``RST_N`` low at ``t = 0`` and for at least two clock periods after it, so that
the pairs are precharged before conversion 0. The flip-flops start unknown, and a deck that starts
with ``RST_N`` high leaves every output unknown for the whole run. The reset state reaches the
switches 1.5 ns after ``RST_N`` falls, and until then (including the operating point) every output
bridge is at 0 V.

Timing constraints for the flow
-------------------------------

The frame's budget of each half period becomes the I/O constraints of the OpenROAD flow, with the
clock at 10 ns:

- ``fcmp`` and ``bcmp`` arrive at most 2.5 ns after a falling edge, so their input delay is 7.5 ns
  against the rising edge.
- Every output must reach its switch within 1.5 ns of the rising edge, so the output delay is
  8.5 ns on all 117 outputs.
- ``rst_n`` is asynchronous and needs only recovery and removal checks.

The output budget was 1.0 ns in the first frame and was raised to 1.5 ns because of the standard
cells. At ``ss_n40C_1v60`` the Liberty gives a clock-to-Q of 0.60 to 0.76 ns for
``sky130_fd_sc_hd__dfrtp_1`` and 1.17 to 1.33 ns (rising) for ``sky130_fd_sc_hd__dfstp_1`` over
loads of 0.5 to 12 fF, before the clock tree and the 5% derate. The 58 outputs that reset high map
to set flip-flops, which is the tightest path. The comparators latch their decision within 1.3 ns
of the falling edge at ss_cold, so the comparator's share was cut from 3.5 to 2.5 ns and the DAC
step keeps 3.5 ns.

Verification
------------

``tests/rtl/tb_ctrl.sv`` runs ctrl against ``tests/rtl/analog_path.sv``, an ideal charge model of
the analog path in SystemVerilog reals. The model holds the differential charge of the FE and BE
top plates and of each coupling pair, and it works only from the switch outputs: the sampled input
and the bottom-plate states set the FE residue, the integrator adds ``A_int = 4/alpha`` times it to
the BE top plates during ``intg``, the BE groups move them, and each pair carries its charge
between the two sides as its ``kfe``, ``ksh`` and ``kbe`` outputs say. A decision reaches ctrl
2.5 ns after its strobe and is unknown from 0.5 ns after the next rising edge, so a sample taken at
a wrong edge shows up as an unknown output. The bench checks:

- after both clock edges, no unknown output, ``fupb``, ``fdnb``, ``bupb`` and ``bdnb`` exactly
  inverse, no group up and down or at ``VCM`` and a reference at once, no input switch with a
  reference, and no pair on both top plates;
- every output against the frame cycle by cycle, the rotation, the pair roles and the reset state;
- in every conversion, ``DOUT`` against ``x + 2E[n-1] - E[n-2] - E[n]`` from the model to 1 nV,
  the held error within half an LSB, and ``dout[0]`` set;
- the mean of ``DOUT`` over conversions 8 to 23 within 0.5 LSB of the input.

Each case starts with a reset asserted in the middle of a conversion. The FE offset is a
comparator offset on ``TP - TN`` that exercises the redundant step and the BE over-range.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - FE offset (mV)
     - Mean error (LSB)
     - Failures
   * - -1.05
     - 0
     - 0.000
     - 0
   * - 0.013
     - 0
     - -0.047
     - 0
   * - 0.77
     - 0
     - 0.029
     - 0
   * - 0
     - 0
     - 0.000
     - 0
   * - 0.013
     - 8
     - -0.047
     - 0
   * - -0.4
     - -8
     - -0.021
     - 0
   * - 1.21
     - 0
     - saturated at +1023
     - 0
   * - -1.21
     - 0
     - saturated at -1024
     - 0

These figures are from ``pytest tests/test_rtl.py`` (``test_smoke_bench``, 257270 checks, no
failure). The same file runs these checks as well:

- ``test_cosim_nodes_in_ngspice`` runs ``rtl/ctrl_cosim.spice`` in ngspice for 13 conversions with
  fixed comparator waveforms (periods of 7 and 11 cycles) and compares every node, 0.5 ns and
  2.5 ns after every rising edge, with the same ports of ctrl simulated alone in Icarus. Every node
  matches, and no two nodes carry the same waveform except ``fen`` and ``fmid_g1``, which are alike
  by design. The mid-edges of ``PREB``, ``KBE_K2``, ``TOPB``, ``TRK``, ``FEN`` and ``DVALID`` must
  fall between 1.5 and 1.65 ns after the clock's mid-edge: 1.5 ns of ``d_cosim``, 2 ps of bridge
  delay, half of the 150 ps output edge and the deck's 0.5 ns step.
- ``test_outputs_registered_in_yosys`` synthesises ctrl with ``read_slang`` and checks that each of
  the 117 output bits is driven by a flip-flop's ``Q`` and that there is no latch. A hand run of
  ``synth -top ctrl`` maps the design to 125 flip-flops and 561 gates.
- Known-answer tests cover the output order, the generated files, the port check of the generator
  and the parsers of the bench log, the VCD file and the ngspice data, with garbled inputs that must
  fail.

The locked self-checking bench, the reset test and the flow script are not part of this work yet.
