rodscope sampler chain from the input to C2, one beat period

* Supplies and levels
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 50

* 0.4 Vpp tone ahead of the 200 ohm
Vsource source 0 sin(0.35 0.2 99meg)
Rsource source vin 200

* Signal leg selected
Vselect cal_sel 0 0
Vselect_b cal_sel_b 0 {vdd}

* Sample clock through its source resistance
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Cclock clk 0 5f

* Sampler chain, with the output amplifier as the load on C2
Xclocks clk phi1 phi1_b phi1e phi2 phi2_b phi2e phi2e_b vdd 0 clock_generator
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Xcore vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold y ybuf ibias_sf ibias_sf_gate vdd 0 sampler_core
Xfollower_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Xhold ybuf hold phi2e phi2e_b vdd 0 output_sampler
Xamp hold inm out ibias_amp ibias_amp_sink vdd 0 output_amplifier
Xamp_filter ibias_amp ibias_amp_sink 0 0 gate_filter
Cout out 0 2p
Rdac_bias ibias_dac 0 1
Rcmp_bias ibias_cmp 0 1

* Wire loads of the top level
Cw_phi1 phi1 0 15f
Cw_phi1_b phi1_b 0 15f
Cw_phi1e phi1e 0 15f
Cw_phi2 phi2 0 15f
Cw_phi2_b phi2_b 0 15f
Cw_phi2e phi2e 0 12f
Cw_phi2e_b phi2e_b 0 12f
Cw_vhold vhold 0 10f
Cw_ybuf ybuf 0 5f
Cw_inm inm 0 8f
Cw_out out 0 20f

* The default reltol left y and ybuf 4 dB low at typical against reltol 1e-4
* with 20 ps steps, which agrees with 1e-5 within 1 dB.
.option reltol=1e-4

.control
set num_threads=1
save y ybuf hold out phi1 phi1e phi2e vdd

* Settle vhold, then record one beat period
tran 50p 1.52u 0 50p
write hold_chain.raw y ybuf hold out phi1 phi2e
echo "tone run done"

* Select the calibration leg and check that x has settled to the vcal pin
* 0.2 ns before phi1e's mid-point, ahead of the edge's kick through C1; the
* pin sits under its source by C1's charge each period
let supply = v(vdd)[0]
set supply_value = "$&supply"
alter vselect dc = $supply_value
alter vselect_b dc = 0
save phi1e v(xcore.x) vcal vdd
tran 20p 100n 0 20p
let half = v(vdd)[0]/2
let worst_mv = 0
foreach edge 7 8 9
  let opens = -1
  meas tran opens when v(phi1e)=$&half fall=$edge
  if opens < 0
    echo "phi1e edge $edge not found"
    quit 1
  end
  let before = opens - 0.2n
  meas tran plate find v(xcore.x) at=$&before
  meas tran pin find v(vcal) at=$&before
  let error_mv = abs(plate - pin)*1000
  let drop_mv = (0.35 - pin)*1000
  echo "calibration plate error at edge $edge = $&error_mv mV against the pin, which sits $&drop_mv mV under its source"
  if error_mv > worst_mv
    let worst_mv = error_mv
  end
end
let cal_settle_mv = worst_mv
echo "cal_settle_mv = $&cal_settle_mv"
.endc
.end
