rodscope output noise estimate
.include circuits/rodscope.spice

* supply, levels and static phases
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 50
Vsource source 0 dc 0.35 ac 1
Rsource source vin 200
Vhigh high 0 {vdd}
Vlow low 0 0

* reference shared by the copies
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Rcmp_bias ibias_cmp 0 1

* copy 1, bottom plate just before it opens
Xcore1 vin vcal low high high low high low high vhold y1 ybuf1 sf1bias sf1bias_gate vdd 0 sampler_core
Xfollower1_filter sf1bias sf1bias_gate vdd 0 gate_filter
Isf1 sf1bias 0 10u
Xhold1 ybuf1 hold1 low high vdd 0 output_sampler
Chold1 hold1 0 30f

* copy 2, second track-and-hold tracking the held plate
* The inductor puts the floating plate at its held level for vin = 0.35 V
* and is open above 100 Hz. A resistor loses to the plate's leakage, which
* left the follower 0.3 to 0.4 V off its level at 27 and 105 C.
Bplate plate_level 0 v = 0.95*(v(vhold) - 0.35)
Lplate plate_level y2 100meg
Vvhold_probe vhold vhold2 dc 0 ac 0
* M2's gate sits 0.3 V under ground here: its off-state leakage would charge
* the floating plate for the seconds of a static copy, where the real plate
* holds for a few ns, and the extracted cell gives M2 no name to subtract.
Vbelow below 0 -0.3
Xcore2 vin vcal low high low high below high low vhold2 y2 ybuf2 ibias_sf ibias_sf_gate vdd 0 sampler_core
Xfollower2_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Xhold2 ybuf2 hold2 high low vdd 0 output_sampler
Chold2 hold2 0 30f

* copy 3, amplifier, feedback and DAC at code 160 while C2 holds
* Code 160 is the highest at which the trim can end while the offset before
* trim stays within its row, and it switches in the most sources of that range.
* Hold the input at the held level through an inductor and keep it quiet
* with 10 nF. The held sample's own noise is in the hold term, and an off
* switch into a lone C2 would integrate its leakage noise for seconds.
Lheld ybuf2 hold3 100meg
Cheld hold3 0 10n
Xamp3 hold3 inm3 out3 ibias_amp ibias_amp_sink vdd 0 output_amplifier
Xamp3_filter ibias_amp ibias_amp_sink 0 0 gate_filter
Xdac3 inm3 low low low low low high low high vtarget ibias_dac ibias_dac_sinkref ibias_dac_sink vdd 0 trim_dac
Xdac3_filter ibias_dac_sinkref ibias_dac_sink 0 0 gate_filter
Cload3 out3 0 2p

* copy 4, C2 charged through a resistor, for kT/C2
Vlevel4 level4 0 1.05
Rcharge4 level4 hold4 10k
Xhold4 level4 hold4 low high vdd 0 output_sampler
Chold4 hold4 0 30f

.control
set num_threads=1

* plate charge frozen when the bottom plate opens
noise v(xcore1.x,y1) vsource dec 10 1k 1t
setplot noise2
let plate_raw = onoise_total

* held plate, follower and switch noise that C2 samples
noise v(hold2) vsource dec 10 1k 1t 1
setplot noise4
let hold_total = onoise_total

let hold_power = hold_total^2

* Sum the reference and vhold loop, all but the follower's mirror
let vhold_power = onoise_total_rtarget^2
foreach device xcore.xmp1 xcore.xmp2 xcore.xms1 xamplifier.xm3 xamplifier.xm4 xreplica.xmr1 xreplica.xmr2 xreplica.xmr3 xreplica.xmr4 xreplica.xmf1 xreplica.xmf2 xreplica.xmf3 xreplica.xmf4 xmo2 xmo3 xmo4
  set name = "onoise_total.m.xbias.$device"
  let vhold_power = vhold_power + {$name}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach device xcore.xmn1 xcore.xmn2 xcore.xmn3 xcore.xmn4 xcore.xmn5 xcore.xms2 xcore.xms3 xamplifier.xm5 xamplifier.xm6 xamplifier.xm7 xamplifier.xm8 xamplifier.xm9 xamplifier.xm11 xamplifier.xm12 xamplifier.xm13 xamplifier.xm14 xamplifier.xm15 xamplifier.xm16 xamplifier.xm17 xamplifier.xm18 xamplifier.xm19 xamplifier.xm20 xamplifier.xm21
  set name = "onoise_total.m.xbias.$device"
  let vhold_power = vhold_power + {$name}.msky130_fd_pr__nfet_01v8^2
end
foreach device xamplifier.xm1 xamplifier.xm2 xamplifier.xm10
  set name = "onoise_total.m.xbias.$device"
  let vhold_power = vhold_power + {$name}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach device xcore.xrs xreplica.xra1 xreplica.xra2 xreplica.xra3 xreplica.xra4 xreplica.xra5 xreplica.xra6 xreplica.xrb1 xreplica.xrb2 xreplica.xrb3 xreplica.xrb4 xreplica.xri1 xreplica.xri2 xreplica.xri3 xreplica.xri4 xreplica.xri5 xreplica.xri6 xreplica.xrf1 xreplica.xrf2 xreplica.xrf3 xreplica.xrf4 xreplica.xrf5 xreplica.xrf6 xreplica.xrf7 xreplica.xrf8 xreplica.xrf9 xreplica.xrf10 xreplica.xrf11
  set name = "onoise_total_r.xbias.$device"
  let vhold_power = vhold_power + {$name}.rbody^2 + {$name}.rhead^2
end

* Sum the transmission gate with its dummies
let gate_power = onoise_total.m.xhold2.xmn.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xhold2.xmdn.msky130_fd_pr__nfet_01v8_lvt^2
let gate_power = gate_power + onoise_total.m.xhold2.xmp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xhold2.xmdp.msky130_fd_pr__pfet_01v8_lvt^2

* The rest is the follower, its gate filter and bias sink, M3 and the off
* mux; the extracted sampler's devices have no names to split them by
let follower_power = hold_power - vhold_power - gate_power

* amplifier, Rf and DAC in hold
noise v(out3) vsource dec 10 1k 10g 1
setplot noise6
let amplifier_total = onoise_total

* Sum the input pair
let pair_power = 0
foreach device xminp xminn
  set name = "onoise_total.m.xamp3.xopamp.$device"
  let pair_power = pair_power + {$name}.msky130_fd_pr__nfet_01v8_lvt^2
end

* Sum Rf
let rf_power = 0
foreach device xrf1 xrf2
  set name = "onoise_total_r.xamp3.xfeedback.$device"
  let rf_power = rf_power + {$name}.rbody^2 + {$name}.rhead^2
end

* Sum the DAC sources, switches and selects with their gate
* The gate's noise, from the reference amplifier and the reference branch,
* reaches out through the level shift and every source switched in, so it is
* counted with them.
let sources_power = 0
foreach device xcore.xmreference xcore.xmshift xamplifier.xmload1 xamplifier.xmload2
  set name = "onoise_total.m.xdac3.$device"
  let sources_power = sources_power + {$name}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach device xmsense xmtarget
  set name = "onoise_total.m.xdac3.xamplifier.$device"
  let sources_power = sources_power + {$name}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach device xmbias xmtail
  set name = "onoise_total.m.xdac3.xamplifier.$device"
  let sources_power = sources_power + {$name}.msky130_fd_pr__nfet_01v8^2
end
foreach bit 0 1 2 3 4 5 6
  set name = "onoise_total.m.xdac3.xcore.xbit$bit"
  let sources_power = sources_power + {$name}.xmsource.msky130_fd_pr__pfet_01v8_lvt^2 + {$name}.xmsource_on.msky130_fd_pr__pfet_01v8^2
  foreach select xsource_select xsink_select
    let sources_power = sources_power + {$name}.{$select}.xmna.msky130_fd_pr__nfet_01v8^2 + {$name}.{$select}.xmnb.msky130_fd_pr__nfet_01v8^2
    let sources_power = sources_power + {$name}.{$select}.xmpa.msky130_fd_pr__pfet_01v8_hvt^2 + {$name}.{$select}.xmpb.msky130_fd_pr__pfet_01v8_hvt^2
  end
end
let sources_power = sources_power + onoise_total.m.xdac3.xcore.xlow.xmn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdac3.xcore.xlow.xmp.msky130_fd_pr__pfet_01v8_hvt^2
foreach string xresistor1 xresistor2 xresistor3
  foreach device .xr1 .xr2 .xr3 .xr4 .xr5 .xr6 .xr7 .xr8
    set name = "onoise_total_r.xdac3.xcore.$string$device"
    let sources_power = sources_power + {$name}.rbody^2 + {$name}.rhead^2
  end
end

* Sum the DAC sinks with their diode and filter
let dac_sink_power = 0
let dac_sink_power = dac_sink_power + onoise_total.m.xdac3.xcore.xmsinkcopy.msky130_fd_pr__pfet_01v8_lvt^2
foreach device xmsinkref xmlow xmlow_on xbit0.xmsink xbit0.xmsink_on xbit1.xmsink xbit1.xmsink_on xbit2.xmsink xbit2.xmsink_on xbit3.xmsink xbit3.xmsink_on xbit4.xmsink xbit4.xmsink_on xbit5.xmsink xbit5.xmsink_on xbit6.xmsink xbit6.xmsink_on
  set name = "onoise_total.m.xdac3.xcore.$device"
  let dac_sink_power = dac_sink_power + {$name}.msky130_fd_pr__nfet_01v8^2
end
foreach device xr1 xr2
  set name = "onoise_total_r.xdac3_filter.$device"
  let dac_sink_power = dac_sink_power + {$name}.rbody^2 + {$name}.rhead^2
end

* Sum the amplifier's sink and tail with their filter and bias branches
let sink_power = 0
foreach device xmsink xmbias xmtail xmtail_cascode xmtail_copy xmtail_reference xmcascode_reference
  set name = "onoise_total.m.xamp3.xopamp.$device"
  let sink_power = sink_power + {$name}.msky130_fd_pr__nfet_01v8^2
end
foreach device xmtail_turn xmtail_feed xmcascode_feed
  set name = "onoise_total.m.xamp3.xopamp.$device"
  let sink_power = sink_power + {$name}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach device xr1 xr2
  set name = "onoise_total_r.xamp3_filter.$device"
  let sink_power = sink_power + {$name}.rbody^2 + {$name}.rhead^2
end
foreach device xrbias1 xrbias2 xrbias3 xrbias4 xrtail1 xrtail2 xrtail3 xrtail4 xrsink1 xrsink2 xrsink3 xrsink4 xrsink5
  set name = "onoise_total_r.xamp3.xopamp.$device"
  let sink_power = sink_power + {$name}.rbody^2 + {$name}.rhead^2
end

* Sum the loads, second stage and Miller resistor
let rest_power = 0
let rest_power = rest_power + onoise_total_r.xamp3.xopamp.xrz.rbody^2 + onoise_total_r.xamp3.xopamp.xrz.rhead^2
foreach device xmload1 xmload2 xmdrive
  set name = "onoise_total.m.xamp3.xopamp.$device"
  let rest_power = rest_power + {$name}.msky130_fd_pr__pfet_01v8_lvt^2
end

* Keep what no group names, mostly the shared bias reference
* A device added to a block but not to its group lands here, and so does a
* group whose name is gone. The remainder is printed with the sign of its
* power, so a device counted twice shows as a negative figure.
let remainder_power = amplifier_total^2 - pair_power - rf_power - sources_power - dac_sink_power - sink_power - rest_power

* kT/C of the hold node
noise v(hold4) vsource dec 10 1k 1t
setplot noise8
let ktc2_total = onoise_total

* Refer the plate to the hold node with the gain from vhold, which moves
* the held plate exactly as a change of its frozen charge does.
alter @vsource[acmag] = 0
alter @vvhold_probe[acmag] = 1
ac lin 1 100k 100k
let plate_gain = mag(v(hold2))

let plate_uv = 1e6 * noise2.plate_raw * plate_gain
let hold_uv = 1e6 * sqrt(noise4.hold_power)
let hold_vhold_uv = 1e6 * sqrt(noise4.vhold_power)
let hold_follower_uv = 1e6 * sqrt(noise4.follower_power)
let hold_gate_uv = 1e6 * sqrt(noise4.gate_power)
let ktc2_uv = 1e6 * noise8.ktc2_total
let amplifier_uv = 1e6 * noise6.amplifier_total
let amplifier_pair_uv = 1e6 * sqrt(noise6.pair_power)
let amplifier_rf_uv = 1e6 * sqrt(noise6.rf_power)
let amplifier_dac_sources_uv = 1e6 * sqrt(noise6.sources_power)
let amplifier_dac_sink_uv = 1e6 * sqrt(noise6.dac_sink_power)
let amplifier_sink_uv = 1e6 * sqrt(noise6.sink_power)
let amplifier_rest_uv = 1e6 * sqrt(noise6.rest_power)
let amplifier_remainder_uv = 1e6 * noise6.remainder_power / sqrt(abs(noise6.remainder_power) + 1e-40)
let estimate_uv = sqrt(plate_uv^2 + hold_uv^2 + amplifier_uv^2)
echo "plate_gain = $&plate_gain"
echo "plate_uv = $&plate_uv"
echo "hold_uv = $&hold_uv"
echo "hold_vhold_uv = $&hold_vhold_uv"
echo "hold_follower_uv = $&hold_follower_uv"
echo "hold_gate_uv = $&hold_gate_uv"
echo "ktc2_uv = $&ktc2_uv"
echo "amplifier_uv = $&amplifier_uv"
echo "amplifier_pair_uv = $&amplifier_pair_uv"
echo "amplifier_rf_uv = $&amplifier_rf_uv"
echo "amplifier_dac_sources_uv = $&amplifier_dac_sources_uv"
echo "amplifier_dac_sink_uv = $&amplifier_dac_sink_uv"
echo "amplifier_sink_uv = $&amplifier_sink_uv"
echo "amplifier_rest_uv = $&amplifier_rest_uv"
echo "amplifier_remainder_uv = $&amplifier_remainder_uv"
echo "estimate_uv = $&estimate_uv"
.endc
.end
