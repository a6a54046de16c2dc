integ_gain: residue integrator gain, linearity, output drop and hold with the switched-capacitor bias

.param trim = 16
.param vsmall = 8m
.param vlarge = 26.5m
.param tstart = 3u

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
CREF vref 0 10n
VCMS vcms 0 {vref/2}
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
VPREB preb 0 PULSE({vdd} 0 {tstart+111n} 150p 150p 19.85n 200n)
VINTG intg 0 PULSE(0 {vdd} {tstart+121n} 150p 150p 9.85n 200n)
VTOPB topb 0 PULSE({vdd} 0 {tstart+1n} 150p 150p 19.85n 200n)

* FRONT-END PLATES
* C_M of 64 units on each top plate, reset to VREF while topb is low. The bottom plates step
* about VCM at k3 and return at the end of the conversion, so the plates stay at VREF in
* common mode, as in the converter.
XCMP inp botp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
XCMN inn botn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
XTSP inp topb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSN inn topb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWTP inp 0 30f
CWTN inn 0 30f
RBP botp bdrp 100
RBN botn bdrn 100
VBP bdrp 0 PWL(0 {vref/2} {tstart+31n} {vref/2} {tstart+31.15n} {vref/2+vsmall/2} {tstart+199n} {vref/2+vsmall/2} {tstart+199.15n} {vref/2}
+ {tstart+231n} {vref/2} {tstart+231.15n} {vref/2-vsmall/2} {tstart+399n} {vref/2-vsmall/2} {tstart+399.15n} {vref/2}
+ {tstart+431n} {vref/2} {tstart+431.15n} {vref/2+vlarge/2} {tstart+599n} {vref/2+vlarge/2} {tstart+599.15n} {vref/2})
VBN bdrn 0 PWL(0 {vref/2} {tstart+31n} {vref/2} {tstart+31.15n} {vref/2-vsmall/2} {tstart+199n} {vref/2-vsmall/2} {tstart+199.15n} {vref/2}
+ {tstart+231n} {vref/2} {tstart+231.15n} {vref/2+vsmall/2} {tstart+399n} {vref/2+vsmall/2} {tstart+399.15n} {vref/2}
+ {tstart+431n} {vref/2} {tstart+431.15n} {vref/2-vlarge/2} {tstart+599n} {vref/2-vlarge/2} {tstart+599.15n} {vref/2})

* BACK-END LOADS
* K2 and one K1 pair (48 FE units of 3 x 3 um) with their outer plates at VREF, the BE array
* (31 units of 1.45 x 1.45 um), the comparator input device and the top-plate wire. Two of
* the p-side BE units are stepped from VCM to VREF in the last conversion as the BE LSB.
XKP outp vref sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=48
XKN outn vref sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=48
XBEP outp vcm sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=29
XBLP outp lsbp sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=2
XBEN outn vcm sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=31
RLSB lsbp lsbd 100
VLSB lsbd 0 PWL(0 {vref/2} {tstart+751n} {vref/2} {tstart+751.15n} {vref})
XCIP vdd outp vdd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIN vdd outn vdd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWP outp 0 30f
CWN outn 0 30f

* DEVICES UNDER TEST
XBIAS vdd 0 clk trim4 trim3 trim2 trim1 trim0 nbias bias
XINTEG vdd 0 inp inn outp outn preb intg clk nbias integ

.tran 0.5n {tstart+800n}

.control
set num_threads=1
run

* SAMPLES
* Inputs are read 1 ns before the window and outputs 4 ns after it, at the first BE strobe.
* The held difference of the large step is read again 2 ns before the store edge, and the LSB
* step 2 ns before and 48 ns after it is applied. Times assume tstart = 3u.
meas tran vip1 find v(inp) at=3.120u
meas tran vin1 find v(inn) at=3.120u
meas tran vop1 find v(outp) at=3.135u
meas tran von1 find v(outn) at=3.135u
meas tran vip2 find v(inp) at=3.320u
meas tran vin2 find v(inn) at=3.320u
meas tran vop2 find v(outp) at=3.335u
meas tran von2 find v(outn) at=3.335u
meas tran vip3 find v(inp) at=3.520u
meas tran vin3 find v(inn) at=3.520u
meas tran vop3 find v(outp) at=3.535u
meas tran von3 find v(outn) at=3.535u
meas tran vop3s find v(outp) at=3.598u
meas tran von3s find v(outn) at=3.598u
meas tran vip4 find v(inp) at=3.720u
meas tran vin4 find v(inn) at=3.720u
meas tran vop4 find v(outp) at=3.735u
meas tran von4 find v(outn) at=3.735u
meas tran vpre4 find v(outp) at=3.720u
meas tran vop4a find v(outp) at=3.749u
meas tran von4a find v(outn) at=3.749u
meas tran vop4b find v(outp) at=3.799u
meas tran von4b find v(outn) at=3.799u

* FIGURES
* ratio is the interstage ratio that these loads give with the nominal alpha of 64/120, where
* the BE LSB moves each top plate by half its differential step.
let a_int = ((vop1 - von1) - (vop2 - von2))/((vip1 - vin1) - (vip2 - vin2))
let a_large = ((vop3 - von3) - (vop4 - von4))/((vip3 - vin3) - (vip4 - vin4))
let lin_pct = 100*(a_large/a_int - 1)
let drop_v = vpre4 - (vop4 + von4)/2
let hold_pct = 100*((vop3s - von3s)/(vop3 - von3) - 1)
let lsb_mv = 1000*((vop4b - von4b) - (vop4a - von4a))
let ratio = a_int*(64/120)*37.5e-3/(16*2e-3*lsb_mv)
let vin_cm = (vip4 + vin4)/2
let vin_large = vip3 - vin3
print a_int lin_pct drop_v hold_pct lsb_mv ratio vin_cm vin_large
.endc
.end
