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
| TRIM[4:0] | input | interstage gain trim, about 1.6% a step, 10000 untrimmed |
| DOUT[10:0], DVALID | output | two's-complement code in half-LSB units (bit 0 is the half LSB of 2.4 V/1024), one DVALID pulse a conversion |

## Results

All figures come from the schematic (every cell simulated from its SPICE netlist with estimated
wire loads, no layout yet), from `signoff run signoff/tinshade.toml` unless the row names another
run. The coupling row timed out in that run at three corners, so its figures come from
`signoff sim signoff/tinshade.toml coupling --corner tt` and from the ff_hot corner of the sign-off run.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| dc_typ: DC error, typical | at most 0.5% of FS | 0.147% | tt, -1.05 V | met |
| dc_all: DC error, every corner | at most 0.5% of FS | 0.562% | ss_cold, -1.05 V | missed (pending) |
| settle: stored residue settled before the store edge | at least 10 ns | 18.9 ns | ss_cold | met |
| coupling: worse of the weight-2 and weight-1 gains off nominal | at most 15% | 25.8% (G2 0.864, G1 0.742) | ff_hot | missed (pending) |
| coupling, typical run | at most 15% | 19.9% (G2 0.899, G1 0.802) | tt | missed (pending) |
| fe_offset: FE comparator offset, sigma of 30 samples | at most 4 mV | 1.89 mV | ss_hot | met |
| power: VDD and VREF at 5 MS/s | at most 150 uW | 50.9 uW | tt | met |
| startup: bias current settled after a 1 us supply ramp | at most 1000 ns | 370 ns | ss_cold | met |
| fe_unit (project): one FE unit against the sampled input | 18.75 mV +- 0.5% | 18.749 mV | tt | met |
| k_outer_low (project): lowest outer-plate level | at least 0 V | 0.845 V | ff_hot | met |
| k_outer_headroom (project): VDD less the highest outer-plate level | at least 0 V | 0.128 V | ss_hot | met |
| sndr, sndr_typ, agree | | not built | | pending |
| logic_bench, logic_reset, flow rows | | not built | | pending |

The planted fault `startup_gate_tied` (the start-up pull-down's gate tied to VSS) makes the startup row
fail at every corner, as it must.

## Commands

Two commands do all the set-up on a fresh machine (Python packages, the compiled logic):

    make run     # main job: a typical whole-circuit conversion of a DC input, prints its codes and error
    make test    # the project's tests

`make run VIN=-1.05` converts another input. `make signoff` runs the sign-off of
`signoff/tinshade.toml`, and `make interstage` writes the interstage ratio over the corners.

The project needs `ngspice` (45, with XSPICE and `d_cosim`), Icarus Verilog (`iverilog`, `vvp`),
Yosys with `read_slang` for one logic test, Python 3 with the packages of `requirements.txt`, the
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
| `tests/` | the project's tests |
