integ_gain: residue integrator gain, linearity and output drop with the switched-capacitor bias

.param trim = 16
.param vsmall = 8m
.param vlarge = 24.7m
.param tstart = 1.6u

* plate common mode during the window follows the stored BE common mode
.param vstep = {(0.72 + 0.4*(vdd - 0.45) - 1.2)/0.97}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
CREF vref 0 10n
VCMS vcms 0 0.6
RCM vcms vcm 100
CCM vcm 0 100p

* TRIM PINS
VT4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
VT3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
VT2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
VT1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
VT0 trim0 0 {vdd*(trim - 2*floor(trim/2))}

* CLOCK BUFFER
VCLK clks 0 PULSE(0 {vdd} 0 150p 150p 4.85n 10n)
RCLK clks clkin 100
XCB1N clkb clkin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB1P clkb clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB2N clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB2P clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FRAME
* Stand-ins for the logic bridges: 150 ps edges, 1 ns after the rising clock edge
VPREB preb 0 PULSE({vdd} 0 {tstart+111n} 150p 150p 9.85n 200n)
VINTG intg 0 PULSE(0 {vdd} {tstart+121n} 150p 150p 9.85n 200n)
VTOPB topb 0 PULSE({vdd} 0 {tstart+1n} 150p 150p 19.85n 200n)

* FRONT-END PLATES
* C_M of 64 units, top plates reset to VREF while topb is low, bottom plates stepped at k3
XCMP inp botp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCMN inn botn sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XTSP inp topb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSN inn topb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
RBP botp bdrp 100
RBN botn bdrn 100
VBP bdrp 0 PWL(0 0.6 {tstart+31n} 0.6 {tstart+31.15n} {0.6+vstep+vsmall/2} {tstart+199n} {0.6+vstep+vsmall/2} {tstart+199.15n} 0.6
+ {tstart+231n} 0.6 {tstart+231.15n} {0.6+vstep-vsmall/2} {tstart+399n} {0.6+vstep-vsmall/2} {tstart+399.15n} 0.6
+ {tstart+431n} 0.6 {tstart+431.15n} {0.6+vstep+vlarge/2} {tstart+599n} {0.6+vstep+vlarge/2} {tstart+599.15n} 0.6
+ {tstart+631n} 0.6 {tstart+631.15n} {0.6+vstep} {tstart+799n} {0.6+vstep} {tstart+799.15n} 0.6)
VBN bdrn 0 PWL(0 0.6 {tstart+31n} 0.6 {tstart+31.15n} {0.6+vstep-vsmall/2} {tstart+199n} {0.6+vstep-vsmall/2} {tstart+199.15n} 0.6
+ {tstart+231n} 0.6 {tstart+231.15n} {0.6+vstep+vsmall/2} {tstart+399n} {0.6+vstep+vsmall/2} {tstart+399.15n} 0.6
+ {tstart+431n} 0.6 {tstart+431.15n} {0.6+vstep-vlarge/2} {tstart+599n} {0.6+vstep-vlarge/2} {tstart+599.15n} 0.6
+ {tstart+631n} 0.6 {tstart+631.15n} {0.6+vstep} {tstart+799n} {0.6+vstep} {tstart+799.15n} 0.6)

* BACK-END LOADS
* Coupling pairs (64 units of 14.9 fF to VREF), BE array (10 units to VCM), comparator input
* device and the wire to it
XKP outp vref sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58 m=64
XKN outn vref sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58 m=64
XBEP outp vcm sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58 m=10
XBEN outn vcm sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58 m=10
XCIP vdd outp vdd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIN vdd outn vdd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWP outp 0 30f
CWN outn 0 30f

* DEVICES UNDER TEST
XBIAS vdd 0 clk trim4 trim3 trim2 trim1 trim0 nbias bias
XINTEG vdd 0 inp inn outp outn preb intg nbias integ

.tran 0.5n {tstart+800n}

.control
set num_threads=1
run

* SAMPLES
* Inputs are read 1 ns before the window, outputs 4 ns after it (before the first BE strobe).
* The times assume tstart = 1.6u.
meas tran vip1 find v(inp) at=1.720u
meas tran vin1 find v(inn) at=1.720u
meas tran vop1 find v(outp) at=1.735u
meas tran von1 find v(outn) at=1.735u
meas tran vip2 find v(inp) at=1.920u
meas tran vin2 find v(inn) at=1.920u
meas tran vop2 find v(outp) at=1.935u
meas tran von2 find v(outn) at=1.935u
meas tran vip3 find v(inp) at=2.120u
meas tran vin3 find v(inn) at=2.120u
meas tran vop3 find v(outp) at=2.135u
meas tran von3 find v(outn) at=2.135u
meas tran vip4 find v(inp) at=2.320u
meas tran vin4 find v(inn) at=2.320u
meas tran vop4 find v(outp) at=2.335u
meas tran von4 find v(outn) at=2.335u
meas tran vpre4 find v(outp) at=2.320u

* FIGURES
let a_int = ((vop1 - von1) - (vop2 - von2))/((vip1 - vin1) - (vip2 - vin2))
let a_large = ((vop3 - von3) - (vop4 - von4))/((vip3 - vin3) - (vip4 - vin4))
let lin_pct = 100*(a_large/a_int - 1)
let drop_v = vpre4 - (vop4 + von4)/2
let vin_cm = (vip4 + vin4)/2
let vin_large = vip3 - vin3
print a_int lin_pct drop_v vin_cm vin_large
.endc
.end
