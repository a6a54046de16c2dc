* Supplies, clock, reset and trim of the whole converter. Reset is held for two clock periods, so
* the first rising edge after it, at 25 ns, starts conversion 0. The deck adds the input sources
* inp_src and inn_src and its analysis.
.include ../top/tinshade.spice
.include ../rtl/ctrl_cosim.spice

.param vref=1.2
vdd VDD 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src VREF 10
cref VREF 0 10n
rinp inp_src VINP 100
rinn inn_src VINN 100
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
rclk clk_src CLK 50
vrst RST_N 0 pwl(0 0 22n 0 22.15n {vdd})

* untrimmed, 10000
vtrim4 TRIM4 0 {vdd}
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

xdut VDD 0 VREF VINP VINN CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID tinshade
