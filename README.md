# Tinshade

Tinshade is a second-order noise-shaping SAR ADC for the telemetry path of a SKY130 power-management
chip. It converts a +-1.2 V differential input at 5 MS/s from a 100 MHz clock, with an oversampling
ratio of 16 (156 kHz band), from 1.62 to 1.98 V and -40 to 125 C. A 6-bit front-end SAR with one
redundant step hands its residue through a dynamic integrator with a gain of 4 to a 4-bit back-end
SAR with one over-range step. The conversion error left on the back-end array is stored on coupling
capacitor pairs and injected into the next two conversions with weights 2 and -1 (error feedback),
so the noise transfer is (1 - z^-1)^2, set by capacitor ratios and one trimmed gain.

Every analog block is a hand-written SPICE subcircuit on `nfet_01v8`, `pfet_01v8` and
`cap_mim_m3_1`. The conversion control is synthesisable SystemVerilog and runs inside ngspice
through `d_cosim` (Icarus) in the whole-circuit benches.

## Block diagram

```
VINP, VINN -> fe_sample (bootstrapped input switches, top-plate switch)
                  |
VREF -> vcm_ref -> fe_switch (bottom-plate drivers, pair switches) -> fe_core (64-unit array, K2, K1a, K1b)
                                                                       |  FE top plates TP, TN
                                            fe_comp  <-----------------+
                                                                       v
                            bias (switched-capacitor constant gm) -> integ
                                                                       |  BE top plates BP, BN
                                            be_comp  <----------- be_cdac (5 steps, pair switches)
CLK, RST_N -> ctrl (rtl/ctrl.sv): every switch phase, both searches, rotation, merge -> DOUT, DVALID
TRIM[4:0] -> bias (interstage gain trim, 10000 untrimmed)
```

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference |
| VINP, VINN | input | common mode 0.6 V, full scale +-1.2 V differential, driven through 100 ohm a side as in every testbench; a source of 3 kohm a side fails the DC row at tt |
| CLK, RST_N | input | 100 MHz clock, active-low reset, held low for at least 2.4 us after the clock starts or restarts with the supply up (start-up bench at ss_cold with the clock held still, schematic, commit 4154b1c); a reset released two clock periods after the clock starts fails the DC row at ss_cold |
| TRIM[4:0] | input | interstage gain trim, C_sc of 55 + code units, 0.8 to 1.0% a step (CI run of commit f2cc2a1), 10000 untrimmed |
| DOUT[10:0], DVALID | output | two's-complement code in half-LSB units (bit 0 is the half LSB of 2.4 V/1024), one DVALID pulse a conversion |

## Results

The datasheet (doc/datasheet.rst) gives every row with its least, typical and greatest value over
the corners, inputs and mismatch samples, the curves and the known limits. The table below holds
the main rows. Every figure comes from the CI run of commit 6655e71 (`bash .ci/run` on a clean
clone with an empty HOME, which runs `signoff run` on both configurations): 26.5 minutes of wall
time and 196 minutes of CPU on this machine's 8 cores. `fe_core` is simulated from its extracted
layout and every other cell from its schematic. `signoff/fe_core.toml` signs off with
`SIGNOFF PASS`, and `signoff/tinshade.toml` ends `SIGNOFF OPEN` once the pending list carries
every miss of that run.

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| dc_typ: DC error, typical | at most 0.5% of FS | 0.269% | tt, -1.05 V | transistors | met |
| dc_all: DC error, every corner | at most 0.5% of FS | 0.684% | ff_hot, -1.05 V (ss_cold 0.293%; ff at 1.62 V and 125 C also fails at -1.05 V, with the routed logic's 2.4 ns output delay ss_cold fails at -1.05 and +1.05 V, and ss at -40 C and 1.98 V fails near +-0.54 V) | transistors | missed (pending) |
| settle: stored residue settled before the store edge | at least 10 ns | 19.50 ns | ss_hot | transistors | met |
| coupling: worse of the weight-2 and weight-1 gains off nominal | at most 15% | 23.3% | ff_hot (ss_cold 20.2%, tt 14.0%; every die with low passives at the crossed corners) | transistors | missed (pending) |
| fe_offset: FE comparator offset, sigma of 30 samples | at most 4 mV | 1.89 mV | ss_hot | transistors | met |
| power: VDD and VREF at 5 MS/s | at most 150 uW | 116.6 uW | tt | transistors | met |
| startup: bias settled after a 1 us supply ramp | at most 1000 ns | 350 ns | ss_cold | transistors | met |
| sndr: in-band SNDR, -6 dBFS, 30 samples a corner | at least 72 dB | 48.8 dB (medians 59.3 to 76.4 dB) | ss_cold | model | missed (pending) |
| sndr_typ: as sndr, typical (stretch) | at least 78 dB | 70.1 dB (median 76.4 dB, 9 of 30 met) | tt | model | missed (pending) |
| agree: noise-free model against the transistors | at most 0.1% of FS | 0.684% | ff_hot, -1.05 V (tt 0.013 V: 0.024%) | model and transistors | missed (pending) |
| logic_bench: mismatches of the self-checking bench of ctrl | 0 | 0 | | logic (Icarus) | met |
| logic_reset: unknown outputs after reset, RTL and gates | 0 | 0 | | logic (Icarus) | met |
| flow_violations: routing and DRC violations of the stock flow | 0 | 0 | | routed logic | met |
| flow_slack_slow, flow_slack_fast: worst slack, 5% derate | at least 0 ns | 0.093 ns, 0.288 ns | ss_n40C_1v60, ff_n40C_1v95 | routed logic | met |
| logic_power: reported by the flow at 100 MHz | reported | 1390 uW | tt_025C_1v80 | routed logic | reported |
| integ_gain_spread (project): integrator gain sigma/mean over 30 samples | at most 0.7% | 3.42% | ss_cold (tt 2.92%) | transistors | missed (pending) |
| fe_strobe_margin (project): FE strobe margin against the redundancy | at least 0 mV | 5.06 mV | ss_cold | transistors | met |
| fe_settle_high_supply (project): as fe_strobe_margin, ss_cold at 1.98 V | at least 0 mV | -9.61 mV | ss_cold, 1.98 V | transistors | missed (pending) |

The project rows on the front-end unit, the outer-plate levels, the joins, the BE offset, the
array weights, the overload, the planted offset and the input common mode are in the datasheet's
table. Each block's shortest bench was also run once, outside CI, at six crossings of the
specification's supply, temperature and passive ranges (`make crossed`, document Crossed corners).
The drawn core alone (`signoff/fe_core.toml`, extracted layout): core_coupling 12.45% at
ff_hot against 15%, DRC clean, LVS 260 devices and 39 ports, area 13,626 um2 (186.4 x 73.1 um).

The planted fault `startup_gate_tied` (the start-up pull-down's gate tied to VSS) makes the startup
row fail at every corner, the logic fault `rotation_modulo_eight` (the element rotation wraps
modulo 8) makes `logic_bench` fail, and the layout fault `strip_row` (the top-plate strips start
one row too high, so the bottom unit of each array column floats) makes LVS fail, and the circuit
fault `fe_reference_well_vdd` (the front end's VREF switches with their well at VDD) makes
`fe_strobe_margin` fail at ss_cold, as they must.
The circuit fault for the model, `k2_landed_crossed`, is on the pending list, because the clean
`sndr` row misses already.

## Commands

Two commands do all the set-up on a fresh machine (Python packages, the compiled logic):

    make run     # main job: a typical whole-circuit conversion of a DC input, prints its codes and error
    make test    # the project's tests

`make run VIN=-1.05` converts another input. `make signoff` runs the sign-off of
`signoff/tinshade.toml`, and `make interstage` writes the interstage ratio over the corners.
`signoff sim signoff/tinshade.toml path --corner NAME` runs the measurements that feed the model
(trim code, coupling gains, interstage ratio, integrator curvature, noise), and `make logic` and
`make flow` run the conversion control's bench, reset test and flow alone. `make sweep` records the model's SNDR from -80 to 0 dBFS and its spectrum at tt, `make dc-sweep`
converts nine DC inputs at tt on the transistors, and `make datasheet-table` and
`make datasheet-plots` rebuild the datasheet's table and curves from those runs and a sign-off
run. `make layout` builds `build/gds/fe_core.gds` (plain `make` does too) and `make layout-image`
redraws `doc/fe_core_layout.png`. Two records stay out of CI: `make sine` converts a sine on the
transistors at ss_cold, ff_hot and tt (doc/sine.rst), and `make crossed` runs each block's
shortest bench at the crossed corners (doc/crossed.rst). The CPU time of every bench is in
doc/simulation_cost.rst.

The project needs `ngspice` (45, with XSPICE and `d_cosim`), Icarus Verilog (`iverilog`, `vvp`),
Yosys with `read_slang` for the logic tests, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD
for the flow of the logic, KLayout (0.28 or later, with its Python module) for the
drawn core, Python 3 with the packages of `requirements.txt`, the
SKY130 PDK under `PDK_ROOT`, and the sign-off command `signoff`. Only a `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one analog block a file |
| `top/` | the converter netlist that wires the blocks and the logic |
| `rtl/` | the conversion control and its `d_cosim` wrapper and bridges |
| `benches/` | ngspice benches and the coupling bench's replay logic |
| `tinshade/` | measurement code of the benches |
| `model/` | the Python model of errors and noise |
| `flow/` | the OpenROAD flow's configuration and constraints for the conversion control |
| `scripts/` | generators of the array netlist and the `d_cosim` files |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, notes on design failures |
| `layout/` | the klayout.db script of the drawn front-end core and its picture script |
| `tests/` | the project's tests |
