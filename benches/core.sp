Coupling path of the front-end core alone
* The pair that holds vd in a frame must step the top plates as far as 32 or 16 sampling units
* whose bottom plates move by vd.

.param vref=1.2
.param vd=0.2
.param vcm=0.6
.param vbe={vdd - 0.45}

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src VREF 10
cref VREF 0 10n
vmid mid_src 0 {vcm}
rmid mid_src MID 10

* BACK-END LEVELS
* K2 holds vd in frame 1 and nothing after. K1a holds vd from frame 2. K1b is charged in frame 1
* and held until frame 3.
vk2p k2p_src 0 pwl(0 {vbe + vd/2} 99n {vbe + vd/2} 99.15n {vbe})
vk2n k2n_src 0 pwl(0 {vbe - vd/2} 99n {vbe - vd/2} 99.15n {vbe})
vk1ap k1ap_src 0 pwl(0 {vbe} 99n {vbe} 99.15n {vbe + vd/2})
vk1an k1an_src 0 pwl(0 {vbe} 99n {vbe} 99.15n {vbe - vd/2})
vk1bp k1bp_src 0 {vbe + vd/2}
vk1bn k1bn_src 0 {vbe - vd/2}
rk2p k2p_src BEK2P 50
rk2n k2n_src BEK2N 50
rk1ap k1ap_src BEK1AP 50
rk1an k1an_src BEK1AN 50
rk1bp k1bp_src BEK1BP 50
rk1bn k1bn_src BEK1BN 50

* BOTTOM PLATES
* e0 to e3 are the 32 reference units of K2 (frame 1), e4 and e5 the 16 of K1 (frames 2 and 3).
vref32p r32p_src 0 pwl(0 {vcm} 86.5n {vcm} 86.65n {vcm + vd/2} 99n {vcm + vd/2} 99.15n {vcm})
vref32n r32n_src 0 pwl(0 {vcm} 86.5n {vcm} 86.65n {vcm - vd/2} 99n {vcm - vd/2} 99.15n {vcm})
vref16p r16p_src 0 pwl(0 {vcm} 186.5n {vcm} 186.65n {vcm + vd/2} 199n {vcm + vd/2} 199.15n {vcm} 286.5n {vcm} 286.65n {vcm + vd/2})
vref16n r16n_src 0 pwl(0 {vcm} 186.5n {vcm} 186.65n {vcm - vd/2} 199n {vcm - vd/2} 199.15n {vcm} 286.5n {vcm} 286.65n {vcm - vd/2})
r32p r32p_src R32P 10
r32n r32n_src R32N 10
r16p r16p_src R16P 10
r16n r16n_src R16N 10
rpe0 R32P PE0 20
rpe1 R32P PE1 20
rpe2 R32P PE2 20
rpe3 R32P PE3 20
rne0 R32N NE0 20
rne1 R32N NE1 20
rne2 R32N NE2 20
rne3 R32N NE3 20
rpe4 R16P PE4 20
rpe5 R16P PE5 20
rne4 R16N NE4 20
rne5 R16N NE5 20
rpe6 MID PE6 20
rne6 MID NE6 20
rpg4 MID PG4 20
rng4 MID NG4 20
rpg2 MID PG2 20
rng2 MID NG2 20
rpg1 MID PG1 20
rng1 MID NG1 20
rpr2 MID PR2 20
rnr2 MID NR2 20
rpd MID PD 20
rnd MID ND 20

* CONTROLS
* Frames start at 0, 100 and 200 ns: back-end charge until 40 ns, pairs joined at 41 ns, sampling
* at 50 ns, outer plates shorted at 56 ns, reference step at 86.5 ns, reset at 99 ns. The small
* outer-plate switches need the long charge and settling times at ss_cold.
vtop TOP 0 pwl(0 {vdd} 50n {vdd} 50.15n 0 99n 0 99.15n {vdd} 150n {vdd} 150.15n 0 199n 0 199.15n {vdd} 250n {vdd} 250.15n 0)
vbek2 BEK2 0 pwl(0 {vdd} 40n {vdd} 40.15n 0 100n 0 100.15n {vdd} 140n {vdd} 140.15n 0 200n 0 200.15n {vdd} 240n {vdd} 240.15n 0)
vbek1a BEK1A 0 pwl(0 {vdd} 40n {vdd} 40.15n 0 100n 0 100.15n {vdd} 140n {vdd} 140.15n 0)
vbek1b BEK1B 0 pwl(0 {vdd} 40n {vdd} 40.15n 0)
vfek2 FEK2 0 pwl(0 0 41n 0 41.15n {vdd} 99n {vdd} 99.15n 0 141n 0 141.15n {vdd} 199n {vdd} 199.15n 0 241n 0 241.15n {vdd})
vfek1a FEK1A 0 pwl(0 0 41n 0 41.15n {vdd} 99n {vdd} 99.15n 0 141n 0 141.15n {vdd} 199n {vdd} 199.15n 0)
vfek1b FEK1B 0 pwl(0 0 241n 0 241.15n {vdd})
vshk2 SHK2 0 pwl(0 0 56n 0 56.15n {vdd} 99n {vdd} 99.15n 0 156n 0 156.15n {vdd} 199n {vdd} 199.15n 0 256n 0 256.15n {vdd})
vshk1a SHK1A 0 pwl(0 0 56n 0 56.15n {vdd} 99n {vdd} 99.15n 0 156n 0 156.15n {vdd} 199n {vdd} 199.15n 0)
vshk1b SHK1B 0 pwl(0 0 256n 0 256.15n {vdd})
einv_top TOPB 0 vdd TOP 1
einv_bek2 BEK2B 0 vdd BEK2 1
einv_bek1a BEK1AB 0 vdd BEK1A 1
einv_bek1b BEK1BB 0 vdd BEK1B 1
einv_fek2 FEK2B 0 vdd FEK2 1
einv_fek1a FEK1AB 0 vdd FEK1A 1
einv_fek1b FEK1BB 0 vdd FEK1B 1
einv_shk2 SHK2B 0 vdd SHK2 1
einv_shk1a SHK1AB 0 vdd SHK1A 1
einv_shk1b SHK1BB 0 vdd SHK1B 1

* BENCH SWITCHES
.subckt bench_switch a b on off vdd
xn a on b 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a off b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bench_switch

* The outer plates float while a pair sits on the top plates, so their switches are small. Every
* fF on an outer plate takes its share of the injection, and the bench should add little of its own.
.subckt bench_switch_outer a b on off vdd
xn a on b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a off b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_switch_outer

* top plates held at VREF until the sampling instant
xtopp TP VREF TOP TOPB vdd bench_switch
xtopn TN VREF TOP TOPB vdd bench_switch

* pairs on the back-end levels, outer plates at VREF
xbek2p K2PI BEK2P BEK2 BEK2B vdd bench_switch
xbek2n K2NI BEK2N BEK2 BEK2B vdd bench_switch
xbek2po K2PO VREF BEK2 BEK2B vdd bench_switch_outer
xbek2no K2NO VREF BEK2 BEK2B vdd bench_switch_outer
xbek1ap K1API BEK1AP BEK1A BEK1AB vdd bench_switch
xbek1an K1ANI BEK1AN BEK1A BEK1AB vdd bench_switch
xbek1apo K1APO VREF BEK1A BEK1AB vdd bench_switch_outer
xbek1ano K1ANO VREF BEK1A BEK1AB vdd bench_switch_outer
xbek1bp K1BPI BEK1BP BEK1B BEK1BB vdd bench_switch
xbek1bn K1BNI BEK1BN BEK1B BEK1BB vdd bench_switch
xbek1bpo K1BPO VREF BEK1B BEK1BB vdd bench_switch_outer
xbek1bno K1BNO VREF BEK1B BEK1BB vdd bench_switch_outer

* pairs on the front-end top plates, K2 straight and K1 crossed
xfek2p K2PI TP FEK2 FEK2B vdd bench_switch
xfek2n K2NI TN FEK2 FEK2B vdd bench_switch
xfek1ap K1API TN FEK1A FEK1AB vdd bench_switch
xfek1an K1ANI TP FEK1A FEK1AB vdd bench_switch
xfek1bp K1BPI TN FEK1B FEK1BB vdd bench_switch
xfek1bn K1BNI TP FEK1B FEK1BB vdd bench_switch

* outer-plate shorts
xshk2 K2PO K2NO SHK2 SHK2B vdd bench_switch_outer
xshk1a K1APO K1ANO SHK1A SHK1AB vdd bench_switch_outer
xshk1b K1BPO K1BNO SHK1B SHK1BB vdd bench_switch_outer

* CORE
xcore TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PR2 PD NE0 NE1 NE2 NE3 NE4 NE5 NE6 NG4 NG2 NG1 NR2 ND
+ K2PI K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO 0 fe_core

.tran 0.05n 300n

* STEPS ON THE TOP PLATES
.meas tran held_k2 avg par('v(TP)-v(TN)') from=53n to=55.5n
.meas tran shorted_k2 avg par('v(TP)-v(TN)') from=84n to=86n
.meas tran stepped_k2 avg par('v(TP)-v(TN)') from=96n to=98n
.meas tran held_k1a avg par('v(TP)-v(TN)') from=153n to=155.5n
.meas tran shorted_k1a avg par('v(TP)-v(TN)') from=184n to=186n
.meas tran stepped_k1a avg par('v(TP)-v(TN)') from=196n to=198n
.meas tran held_k1b avg par('v(TP)-v(TN)') from=253n to=255.5n
.meas tran shorted_k1b avg par('v(TP)-v(TN)') from=284n to=286n
.meas tran stepped_k1b avg par('v(TP)-v(TN)') from=296n to=298n

* RATIOS
* A crossed pair steps the plates the other way, so its ratio takes the sign off. A pair that
* lands on the wrong side reads -1.
.meas tran k2_ratio param='(shorted_k2 - held_k2)/(stepped_k2 - shorted_k2)'
.meas tran k1a_ratio param='-(shorted_k1a - held_k1a)/(stepped_k1a - shorted_k1a)'
.meas tran k1b_ratio param='-(shorted_k1b - held_k1b)/(stepped_k1b - shorted_k1b)'
.meas tran coupling_err_pct param='100*max(abs(k2_ratio - 1), max(abs(k1a_ratio - 1), abs(k1b_ratio - 1)))'
.end
