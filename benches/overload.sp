Whole converter driven past full scale, then back to a DC input
* Conversions 4 to 11 sample a differential input of vover, the others sample vin.
* The input moves 80 ns before the end of a conversion, after its sampling instant, with 1 ns edges.

.param vin=0.013
.param vover=1.6
.include converter.inc
vinp inp_src 0 pwl(0 {0.6 + vin/2} 745n {0.6 + vin/2} 746n {0.6 + vover/2} 2345n {0.6 + vover/2} 2346n {0.6 + vin/2})
vinn inn_src 0 pwl(0 {0.6 - vin/2} 745n {0.6 - vin/2} 746n {0.6 - vover/2} 2345n {0.6 - vover/2} 2346n {0.6 - vin/2})

* NODES THAT CAN LEAVE THE RAILS
* Top plates, BE top plates, the inner and outer plates of the pairs, and the bottom plates of both
* arrays. The bootstrapped gates are meant to rise above VDD and are left out.
.save v(DVALID) v(DOUT10) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
.save v(xdut.xanalog.TP) v(xdut.xanalog.TN) v(xdut.xanalog.BP) v(xdut.xanalog.BN) v(xdut.xanalog.K2PI) v(xdut.xanalog.K2PO)
.save v(xdut.xanalog.K2NI) v(xdut.xanalog.K2NO) v(xdut.xanalog.K1API) v(xdut.xanalog.K1APO) v(xdut.xanalog.K1ANI) v(xdut.xanalog.K1ANO)
.save v(xdut.xanalog.K1BPI) v(xdut.xanalog.K1BPO) v(xdut.xanalog.K1BNI) v(xdut.xanalog.K1BNO) v(xdut.xanalog.PE0) v(xdut.xanalog.PE1)
.save v(xdut.xanalog.PE2) v(xdut.xanalog.PE3) v(xdut.xanalog.PE4) v(xdut.xanalog.PE5) v(xdut.xanalog.PE6) v(xdut.xanalog.PG4)
.save v(xdut.xanalog.PG2) v(xdut.xanalog.PG1) v(xdut.xanalog.PR2) v(xdut.xanalog.PD) v(xdut.xanalog.NE0) v(xdut.xanalog.NE1)
.save v(xdut.xanalog.NE2) v(xdut.xanalog.NE3) v(xdut.xanalog.NE4) v(xdut.xanalog.NE5) v(xdut.xanalog.NE6) v(xdut.xanalog.NG4)
.save v(xdut.xanalog.NG2) v(xdut.xanalog.NG1) v(xdut.xanalog.NR2) v(xdut.xanalog.ND) v(xdut.xanalog.xbecdac.PB8) v(xdut.xanalog.xbecdac.PB4)
.save v(xdut.xanalog.xbecdac.PB2) v(xdut.xanalog.xbecdac.PB1) v(xdut.xanalog.xbecdac.PBH) v(xdut.xanalog.xbecdac.NB8) v(xdut.xanalog.xbecdac.NB4) v(xdut.xanalog.xbecdac.NB2)
.save v(xdut.xanalog.xbecdac.NB1) v(xdut.xanalog.xbecdac.NBH)

.control
tran 0.5n 4825n
wrdata overload_codes.txt v(DVALID) v(DOUT10) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4)
+ v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
wrdata overload_nodes.txt v(xdut.xanalog.TP) v(xdut.xanalog.TN) v(xdut.xanalog.BP)
+ v(xdut.xanalog.BN) v(xdut.xanalog.K2PI) v(xdut.xanalog.K2PO) v(xdut.xanalog.K2NI)
+ v(xdut.xanalog.K2NO) v(xdut.xanalog.K1API) v(xdut.xanalog.K1APO) v(xdut.xanalog.K1ANI)
+ v(xdut.xanalog.K1ANO) v(xdut.xanalog.K1BPI) v(xdut.xanalog.K1BPO) v(xdut.xanalog.K1BNI)
+ v(xdut.xanalog.K1BNO) v(xdut.xanalog.PE0) v(xdut.xanalog.PE1) v(xdut.xanalog.PE2)
+ v(xdut.xanalog.PE3) v(xdut.xanalog.PE4) v(xdut.xanalog.PE5) v(xdut.xanalog.PE6)
+ v(xdut.xanalog.PG4) v(xdut.xanalog.PG2) v(xdut.xanalog.PG1) v(xdut.xanalog.PR2) v(xdut.xanalog.PD)
+ v(xdut.xanalog.NE0) v(xdut.xanalog.NE1) v(xdut.xanalog.NE2) v(xdut.xanalog.NE3)
+ v(xdut.xanalog.NE4) v(xdut.xanalog.NE5) v(xdut.xanalog.NE6) v(xdut.xanalog.NG4)
+ v(xdut.xanalog.NG2) v(xdut.xanalog.NG1) v(xdut.xanalog.NR2) v(xdut.xanalog.ND)
+ v(xdut.xanalog.xbecdac.PB8) v(xdut.xanalog.xbecdac.PB4) v(xdut.xanalog.xbecdac.PB2)
+ v(xdut.xanalog.xbecdac.PB1) v(xdut.xanalog.xbecdac.PBH) v(xdut.xanalog.xbecdac.NB8)
+ v(xdut.xanalog.xbecdac.NB4) v(xdut.xanalog.xbecdac.NB2) v(xdut.xanalog.xbecdac.NB1)
+ v(xdut.xanalog.xbecdac.NBH)
quit
.endc
.end
