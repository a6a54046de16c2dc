Front-end unit step against the sampled input
* One unit must read as VREF/64 at the input.

.param vin=0.3
.param vref=1.2

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src VREF 10
cref VREF 0 10n
vinp inp_src 0 {0.6 + vin/2}
vinn inn_src 0 {0.6 - vin/2}
rinp inp_src VINP 100
rinn inn_src VINN 100
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
rclk clk_src CLK 50

* CONTROLS
* Idle at VCM while VCM settles and the boost capacitors charge, tracking from 100 to 430 ns,
* sampling at 420 ns, g1 stepped UP at 460 ns.
vhi HI 0 {vdd}
vlo LO 0 0

* K2 and K1a join the top plates and short their outer plates as in a conversion, and K1b holds
* with every switch open. With all three floating, the drawn core's wiring coupled the sampling
* step into the pair plates, which then leaked back onto the top plates at ff_hot.
vkfe KFE 0 pwl(0 0 99.8n 0 99.95n {vdd})
vksh KSH 0 pwl(0 0 440n 0 440.15n {vdd})
vkshb KSHB 0 pwl(0 {vdd} 440n {vdd} 440.15n 0)
vtrk TRK 0 pwl(0 0 100n 0 100.15n {vdd} 430n {vdd} 430.15n 0)
vtopb TOPB 0 pwl(0 0 420n 0 420.15n {vdd})
vmid FMID 0 pwl(0 {vdd} 99.8n {vdd} 99.95n 0 430.2n 0 430.35n {vdd})
vmidg1 FMID_G1 0 pwl(0 {vdd} 99.8n {vdd} 99.95n 0 430.2n 0 430.35n {vdd} 460n {vdd} 460.15n 0)
vupg1 FUP_G1 0 pwl(0 0 460.2n 0 460.35n {vdd})
vupbg1 FUPB_G1 0 pwl(0 {vdd} 460.2n {vdd} 460.35n 0)

* FRONT END
xsample vdd 0 VINP VINN VREF TRK TOPB TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PD NE0 NE1 NE2 NE3 NE4
+ NE5 NE6 NG4 NG2 NG1 ND fe_sample
xcore TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PR2 PD NE0 NE1 NE2 NE3 NE4 NE5 NE6 NG4 NG2 NG1 NR2 ND K2PI
+ K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO 0 fe_core
xswitch vdd 0 VREF VCM CLK TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PR2 NE0 NE1 NE2 NE3 NE4 NE5 NE6 NG4
+ NG2 NG1 NR2 PD ND K2PI K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO
+ LO LO HI HI FMID LO LO HI HI FMID LO LO HI HI FMID LO LO HI HI FMID LO LO HI HI FMID LO LO HI HI FMID
+ LO LO HI HI FMID LO LO HI HI FMID LO LO HI HI FMID FUP_G1 LO FUPB_G1 HI FMID_G1 LO LO HI HI HI FMID
+ KFE KSH KSHB KFE KSH KSHB LO LO HI fe_switch
xvcm vdd 0 VREF CLK VCM vcm_ref
* stands in for the comparator and integrator gates on the top plates
xload_p 0 TP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n 0 TN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 0.1n 490n
.meas tran sampled avg par('v(TP)-v(TN)') from=450n to=458n
.meas tran stepped avg par('v(TP)-v(TN)') from=482n to=490n
.meas tran tp_cm avg par('(v(TP)+v(TN))/2') from=450n to=458n
.meas tran vcm_v avg v(VCM) from=450n to=458n
.meas tran unit_mv param='-1000*vin*(stepped-sampled)/sampled'
.end
