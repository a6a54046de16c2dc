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

RESULTS_TABLE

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
