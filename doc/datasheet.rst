Tinshade datasheet
==================

Tinshade is a second-order noise-shaping SAR ADC for the telemetry path of a SKY130
power-management chip. It converts a +-1.2 V differential input at 5 MS/s from a 100 MHz clock
and a 1.2 V reference, with an oversampling ratio of 16 (156 kHz band), from 1.62 to 1.98 V and
-40 to 125 C. A 6-bit front-end SAR with one redundant step passes its residue through a dynamic
integrator to a 4-bit back-end SAR with one over-range step. The error left on the back-end array
is stored on coupling capacitor pairs and injected into the next two conversions with weights 2
and -1, so the quantisation error is shaped by (1 - z^-1)^2. The output is an 11-bit code a
conversion, which the user decimates (for example with a sinc^3 filter by 16).

Every analog block is a SPICE subcircuit on the SKY130 1.8 V devices and MIM capacitors. The
front-end core (array and coupling pairs) is drawn and extracted. The conversion control is
synthesisable SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``VDD``, ``VSS``
     - supply
     - 1.62 to 1.98 V, analog and logic
   * - ``VREF``
     - input
     - 1.2 V reference, decoupled on chip by the user (the benches drive it through 10 ohm and
       10 nF)
   * - ``VINP``, ``VINN``
     - input
     - differential input, common mode 0.6 V (0.55 to 0.65 V), full scale +-1.2 V, driven
       through 100 ohm a side as in every testbench (see Operating conditions)
   * - ``CLK``
     - input
     - 100 MHz clock, 20 cycles a conversion
   * - ``RST_N``
     - input
     - active-low reset. With the supply up, it must stay low for at least 2.4 us (240 clock
       periods) after the clock starts or restarts (see Timing)
   * - ``TRIM[4:0]``
     - input
     - interstage gain trim, static levels, see Trimming
   * - ``DOUT[10:0]``
     - output
     - two's-complement code in half-LSB units, 2.4 V / 2048 a step, saturating at -1024 and
       +1023
   * - ``DVALID``
     - output
     - high for one clock period when ``DOUT`` holds a new code

Timing
------

A conversion takes 20 clock periods (200 ns). The input is tracked from the rising clock edge of
cycle 0 and sampled at the rising edge of cycle 2 plus the logic's output delay. The routed logic
drives its outputs up to about 2.4 ns after the edge at the ``CLK`` pin at ``ss_n40C_1v60`` (flow
bench, routed ctrl, commit aaf5fea), while every whole-circuit testbench applies 1.5 ns (see Known
limits). The new code is on ``DOUT`` from the rising edge of cycle 19 of the same conversion, with
``DVALID`` high during that cycle, and holds until the next one. The code of conversion n carries
the error feedback of conversions n-1 and n-2, so the first two conversions after reset have no
``DVALID``. The full frame, levels and polarities are in Conversion frame and block interfaces,
section Frame.

The bias of the integrator is a switched-capacitor loop clocked by ``CLK``, so it carries almost
no current while the clock is still, and it must settle again before the codes are valid.
``RST_N`` must therefore stay low for at least 2.4 us (240 clock periods) after the clock starts
or restarts with the supply already up. That is the time from the first clock edge until the
integrator's bias voltage stays within 1.5 mV of its final value, in the start-up testbench at
ss_cold with the clock held still through the 1 us supply ramp and for 3 us after it (schematic, a
copy of the testbench with its clock and frame sources delayed, commit 4154b1c). The other corners
were not run in this way. A reset released two clock periods after the clock starts, with the
supply already up, fails the DC row at ss_cold, because conversions 0 to 10 then read one fixed
wrong code (whole-converter DC run on the transistors, untrimmed, 0.013 V in). The whole-circuit
testbenches release ``RST_N`` 22 ns after the start of the run, so their DC figures do not guard
this wait.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - ``VDD``
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - ``VREF``
     -
     - 1.2 V
     -
   * - Clock
     -
     - 100 MHz
     -
   * - Input common mode
     - 0.55 V
     - 0.6 V
     - 0.65 V
   * - Input source resistance, each side
     -
     - 100 ohm
     -

The four sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and
capacitors), ss_hot (ss, 1.62 V, 125 C, high) and ff_hot (ff, 1.98 V, 125 C, low).

Every transistor-level figure holds for an input driven through 100 ohm a side, as in every
testbench. The bottom-plate array must charge through the source in the two tracking cycles. At
tt, untrimmed, with -1.05 V in, a source of 1 kohm a side still meets the DC row, but 3 kohm a
side fails it and 10 kohm a side fails it by far more (whole-converter DC runs on the
transistors). A telemetry input taken from a resistive divider of that impedance must be
buffered.

Performance
-----------

.. include:: datasheet_table.rst

Min and max are taken over the four corners, the inputs of each row and, where a row has them,
the 30 fixed-seed mismatch samples. Typ is the value at tt, the worst of its inputs where the row
has several. A row of the sign-off table that its run did not measure is listed as such, and every
row that is not met stands in the project's pending list with its reason.

Spectrum and SNDR against input level
-------------------------------------

These two curves come from the model of errors and noise at tt without mismatch, with its
parameters from block simulations of the same run (``make sweep`` at commit e861608, trim code
17, ``fe_core`` extracted, other cells schematic, 156 s of CPU). A -6 dBFS, 39.06 kHz sine gives
76.6 dB in band. The noise rises at 40 dB a decade above the band, as the second-order shaping
expects. The flat step at -30 dBFS and the dip at -15 dBFS come from the front-end group weights,
which the element rotation does not reach (note Front-end group weights in the model's noise
floor). The
spread over mismatch samples is in the table above (row sndr) and is set by the integrator
gain, see Known limits.

.. image:: datasheet_spectrum.png
   :width: 500

.. image:: datasheet_sndr.png
   :width: 500

DC error against input
----------------------

Nine DC inputs at tt, each the mean of the last 16 of 24 conversions on the transistors with the
core extracted (``make dc-sweep`` at commit 24e8f5e, 39 minutes of CPU for the nine runs on a
loaded machine). The dashed lines are the limit of 0.5% of full scale. The error stays within
2.1 mV (0.175% of full scale), largest at the ends of the range.

.. image:: datasheet_dc_error.png
   :width: 500

Trimming
--------

``TRIM[4:0]`` sets the switched capacitor of the integrator's bias to ``55 + code`` units of the
back-end unit, so that the interstage ratio is 1 (the integrator gain that the back-end weights
expect). The code is chosen once for each process corner at 1.8 V and 27 C, as the code whose
measured ratio is nearest 1, and is then held over supply and temperature. One code moves the
ratio by about 0.8 to 1.0%. Code 16 (``10000``) is the untrimmed value.

Power and area
--------------

The analog blocks draw 116.6 uW from ``VDD`` and ``VREF`` at tt, 1.8 V and 5 MS/s (row power,
transistors). The conversion control, placed and routed by the stock OpenROAD flow on sky130hd,
reports 1390 uW at tt_025C_1v80 with the tool's default activity (row logic_power), most of it in
the clock tree and the clock pins of its 145 flip-flops. Both figures come from the CI run named in
the table. The drawn front-end core measures 186.4 x 73.1 um (13,626 um2, ``signoff run
signoff/fe_core.toml`` in the same run, extracted layout), and the routed logic 8285 um2 of
cells (``signoff sim signoff/tinshade.toml flow`` at commit aaf5fea).

.. image:: fe_core_layout.png
   :width: 500

Known limits
------------

The pending list of the sign-off configuration names every row that is not met, each with its best
figure and reason. The main ones, from the run named in the table:

- The integrator gain spreads by 2.92% (tt) to 3.42% (ss_cold) sigma over mismatch samples (row
  integ_gain_spread, limit 0.7%), and the ss process needs the top trim code. The model's SNDR
  over 30 samples a corner reads 48.8 to 82.4 dB against 72 dB, with medians of 76.4 dB at tt,
  75.0 dB at ff_hot, 68.6 dB at ss_hot and 59.3 dB at ss_cold. At 1.62 V and -40 C the coupling
  pairs' FE gates lose the top plates, and the interstage ratio after trim spreads from 0.80 to
  1.76 over the ss_cold samples.
- The coupling gains are 23.3% short at ff_hot and 20.2% at ss_cold (limit 15%).
- The DC error reaches 0.684% of full scale at ff_hot for -1.05 V (limit 0.5%). On ff devices at
  125 C the DC row also fails at -1.05 V with the supply at 1.62 V (low passives, untrimmed),
  also with the time step halved, and holds at +1.05 V there (whole-converter DC runs on the
  transistors). On ss devices at -40 C and 1.98 V it also fails for inputs near +0.54 V and
  -0.54 V, and holds at -1.05 V.
- With the routed logic's output delay, every output 2.4 ns after the ``CLK`` pin instead of the
  testbenches' 1.5 ns, the DC row also fails at ss_cold for -1.05 V and +1.05 V, also with the
  time step halved, and the codes alternate between two values a few LSB apart. It holds at
  0.013 V, and at -1.05 V with 2.0 ns. The later outputs leave the front-end steps 0.9 ns less to
  settle before the strobes on the falling edge (whole-converter DC runs on the transistors,
  untrimmed, ``RST_N`` held until the bias had settled).
- The drawn core left the weights of two groups 0.2% off without mismatch. It has been redrawn
  with shielded columns, and the weights deck, with the coupling pairs attached as in a
  conversion, reads a worst spread of 0.0040 (limit 0.005).
- After a 1.6 V overload, array nodes go 0.562 V beyond the rails at ss_cold (limit 0.3 V). The
  codes recover within two conversions.
- The model agrees with the transistors within 0.1% of full scale only near mid-scale. At
  -1.05 V the transistors carry a DC error that the model has no term for (0.684% at ff_hot).
- The logic power (1390 uW) is about 12 times the analog power.
- At the crossings of the locked corners (``make crossed`` at commit 10c3a22, fe_core extracted,
  other cells schematic, doc Crossed corners), every die with low passives misses the coupling
  row (22.8% to 26.6%). On ff devices at 125 C and 1.62 V the integrator's held difference falls
  by up to 4% before the store edge, and the trimmed interstage ratio falls 2.6% to 4.8% below
  its trim point. On ss devices at -40 C and 1.98 V the front end's D2 step misses its strobe
  margin by 9.6 mV (row fe_settle_high_supply).
