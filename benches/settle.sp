Back-end settling before the store edge
* The stored error must sit within half a BE LSB of its held value long before k0.

.param vin=0.77
.include converter.inc
vinp inp_src 0 {0.6 + vin/2}
vinn inn_src 0 {0.6 - vin/2}

.save v(xdut.xanalog.BP) v(xdut.xanalog.BN) v(xdut.BMID_BH) v(xdut.KBE_K2)
.control
tran 0.5n 4825n
wrdata settle_be.txt v(xdut.xanalog.BP) v(xdut.xanalog.BN) v(xdut.BMID_BH) v(xdut.KBE_K2)
quit
.endc
.end
