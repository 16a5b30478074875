rodscope trim with the input held at the calibration level
.include circuits/rodscope.spice

* input held at vcal so the trim is seen alone
Vsource source 0 0.35
Rsource source vin 200

.include benches/stimulus.inc

* time step
.param step=0.1n
.csparam tstep={step}

.control
set num_threads=1
save v(out) v(vtarget) v(vdd)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7)
* Steps of 0.1 ns gave the same trimmed level as 25 ps within 0.1 mV.
tran $&tstep 1.45u 0 $&tstep

* offset at mid code before the search
meas tran out_untrimmed avg v(out) from=0.40u to=0.45u
meas tran target_before avg v(vtarget) from=0.40u to=0.45u
let offset_mv = (out_untrimmed - target_before) * 1000
echo "offset_mv = $&offset_mv"

* out's motion over the 10 ns before each strobe, the trim clock's falling
* edges from 0.55 us, as a check that each trial step has settled
let strobe_motion_mv = 0
foreach strobe 0.55u 0.65u 0.75u 0.85u 0.95u 1.05u 1.15u 1.25u
  meas tran at_strobe find v(out) at=$strobe
  let before = $strobe - 10n
  meas tran before_strobe find v(out) at=$&before
  let strobe_motion_mv = max(strobe_motion_mv, 1000*abs(at_strobe - before_strobe))
end
echo "strobe_motion_mv = $&strobe_motion_mv"

* error after the search, vcal still selected
meas tran out_trimmed avg v(out) from=1.39u to=1.44u
meas tran target_after avg v(vtarget) from=1.39u to=1.44u
let error_mv = abs(out_trimmed - target_after) * 1000
echo "error_mv = $&error_mv"

* final code from the DAC inputs
meas tran supply_level avg v(vdd) from=1.39u to=1.44u
let final_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran level_$bit find v(xdut.code$bit) at=1.44u
  let final_code = final_code + weight * (level_$bit gt supply_level / 2)
  let weight = weight * 2
end
echo "final_code = $&final_code"
.endc
.end
