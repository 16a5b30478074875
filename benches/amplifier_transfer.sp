rodscope output amplifier and trim DAC transfer at one code
.include circuits/rodscope.spice

* DAC code, set by the model for each run
.param code=128

* supply, target and bias
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Rsf_bias ibias_sf 0 1
Rcmp_bias ibias_cmp 0 1

* code bits from logic levels
Vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}

* hold level through the output sampler's switch and C2
Vlevel level 0 dc 1.05 ac 1
Rlevel level hold 600
Chold hold 0 320f

* amplifier with its DAC and loads
Xamp hold inm out ibias_amp ibias_amp_sink vdd 0 output_amplifier
Xamp_filter ibias_amp ibias_amp_sink 0 0 gate_filter
Xdac inm code0 code1 code2 code3 code4 code5 code6 code7 vtarget ibias_dac ibias_dac_sinkref ibias_dac_sink vdd 0 trim_dac
Xdac_filter ibias_dac_sinkref ibias_dac_sink 0 0 gate_filter
Cw_inm inm 0 8f
Cload out 0 2p

.control
set num_threads=1
save v(out) v(level)

* sweep the hold level over the amplifier window and past it
dc vlevel 0.75 1.35 0.005
wrdata amplifier_transfer.txt v(out)
let out_low = v(out)[0]
echo "out_low_v = $&out_low"
.endc
.end
