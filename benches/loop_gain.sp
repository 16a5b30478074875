Output amplifier and trim reference loop gain

* Supplies and bias currents
Vdd vdd 0 {vdd}
Vss vss 0 0
Iamp vdd ibias_amp 10u
Idac vdd ibias_dac 10u
Iamp_cl vdd ibias_amp_cl 10u
Idac_cl vdd ibias_dac_cl 10u
Vtarget target 0 0.9
Rtarget target vtarget 1k

* Mid code 128 from logic levels
Vhigh high 0 {vdd}
Rcode7 high code7 1k
Rcode_low 0 low 1k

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

* Loads on out: 2 pF and a comparator input device with its tail
Cload out vss 2p
XMcomparator vdd out comparator_tail vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
Icomparator comparator_tail vss 5u

* Trim DAC on inm, its reference loop broken at the sense input
Xreference vtarget sense_gate gate ibias_dac vdd vss trim_reference_amplifier
Xcore inm low low low low low low low code7 gate sense core_sinkref core_sink vdd vss trim_dac_core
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
XMcomparator_cl vdd out_cl comparator_tail_cl vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
Icomparator_cl comparator_tail_cl vss 5u
Xdac_cl inm_cl low low low low low low low code7 vtarget ibias_dac_cl ibias_dac_cl_sinkref ibias_dac_cl_sink vdd vss trim_dac
Xdac_cl_filter ibias_dac_cl_sinkref ibias_dac_cl_sink vss vss gate_filter

.control
set num_threads=1

* Voltage and current injection into each loop
op
print v(out) v(inm) v(gate) v(sense) v(out_cl)
alter vprobe acmag=1
ac dec 40 10k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10k 1g
alter iprobe acmag=0
alter vprobe_dac acmag=1
ac dec 40 10k 1g
alter vprobe_dac acmag=0
alter iprobe_dac acmag=1
ac dec 40 10k 1g

* Loop gain from the two injections, T = H Zin / (Zin + Zo)
* Run 1 sets v(b) - v(a) = 1 with probe current i1, run 2 injects 1 A at b with a = b.
let va1 = ac1.v(inm)
let vb1 = ac1.v(inm_gate)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(inm)
let i2 = ac2.i(vprobe)
let det = vb1*i2 - i1*v2
let h = (v2*i1 - va1*i2)/det
let zo = -v2/det
let tamp = h/(1 + zo*i1/vb1)
let va3 = ac3.v(sense)
let vb3 = ac3.v(sense_gate)
let i3 = ac3.i(vprobe_dac)
let v4 = ac4.v(sense)
let i4 = ac4.i(vprobe_dac)
let det_dac = vb3*i4 - i3*v4
let h_dac = (v4*i3 - va3*i4)/det_dac
let zo_dac = -v4/det_dac
let tdac = h_dac/(1 + zo_dac*i3/vb3)
let closed = ac1.v(out_cl)/ac1.v(hold_cl)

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
echo "loop_dc_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&unity"
echo "phase_margin_deg = $&margin"
echo "closed_loop_mhz = $&closed_mhz"
echo "dac_dc_gain_db = $&dac_dc_gain_db"
echo "dac_unity_gain_mhz = $&dac_unity"
echo "dac_phase_margin_deg = $&dac_margin"

* Input window: hold levels where out stays within 5 mV of the slope-one line through 1.05 V
dc vhold_cl 0.5 1.6 0.005
let error = v(out_cl) - v(hold_cl)
meas dc offset_mid find error at=1.05
let deviation = abs(error - offset_mid)
meas dc low_edge when deviation=5m fall=1
meas dc high_edge when deviation=5m rise=last
echo "window_low_v = $&low_edge"
echo "window_high_v = $&high_edge"
.endc
.end
