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

* COMMON-MODE RETURN
* During the window each PMOS source returns most of its side's share of the tail current to OUTP
* or OUTN through a MIM capacitor. The source works into RAMP, which starts from VSS, so it stays
* saturated while the plates are still at VDD. RAMP follows its plate, so the differential gain stays
* gm T / C_L and only the source's output conductance loads it.
XMRN PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 m=2 mult=2  $ tail units, so PBIAS follows the tail
XMRP PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPB VDD PBIAS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, holds the lift of PBIAS to about 25 mV

* sources
* 9 units against the diode, so 18 of the 36 tail units, half the tail like a pair device. The source
* switches lift PBIAS by about 25 mV at each window, and the sources then return about 60% of the
* tail's common-mode current. 1 um long because RAMP carries the plate's differential swing.
XMQP RAMPP PBIAS SRCP VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9
XMQN RAMPN PBIAS SRCN VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9

* source switches
* On the source side, so the drains stay on RAMP. Drain switches left the drains at VDD between
* windows, and their charge lifted the plates 70 mV above VDD as the window opened.
XENP SRCP INTGB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 27 mV at 38 uA (tt)
XENN SRCN INTGB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp reset
* RAMP is held at VSS during the precharge and again once the joins have opened. Left floating after
* the window, the source's last charge lifted RAMP and the far plate above VDD, and XJP then leaked
* into the held plates.
XRSP RAMPP PREN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAP RAMPP JOIND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSN RAMPN PREN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAN RAMPN JOIND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* return capacitors and joins
* 0.8 pF, so RAMP ends at 1.1 V with the largest tail current (ss_hot, code 31) and the source
* keeps about 0.5 V at 1.62 V. The joins take the capacitors off the BE top plates during the
* search, so the back end and the pairs see only a switch drain. 0.3 um long for the off current
* at ff_hot, where 0.15 um moved the held difference by 0.1%.
XCRP JOINP RAMPP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCRN JOINN RAMPN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XJP OUTP JOIN JOINP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJN OUTN JOIN JOINN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* JOIN GATE
* JOIN = NOR(PREN, INTG) is low through the precharge and the window. JOIND lags it by two
* inverters, so the ramp reset never overlaps a closed join.
XGIN INTGB INTG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGIP INTGB INTG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPA join_m PREN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XGPB JOIN INTG join_m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XGNA JOIN PREN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNB JOIN INTG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDAN JOINB JOIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDAP JOINB JOIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDBN JOIND JOINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBP JOIND JOINB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PRECHARGE
* 0.3 um long to keep the off current low. At 0.15 um their leakage at ff_hot moved the held
* difference by 1.4% before the store edge.
XMPP OUTP PRE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPN OUTN PRE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
