rodscope output path distortion for a 1 MHz sine on hold at three trim codes

* Sine on hold and the levels that put out on the trim target
.param centre96=1.0 centre128=1.0 centre160=1.0
.param swing=0.17 tone=1meg

* Supply and target
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vstrobe strobe 0 0

* Output path at one code: hold through the output sampler's switch and C2,
* the amplifier with its DAC, the comparator and 2 pF on out
.subckt path_copy level out vtarget strobe vdd code=128
Vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Rlevel level hold 600
Chold hold 0 320f
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Rsf_bias ibias_sf 0 1
Xamp hold inm out ibias_amp ibias_amp_sink vdd 0 output_amplifier
Xamp_filter ibias_amp ibias_amp_sink 0 0 gate_filter
Xdac inm code0 code1 code2 code3 code4 code5 code6 code7 vtarget ibias_dac ibias_dac_sinkref ibias_dac_sink vdd 0 trim_dac
Xdac_filter ibias_dac_sinkref ibias_dac_sink 0 0 gate_filter
Xcomparator out vtarget strobe decision ibias_cmp vdd 0 comparator
Cw_inm inm 0 8f
Cw_out out 0 20f
Cload out 0 2p
.ends path_copy

Vlevel96 level96 0 sin({centre96} {swing} {tone})
Vlevel128 level128 0 ac 1 sin({centre128} {swing} {tone})
Vlevel160 level160 0 sin({centre160} {swing} {tone})
Xpath96 level96 out96 vtarget strobe vdd path_copy code=96
Xpath128 level128 out128 vtarget strobe vdd path_copy code=128
Xpath160 level160 out160 vtarget strobe vdd path_copy code=160

.control
set num_threads=1

* Closed loop at the ends of the hold range, code 128
foreach millivolts 730 1250
  alterparam centre128 = $millivolts/1000
  reset
  ac dec 40 100k 200meg
  let closed_db = db(v(out128)/v(level128))
  let bandwidth_hz = -1
  meas ac bandwidth_hz when closed_db=-3 fall=1
  meas ac lag_deg find vp(out128) at=1meg
  if bandwidth_hz < 0
    echo "no -3 dB point at hold $millivolts mV"
    quit 1
  end
  let closed_mhz = bandwidth_hz/1e6
  let lag_deg = -lag_deg*180/pi
  echo "closed_loop_{$millivolts}mv_mhz = $&closed_mhz"
  echo "lag_1mhz_{$millivolts}mv_deg = $&lag_deg"
end

* Distance from the triode edge over hold 0.73 to 1.25 V
* Each copy sweeps its own hold. Amplifier devices are read in every copy,
* the DAC units where they conduct: the level shift everywhere, bit 5's
* sources at code 160 and bit 4's sinks at code 96.
set nfets = ( xamp.xopamp.xmtail xamp.xopamp.xmsink xamp.xopamp.xmbias xamp.xopamp.xmtail_copy xamp.xopamp.xmtail_reference )
set lvt_nfets = ( xamp.xopamp.xminp xamp.xopamp.xminn )
set lvt_pfets = ( xamp.xopamp.xmload1 xamp.xopamp.xmload2 xamp.xopamp.xmdrive xdac.xcore.xmshift )
set worst_mv = 10000
set worst_device = none
foreach copy 96 128 160
  alterparam centre96 = 1.0
  reset
  save none
  foreach device $nfets
    save @m.xpath{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xpath{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device $lvt_nfets
    save @m.xpath{$copy}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpath{$copy}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach device $lvt_pfets xdac.xcore.xbit5.xmsource
    save @m.xpath{$copy}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xpath{$copy}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  save @m.xpath{$copy}.xdac.xcore.xbit5.xmsource_on.msky130_fd_pr__pfet_01v8[vds]
  foreach device xdac.xcore.xbit4.xmsink xdac.xcore.xbit4.xmsink_on xdac.xcore.xmlow
    save @m.xpath{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xpath{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  dc vlevel{$copy} 0.73 1.25 0.01
  set checked = ( )
  foreach device $nfets
    set checked = ( $checked {$device}.msky130_fd_pr__nfet_01v8 )
  end
  foreach device $lvt_nfets
    set checked = ( $checked {$device}.msky130_fd_pr__nfet_01v8_lvt )
  end
  foreach device $lvt_pfets
    set checked = ( $checked {$device}.msky130_fd_pr__pfet_01v8_lvt )
  end
  if $copy = 160
    set checked = ( $checked xdac.xcore.xbit5.xmsource.msky130_fd_pr__pfet_01v8_lvt )
  end
  if $copy = 96
    set checked = ( $checked xdac.xcore.xbit4.xmsink.msky130_fd_pr__nfet_01v8 xdac.xcore.xmlow.msky130_fd_pr__nfet_01v8 )
  end
  foreach device $checked
    set name = "@m.xpath{$copy}.{$device}"
    let margin = vecmin(abs({$name}[vds]) - abs({$name}[vdsat]))
    let margin_mv = 1000*margin
    if margin_mv < $worst_mv
      set worst_mv = "$&margin_mv"
      set worst_device = "code{$copy}.$device"
    end
    echo "triode margin of $device at code $copy: $&margin_mv mV"
  end

  * Switches by their largest voltage drop
  if $copy = 160
    let drop_mv = 1000*vecmax(abs(@m.xpath160.xdac.xcore.xbit5.xmsource_on.msky130_fd_pr__pfet_01v8[vds]))
    echo "switch_drop_code160_mv = $&drop_mv"
  end
  if $copy = 96
    let drop_mv = 1000*vecmax(abs(@m.xpath96.xdac.xcore.xbit4.xmsink_on.msky130_fd_pr__nfet_01v8[vds]))
    echo "switch_drop_code96_mv = $&drop_mv"
  end
end
echo "triode_margin_mv = $worst_mv"
echo "smallest triode margin: $worst_device"
save all

* Centre each sine where out sits on the 0.9 V target
alterparam centre128 = 1.0
reset
foreach pass 1 2 3
  op
  let next96 = v(level96) + 0.9 - v(out96)
  let next128 = v(level128) + 0.9 - v(out128)
  let next160 = v(level160) + 0.9 - v(out160)
  print v(out96) v(out128) v(out160)
  alterparam centre96 = $&next96
  alterparam centre128 = $&next128
  alterparam centre160 = $&next160
  reset
end
op
let centre96_v = v(level96)
let centre128_v = v(level128)
let centre160_v = v(level160)
echo "centre_code96_v = $&centre96_v"
echo "centre_code128_v = $&centre128_v"
echo "centre_code160_v = $&centre160_v"

* Two tone periods, the second one read by the post script
tran 1n 2u 0 1n
write amplifier_distortion.raw v(out96) v(out128) v(out160)
.endc
.end
