vhold loop stability, output impedance and follower centring

* Drive the supply and the target
Vsupply vdd 0 {vdd}
Vtarget target_source 0 0.9
Rtarget target_source vtarget 1k

* Break the loop at the amplifier output
Xcore gate_n gate_p vdd 0 constant_gm_core
Xamplifier vtarget sum amplifier_out gate_n vdd 0 vhold_amplifier
Vprobe vhold amplifier_out dc 0 ac 0
Iinject 0 vhold dc 0 ac 0
Xreplica vhold sum gate_p vdd 0 vhold_replica
Xdecoupling vhold 0 vhold_decoupling

* Load vhold with a hold switch in hold
* Rcharge draws the average current of the switched plate, 70 fF at 100 MHz.
XM3 plate vdd vhold 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Cplate plate 0 70f
Rcharge vhold 0 150k

* Centre the signal follower on the closed-loop vhold
Xbias vtarget vhold_closed ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Rcharge_closed vhold_closed 0 150k
Bplate_mid plate_mid_source 0 v = 0.95*(v(vhold_closed) - 0.35)
Rplate_mid plate_mid_source plate_mid 1k
* The core's sampler is parked in hold with x on ground; only its follower works here.
Xcore_mid 0 0 0 vdd 0 0 0 vdd 0 0 plate_mid ybuf_mid ibias_sf ibias_sf_gate vdd 0 sampler_core
Xfollower_mid_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Cload_mid ybuf_mid 0 350f

* Bias a second follower at the top of the swing
Bplate_top plate_top_source 0 v = 0.95*(v(vhold_closed) - 0.15)
Rplate_top plate_top_source plate_top 1k
Xbias_top vtarget vhold_top ibias_sf_top ibias_amp_top ibias_dac_top ibias_cmp_top vdd 0 bias_reference
* The core's sampler is parked in hold with x on ground; only its follower works here.
Xcore_top 0 0 0 vdd 0 0 0 vdd 0 0 plate_top ybuf_top ibias_sf_top ibias_sf_top_gate vdd 0 sampler_core
Xfollower_top_filter ibias_sf_top ibias_sf_top_gate vdd 0 gate_filter
Cload_top ybuf_top 0 350f

* One current-source unit outside the follower cell, on the same gate and at
* the same drain voltage, so its saturation voltage reads the same with the
* cell drawn and extracted, where the cell's own devices are renumbered
Esource_drain source_drain 0 ybuf_top 0 1
XMsource_copy source_drain ibias_sf_top_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1

* Load the mirror outputs with diodes
XDA ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDD ibias_dac ibias_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDC ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDA2 ibias_amp_top ibias_amp_top 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDD2 ibias_dac_top ibias_dac_top 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDC2 ibias_cmp_top ibias_cmp_top 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.control
set num_threads=1
save all @m.xmsource_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Measure levels and headroom
op
let vhold_v = v(vhold_closed)
let ybuf_centre_v = v(ybuf_mid)
let ybuf_top_v = v(ybuf_top)
let source_vdsat = @m.xmsource_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let headroom_margin_mv = 1000*(v(vdd) - 1.25 - source_vdsat)
let swing_margin_mv = 1000*(v(vdd) - v(ybuf_top) - source_vdsat)
echo "vhold_v = $&vhold_v"
echo "ybuf_centre_v = $&ybuf_centre_v"
echo "ybuf_top_v = $&ybuf_top_v"
echo "headroom_margin_mv = $&headroom_margin_mv"
echo "swing_margin_mv = $&swing_margin_mv"

* Inject voltage
alter @vprobe[acmag] = 1
alter @iinject[acmag] = 0
ac dec 20 1k 1g
let tv = -v(amplifier_out)/v(vhold)

* Inject current
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 1g
let left = -i(vprobe)
let right = left + 1
let ti = -left/right

* Combine both injections by Middlebrook's rule
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = db(loop_mag[0])
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_hz/1e6
echo "loop_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* Read the closed-loop impedance at 100 MHz
let zout = abs(v(vhold))
meas ac impedance_ohm find zout at=100e6
.endc

.end
