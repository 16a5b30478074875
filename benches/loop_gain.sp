Output amplifier and trim reference loop gain at three trim codes

* Supplies and bias currents
Vdd vdd 0 {vdd}
Vss vss 0 0
Iamp vdd ibias_amp 10u
Idac vdd ibias_dac 10u
Iamp_cl vdd ibias_amp_cl 10u
Idac_cl vdd ibias_dac_cl 10u
Icmp vdd ibias_cmp 10u
Icmp_cl vdd ibias_cmp_cl 10u
Vtarget target 0 0.9
Rtarget target vtarget 1k

* Code bits from logic levels, the code set by alterparam
.param code=128
Vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Vstrobe strobe 0 0

* Hold held at 1.05 V through the output sampler switch and C2
.param hold_level=1.05
Vhold hold_source 0 {hold_level}
Rhold hold_source hold 600
Chold hold vss 320f

* Amplifier loop broken at inm by a probe between Rf and the input gate
Xopamp hold inm_gate out ibias_amp ibias_amp_sink vdd vss output_opamp
Xopamp_filter ibias_amp ibias_amp_sink vss vss gate_filter
Xfeedback out inm vss output_feedback
Vprobe inm_gate inm dc 0 ac 0
Iprobe 0 inm_gate dc 0 ac 0

* Loads on out: 2 pF and the trim comparator
Cload out vss 2p
Xcomparator out vtarget strobe decision ibias_cmp vdd vss comparator

* Trim DAC on inm, its reference loop broken at the sense input
Xreference vtarget sense_gate gate ibias_dac vdd vss trim_reference_amplifier
Xcore inm code0 code1 code2 code3 code4 code5 code6 code7 gate sense core_sinkref core_sink vdd vss trim_dac_core
Xcore_filter core_sinkref core_sink vss vss gate_filter
Vprobe_dac sense_gate sense dc 0 ac 0
Iprobe_dac 0 sense_gate dc 0 ac 0

* Closed-loop copy for bandwidth and input window
Vhold_cl hold_source_cl 0 {hold_level} ac 1
Rhold_cl hold_source_cl hold_cl 600
Chold_cl hold_cl vss 320f
Xamplifier_cl hold_cl inm_cl out_cl ibias_amp_cl ibias_amp_cl_sink vdd vss output_amplifier
Xamplifier_cl_filter ibias_amp_cl ibias_amp_cl_sink vss vss gate_filter
Cload_cl out_cl vss 2p
Xcomparator_cl out_cl vtarget strobe decision_cl ibias_cmp_cl vdd vss comparator
Xdac_cl inm_cl code0 code1 code2 code3 code4 code5 code6 code7 vtarget ibias_dac_cl ibias_dac_cl_sinkref ibias_dac_cl_sink vdd vss trim_dac
Xdac_cl_filter ibias_dac_cl_sinkref ibias_dac_cl_sink vss vss gate_filter

.control
set num_threads=1
let worst_margin = 1000
let worst_dac_margin = 1000

foreach code 0 128 255
  alterparam code = $code
  reset

  * Inject voltage, then current, into each loop
  op
  print v(out) v(inm) v(gate) v(sense) v(out_cl) @m.xopamp.xmdrive.msky130_fd_pr__pfet_01v8_lvt[id]
  alter vprobe acmag=1
  ac dec 40 10k 1g
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10k 1g
  set current_run = $curplot
  alter iprobe acmag=0
  alter vprobe_dac acmag=1
  ac dec 40 10k 1g
  set dac_voltage_run = $curplot
  alter vprobe_dac acmag=0
  alter iprobe_dac acmag=1
  ac dec 40 10k 1g
  set dac_current_run = $curplot
  alter iprobe_dac acmag=0

  * Loop gain from the two injections, T = H Zin / (Zin + Zo)
  * Run 1 sets v(b) - v(a) = 1 with probe current i1, run 2 injects 1 A at b with a = b.
  let va1 = {$voltage_run}.v(inm)
  let vb1 = {$voltage_run}.v(inm_gate)
  let i1 = {$voltage_run}.i(vprobe)
  let v2 = {$current_run}.v(inm)
  let i2 = {$current_run}.i(vprobe)
  let det = vb1*i2 - i1*v2
  let h = (v2*i1 - va1*i2)/det
  let zo = -v2/det
  let tamp = h/(1 + zo*i1/vb1)
  let va3 = {$dac_voltage_run}.v(sense)
  let vb3 = {$dac_voltage_run}.v(sense_gate)
  let i3 = {$dac_voltage_run}.i(vprobe_dac)
  let v4 = {$dac_current_run}.v(sense)
  let i4 = {$dac_current_run}.i(vprobe_dac)
  let det_dac = vb3*i4 - i3*v4
  let h_dac = (v4*i3 - va3*i4)/det_dac
  let zo_dac = -v4/det_dac
  let tdac = h_dac/(1 + zo_dac*i3/vb3)
  let closed = {$voltage_run}.v(out_cl)/{$voltage_run}.v(hold_cl)

  * Crossover, margins and closed-loop bandwidth
  let tamp_db = db(tamp)
  let tamp_phase = 180 + cph(tamp)*180/pi
  let tdac_db = db(tdac)
  let tdac_phase = 180 + cph(tdac)*180/pi
  let closed_db = db(closed)
  let dc_gain_db = tamp_db[0]
  let dac_dc_gain_db = tdac_db[0]
  meas ac crossover when tamp_db=0 fall=1
  meas ac margin find tamp_phase when tamp_db=0 fall=1
  meas ac dac_crossover when tdac_db=0 fall=1
  meas ac dac_margin find tdac_phase when tdac_db=0 fall=1
  meas ac closed_3db when closed_db=-3 fall=1
  let unity = crossover/1e6
  let dac_unity = dac_crossover/1e6
  let closed_mhz = closed_3db/1e6
  echo "loop_dc_gain_code{$code}_db = $&dc_gain_db"
  echo "unity_gain_code{$code}_mhz = $&unity"
  echo "phase_margin_code{$code}_deg = $&margin"
  echo "closed_loop_code{$code}_mhz = $&closed_mhz"
  echo "dac_unity_gain_code{$code}_mhz = $&dac_unity"
  echo "dac_phase_margin_code{$code}_deg = $&dac_margin"

  * Input window at mid code: hold levels where out stays within 5 mV of the slope-one line through 1.05 V
  if $code = 128
    dc vhold_cl 0.2 1.9 0.005
    let error = v(out_cl) - v(hold_cl)
    meas dc offset_mid find error at=1.05
    let deviation = abs(error - offset_mid)
    meas dc low_edge when deviation=5m fall=1
    meas dc high_edge when deviation=5m rise=last
    set window_run = $curplot
  end

  * Keep the worst margins and the mid-code figures
  setplot const
  let worst_margin = min(worst_margin, {$dac_current_run}.margin)
  let worst_dac_margin = min(worst_dac_margin, {$dac_current_run}.dac_margin)
  if $code = 128
    let mid_closed = {$dac_current_run}.closed_mhz
    let mid_low = {$window_run}.low_edge
    let mid_high = {$window_run}.high_edge
  end
end

* Margins at the worst code; bandwidth and window at mid code, because at
* the end codes a 1.05 V hold puts out 0.3 V off centre, beyond its own swing.
echo "phase_margin_deg = $&worst_margin"
echo "dac_phase_margin_deg = $&worst_dac_margin"
echo "closed_loop_mhz = $&mid_closed"
echo "window_low_v = $&mid_low"
echo "window_high_v = $&mid_high"
.endc
.end
