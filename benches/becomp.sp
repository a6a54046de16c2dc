Comparator figures: offset, delay, kickback, power and noise estimate

* SUPPLIES AND CLOCK
* Each comparator has its own supply source, so that its current can be read alone.
vsupply_fe vdd_fe 0 {vdd}
vsupply_be vdd_be 0 {vdd}
vsupply_noise vdd_noise 0 {vdd}
ven en 0 {vdd}
vclk clk_source 0 pulse({vdd} 0 1n 150p 150p 4.85n 10n)
rclk clk_source clk 50

* LEVELS
* trip and step are set from the control section. The plates settle to their level through
* 100 Gohm, so they float during every run, as the top plates do.
.param fe_cm=1.25
.param be_cm={vdd-0.45}
vfe_trip fe_trip 0 0
vbe_trip be_trip 0 0
vfe_step fe_step 0 0
vbe_step be_step 0 0
bfe_level_p fe_level_p 0 v = fe_cm + 0.5*(v(fe_trip) - v(fe_step))
bfe_level_n fe_level_n 0 v = fe_cm - 0.5*(v(fe_trip) - v(fe_step))
bbe_level_p be_level_p 0 v = be_cm + 0.5*(v(be_trip) - v(be_step))
bbe_level_n be_level_n 0 v = be_cm - 0.5*(v(be_trip) - v(be_step))
vtoggle toggle 0 pulse(0 1 17n 150p 150p 9.85n 20n)

* FRONT END, 2.4 PF TOP PLATES
* The bottom plates move by 1.05 steps a side 1 ns after the rising edges at 16 and 26 ns. The
* strobes at 1 and 11 ns see trip - step, at 21 ns about trip + step and at 31 ns trip - step.
rfe_level_p fe_level_p fe_p 100G
rfe_level_n fe_level_n fe_n 100G
cfe_plate_p fe_p fe_bottom_p 2.4p
cfe_plate_n fe_n fe_bottom_n 2.4p
bfe_drive_p fe_drive_p 0 v = 1.05*v(fe_step)*v(toggle)
bfe_drive_n fe_drive_n 0 v = -1.05*v(fe_step)*v(toggle)
rfe_bottom_p fe_drive_p fe_bottom_p 100
rfe_bottom_n fe_drive_n fe_bottom_n 100
xfe vdd_fe 0 fe_p fe_n clk en fe_out fe_comp
cfe_out fe_out 0 5f

* BACK END, 1.2 PF TOP PLATES
rbe_level_p be_level_p be_p 100G
rbe_level_n be_level_n be_n 100G
cbe_plate_p be_p be_bottom_p 1.2p
cbe_plate_n be_n be_bottom_n 1.2p
bbe_drive_p be_drive_p 0 v = 1.05*v(be_step)*v(toggle)
bbe_drive_n be_drive_n 0 v = -1.05*v(be_step)*v(toggle)
rbe_bottom_p be_drive_p be_bottom_p 100
rbe_bottom_n be_drive_n be_bottom_n 100
xbe vdd_be 0 be_p be_n clk en be_out be_comp
cbe_out be_out 0 5f

* NOISE COPIES
* Each copy is held in evaluation with its pair drains at 0.75 VDD and its latch nodes at VDD,
* the state of the first integration phase. The output is the difference of the drain currents.
vnoise_clk clk_low 0 0
vfe_noise_cm fe_noise_mid 0 {fe_cm}
vfe_noise_in fe_noise_p fe_noise_mid dc 0 ac 1
rfe_noise_in fe_noise_mid fe_noise_n 1
xfe_noise vdd_noise 0 fe_noise_p fe_noise_n clk_low en fe_noise_out fe_comp
vbe_noise_cm be_noise_mid 0 {be_cm}
vbe_noise_in be_noise_p be_noise_mid dc 0 ac 1
rbe_noise_in be_noise_mid be_noise_n 1
xbe_noise vdd_noise 0 be_noise_p be_noise_n clk_low en be_noise_out be_comp
vhold hold 0 {0.75*vdd}
vfe_hold_p hold xfe_noise.drain_p 0
vfe_hold_n hold xfe_noise.drain_n 0
vfe_hold_lp vdd_noise xfe_noise.latch_p 0
vfe_hold_ln vdd_noise xfe_noise.latch_n 0
vbe_hold_p hold xbe_noise.drain_p 0
vbe_hold_n hold xbe_noise.drain_n 0
vbe_hold_lp vdd_noise xbe_noise.latch_p 0
vbe_hold_ln vdd_noise xbe_noise.latch_n 0
hfe_sense_p fe_sense_p 0 vfe_hold_p 1k
hfe_sense_n fe_sense_n 0 vfe_hold_n 1k
hbe_sense_p be_sense_p 0 vbe_hold_p 1k
hbe_sense_n be_sense_n 0 vbe_hold_n 1k

.control
option num_threads=1
define total(values) mean(values)*length(values)
let half = 0
let dt = 2p
let fe_step = 1m
let be_step = 2m

* Results are declared ahead of the first run, so that destroy leaves them.
let fe_trip = 0
let be_trip = 0
let edge_fe = vector(2)
let edge_be = vector(2)
let resolved = 1
let integration_fe = 0
let integration_be = 0
let fe_kickback_mv = 0
let be_kickback_mv = 0
let fe_kickback_peak_mv = 0
let be_kickback_peak_mv = 0
let fe_kickback_cm_mv = 0
let be_kickback_cm_mv = 0
let fe_power_uw = 0
let be_power_uw = 0
let fe_noise_mv = 0
let be_noise_mv = 0

* OFFSET BISECTION
* Both comparators are searched in the same runs. One strobe at 1 ns, outputs read at 5 ns.
let fe_low = -40m
let fe_high = 40m
let be_low = -60m
let be_high = 60m
let valid = 1
let step = 0
save fe_out be_out vdd_fe
while step < 12
  if step = 0
    let fe_trial = fe_low
    let be_trial = be_low
  else
    if step = 1
      let fe_trial = fe_high
      let be_trial = be_high
    else
      let fe_trial = (fe_low + fe_high)/2
      let be_trial = (be_low + be_high)/2
    end
  end
  alter vfe_trip dc = $&fe_trial
  alter vbe_trip dc = $&be_trial
  tran 10p 5n
  let last = length(fe_out) - 1
  let fe_decision = fe_out[last] gt 0.5*vdd_fe[last]
  let be_decision = be_out[last] gt 0.5*vdd_fe[last]
  if step = 0
    if fe_decision = 1
      let valid = 0
    end
    if be_decision = 1
      let valid = 0
    end
  else
    if step = 1
      if fe_decision = 0
        let valid = 0
      end
      if be_decision = 0
        let valid = 0
      end
    else
      if fe_decision = 1
        let fe_high = fe_trial
      else
        let fe_low = fe_trial
      end
      if be_decision = 1
        let be_high = be_trial
      else
        let be_low = be_trial
      end
    end
  end
  destroy all
  let step = step + 1
end
let fe_trip = (fe_low + fe_high)/2
let be_trip = (be_low + be_high)/2

* STROBE SEQUENCE AROUND THE TRIP POINTS
alter vfe_trip dc = $&fe_trip
alter vbe_trip dc = $&be_trip
alter vfe_step dc = $&fe_step
alter vbe_step dc = $&be_step
save clk vdd_fe fe_out be_out fe_p fe_n be_p be_n xfe.strobe xfe.drain_p xfe.drain_n xbe.strobe xbe.drain_p xbe.drain_n vsupply_fe#branch vsupply_be#branch
tran 2p 41n 0 50p
linearize
let half = 0.5*vdd_fe[0]

* A crossing time is the window start plus the time spent on the starting side of the level.
* Strobes 3 and 4 give the rising and the falling output.
let k = 0
while k < 2
  let first = (20.5n + 10n*k)/dt
  let final = (25.5n + 10n*k)/dt
  let window_clk = clk[first,final] - half
  let t_clk = 20.5n + 10n*k + dt*total(window_clk*window_clk[0] gt 0)
  let window_out = fe_out[first,final] - half
  let edge_fe[k] = 20.5n + 10n*k + dt*total(window_out*window_out[0] gt 0) - t_clk
  if window_out[0]*window_out[length(window_out) - 1] gt 0
    let resolved = 0
  end
  let window_out = be_out[first,final] - half
  let edge_be[k] = 20.5n + 10n*k + dt*total(window_out*window_out[0] gt 0) - t_clk
  if window_out[0]*window_out[length(window_out) - 1] gt 0
    let resolved = 0
  end
  let k = k + 1
end

* First integration phase of strobe 3, from the strobe crossing VDD/2 to the drains crossing it
let first = 20.5n/dt
let final = 23n/dt
let window = v(xfe.strobe)[first,final] - half
let t_strobe = dt*total(window*window[0] gt 0)
let window = 0.5*(v(xfe.drain_p)[first,final] + v(xfe.drain_n)[first,final]) - half
let integration_fe = dt*total(window*window[0] gt 0) - t_strobe
let window = v(xbe.strobe)[first,final] - half
let t_strobe = dt*total(window*window[0] gt 0)
let window = 0.5*(v(xbe.drain_p)[first,final] + v(xbe.drain_n)[first,final]) - half
let integration_be = dt*total(window*window[0] gt 0) - t_strobe

* Kickback: plate difference and common mode just before strobe 2 against just before strobe 1,
* and the largest excursion of the difference in between
let before = 0.9n/dt
let after = 10.9n/dt
let fe_difference = fe_p - fe_n
let be_difference = be_p - be_n
let fe_kickback_mv = 1e3*(fe_difference[after] - fe_difference[before])
let be_kickback_mv = 1e3*(be_difference[after] - be_difference[before])
let fe_kickback_peak_mv = 1e3*(vecmax(abs(fe_difference[before,after] - fe_difference[before])))
let be_kickback_peak_mv = 1e3*(vecmax(abs(be_difference[before,after] - be_difference[before])))
let fe_kickback_cm_mv = 0.5e3*(fe_p[after] + fe_n[after] - fe_p[before] - fe_n[before])
let be_kickback_cm_mv = 0.5e3*(be_p[after] + be_n[after] - be_p[before] - be_n[before])

* Energy of strobes 2 to 4 with their resets. The output latch flips on two of them. The front
* end strobes 7 times a conversion and the back end 5 times, at 5 MS/s.
let first = 8n/dt
let final = 38n/dt
let fe_energy = -vdd_fe[0]*dt*total(vsupply_fe#branch[first,final])/3
let be_energy = -vdd_fe[0]*dt*total(vsupply_be#branch[first,final])/3
let fe_power_uw = 1e6*fe_energy*7*5e6
let be_power_uw = 1e6*be_energy*5*5e6
destroy all
delete all

* NOISE ESTIMATE
* Input-referred density of the pair in its integration state, weighted by the window of the
* measured integration time, sinc(pi f T)^2, and integrated from 1 kHz.
noise v(fe_sense_p, fe_sense_n) vfe_noise_in dec 50 1k 100G
setplot previous
let f = frequency
let density = inoise_spectrum*inoise_spectrum
let x = pi*f*integration_fe
let weighted = density*(sin(x)/x)*(sin(x)/x)
let n = length(f)
let fe_noise_mv = 1e3*sqrt(total(0.5*(weighted[1,n-1] + weighted[0,n-2])*(f[1,n-1] - f[0,n-2])))
destroy all
noise v(be_sense_p, be_sense_n) vbe_noise_in dec 50 1k 100G
setplot previous
let f = frequency
let density = inoise_spectrum*inoise_spectrum
let x = pi*f*integration_be
let weighted = density*(sin(x)/x)*(sin(x)/x)
let n = length(f)
let be_noise_mv = 1e3*sqrt(total(0.5*(weighted[1,n-1] + weighted[0,n-2])*(f[1,n-1] - f[0,n-2])))

* FIGURES
* A bracket that does not hold a trip point, or an output that does not change, prints nothing.
if valid = 1
  let fe_offset_mv = 1e3*fe_trip
  let be_offset_mv = 1e3*be_trip
  print fe_offset_mv
  print be_offset_mv
end
if resolved = 1
  let fe_delay_ns = 1e9*vecmax(edge_fe)
  let be_delay_ns = 1e9*vecmax(edge_be)
  print fe_delay_ns
  print be_delay_ns
end
let fe_integration_ps = 1e12*integration_fe
let be_integration_ps = 1e12*integration_be
print fe_kickback_mv
print be_kickback_mv
print fe_kickback_peak_mv
print be_kickback_peak_mv
print fe_kickback_cm_mv
print be_kickback_cm_mv
print fe_power_uw
print be_power_uw
print fe_integration_ps
print be_integration_ps
print fe_noise_mv
print be_noise_mv
.endc

.end
