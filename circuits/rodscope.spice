* rodscope top level
.subckt rodscope vin vcal vtarget clk trim_clk rst_n out done vdd vss

* clocks and bias
Xclocks clk phi1 phi1_b phi1e phi2 phi2_b phi2e phi2e_b vdd vss clock_generator
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd vss bias_reference

* signal path
Xcore vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold y ybuf ibias_sf ibias_sf_gate vdd vss sampler_core
Xfollower_filter ibias_sf ibias_sf_gate vdd vss gate_filter
Xhold ybuf hold phi2e phi2e_b vdd vss output_sampler
Xamp hold inm out ibias_amp ibias_amp_sink vdd vss output_amplifier
Xamp_filter ibias_amp ibias_amp_sink vss vss gate_filter

* trim loop
Xdac inm code0 code1 code2 code3 code4 code5 code6 code7 vtarget ibias_dac ibias_dac_sinkref ibias_dac_sink vdd vss trim_dac
Xdac_filter ibias_dac_sinkref ibias_dac_sink vss vss gate_filter
Xcomparator out vtarget strobe decision ibias_cmp vdd vss comparator
Xlogic trim_clk rst_n decision strobe cal_sel cal_sel_b code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss trim_logic

* wire loads between blocks
Cw_phi1 phi1 vss 15f $ clock runs of about 150 um across the sampler
Cw_phi1_b phi1_b vss 15f
Cw_phi1e phi1e vss 15f
Cw_phi2 phi2 vss 15f
Cw_phi2_b phi2_b vss 15f
Cw_phi2e phi2e vss 12f
Cw_phi2e_b phi2e_b vss 12f
Cw_vhold vhold vss 10f
Cw_ybuf ybuf vss 5f
Cw_inm inm vss 8f
Cw_out out vss 20f $ output run to the pad side and the comparator
Cw_cal_sel cal_sel vss 10f
Cw_cal_sel_b cal_sel_b vss 10f
Cw_decision decision vss 5f
Cw_strobe strobe vss 5f
Cw_ibias_sf ibias_sf vss 10f
Cw_ibias_amp ibias_amp vss 10f
Cw_ibias_dac ibias_dac vss 10f
Cw_ibias_cmp ibias_cmp vss 10f
.ends rodscope
