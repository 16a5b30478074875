rodscope beat run: reset, trim, then one beat period of a 99 MHz tone
.include circuits/rodscope.spice

* 0.4 Vpp tone ahead of the 200 ohm
Vsource source 0 sin(0.35 0.2 99meg)
Rsource source vin 200

.include benches/stimulus.inc

* time step, halved once by make step-check
.param step=0.1n
.csparam tstep={step}

.control
set num_threads=1
save v(out) v(vtarget) v(done) v(vdd) v(xdut.vhold) i(vdd) v(xdut.y) v(xdut.ybuf) v(xdut.hold) v(xdut.phi1) v(xdut.phi2e)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7)
tran $&tstep 2.8u 0 $&tstep
write beat.raw v(out) v(xdut.y) v(xdut.ybuf) v(xdut.hold) v(xdut.phi1) v(xdut.phi2e)

* offset at mid code before the search
meas tran out_untrimmed avg v(out) from=0.40u to=0.45u
meas tran target_before avg v(vtarget) from=0.40u to=0.45u
let offset_mv = (out_untrimmed - target_before) * 1000
echo "offset_mv = $&offset_mv"

* trim result with vcal still selected
meas tran out_trimmed avg v(out) from=1.39u to=1.44u
meas tran target_level avg v(vtarget) from=1.39u to=1.44u
let trim_error_mv = abs(out_trimmed - target_level) * 1000
echo "trim_error_mv = $&trim_error_mv"

* final code from the DAC inputs
meas tran supply_level avg v(vdd) from=1.8u to=2.8u
let final_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran level_$bit find v(xdut.code$bit) at=2.79u
  let final_code = final_code + weight * (level_$bit gt supply_level / 2)
  let weight = weight * 2
end
echo "final_code = $&final_code"
meas tran done_level find v(done) at=2.79u

* supply power and vhold ripple over the record
meas tran supply_current avg i(vdd) from=1.8u to=2.8u
let power_mw = -supply_current * supply_level * 1000
echo "power_mw = $&power_mw"
meas tran vhold_pp pp v(xdut.vhold) from=1.8u to=2.8u
let vhold_ripple_mv = vhold_pp * 1000
echo "vhold_ripple_mv = $&vhold_ripple_mv"
.endc
.end
