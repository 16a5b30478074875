rodscope output amplifier read at the beat's phase while hold steps period by period
.include circuits/rodscope.spice

* DAC code, levels, charges and timing, set by the model for each run
.param code=128
.param level1=0.83 level2=0.91 level3=0.99 level4=1.07 level5=1.15
.param charge1=0.8m charge2=1.1m charge3=1.4m charge4=1.7m charge5=2.1m
.param window=4.6n delay=7.9n

* Hold climbs a staircase of equal steps, one at each window opening, and
* every copy reaches its own level in window 8. C2's gate charge is on hold
* from each window's close to the next opening, as in the circuit. The step
* source below sets the step of each run.
.param period=10n first=10n steps=8
.csparam tread={first + steps*period + delay}
.csparam tstop={first + steps*period + delay + 0.5n}

* supply and target
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k

* code bits from logic levels
Vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}

* window count, gate charge on outside the windows, step of the run
Vstair stair 0 pwl(0 0 {first+1*period} 0 {first+1*period+50p} 1 {first+2*period} 1 {first+2*period+50p} 2
+ {first+3*period} 2 {first+3*period+50p} 3 {first+4*period} 3 {first+4*period+50p} 4
+ {first+5*period} 4 {first+5*period+50p} 5 {first+6*period} 5 {first+6*period+50p} 6
+ {first+7*period} 6 {first+7*period+50p} 7 {first+8*period} 7 {first+8*period+50p} 8)
Vgate gate 0 pulse(1 0 {first} 50p 50p {window-50p} {period})
Vstep step 0 dc 0
Vhigh high 0 {vdd}
Vlow low 0 0

* one copy a level: ybuf's staircase, the output sampler held open, the
* amplifier with its DAC and loads
.subckt step_copy step stair gate high low code0 code1 code2 code3 code4 code5 code6 code7 vtarget out hold vdd
+ level=1 charge=1m
Bybuf ybuf 0 v = {level} + v(step)*(v(stair) - {steps}) + {charge}*v(gate)
Xhold ybuf hold high low vdd 0 output_sampler
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Rsf_bias ibias_sf 0 1
Rcmp_bias ibias_cmp 0 1
Xamp hold inm out ibias_amp ibias_amp_sink vdd 0 output_amplifier
Xamp_filter ibias_amp ibias_amp_sink 0 0 gate_filter
Xdac inm code0 code1 code2 code3 code4 code5 code6 code7 vtarget ibias_dac ibias_dac_sinkref ibias_dac_sink vdd 0 trim_dac
Xdac_filter ibias_dac_sinkref ibias_dac_sink 0 0 gate_filter
Cw_inm inm 0 8f
Cw_out out 0 20f
Cload out 0 2p
.ends step_copy

Xcopy1 step stair gate high low code0 code1 code2 code3 code4 code5 code6 code7 vtarget out1 hold1 vdd step_copy level={level1} charge={charge1}
Xcopy2 step stair gate high low code0 code1 code2 code3 code4 code5 code6 code7 vtarget out2 hold2 vdd step_copy level={level2} charge={charge2}
Xcopy3 step stair gate high low code0 code1 code2 code3 code4 code5 code6 code7 vtarget out3 hold3 vdd step_copy level={level3} charge={charge3}
Xcopy4 step stair gate high low code0 code1 code2 code3 code4 code5 code6 code7 vtarget out4 hold4 vdd step_copy level={level4} charge={charge4}
Xcopy5 step stair gate high low code0 code1 code2 code3 code4 code5 code6 code7 vtarget out5 hold5 vdd step_copy level={level5} charge={charge5}

.control
set num_threads=1
save v(out1) v(out2) v(out3) v(out4) v(out5) v(hold1) v(hold2) v(hold3) v(hold4) v(hold5)

* one transient a step, every copy read at the beat's phase of window 8
foreach millivolts -15 -7.5 0 7.5 15
  let step_level = $millivolts / 1000
  alter vstep dc = $&step_level
  tran 20p $&tstop 0 50p
  foreach copy 1 2 3 4 5
    let hold_read = -1
    let out_read = -1
    meas tran hold_read find v(hold$copy) at=$&tread
    meas tran out_read find v(out$copy) at=$&tread
    if hold_read < 0
      echo "no hold reading of copy $copy at step $millivolts mV"
      quit 1
    end
    if out_read < 0
      echo "no output reading of copy $copy at step $millivolts mV"
      quit 1
    end
    echo "step $millivolts copy $copy hold $&hold_read out $&out_read"
  end
  destroy all
end
.endc
.end
