.subckt integ VDD VSS INP INN OUTP OUTN PREB INTG NBIAS

* INPUT PAIR
* Crossed drains keep the polarity: the INP device discharges OUTN. Both devices are units of
* the bias reference M1, so the pair's gm follows the switched-capacitor resistor.
XMA OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=81 mult=81
XMB OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=81 mult=81

* TAIL
XMS TAIL INTG SINK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=162 mult=162

* common-source hold
* Outside the window MH ties TAIL to PREB. That is VDD from the window's end to the next
* precharge, so no pair current flows while the BE searches. During the precharge PREB is low
* and TAIL falls to about one PMOS threshold, so each window starts from that level whatever VDD.
XMH TAIL INTG PREB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
* 0.3 um long to keep the off current low. At 0.15 um their leakage at ff_hot moved the held
* difference by 1.4% before the store edge.
XMPP OUTP PREB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPN OUTN PREB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
