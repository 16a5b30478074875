bias reference start-up from a slow ramp and settling after a fast supply step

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

.control
set num_threads=1
save i(vsense) vhold_fast vhold_slow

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
.endc

.end
