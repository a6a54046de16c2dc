Whole converter with a DC input at another input common mode

.param vin=0.013
.param vcm_in=0.6
.include converter.inc
vinp inp_src 0 {vcm_in + vin/2}
vinn inn_src 0 {vcm_in - vin/2}

.save v(DVALID) v(DOUT10) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)

.control
tran 0.5n 4825n
wrdata dc_codes.txt v(DVALID) v(DOUT10) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
quit
.endc
.end
