rodscope vhold error from the hold switch over the input range

* supply, levels and select
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 50
Vhigh high 0 {vdd}
Vlow low 0 0

* sample clock through its source resistance
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Cclock clk 0 5f

* signal path at vin = 0.15 V
Vsource_150 source_150 0 0.15
Rsource_150 source_150 vin_150 200
Xclocks_150 clk phi1_150 phi1_b_150 phi1e_150 phi2_150 phi2_b_150 phi2e_150 phi2e_b_150 vdd 0 clock_generator
Xbias_150 vtarget vhold_150 ibias_sf_150 ibias_amp_150 ibias_dac_150 ibias_cmp_150 vdd 0 bias_reference
Xcore_150 vin_150 vcal low high phi1_150 phi1_b_150 phi1e_150 phi2_150 phi2_b_150 vhold_150 y_150 ybuf_150 ibias_sf_150 ibias_sf_gate_150 vdd 0 sampler_core
Xfollower_filter_150 ibias_sf_150 ibias_sf_gate_150 vdd 0 gate_filter
Xhold_150 ybuf_150 hold_150 phi2e_150 phi2e_b_150 vdd 0 output_sampler
Xamp_150 hold_150 inm_150 out_150 ibias_amp_150 ibias_amp_sink_150 vdd 0 output_amplifier
Xamp_filter_150 ibias_amp_150 ibias_amp_sink_150 0 0 gate_filter
Cout_150 out_150 0 2p
Rdac_bias_150 ibias_dac_150 0 1
Rcmp_bias_150 ibias_cmp_150 0 1

* signal path at vin = 0.35 V
Vsource_350 source_350 0 0.35
Rsource_350 source_350 vin_350 200
Xclocks_350 clk phi1_350 phi1_b_350 phi1e_350 phi2_350 phi2_b_350 phi2e_350 phi2e_b_350 vdd 0 clock_generator
Xbias_350 vtarget vhold_350 ibias_sf_350 ibias_amp_350 ibias_dac_350 ibias_cmp_350 vdd 0 bias_reference
Xcore_350 vin_350 vcal low high phi1_350 phi1_b_350 phi1e_350 phi2_350 phi2_b_350 vhold_350 y_350 ybuf_350 ibias_sf_350 ibias_sf_gate_350 vdd 0 sampler_core
Xfollower_filter_350 ibias_sf_350 ibias_sf_gate_350 vdd 0 gate_filter
Xhold_350 ybuf_350 hold_350 phi2e_350 phi2e_b_350 vdd 0 output_sampler
Xamp_350 hold_350 inm_350 out_350 ibias_amp_350 ibias_amp_sink_350 vdd 0 output_amplifier
Xamp_filter_350 ibias_amp_350 ibias_amp_sink_350 0 0 gate_filter
Cout_350 out_350 0 2p
Rdac_bias_350 ibias_dac_350 0 1
Rcmp_bias_350 ibias_cmp_350 0 1

* signal path at vin = 0.55 V
Vsource_550 source_550 0 0.55
Rsource_550 source_550 vin_550 200
Xclocks_550 clk phi1_550 phi1_b_550 phi1e_550 phi2_550 phi2_b_550 phi2e_550 phi2e_b_550 vdd 0 clock_generator
Xbias_550 vtarget vhold_550 ibias_sf_550 ibias_amp_550 ibias_dac_550 ibias_cmp_550 vdd 0 bias_reference
Xcore_550 vin_550 vcal low high phi1_550 phi1_b_550 phi1e_550 phi2_550 phi2_b_550 vhold_550 y_550 ybuf_550 ibias_sf_550 ibias_sf_gate_550 vdd 0 sampler_core
Xfollower_filter_550 ibias_sf_550 ibias_sf_gate_550 vdd 0 gate_filter
Xhold_550 ybuf_550 hold_550 phi2e_550 phi2e_b_550 vdd 0 output_sampler
Xamp_550 hold_550 inm_550 out_550 ibias_amp_550 ibias_amp_sink_550 vdd 0 output_amplifier
Xamp_filter_550 ibias_amp_550 ibias_amp_sink_550 0 0 gate_filter
Cout_550 out_550 0 2p
Rdac_bias_550 ibias_dac_550 0 1
Rcmp_bias_550 ibias_cmp_550 0 1

* wire loads of the top level
Cw_phi1_150 phi1_150 0 15f
Cw_phi1_b_150 phi1_b_150 0 15f
Cw_phi1e_150 phi1e_150 0 15f
Cw_phi2_150 phi2_150 0 15f
Cw_phi2_b_150 phi2_b_150 0 15f
Cw_phi2e_150 phi2e_150 0 12f
Cw_phi2e_b_150 phi2e_b_150 0 12f
Cw_vhold_150 vhold_150 0 10f
Cw_ybuf_150 ybuf_150 0 5f
Cw_phi1_350 phi1_350 0 15f
Cw_phi1_b_350 phi1_b_350 0 15f
Cw_phi1e_350 phi1e_350 0 15f
Cw_phi2_350 phi2_350 0 15f
Cw_phi2_b_350 phi2_b_350 0 15f
Cw_phi2e_350 phi2e_350 0 12f
Cw_phi2e_b_350 phi2e_b_350 0 12f
Cw_vhold_350 vhold_350 0 10f
Cw_ybuf_350 ybuf_350 0 5f
Cw_phi1_550 phi1_550 0 15f
Cw_phi1_b_550 phi1_b_550 0 15f
Cw_phi1e_550 phi1e_550 0 15f
Cw_phi2_550 phi2_550 0 15f
Cw_phi2_b_550 phi2_b_550 0 15f
Cw_phi2e_550 phi2e_550 0 12f
Cw_phi2e_b_550 phi2e_b_550 0 12f
Cw_vhold_550 vhold_550 0 10f
Cw_ybuf_550 ybuf_550 0 5f

* idle copy with the hold switch open, for the undisturbed vhold
Xbias_idle vtarget vhold_idle ibias_sf_idle ibias_amp_idle ibias_dac_idle ibias_cmp_idle vdd 0 bias_reference
Xcore_idle vin_350 vcal low high low high low low high vhold_idle y_idle ybuf_idle ibias_sf_idle ibias_sf_gate_idle vdd 0 sampler_core
Rplate_idle y_idle 0 100k
Xfollower_filter_idle ibias_sf_idle ibias_sf_gate_idle vdd 0 gate_filter
Xhold_idle ybuf_idle hold_idle low high vdd 0 output_sampler
Ramp_bias_idle ibias_amp_idle 0 1
Rdac_bias_idle ibias_dac_idle 0 1
Rcmp_bias_idle ibias_cmp_idle 0 1
Cw_vhold_idle vhold_idle 0 10f

.control
set num_threads=1
save v(vdd) v(vhold_idle) v(vhold_150) v(phi2_150) v(vhold_350) v(phi2_350) v(vhold_550) v(phi2_550)

* Start from the operating point, so the loop only has to absorb the load
tran 0.1n 400n

meas tran supply find v(vdd) at=10n
let half = supply / 2
let error_mv_worst = 0
let ripple_mv_worst = 0
foreach level 150 350 550
  * Read vhold as phi2 falls in the last cycle, against the idle copy
  let ending = -1
  meas tran ending when v(phi2_$level)=$&half fall=last
  if ending < 0
    echo "no phi2 fall at $level mV"
    quit 1
  end
  let starting = ending - 10n
  meas tran vhold_end find v(vhold_$level) at=$&ending
  meas tran idle_end find v(vhold_idle) at=$&ending
  meas tran swing pp v(vhold_$level) from=$&starting to=$&ending
  let error_mv = 1000 * (vhold_end - idle_end)
  let ripple_mv = 1000 * swing
  echo "error_mv_$level = $&error_mv"
  echo "ripple_mv_$level = $&ripple_mv"
  let error_mv_$level = error_mv
  let ripple_mv_$level = ripple_mv
  if abs(error_mv_$level) > abs(error_mv_worst)
    let error_mv_worst = error_mv_$level
  end
  if ripple_mv_$level > ripple_mv_worst
    let ripple_mv_worst = ripple_mv_$level
  end
end
echo "error_mv_worst = $&error_mv_worst"
echo "ripple_mv_worst = $&ripple_mv_worst"

* Split the error into a gain change and a bow over the input range
let slope_mv_per_v = (error_mv_550 - error_mv_150) / 0.4
let bow_mv = error_mv_350 - (error_mv_150 + error_mv_550) / 2
echo "slope_mv_per_v = $&slope_mv_per_v"
echo "bow_mv = $&bow_mv"
.endc
.end
