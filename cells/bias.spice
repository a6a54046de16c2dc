.subckt bias VDD VSS CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS

* NON-OVERLAPPING PHASES
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN1 PH1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 PH1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP1 NORA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP2 PH1 PH2 NORA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 PH2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 PH2 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 NORB CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 PH2 PH1 NORB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCHED-CAPACITOR RESISTOR
* The switches are three times minimum width. Minimum switches left C_sc short of its final
* charge at ss and 125 C, which raised the effective resistance by several percent when hot.
XMS1 SRC PH1 TOP VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS2 TOP PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* C_sc units
* Same 1.45 x 1.45 um unit as the BE array, so the interstage ratio follows the cap corner. 55 fixed
* units leave codes to spare on both sides of the ss and ff processes at 1.8 V and 27 C.
XCB0 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB3 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB4 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB5 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB6 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB7 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB8 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB9 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB10 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB11 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB12 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB13 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB14 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB15 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB16 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB17 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB18 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB19 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB20 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB21 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB22 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB23 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB24 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB25 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB26 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB27 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB28 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB29 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB30 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB31 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB32 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB33 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB34 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB35 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB36 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB37 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB38 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB39 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB40 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB41 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB42 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB43 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB44 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB45 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB46 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB47 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB48 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB49 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB50 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB51 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB52 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB53 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCB54 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45

* trim groups
* Grouped with m because the code is chosen from a measurement, and one unit's mismatch (0.3%)
* moves even the largest group by far less than one trim step.
XC4 TOP BIT4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=16
XC3 TOP BIT3 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=8
XC2 TOP BIT2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=4
XC1 TOP BIT1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=2
XC0 TOP BIT0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XMT4 BIT4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 BIT3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 BIT2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1 BIT1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0 BIT0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH SRC VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 4 C_sc, ripple on SRC near 20%

* CONSTANT-GM CORE
* M1 and M2 are 0.5/0.5 um units like the pair, repeated with m, never nf. The kit derives its
* corner shift of threshold from the instance width, so wide nf devices and single units moved
* apart by about 15 mV at ss and ff. mult gives each device the mismatch of all its units.
* M1 is 18 units and K is 16 to keep the gain spread under mismatch low. With one unit and K = 4
* a millivolt on M1 moved the gain by 1%, and its threshold sigma was 13 mV.
* The PMOS units are 4/2 um. With 8/4 um units and the larger M4, DRN carried three times the
* gate area and the bias took 1.07 us to settle after the supply ramp at ff_hot.
XM1 D1 NCORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=18 mult=18
XM2 D2 NCORE SRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=88 mult=88  $ K = 16 at 11/36 of the current of M1
XM3 DRN DRN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11
XM4 NCORE DRN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=36 mult=36

* cascodes
* M1 and M2 sit at the same drain voltage, set from VSS. Without them M2 followed VDD through
* the diode M3, and the tail current rose 7% from 1.62 to 1.98 V.
* The cascodes carry about 0.09 uA a copy at tt. A quarter as many copies left D1 and D2 45 mV
* lower, with the source of M2 0.09 to 0.14 V above VSS at K = 16, and the gain at ss_hot 0.6%
* lower against tt.
XMC1 NCORE VCG D1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=144 mult=144
XMC2 DRN VCG D2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=44 mult=44
XM7 VCG DRN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD VCG VCG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds D1, D2 near 0.25 V at ss_cold

* OUTPUT LEG
* The tail gate line is kept off the core and loaded with 3 pF, because the tail's own gate
* charge kicks it at every window.
* M5 and the tail are 1/1 um units at 4.5 times the current density of the pair's unit, so a
* millivolt of threshold moves the tail current less. Only the tail's current has to give the
* pair the density of M1. The tail's 36 units carry 9 times the leg current.
XM6 NBIAS DRN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=36 mult=36
XMC5 NBIAS VCG D5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=144 mult=144
XM5 D5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 m=4 mult=4
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* START-UP
* KICK stays high, and MU3 pulls DRN down, until VCG carries current. MU2 is two copies of MD,
* so it can only sink KICK's pull-up when M7 feeds MD. NCORE is no guide, because it floats
* high behind MC1 while no current flows.
XMU1 KICK VCG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 KICK VCG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XMU3 DRN KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT LEG PRECHARGE
* MU5 copies 0.7 of the current of one M5 unit and MU6 is one such unit, so FILL stays high,
* and MU4 charges NBIAS, until M5 carries 0.7 of its final current.
XMU5 FILL DRN VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=2 ad=3.654 as=3.654 pd=25.78 ps=25.78 m=2 mult=2
XMU6 FILL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMU4 VDD FILL NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
