be_comp input-referred offset by bisection

* SUPPLY AND STROBE
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_source 0 pulse({vdd} 0 1n 150p 150p 4.85n 10n)
rclk clk_source clk 50

* INPUT AT THE BE TOP-PLATE COMMON MODE
* The BE top plates sit 0.3 to 0.6 V below VDD after integration, about 1.2 pF each.
vcm mid 0 {vdd-0.45}
vhalfp pos mid 0
vhalfn mid neg 0
rinp pos inp 1k
rinn neg inn 1k
cinp inp 0 1.2p
cinn inn 0 1.2p

xcomp vdd 0 inp inn clk en out be_comp
cload out 0 5f

.control
option num_threads=1

* One strobe at 1 ns, OUT read 4 ns later. The bracket is +-60 mV, six times the sigma that the
* back end allows, and eleven halvings leave the midpoint within 0.03 mV of the trip point.
save out vdd
let low = -60m
let high = 60m
let valid = 1
let step = 0
while step < 13
  if step = 0
    let trial = low
  else
    if step = 1
      let trial = high
    else
      let trial = (low + high)/2
    end
  end
  let half = trial/2
  alter vhalfp dc = $&half
  alter vhalfn dc = $&half
  tran 10p 5n
  let last = length(v(out)) - 1
  let decision = v(out)[last] gt 0.5*v(vdd)[last]
  if step = 0
    if decision = 1
      let valid = 0
    end
  else
    if step = 1
      if decision = 0
        let valid = 0
      end
    else
      if decision = 1
        let high = trial
      else
        let low = trial
      end
    end
  end
  destroy all
  let step = step + 1
end

if valid = 1
  let offset_mv = 1e3*(low + high)/2
  print offset_mv
else
  echo be_comp does not trip inside +-60 mV
end
.endc

.end
