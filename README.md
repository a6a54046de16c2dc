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
| VINP, VINN | input | common mode 0.6 V, full scale +-1.2 V differential |
| CLK, RST_N | input | 100 MHz clock, active-low reset (hold low for two clock periods) |
| TRIM[4:0] | input | interstage gain trim, C_sc of 55 + code units, 0.8 to 1.0% a step (CI run of commit f2cc2a1), 10000 untrimmed |
| DOUT[10:0], DVALID | output | two's-complement code in half-LSB units (bit 0 is the half LSB of 2.4 V/1024), one DVALID pulse a conversion |

## Results

Every figure below comes from one run: the CI run of commit f2cc2a1 (`bash .ci/run` on a clean
clone, which runs `signoff run` on both configurations). `fe_core` is simulated from its extracted
layout, and every other cell from its schematic. `signoff/fe_core.toml` signs off with
`SIGNOFF PASS`, and `signoff/tinshade.toml` ends `SIGNOFF OPEN`, with every miss on the pending
list. The run took 109 minutes of CPU and 16 minutes of wall time on 8 cores.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| dc_typ: DC error, typical | at most 0.5% of FS | 0.281% | tt, -1.05 V | met |
| dc_all: DC error, every corner | at most 0.5% of FS | 0.635% | ff_hot, -1.05 V (ss_cold 0.513%) | missed (pending) |
| settle: stored residue settled before the store edge | at least 10 ns | 19.48 ns | ss_hot | met |
| coupling: worse of the weight-2 and weight-1 gains off nominal | at most 15% | 23.4% (G2 0.766, G1 0.772) | ff_hot (tt 12.4%, ss_cold 13.3%, ss_hot 12.5%) | missed (pending) |
| fe_offset: FE comparator offset, sigma of 30 samples | at most 4 mV | 1.89 mV | ss_hot | met |
| power: VDD and VREF at 5 MS/s | at most 150 uW | 65.4 uW | tt | met |
| startup: bias current settled after a 1 us supply ramp | at most 1000 ns | 360 ns | ss_cold | met |
| fe_unit (project): one FE unit against the sampled input | 18.75 mV +- 0.5% | 19.018 mV | ff_hot (tt 18.765) | missed (pending) |
| k_outer_low (project): lowest outer-plate level | at least 0 V | 0.878 V | ff_hot | met |
| k_outer_headroom (project): VDD less the highest outer-plate level | at least 0 V | 0.085 V | ss_hot | met |
| pair_join_hold (project): a pair's join gate inside its join, output delay 0.5 to 2.5 ns, skew +-0.5 ns | at most 10% of VDD | 0.77% | tt | met |
| precharge_hold (project): dip of the precharge gate after the window opens | at most 20% of VDD | 6.8% | tt | met |
| be_offset (project): BE comparator offset, sigma of 30 samples | at most 10 mV | 3.82 mV | ff_hot | met |
| fe_weights (project): worst FE weight error in every one of 30 samples | at most 0.005 | 0.0072 | ff_hot | missed (pending) |
| overload_recovery (project): conversions to recover from +-1.6 V | at most 3 | 2 | ss_cold | met |
| overload_excursion (project): nodes beyond the rails in an overload | at most 0.3 V | 0.379 V | ss_cold | missed (pending) |
| fe_offset_planted (project): DC error with +-12 mV planted at the FE comparator | at most 0.5% | 0.513% | ss_cold, -1.05 V, -12 mV | missed (pending) |
| dc_common_mode (project): DC error at an input common mode of 0.55 and 0.65 V | at most 0.5% | 0.879% | ss_cold, -1.05 V, 0.65 V | missed (pending) |
| sndr, sndr_typ, agree | | not built | | pending |
| logic_bench: mismatches of the self-checking bench of ctrl (Icarus) | 0 | 0 of 792,511 checks | | met (commit aaf5fea) |
| logic_reset: unknown outputs after reset, RTL and gates (Icarus) | 0 | 0 | | met (commit aaf5fea) |
| flow_violations: routing and DRC violations of the stock OpenROAD flow | 0 | 0 | | met (commit aaf5fea) |
| flow_slack_slow: worst slack at ss_n40C_1v60, 5% derate | at least 0 ns | 0.093 ns | `preb` register to port | met (commit aaf5fea) |
| flow_slack_fast: worst slack at ff_n40C_1v95, 5% derate | at least 0 ns | 0.288 ns (hold) | `f_dnb[9]` to port `fdnb_g1` | met (commit aaf5fea) |
| logic_power: reported by the flow at 100 MHz, tt_025C_1v80 | reported | 1390 uW | | reported (pending: logic_power_high) |

The drawn core (`signoff/fe_core.toml`, extracted layout):

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| core_coupling: K2, K1a and K1b of the core alone against 32 or 16 sampling units | at most 15% | 11.70% (K2 0.916, K1a 0.883, K1b 0.885) | ff_hot | met |
| DRC (KLayout deck and Magic full rules) | no error | none | | met |
| LVS | match | 260 devices and 39 ports | | met |
| area | | 13,626 um2 (186.4 x 73.1 um) | | |

The planted fault `startup_gate_tied` (the start-up pull-down's gate tied to VSS) makes the startup
row fail at every corner, the logic fault `rotation_modulo_eight` (the element rotation wraps modulo 8) makes `logic_bench` fail with 43,196 mismatches, and the layout fault `strip_row` (the top-plate strips start one row too high, so the
bottom unit of each array column floats) makes LVS fail, as they must. The core_coupling figures are from `signoff run
signoff/fe_core.toml` in the same CI run.

## Commands

Two commands do all the set-up on a fresh machine (Python packages, the compiled logic):

    make run     # main job: a typical whole-circuit conversion of a DC input, prints its codes and error
    make test    # the project's tests

`make run VIN=-1.05` converts another input. `make signoff` runs the sign-off of
`signoff/tinshade.toml`, and `make interstage` writes the interstage ratio over the corners.
`signoff sim signoff/tinshade.toml path --corner NAME` runs the measurements that feed the model
(trim code, coupling gains, interstage ratio, integrator curvature, noise), and `make logic` and
`make flow` run the conversion control's bench, reset test and flow alone. `make layout` builds `build/gds/fe_core.gds` (plain `make` does too) and `make layout-image`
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
| `scripts/` | generators of the array netlist and the `d_cosim` files |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table, notes on design failures |
| `layout/` | the klayout.db script of the drawn front-end core and its picture script |
| `tests/` | the project's tests |
