Analog supply power at 5 MS/s
* A -1 dBFS sine at 5/24 of the sample rate, VDD and VREF averaged over the last 16 of 24 conversions.

.param amplitude={1.2*pow(10,-0.05)}
.param fin={5e6*5/24}
.include converter.inc
vinp inp_src 0 sin(0.6 {amplitude/2} {fin})
vinn inn_src 0 sin(0.6 {-amplitude/2} {fin})

.save v(VDD) i(vdd) v(vref_src) i(vrefs)
.control
tran 0.5n 4825n
wrdata power_supplies.txt v(VDD) i(vdd) v(vref_src) i(vrefs)
quit
.endc
.end
