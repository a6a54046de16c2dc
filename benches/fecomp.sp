fe_comp input-referred offset by bisection

* SUPPLY AND STROBE
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk_source 0 pulse({vdd} 0 1n 150p 150p 4.85n 10n)
rclk clk_source clk 50

* INPUT AT THE TOP-PLATE COMMON MODE
* The top plates are about 2.4 pF each. The 1 kohm feed sets the DC level and leaves the kickback
* to the capacitors during the decision, as on the floating plates.
vcm mid 0 1.25
vhalfp pos mid 0
vhalfn mid neg 0
rinp pos inp 1k
rinn neg inn 1k
cinp inp 0 2.4p
cinn inn 0 2.4p

xcomp vdd 0 inp inn clk en out fe_comp
cload out 0 5f

.control
option num_threads=1

* One strobe at 1 ns, OUT read 4 ns later. The bracket is +-40 mV and ten halvings leave a step
* of 0.08 mV, so the midpoint is within 0.04 mV of the trip point.
* The time step stays at its 10 ps default. With 50 ps a sample's trip point moved by 0.6 mV.
save out vdd
let low = -40m
let high = 40m
let valid = 1
let step = 0
while step < 12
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

* The trip point, as INP - INN, is the signed offset. A sample outside the bracket prints nothing.
if valid = 1
  let offset_mv = 1e3*(low + high)/2
  print offset_mv
else
  echo fe_comp does not trip inside +-40 mV
end
.endc

.end
