rodscope output noise estimate
.include circuits/rodscope.spice

* supply, levels and static phases
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 1k
Vsource source 0 dc 0.35 ac 1
Rsource source vin 200
Vhigh high 0 {vdd}
Vlow low 0 0

* reference shared by the three copies
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Rcmp_bias ibias_cmp 0 1

* copy 1, bottom plate just before it opens
Xsampler1 vin vcal low high high low high low high vhold y1 vdd 0 input_sampler
Xfollower1 y1 ybuf1 sf1bias sf1bias_gate vdd 0 source_follower
Xfollower1_filter sf1bias sf1bias_gate vdd 0 gate_filter
Isf1 sf1bias 0 10u
Xhold1 ybuf1 hold1 low high vdd 0 output_sampler
Chold1 hold1 0 30f

* copy 2, second track-and-hold tracking the held plate
* The 1 Tohm path sets the floating plate's dc level, and its noise lies below 1 Hz.
Vplate plate_level 0 0.4
Rplate plate_level y2 1t
Xsampler2 vin vcal low high low high low high low vhold y2 vdd 0 input_sampler
Xfollower2 y2 ybuf2 ibias_sf ibias_sf_gate vdd 0 source_follower
Xfollower2_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Xhold2 ybuf2 hold2 high low vdd 0 output_sampler
Chold2 hold2 0 30f

* copy 3, amplifier, feedback and DAC at full code while C2 holds
Xhold3 ybuf2 hold3 low high vdd 0 output_sampler
Xamp3 hold3 inm3 out3 ibias_amp ibias_amp_sink vdd 0 output_amplifier
Xamp3_filter ibias_amp ibias_amp_sink 0 0 gate_filter
Xdac3 inm3 high high high high high high high high vtarget ibias_dac ibias_dac_sinkref ibias_dac_sink vdd 0 trim_dac
Xdac3_filter ibias_dac_sinkref ibias_dac_sink 0 0 gate_filter
Cload3 out3 0 2p

.control
set num_threads=1

* plate charge frozen when the bottom plate opens
noise v(y1) vsource dec 10 1k 1t
setplot noise2
let plate_uv = onoise_total * 1e6
echo "plate_uv = $&plate_uv"
set plate = "$&plate_uv"

* held plate, follower and switch noise that C2 samples
noise v(hold2) vsource dec 10 1k 1t
setplot noise4
let hold_uv = onoise_total * 1e6
echo "hold_uv = $&hold_uv"
set hold = "$&hold_uv"

* amplifier, Rf and DAC in hold
noise v(out3) vsource dec 10 1k 10g
setplot noise6
let amplifier_uv = onoise_total * 1e6
echo "amplifier_uv = $&amplifier_uv"

let estimate_uv = sqrt($plate^2 + $hold^2 + amplifier_uv^2)
echo "estimate_uv = $&estimate_uv"
.endc
.end
