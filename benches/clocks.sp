rodscope clock phases into the sampler loads

* Supplies, levels and bias
Vdd vdd 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 50
Vsource source 0 dc 0.35
Rsource source vin 200
* The calibration leg is selected: it is the narrower leg of the mux, and x
* must settle to the vcal pin in the track phase
Vselect cal_sel 0 {vdd}
Vselect_b cal_sel_b 0 0

* Sample clock through its source resistance
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Cclock clk 0 5f

* Clock generator on its own supply
Xclocks clk phi1 phi1_b phi1e phi2 phi2_b phi2e phi2e_b vdd_clock 0 clock_generator

* Signal path as the clock load
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Xcore vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold y ybuf ibias_sf ibias_sf_gate vdd 0 sampler_core
Xfollower_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Xhold ybuf hold phi2e phi2e_b vdd 0 output_sampler
Xamp hold inm out ibias_amp ibias_amp_sink vdd 0 output_amplifier
Xamp_filter ibias_amp ibias_amp_sink 0 0 gate_filter
Cout out 0 2p
Rdac_bias ibias_dac 0 1
Rcmp_bias ibias_cmp 0 1

* Clock wire loads of the top level
Cw_phi1 phi1 0 15f
Cw_phi1_b phi1_b 0 15f
Cw_phi1e phi1e 0 15f
Cw_phi2 phi2 0 15f
Cw_phi2_b phi2_b 0 15f
Cw_phi2e phi2e 0 12f
Cw_phi2e_b phi2e_b 0 12f

* Static copy for the time constant into C2
* The plate source sets ybuf, so the follower's output resistance is in the
* path as it is in the hold phase.
Vhigh high 0 {vdd}
Vlow low 0 0
Vplate plate 0 dc 0.4 ac 1
Xbias_tau vtarget vhold_tau ibias_sf_tau ibias_amp_tau ibias_dac_tau ibias_cmp_tau vdd 0 bias_reference
* The core's sampler is parked in hold with x on ground; only its follower works here.
Xcore_tau 0 0 0 vdd 0 0 0 vdd 0 0 plate ybuf_tau ibias_sf_tau ibias_sf_tau_gate vdd 0 sampler_core
Xfollower_tau_filter ibias_sf_tau ibias_sf_tau_gate vdd 0 gate_filter
Xhold_tau ybuf_tau hold_tau high low vdd 0 output_sampler
Xamp_tau hold_tau inm_tau out_tau ibias_amp_tau ibias_amp_tau_sink vdd 0 output_amplifier
Xamp_tau_filter ibias_amp_tau ibias_amp_tau_sink 0 0 gate_filter
Cout_tau out_tau 0 2p
Rdac_tau_bias ibias_dac_tau 0 1
Rcmp_tau_bias ibias_cmp_tau 0 1

.control
set num_threads=1
save vdd_clock clk phi1 phi1_b phi1e phi2 phi2_b phi2e phi2e_b i(vdd_clock) plate ybuf_tau hold_tau v(xcore.x) vcal
tran 5p 52n

* Set thresholds from the supply
let supply = v(vdd_clock)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* Anchor on the sampling edge after 30 ns
meas tran start when v(phi1e)=$&half fall=1 td=30n
let before = start - 3n
let later = start + 2n
let finish = start + 10n
meas tran phi1_fall when v(phi1)=$&half fall=1 td=$&start
meas tran phi1_b_rise when v(phi1_b)=$&half rise=1 td=$&before
meas tran phi2_rise when v(phi2)=$&half rise=1 td=$&before
meas tran phi2_b_fall when v(phi2_b)=$&half fall=1 td=$&before
meas tran phi2e_rise when v(phi2e)=$&half rise=1 td=$&start
meas tran phi2e_b_fall when v(phi2e_b)=$&half fall=1 td=$&start
meas tran phi2e_fall when v(phi2e)=$&half fall=1 td=$&later
meas tran phi2e_b_rise when v(phi2e_b)=$&half rise=1 td=$&later
meas tran phi2_fall when v(phi2)=$&half fall=1 td=$&later
meas tran phi2_b_rise when v(phi2_b)=$&half rise=1 td=$&later
meas tran phi1e_rise when v(phi1e)=$&half rise=1 td=$&later
meas tran phi1_rise when v(phi1)=$&half rise=1 td=$&later
meas tran next_start when v(phi1e)=$&half fall=1 td=$&later
meas tran next_phi1_fall when v(phi1)=$&half fall=1 td=$&later

* Measure 10 to 90 percent edges in the same period
meas tran phi1_tr trig v(phi1) val=$&low rise=1 td=$&later targ v(phi1) val=$&high rise=1 td=$&later
meas tran phi1_tf trig v(phi1) val=$&high fall=1 td=$&start targ v(phi1) val=$&low fall=1 td=$&start
meas tran phi1e_tr trig v(phi1e) val=$&low rise=1 td=$&later targ v(phi1e) val=$&high rise=1 td=$&later
meas tran phi1e_tf trig v(phi1e) val=$&high fall=1 td=$&before targ v(phi1e) val=$&low fall=1 td=$&before
meas tran phi2_tr trig v(phi2) val=$&low rise=1 td=$&before targ v(phi2) val=$&high rise=1 td=$&before
meas tran phi2_tf trig v(phi2) val=$&high fall=1 td=$&later targ v(phi2) val=$&low fall=1 td=$&later
meas tran phi2_b_tr trig v(phi2_b) val=$&low rise=1 td=$&later targ v(phi2_b) val=$&high rise=1 td=$&later
meas tran phi2_b_tf trig v(phi2_b) val=$&high fall=1 td=$&before targ v(phi2_b) val=$&low fall=1 td=$&before
meas tran phi2e_tr trig v(phi2e) val=$&low rise=1 td=$&start targ v(phi2e) val=$&high rise=1 td=$&start
meas tran phi2e_tf trig v(phi2e) val=$&high fall=1 td=$&later targ v(phi2e) val=$&low fall=1 td=$&later
meas tran phi2e_b_tr trig v(phi2e_b) val=$&low rise=1 td=$&later targ v(phi2e_b) val=$&high rise=1 td=$&later
meas tran phi2e_b_tf trig v(phi2e_b) val=$&high fall=1 td=$&start targ v(phi2e_b) val=$&low fall=1 td=$&start

* Calibration leg: x against the vcal pin 0.2 ns before phi1e's mid-point,
* two periods. The reading comes before the edge itself kicks y and x through
* C1, and x settles further until M2 opens, so the figure is an upper bound.
let settle_first = start - 0.2n
let settle_next = next_start - 0.2n
meas tran plate_first find v(xcore.x) at=$&settle_first
meas tran pin_first find v(vcal) at=$&settle_first
meas tran plate_next find v(xcore.x) at=$&settle_next
meas tran pin_next find v(vcal) at=$&settle_next
let cal_settle_mv = 1000*max(abs(plate_first - pin_first), abs(plate_next - pin_next))

* Average clock supply current over two periods
meas tran clock_current avg i(vdd_clock) from=30n to=50n

* Work out the budget lines
let period_ns = (next_start - start)*1e9
let phi1_high_ns = (next_phi1_fall - phi1_rise)*1e9
let early_ps = (phi1_fall - start)*1e12
let gap_track_ns = (min(phi2_rise, phi2_b_fall) - phi1_fall)*1e9
let gap_hold_ns = (phi1_rise - max(phi2_fall, phi2_b_rise))*1e9
let gap_ns = min(gap_track_ns, gap_hold_ns)
let phi2_high_ns = (phi2_fall - phi2_rise)*1e9
let phi2e_delay_ns = (phi2e_rise - phi2_rise)*1e9
let phi2e_b_delay_ns = (phi2e_b_fall - phi2_rise)*1e9
let phi2e_high_ns = (phi2e_fall - phi2e_rise)*1e9
let phi2e_early_ps = min(phi2_fall - phi2e_fall, phi2_fall - phi2e_b_rise)*1e12
let phi2e_b_early_ps = (phi2_b_rise - phi2e_b_rise)*1e12
let dummy_skew_ps = (phi1_b_rise - phi1_fall)*1e12
let phi2e_skew_ps = (phi2e_b_rise - phi2e_fall)*1e12
let phi2e_open_skew_ps = (phi2e_b_fall - phi2e_rise)*1e12
let edge_ps = max(max(max(phi1_tr, phi1_tf), max(phi1e_tr, phi1e_tf)), max(max(phi2_tr, phi2_tf), max(phi2_b_tr, phi2_b_tf)))
let edge_ps = max(edge_ps, max(max(phi2e_tr, phi2e_tf), max(phi2e_b_tr, phi2e_b_tf)))*1e12
let phi1e_fall_ps = phi1e_tf*1e12
let clock_power_uw = -clock_current*supply*1e6

echo "period_ns = $&period_ns"
echo "phi1_high_ns = $&phi1_high_ns"
echo "early_ps = $&early_ps"
echo "gap_track_ns = $&gap_track_ns"
echo "gap_hold_ns = $&gap_hold_ns"
echo "gap_ns = $&gap_ns"
echo "phi2_high_ns = $&phi2_high_ns"
echo "phi2e_delay_ns = $&phi2e_delay_ns"
echo "phi2e_b_delay_ns = $&phi2e_b_delay_ns"
echo "phi2e_high_ns = $&phi2e_high_ns"
let phi2e_rise_phase_ns = (phi2e_rise - 10n * floor(phi2e_rise / 10n)) * 1e9
echo "phi2e_rise_phase_ns = $&phi2e_rise_phase_ns"
echo "phi2e_early_ps = $&phi2e_early_ps"
echo "phi2e_b_early_ps = $&phi2e_b_early_ps"
echo "dummy_skew_ps = $&dummy_skew_ps"
echo "phi2e_skew_ps = $&phi2e_skew_ps"
echo "phi2e_open_skew_ps = $&phi2e_open_skew_ps"
echo "phi1e_fall_ps = $&phi1e_fall_ps"
echo "edge_ps = $&edge_ps"
echo "clock_power_uw = $&clock_power_uw"
echo "cal_settle_mv = $&cal_settle_mv"
set window = "$&phi2e_high_ns"

* Print the room on each edge against its row
let room_phi1e_early_ps = early_ps - 100
let room_phi2e_delay_ps = (phi2e_delay_ns - 1)*1000
let room_phi2e_early_ps = phi2e_early_ps - 100
let room_phi2e_high_ps = (phi2e_high_ns - 4)*1000
let room_gap_ps = (gap_ns - 0.3)*1000
let room_cal_settle_mv = 0.5 - cal_settle_mv
echo "room_phi1e_early_ps = $&room_phi1e_early_ps"
echo "room_phi2e_delay_ps = $&room_phi2e_delay_ps"
echo "room_phi2e_early_ps = $&room_phi2e_early_ps"
echo "room_phi2e_high_ps = $&room_phi2e_high_ps"
echo "room_gap_ps = $&room_gap_ps"
echo "room_cal_settle_mv = $&room_cal_settle_mv"

* Sweep the gate level over the amplifier window
* Two operating points bring ybuf to each level, then the -3 dB frequency of
* the plate-to-hold response gives the time constant.
set tau_worst = 0
set tau_level = 0
foreach millivolts 850 900 950 1000 1050 1100 1150 1200 1250
  let target_level = $millivolts / 1000
  set target = "$&target_level"
  let guess = $target - 0.6
  set guess_value = "$&guess"
  alter vplate dc = $guess_value
  op
  let guess = $guess_value + $target - v(ybuf_tau)
  set guess_value = "$&guess"
  alter vplate dc = $guess_value
  op
  let guess = $guess_value + $target - v(ybuf_tau)
  set guess_value = "$&guess"
  alter vplate dc = $guess_value
  ac dec 100 1meg 20g
  let response = mag(v(hold_tau)/v(plate))
  let corner_gain = response[0] * 0.70710678
  let corner_hz = -1
  meas ac corner_hz when response=$&corner_gain fall=1
  if corner_hz < 0
    echo "no -3 dB corner at $millivolts mV"
    quit 1
  end
  let tau_ns = 1e9 / (2 * pi * corner_hz)
  echo "tau_ns_$millivolts = $&tau_ns"
  if tau_ns > $tau_worst
    set tau_worst = "$&tau_ns"
    set tau_level = $target
  end
end

let tau_c2_ns = $tau_worst
let worst_level_v = $tau_level
let settling_ratio = $window / tau_c2_ns
echo "tau_c2_ns = $&tau_c2_ns"
echo "worst_level_v = $&worst_level_v"
echo "settling_ratio = $&settling_ratio"
let room_window_ps = ($window - 5*tau_c2_ns)*1000
echo "room_window_ps = $&room_window_ps"
.endc
.end
