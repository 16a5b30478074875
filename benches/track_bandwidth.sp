rodscope tracking bandwidth of the first track-and-hold
.include circuits/rodscope.spice

* supply and levels
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 50

* tone source ahead of the 200 ohm
Vsource source 0 dc 0.35 ac 1
Rsource source vin 200

* track phase held static
Vhigh high 0 {vdd}
Vlow low 0 0

* sampler in track loaded by the follower and the second track-and-hold
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Xcore vin vcal low high high low high low high vhold y ybuf ibias_sf ibias_sf_gate vdd 0 sampler_core
Xfollower_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Xhold ybuf hold low high vdd 0 output_sampler
Camp hold 0 30f
Ramp_bias ibias_amp 0 1
Rdac_bias ibias_dac 0 1
Rcmp_bias ibias_cmp 0 1

* second copy for the switch resistance, with a test current through the hold switch
Vrin rin 0 dc 0.35
Vrhold rhold 0 dc 0.355
* The copy's follower is left unpowered, its output on ground.
Xresistance rin vcal low high high low low high low rhold ry low high high vdd 0 sampler_core
Cry ry 0 30f

.control
set num_threads=1
save v(xcore.x) v(y) v(xresistance.x) v(rin) i(vrhold)
let low_r = 1e9
let high_r = 0

* sweep the input level
foreach millivolts 150 250 350 450 550
  let level = $millivolts / 1000
  alter vsource dc = level
  alter vrin dc = level
  let pushed = level + 0.005
  alter vrhold dc = pushed
  op
  let resistance = (v(xresistance.x) - v(rin)) / (-i(vrhold))
  echo "resistance_ohm_$millivolts = $&resistance"
  if resistance < low_r
    let low_r = resistance
  end
  if resistance > high_r
    let high_r = resistance
  end
  ac dec 40 1meg 20g
  let difference = v(xcore.x) - v(y)
  write track_$millivolts difference
end

let change = high_r - low_r
echo "resistance_change_ohm = $&change"
.endc
.end
