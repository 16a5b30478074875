rodscope pedestal of the first track-and-hold over the input range
.include circuits/rodscope.spice

* supply and levels
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 50
Vsource source 0 dc 0.35
Rsource source vin 200

* sample clock with real edges
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Cclock clk 0 5f

* signal selected
Vselect cal_sel 0 0
Vselect_b cal_sel_b 0 {vdd}

* sampler with its clock generator, reference and loads
Xclocks clk phi1 phi1_b phi1e phi2 phi2_b phi2e phi2e_b vdd 0 clock_generator
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Xcore vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold y ybuf ibias_sf ibias_sf_gate vdd 0 sampler_core
Xfollower_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Xhold ybuf hold phi2e phi2e_b vdd 0 output_sampler
Camp hold 0 30f
Ramp_bias ibias_amp 0 1
Rdac_bias ibias_dac 0 1
Rcmp_bias ibias_cmp 0 1

.control
set num_threads=1
save v(y) v(vhold) v(ybuf) v(hold) v(phi1e) v(phi2) v(phi2e)
let levels = vector(9) * 0.05 + 0.15
let held = vector(9)
let lowest = vector(9)

* step the input over nine dc levels; the held plate is read 0.5 ns before
* phi2e falls, ahead of the gate's kick through the follower onto y, and
* against vhold at the same instant, because vhold's own movement with the
* level is the separate vhold term of the budget (vhold_ripple.sp)
let index = 0
while index < 9
  let level = levels[index]
  alter vsource dc = level
  tran 5p 61n 0 20p
  meas tran sample_time when v(phi2e)=0.9 fall=5
  meas tran open_time when v(phi1e)=0.9 fall=6
  meas tran hold_time when v(phi2)=0.9 rise=6
  let read_time = sample_time - 0.5n
  meas tran held_y find v(y) at=read_time
  meas tran held_vhold find v(vhold) at=read_time
  meas tran held_ybuf find v(ybuf) at=read_time
  meas tran lowest_y min v(y) from=open_time to=hold_time
  let held[index] = held_y - held_vhold
  let lowest[index] = lowest_y

  * read C2 0.5 ns after phi2e falls, once the gate's charge has landed; it
  * then stays within 0.1 mV until the next window (ff_hot)
  let closed_time = sample_time + 0.5n
  meas tran held_hold find v(hold) at=$&closed_time
  echo "level $&level y $&held_y vhold $&held_vhold ybuf $&held_ybuf hold $&held_hold lowest $&lowest_y"
  let index = index + 1
end

* report the end-point fit and the lowest plate voltage
let line = held[0] + (held[8] - held[0]) * (levels - levels[0]) / (levels[8] - levels[0])
let residual = held - line
let spread_mv = (vecmax(residual) - vecmin(residual)) * 1000
let y_lowest = vecmin(lowest)
echo "spread_mv = $&spread_mv"
echo "y_lowest_v = $&y_lowest"
.endc
.end
