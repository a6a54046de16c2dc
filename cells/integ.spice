.subckt integ VDD VSS INP INN OUTP OUTN PREB INTG CLK NBIAS

* INPUT PAIR
* Crossed drains keep the polarity: the INP device discharges OUTN. Both devices are units of
* the bias reference M1, so the pair's gm follows the switched-capacitor resistor.
XMA OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=81 mult=81
XMB OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=81 mult=81

* TAIL
* Units of 1/1 um like M5 of the bias. Its current, not its geometry, matches the pair's density
* to M1.
XMS TAIL INTG SINK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 m=36 mult=36

* common-source hold
* Outside the window MH ties TAIL to PRE. That is VDD from the window's end to the next
* precharge, so no pair current flows while the BE searches. During the precharge PRE is low
* and TAIL falls to about one PMOS threshold, so each window starts from that level whatever VDD.
XMH TAIL INTG PRE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE GATE
* PRE = PREB | HOLD with HOLD = INTG | (HOLD & CLK). PREB stays low through the window, so the
* precharge ends exactly at the rise of INTG. HOLD keeps it off from there until CLK falls after
* the window, so PREB may rise on either side of the fall of INTG without a precharge glitch.
XHPA HOLDB INTG hold_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHPB hold_m HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHPC hold_m CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHNA HOLDB INTG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNB HOLDB HOLD hold_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHNC hold_s CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIN HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIP HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPA pre_m PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRPB PREN HOLD pre_m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRNA PREN PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNB PREN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIN PRE PREN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPIP PRE PREN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 um of precharge gates in 0.1 ns

* PRECHARGE
* 0.3 um long to keep the off current low. At 0.15 um their leakage at ff_hot moved the held
* difference by 1.4% before the store edge.
XMPP OUTP PRE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPN OUTN PRE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
