bias reference start-up from a slow ramp, and vhold and trim DAC settling after a fast supply step

* Ramp one copy slowly
Vslow vdd_slow 0 pwl(0 0 10u {vdd})
Vtarget target_source 0 0.9
Rtarget target_source vtarget 1k
Xslow vtarget vhold_slow ibias_sf_slow ibias_amp_slow ibias_dac_slow ibias_cmp_slow vdd_slow 0 bias_reference
* The core's sampler is parked in hold with x on ground; only its follower works here.
Xcore_slow 0 0 0 vdd_slow 0 0 0 vdd_slow 0 0 plate_slow ybuf_slow ibias_sf_slow ibias_sf_slow_gate vdd_slow 0 sampler_core
Xfollower_slow_filter ibias_sf_slow ibias_sf_slow_gate vdd_slow 0 gate_filter
Rplate_slow plate_slow 0 100k
* Rcharge draws the average current of the switched plate, 70 fF at 100 MHz.
Rcharge_slow vhold_slow 0 150k

* Sense one PMOS mirror output into its diode
Vsense ibias_amp_slow amp_diode dc 0
XDA1 amp_diode amp_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDD1 ibias_dac_slow ibias_dac_slow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDC1 ibias_cmp_slow ibias_cmp_slow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Step another copy in 100 ns
Vfast vdd_fast 0 pwl(0 0 100n {vdd})
Xfast vtarget vhold_fast ibias_sf_fast ibias_amp_fast ibias_dac_fast ibias_cmp_fast vdd_fast 0 bias_reference
* The core's sampler is parked in hold with x on ground; only its follower works here.
Xcore_fast 0 0 0 vdd_fast 0 0 0 vdd_fast 0 0 plate_fast ybuf_fast ibias_sf_fast ibias_sf_fast_gate vdd_fast 0 sampler_core
Xfollower_fast_filter ibias_sf_fast ibias_sf_fast_gate vdd_fast 0 gate_filter
Rplate_fast plate_fast 0 100k
Rcharge_fast vhold_fast 0 150k
XDA2 ibias_amp_fast ibias_amp_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDD2 ibias_dac_fast ibias_dac_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDC2 ibias_cmp_fast ibias_cmp_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Hold the DAC and its amplifier at code 0 on the stepped supply
* hold rises with the supply, as the output sampler would drive it, and the
* DAC copies take vtarget through their own resistor to leave the vhold copy alone.
Vlevel level 0 pwl(0 0 100n 1.05)
Rtarget_dac target_source vtarget_dac 1k
Xbias_low vtarget_dac vhold_low ibias_sf_low ibias_amp_low ibias_dac_low ibias_cmp_low vdd_fast 0 bias_reference
Rsf_low ibias_sf_low 0 1
Rcmp_low ibias_cmp_low 0 1
Rlevel_low level hold_low 600
Chold_low hold_low 0 320f
Xamp_low hold_low inm_low out_low ibias_amp_low ibias_amp_low_sink vdd_fast 0 output_amplifier
Xamp_low_filter ibias_amp_low ibias_amp_low_sink 0 0 gate_filter
Xdac_low inm_low 0 0 0 0 0 0 0 0 vtarget_dac ibias_dac_low ibias_dac_low_sinkref ibias_dac_low_sink vdd_fast 0 trim_dac
Xdac_low_filter ibias_dac_low_sinkref ibias_dac_low_sink 0 0 gate_filter
Cw_inm_low inm_low 0 8f
Cload_low out_low 0 2p

* Hold another copy at code 255
Xbias_high vtarget_dac vhold_high ibias_sf_high ibias_amp_high ibias_dac_high ibias_cmp_high vdd_fast 0 bias_reference
Rsf_high ibias_sf_high 0 1
Rcmp_high ibias_cmp_high 0 1
Rlevel_high level hold_high 600
Chold_high hold_high 0 320f
Xamp_high hold_high inm_high out_high ibias_amp_high ibias_amp_high_sink vdd_fast 0 output_amplifier
Xamp_high_filter ibias_amp_high ibias_amp_high_sink 0 0 gate_filter
Xdac_high inm_high vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vtarget_dac ibias_dac_high ibias_dac_high_sinkref ibias_dac_high_sink vdd_fast 0 trim_dac
Xdac_high_filter ibias_dac_high_sinkref ibias_dac_high_sink 0 0 gate_filter
Cw_inm_high inm_high 0 8f
Cload_high out_high 0 2p

.control
set num_threads=1
save i(vsense) vhold_fast vhold_slow out_low out_high

* Start from zero, never from an operating point
tran 2n 15u uic

* Read the reference current 5 us after the ramp
meas tran bias_current find i(vsense) at=15u
let bias_ua = 1e6*bias_current
echo "bias_ua = $&bias_ua"

* Time vhold settling after the step
meas tran vhold_final find v(vhold_fast) at=5u
let vhold_error = abs(v(vhold_fast) - vhold_final)
meas tran settle_time when vhold_error=1m fall=last
let vhold_settle_ns = 1e9*settle_time
echo "vhold_settle_ns = $&vhold_settle_ns"

* Time out within 1 LSB of its final level after the step, at both end codes
meas tran out_low_final find v(out_low) at=15u
let out_low_error = abs(v(out_low) - out_low_final)
meas tran out_low_settle when out_low_error=2.34m fall=last
let dac_settle_code0_ns = 1e9*out_low_settle - 100
echo "dac_settle_code0_ns = $&dac_settle_code0_ns"
meas tran out_high_final find v(out_high) at=15u
let out_high_error = abs(v(out_high) - out_high_final)
meas tran out_high_settle when out_high_error=2.34m fall=last
let dac_settle_code255_ns = 1e9*out_high_settle - 100
echo "dac_settle_code255_ns = $&dac_settle_code255_ns"
let dac_settle_ns = max(dac_settle_code0_ns, dac_settle_code255_ns)
echo "dac_settle_ns = $&dac_settle_ns"
.endc

.end
