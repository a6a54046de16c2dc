.subckt vcm_ref VDD VSS VREF CLK VCM

* PHASES
* CLK high charges the flying capacitor between VREF and VCM, CLK low between VCM and VSS.
xclkb_n CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkb_p CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DIVIDER
xcf FLYT FLYB sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 400 fF, about 5 cycles to recover 4 pF
xtop_ref FLYT CLKB VREF VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_mid FLYT CLKB VCM VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_mid FLYB CLK VCM VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_gnd FLYB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
* Sized for the back-end array, whose bottom plates hold VCM while BP and BN drop 0.5 V in common mode.
xcd VCM VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5  $ 4.0 pF
.ends vcm_ref
