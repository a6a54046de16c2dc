Conversion control
==================

``rtl/ctrl.sv`` is the only logic in Tinshade. It runs the 20-cycle conversion frame from the
rising edge of ``CLK``, resolves both searches from the comparator outputs, rotates the seven
8-unit elements, alternates the two ``K1`` pairs and merges the decisions into ``DOUT``. It has one
clock, an asynchronous active-low reset, no latches and no gated clock, and every one of its 111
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
   * - ``f_take``, ``b_take``
     - 11 + 5
     - none
     - groups that take ``fcmp`` or ``bcmp`` at the coming edge
   * - ``k_fe``, ``k_sh``, ``k_shb``, ``k_be``
     - 4 x 3
     - on the BE top plates
     - pairs ``k2``, ``k1a``, ``k1b``
   * - ``trk``, ``topb``, ``fmid_d``, ``fen``, ``preb``, ``intg``, ``ben``, ``dvalid``
     - 8
     - tracking, precharge on
     - single controls
   * - ``fe_units_up``
     - 7
     - 0
     - FE units that went up in this conversion, loaded at ``k11``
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
``fup = ~fcmp`` and ``fdn = fcmp``. The input is used at no other edge. ``f_take`` and ``b_take``
are loaded one cycle ahead with the groups that take the decision at the coming edge, so a decision
reaches its flip-flops through one multiplexer (note Comparator input through a slow gate).

Merge and saturation
--------------------

The merged code is ``16 * sum(d_i w_i) + sum(b_j v_j)`` over the decisions of one conversion, with
front-end weights 32, 16, 8, 4, 2, 2, 1 units (the seven elements count 8 each) and back-end weights
``v`` = 16, 8, 4, 2, 1. It is in half-LSB units (1.17 mV at the input) and ranges over +-1071. With
every group decided, ``sum(d_i w_i) = 2 U - 65``, where ``U`` counts the FE units that went up, and
``sum(b_j v_j) = 2 B - 31``, where ``B`` reads the BE decisions as a binary number (``b8`` first).
The code is therefore ``32 U + 2 B - 1071``. ``U`` is loaded into ``fe_units_up`` at ``k11``, one
edge after the last FE decision, and the edge of ``k19`` adds ``B``, saturates the sum to -1024 and
+1023 and loads ``dout``. One cycle from the FE groups through the whole merge took 16 ns at the
slow corner (note Merge path of one clock period at the slow corner). Every unsaturated code is
odd, so ``dout[0]`` is the half LSB.

``dout`` changes only at the edge that starts cycle 19 and holds for the whole next conversion.
``dvalid`` is high for that one cycle, from conversion 2 on. ``dout`` is loaded in conversions 0 and
1 as well, but ``dvalid`` does not flag those codes.

Co-simulation in ngspice
------------------------

The whole-circuit decks run ctrl in ``d_cosim`` through ``rtl/ctrl_cosim.spice``. The subcircuit
``ctrl_cosim`` has the pins ``VDD VSS CLK RST_N FCMP BCMP`` and then the 111 outputs, in upper case,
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
output port of all the bits hangs ngspice at the first output event, because the Icarus shim of ``d_cosim``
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

Flow
----

``python3 -m tinshade.flow`` (the ``flow`` bench) runs the stock OpenROAD-flow-scripts of
``$FLOW_HOME`` on ``rtl/ctrl.sv`` for the platform ``sky130hd``, with ``flow/config.mk`` and
``flow/constraint.sdc``, on two threads. Its working files go to ``build/flow/orfs``, or to the
run folder under ``signoff``. After ``make finish`` it runs the flow's KLayout DRC (``make drc``)
and then ``flow/report.tcl`` in one OpenROAD session for each Liberty corner, on the routed
database with the parasitics that the flow extracted. The constraints are the frame's budget with
the clock at 10 ns:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - ``clk``
     - 10 ns, 150 ps input transition
     - 100 MHz
   * - ``fcmp``, ``bcmp``
     - input delay 7.5 ns (max) and 5.0 ns (min), driven by ``inv_1``
     - a decision is latched within 2.5 ns of the falling edge, and the output latch of a
       comparator changes only at a strobe
   * - ``rst_n``
     - as the comparators, driven by ``buf_2``
     - released in the low phase, timed for recovery and removal
   * - every output
     - output delay 8.5 ns (max) and 0 (min), 15 fF load
     - the switch gate within 1.5 ns of the rising edge
   * - every cell and net
     - derate 0.95 early and 1.05 late
     - the specification's 5%

The port budgets count from the mean clock arrival at the registers (``at_mean_arrival`` of the
sign-off command's SDC helper), because the whole-circuit runs switch the analog blocks and the
registers on one ``CLK`` edge. The tree reaches the registers 0.83 to 0.93 ns after the pin at
``ss_n40C_1v60``, and a flip-flop takes 0.7 ns from clock to Q there, so 1.5 ns counted from the pin
cannot be met. Note that the analog blocks must therefore take ``CLK`` at the tree's mean arrival
once ctrl is placed beside them, or every edge of the frame moves by the insertion delay.

The flow repairs both Liberty corners (``CORNERS = slow fast`` with ``ss_n40C_1v60`` and
``ff_n40C_1v95``) with a hold margin of 0.1 ns. Repair after the tree is moved to ``POST_CTS_TCL``,
which reads the SDC again once the tree is built, so that the port budgets follow it. The set
flip-flops are not used, because they take 1.2 to 1.4 ns from clock to Q at the slow corner, so
the registers that reset high become ``dfrtp`` flip-flops with an inverter on each side (note
Outputs from set flip-flops too slow at the slow corner). The stock DRC deck asks for four threads,
so the script runs a copy of it with two.

The figures below are from ``signoff sim signoff/tinshade.toml flow`` on commit aaf5fea, from the
routed layout with extracted parasitics. The run took 183 s of wall time and 227 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_n40C_1v60``
     - ``ff_n40C_1v95``
   * - worst setup slack
     - 0.093 ns, ``preb`` flip-flop to port ``preb``
     - 1.054 ns, ``f_dnb[8]`` to port ``fdnb_g2``
   * - worst hold slack
     - 0.918 ns, ``f_dnb[9]`` to port ``fdnb_g1``
     - 0.288 ns, ``f_dnb[9]`` to port ``fdnb_g1``
   * - integration window, high time of ``intg`` without derate
     - 9.990 ns
     - 10.006 ns

Routing left no violation and no antenna violation, and the KLayout DRC found nothing, so
``flow.violations`` is 0. OpenSTA lists no slew, capacitance, fanout or pulse-width violation at
either corner. The layout holds 145 flip-flops (all ``dfrtp_1``) and 8285 um2 of cells,
48% of a 135 um square. The flow reports 1390 uW of logic power at ``tt_025C_1v80`` and 100 MHz,
with OpenSTA's default activity on the inputs. The clock tree and the clock pins of the flip-flops
take most of it, so it hardly depends on the activity. It is about 20 times the analog power of
the power row.

The same layout was timed at the other temperature of each process as well (``flow/report.tcl``
by hand with ``ss_100C_1v60`` and ``ff_100C_1v95``). It gives 0.150 ns of setup slack on ``preb``
and 0.305 ns of hold slack, so the flow's two corners are the worse ones. The window there is
10.092 ns and 10.028 ns.

The integrator integrates over the window, so its gain follows the window's width. The width
differs from the clock period by the difference between the rising and the falling delay from the
clock to ``intg``. That difference is -10 ps at ``ss_n40C_1v60`` and +92 ps at ``ss_100C_1v60``, so
the gain moves by 1% between the two ends of the slow corner. The whole-circuit runs give both
edges the same 1.5 ns and do not see it.

Verification
------------

Self-checking bench
~~~~~~~~~~~~~~~~~~~

``tests/rtl/tb_rtl.sv`` (the ``rtl`` bench, ``python3 -m tinshade.logic rtl``) runs ctrl beside
``tests/rtl/frame_model.sv``, a behavioural model written from the frame table of the conversion
frame document and from the merge above. The model takes the same clock, reset and comparator
inputs, keeps the cycle, the conversion count and the decisions as integers, and gives every
output of every cycle and the saturated merge ``16 * sum(d_i w_i) + sum(b_j v_j)``. The bench
compares all 111 outputs with the model 0.2 ns after every rising and every falling edge, and
0.1 ns after every assertion of reset. At the same instants it checks rules that hold whatever
the model says: no group up and down or at ``VCM`` and a reference at once, no group floating, no
input switch with a reference, no pair on both top plates, no pair shorted away from the FE top
plates, and ``preb`` low while ``intg`` is high. Each mismatch, each broken rule, each unknown
comparator value at a sampling edge and each coverage bin that no conversion reaches counts as one
failure.

It runs in two parts:

- 60 segments with free decisions. Each conversion takes a pattern of FE and BE decisions, either
  random or at the ends of the code range (+-1071, +-1025 and +-1023). Segment ``s`` asserts reset
  at a random point of cycle ``s mod 20`` of conversion ``s mod 11`` and releases it in the low
  phase one to three cycles later, so a reset lands in every cycle of the frame and at both pair
  roles, and some segments run eleven conversions.
- Twelve closed-loop cases against ``tests/rtl/analog_path.sv``, the ideal charge model described
  below, each of 24 conversions after a reset in the middle of a conversion. Besides the frame,
  each conversion's ``DOUT`` is checked against ``x + 2E[n-1] - E[n-2] - E[n]`` and the held error
  against half an LSB. Four cases add an error of 2.5 FE units, of either sign, to the FE strobes
  D1 to D5, as an unsettled DAC step would. The decisions it turns must be corrected by the
  redundant step and the BE over-range.

.. list-table::
   :header-rows: 1

   * - Coverage bin
     - Reached by
   * - rotations 0 to 6
     - a merged conversion at each rotation
   * - ``K1a`` and ``K1b`` active, reset while ``K1b`` is active
     - conversions of both parities
   * - ``r2`` decided up and down
     - the redundant step in both directions
   * - BE sum beyond +16 and below -16
     - the over-range step at both ends
   * - codes above +1023 and below -1024, codes +1023 and -1023
     - saturation at both ends and the last codes before it
   * - redundancy corrects a wrong decision up and down
     - the closed-loop cases with strobe errors
   * - ``dvalid`` raised, reset in each of the 20 cycles
     - the free segments

.. list-table::
   :header-rows: 1

   * - Input (V)
     - FE offset (mV)
     - Strobe error (units)
     - Decisions turned
     - Mean error (LSB)
   * - -1.05, 0.013, 0.77, 0
     - 0
     - 0
     - 0
     - 0.000, -0.047, 0.029, 0.000
   * - 0.013, -0.4
     - 8, -8
     - 0
     - 0
     - -0.047, -0.021
   * - 0.3
     - 0
     - +2.5, -2.5
     - 12, 12
     - 0.000, 0.000
   * - -0.61
     - +4, -4
     - +2.5, -2.5
     - 22, 0
     - 0.079, 0.079
   * - 1.21, -1.21
     - 0
     - 0
     - 0
     - saturated at +1023 and -1024

The bench made 792511 checks with no failure and reached every bin (``signoff sim
signoff/tinshade.toml rtl``, 5.4 s of CPU, Icarus). The planted fault ``rotation_modulo_eight`` lets
the rotation wrap modulo 8. The reset value 6 then steps to 7, which decodes like rotation 0, so
from conversion 1 on every conversion starts step 1 one element late. The bench reports 43196
failures, all in the group outputs, while every code and mean of the closed loop stays right
(``tests/test_logic.py``, ``test_bench_catches_the_planted_fault``).

Reset test
~~~~~~~~~~

``tests/rtl/tb_reset.sv`` (the ``reset`` bench, ``python3 -m tinshade.logic reset``) drives ctrl
through its ``d_cosim`` wrapper, so it reads the 111 bits that ngspice receives. ``rst_n`` starts
unknown and falls at 2 ns with the clock stopped. The comparator inputs are unknown throughout
reset and everywhere except from 2.5 ns after a strobe to 0.5 ns after the next rising edge. After
the first assertion, every output is checked 0.1 ns after each assertion and 0.2 ns after and
0.1 ns before every clock edge, while the test:

- holds reset with the clock stopped low, then running, and releases it;
- asserts reset once in each of the 20 cycles of a conversion, in conversions 0 to 2, and runs
  45 cycles after each release;
- stops the clock high, asserts reset and restarts the clock.

It runs twice, on the RTL and on a netlist of Yosys's own gates (``synth -top ctrl``), so a register
without a reset or an unknown that a gate passes on cannot hide behind the RTL's semantics. Each
output that is ever unknown or high impedance counts once. Both runs made 6576 checks and found no
unknown output (``signoff sim signoff/tinshade.toml reset``, 3.2 s of CPU).

Smoke test
~~~~~~~~~~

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

These figures are from ``pytest tests/test_rtl.py`` (``test_smoke_bench``, 236550 checks, no
failure). The same file runs these checks as well:

- ``test_cosim_nodes_in_ngspice`` runs ``rtl/ctrl_cosim.spice`` in ngspice for 13 conversions with
  fixed comparator waveforms (periods of 7 and 11 cycles) and compares every node, 0.5 ns and
  2.5 ns after every rising edge, with the same ports of ctrl simulated alone in Icarus. Every node
  matches, and no two nodes carry the same waveform except ``fen`` and ``fmid_g1``, which are alike
  by design. The mid-edges of ``PREB``, ``KBE_K2``, ``TOPB``, ``TRK``, ``FEN`` and ``DVALID`` must
  fall between 1.5 and 1.65 ns after the clock's mid-edge: 1.5 ns of ``d_cosim``, 2 ps of bridge
  delay, half of the 150 ps output edge and the deck's 0.5 ns step.
- ``test_outputs_registered_in_yosys`` synthesises ctrl with ``read_slang`` and checks that each of
  the 111 output bits is driven by a flip-flop's ``Q`` and that there is no latch. A hand run of
  ``synth -top ctrl`` maps the design to 145 flip-flops and 361 gates.
- Known-answer tests cover the output order, the generated files, the port check of the generator
  and the parsers of the bench log, the VCD file and the ngspice data, with garbled inputs that must
  fail.

``tests/test_logic.py`` runs the ``rtl`` and ``reset`` benches, runs the bench on a copy with the
planted fault, and tests the readers of their logs and of the flow's reports on known texts, with
missing and garbled lines that must fail.
