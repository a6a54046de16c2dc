* Levels of the dc bench's whole-converter run over the last 16 of 24 conversions, for the rows
* k_outer_low and k_outer_headroom and the BE top-plate floor. tinshade.coupling.dc_deck includes
* this file in the deck that the dc and agree rows share.

.save v(xdut.xanalog.K2PO) v(xdut.xanalog.K2NO) v(xdut.xanalog.K1APO) v(xdut.xanalog.K1ANO)
.save v(xdut.xanalog.K1BPO) v(xdut.xanalog.K1BNO) v(xdut.xanalog.BP) v(xdut.xanalog.BN)

* BE TOP PLATES
.meas tran bp_low min v(xdut.xanalog.BP) from=1625n to=4825n
.meas tran bn_low min v(xdut.xanalog.BN) from=1625n to=4825n
.meas tran be_low_v param='min(bp_low,bn_low)'

* OUTER PLATES OF THE PAIRS
.meas tran k2p_low min v(xdut.xanalog.K2PO) from=1625n to=4825n
.meas tran k2n_low min v(xdut.xanalog.K2NO) from=1625n to=4825n
.meas tran k1ap_low min v(xdut.xanalog.K1APO) from=1625n to=4825n
.meas tran k1an_low min v(xdut.xanalog.K1ANO) from=1625n to=4825n
.meas tran k1bp_low min v(xdut.xanalog.K1BPO) from=1625n to=4825n
.meas tran k1bn_low min v(xdut.xanalog.K1BNO) from=1625n to=4825n
.meas tran k2p_high max v(xdut.xanalog.K2PO) from=1625n to=4825n
.meas tran k2n_high max v(xdut.xanalog.K2NO) from=1625n to=4825n
.meas tran k1ap_high max v(xdut.xanalog.K1APO) from=1625n to=4825n
.meas tran k1an_high max v(xdut.xanalog.K1ANO) from=1625n to=4825n
.meas tran k1bp_high max v(xdut.xanalog.K1BPO) from=1625n to=4825n
.meas tran k1bn_high max v(xdut.xanalog.K1BNO) from=1625n to=4825n
.meas tran kout_low_v param='min(min(min(k2p_low,k2n_low),min(k1ap_low,k1an_low)),min(k1bp_low,k1bn_low))'
.meas tran kout_headroom_v param='vdd-max(max(max(k2p_high,k2n_high),max(k1ap_high,k1an_high)),max(k1bp_high,k1bn_high))'
