Front-end element and group weights against the sampled input

* The weights are capacitor ratios, so every bottom plate is driven by its own source and the
* top plates are read in an AC analysis at 1 MHz. The 1 Gohm leaks only set the operating point.
* A weight is 64 times the differential top-plate response of one group over that of the 64 units
* that sample the input (seven elements, g4, g2, g1 and the dummy), so a nominal element reads 8.

.param vref=1.2

* ARRAY AND TOP-PLATE LOADS
xcore TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PR2 PD NE0 NE1 NE2 NE3 NE4 NE5 NE6 NG4 NG2 NG1 NR2 ND
+ TP K2O TN K2O TN K1AO TP K1AO K1BPI K1BPO K1BNI K1BNO 0 fe_core
rleak_p TP top_bias 1G
rleak_n TN top_bias 1G
rleak_k2 K2O top_bias 1G
rleak_k1a K1AO top_bias 1G
rleak_k1bpi K1BPI top_bias 1G
rleak_k1bpo K1BPO top_bias 1G
rleak_k1bni K1BNI top_bias 1G
rleak_k1bno K1BNO top_bias 1G
vtop top_bias 0 {vref}

* BOTTOM PLATES
vpe0 PE0 0 dc 0.6 ac 0
vpe1 PE1 0 dc 0.6 ac 0
vpe2 PE2 0 dc 0.6 ac 0
vpe3 PE3 0 dc 0.6 ac 0
vpe4 PE4 0 dc 0.6 ac 0
vpe5 PE5 0 dc 0.6 ac 0
vpe6 PE6 0 dc 0.6 ac 0
vpg4 PG4 0 dc 0.6 ac 0
vpg2 PG2 0 dc 0.6 ac 0
vpg1 PG1 0 dc 0.6 ac 0
vpr2 PR2 0 dc 0.6 ac 0
vpd PD 0 dc 0.6 ac 0
vne0 NE0 0 dc 0.6 ac 0
vne1 NE1 0 dc 0.6 ac 0
vne2 NE2 0 dc 0.6 ac 0
vne3 NE3 0 dc 0.6 ac 0
vne4 NE4 0 dc 0.6 ac 0
vne5 NE5 0 dc 0.6 ac 0
vne6 NE6 0 dc 0.6 ac 0
vng4 NG4 0 dc 0.6 ac 0
vng2 NG2 0 dc 0.6 ac 0
vng1 NG1 0 dc 0.6 ac 0
vnr2 NR2 0 dc 0.6 ac 0
vnd ND 0 dc 0.6 ac 0

.control
option num_threads=1
let groups = 12
let response = vector(groups)
let index = 0

* One group at a time, its p side up and its n side down
foreach group e0 e1 e2 e3 e4 e5 e6 g4 g2 g1 r2 d
  alter vp$group acmag = 0.5
  alter vn$group acmag = -0.5
  ac lin 1 1meg 1meg
  let response[index] = mean(real(v(TP) - v(TN)))
  destroy all
  alter vp$group acmag = 0
  alter vn$group acmag = 0
  let index = index + 1
end

* Units that sample the input: every group but r2
let sampled = 0
let index = 0
while index < groups
  if index ne 10
    let sampled = sampled + response[index]
  end
  let index = index + 1
end
let w = 64*response/sampled

let w_e0 = w[0]
let w_e1 = w[1]
let w_e2 = w[2]
let w_e3 = w[3]
let w_e4 = w[4]
let w_e5 = w[5]
let w_e6 = w[6]
let w_g4 = w[7]
let w_g2 = w[8]
let w_g1 = w[9]
let w_r2 = w[10]
let w_d = w[11]
print w_e0 w_e1 w_e2 w_e3 w_e4 w_e5 w_e6 w_g4 w_g2 w_g1 w_r2 w_d

* WORST DEVIATION
* Each deviation from the nominal weight is divided by the square root of the nominal, which is
* how a sum of independent units spreads, so one limit serves elements and groups alike. The
* dummy never switches during the search and is left out.
let nominal = vector(11)
let nominal[0] = 8
let nominal[1] = 8
let nominal[2] = 8
let nominal[3] = 8
let nominal[4] = 8
let nominal[5] = 8
let nominal[6] = 8
let nominal[7] = 4
let nominal[8] = 2
let nominal[9] = 1
let nominal[10] = 2
let switched = w[0,10]
let worst_spread = vecmax(abs(switched - nominal)/sqrt(nominal))
print worst_spread
.endc
.end
