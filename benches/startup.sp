startup: bias start-up on a 1 us supply ramp, with the integrator and its loads

* up = 0 ramps the supplies from zero. The second run holds them from t = 0 and starts the
* loop near its operating point, which gives the reference current without the start-up.
.param up = 0
.param tramp = 1u
.ic v(xbias.ncore)={up*0.7} v(nbias)={up*0.7} v(xbias.src)={up*0.06} v(xbias.drn)={up*(vdd - 1.05)}
+ v(xbias.vcg)={up*0.9} v(xbias.d1)={up*0.27} v(xbias.d2)={up*0.27} v(xbias.d5)={up*0.27}

* SUPPLIES AND REFERENCES
VDD vdd 0 PWL(0 {up*vdd} {tramp} {vdd})
VBIAS vdd vddbias 0
VREFS vrefs 0 PWL(0 {up*vref} {tramp} {vref})
RREF vrefs vref 10
CREF vref 0 10n
VCMS vcms 0 PWL(0 {up*0.6} {tramp} 0.6)
RCM vcms vcm 100
CCM vcm 0 100p

* CLOCK AND FRAME
* Sources drive inverters on the ramped supply, so the cells see edges no higher than VDD.
VCLK clks 0 PULSE(0 {vdd} 0 150p 150p 4.85n 10n)
RCLK clks clkin 100
XCB1N clkb clkin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB1P clkb clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB2N clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB2P clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VPRE prein 0 PULSE(0 {vdd} 111n 150p 150p 9.85n 200n)
XPBN preb prein 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBP preb prein vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VINT intin 0 PULSE({vdd} 0 121n 150p 150p 9.85n 200n)
XIBN intg intin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBP intg intin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VTOP topin 0 PULSE(0 {vdd} 1n 150p 150p 19.85n 200n)
XTBN topb topin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTBP topb topin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FRONT-END PLATES
XCMP inp vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
XCMN inn vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
XTSP inp topb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSN inn topb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BACK-END LOADS
XKP outp vref sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=48
XKN outn vref sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=48
XBEP outp vcm sky130_fd_pr__cap_mim_m3_1 w=1.365 l=1.365 m=31
XBEN outn vcm sky130_fd_pr__cap_mim_m3_1 w=1.365 l=1.365 m=31
XCIP vdd outp vdd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIN vdd outn vdd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWP outp 0 30f
CWN outn 0 30f

* DEVICES UNDER TEST
* TRIM at 10000
XBIAS vddbias 0 clk vdd 0 0 0 0 nbias bias
XINTEG vdd 0 inp inn outp outn preb intg clk nbias integ

.tran 0.5n 3u

.control
set num_threads=1
option numdgt=7

* RAMP
run
wrdata startup_ramp.txt i(vbias) v(nbias)

* HELD SUPPLY
* The loop starts from its operating point and gives the reference current.
alterparam up = 1
reset
run
wrdata startup_held.txt i(vbias) v(nbias)
.endc
.end
