rodscope sampling edge jitter
.include circuits/rodscope.spice

* supply and levels
Vdd vdd 0 {vdd}
Vtarget target 0 0.9
Rtarget target vtarget 1k
Vcal cal 0 0.35
Rcal cal vcal 50
Vsource source 0 dc 0.35
Rsource source vin 200
Vselect cal_sel 0 0
Vselect_b cal_sel_b 0 {vdd}

* sample clock through its source resistance
* The dc value is the noise runs' operating point, the pulse the transient's.
Vclock clock_source 0 dc 0 ac 1 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Cclock clk 0 5f

* clock generator into the sampler
Xclocks clk phi1 phi1_b phi1e phi2 phi2_b phi2e phi2e_b vdd 0 clock_generator
Xbias vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd 0 bias_reference
Xcore vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold y ybuf ibias_sf ibias_sf_gate vdd 0 sampler_core
Xfollower_filter ibias_sf ibias_sf_gate vdd 0 gate_filter
Ramp_bias ibias_amp 0 1
Rdac_bias ibias_dac 0 1
Rcmp_bias ibias_cmp 0 1

* clock wire loads of the top level
Cw_phi1 phi1 0 15f
Cw_phi1_b phi1_b 0 15f
Cw_phi1e phi1e 0 15f
Cw_phi2 phi2 0 15f
Cw_phi2_b phi2_b 0 15f
Cw_phi2e phi2e 0 12f
Cw_phi2e_b phi2e_b 0 12f

* Tie phi2 low for the noise runs only, as it is when phi1e falls. At dc the
* non-overlap loop swings phi2 across the supply within half a mV of the pin
* level that puts phi1e at its midpoint. The resistor is open in the transient.
Rphi2 phi2 0 1e12

.control
set num_threads=1
save vdd clk xclocks.clk_n phi1e phi2

* Run the clock to its first sampling edge
tran 1p 7n 0 2p
let supply = v(vdd)[0]
let half = supply/2
set half = "$&half"
set supply = "$&supply"

* Take phi1e's freeze level near M2's threshold
* The charge on y is frozen when M2 stops conducting, below phi1e's midpoint,
* so the gate stage is judged at both levels and the worse one is kept.
let freeze = supply/4
set freeze = "$&freeze"

* Time the sampling edge at each stage
let buffer_time = -1
let gate_time = -1
let freeze_time = -1
let phi2_level = 99
meas tran buffer_time when v(xclocks.clk_n)=$half rise=1 td=5n
meas tran gate_time when v(phi1e)=$half fall=1 td=5n
meas tran freeze_time when v(phi1e)=$freeze fall=1 td=5n
meas tran phi2_level find v(phi2) at=$&freeze_time
if buffer_time < 0 or gate_time < 0 or freeze_time < 0
  echo "no sampling edge after 5 ns"
  quit 1
end
if phi2_level > 0.1*supply
  echo "phi2 is not low at the sampling edge, or was not read"
  quit 1
end
set edge_plot = "$curplot"

* Save every vector again, which the noise runs need
delete all

* Find the pin levels that put each stage at its level
* phi2 is held low from here on, so the sweep has one branch.
alter rphi2 = 1
dc vclock 0 $supply 5m
let pin_buffer = -1
let pin_gate = -1
let pin_freeze = -1
meas dc pin_buffer when v(xclocks.clk_n)=$half fall=1
meas dc pin_gate when v(phi1e)=$half rise=1
meas dc pin_freeze when v(phi1e)=$freeze rise=1
if pin_buffer < 0 or pin_gate < 0 or pin_freeze < 0
  echo "a stage never reaches its level in the dc sweep"
  quit 1
end
set pin_buffer = "$&pin_buffer"
let low = pin_gate - 10m
let high = pin_gate + 10m

* Refine the gate's two pin levels
* Two stages of gain put phi1e's whole swing inside a few mV of the pin.
dc vclock $&low $&high 50u
let pin_gate = -1
let pin_freeze = -1
meas dc pin_gate when v(phi1e)=$half rise=1
meas dc pin_freeze when v(phi1e)=$freeze rise=1
if pin_gate < 0 or pin_freeze < 0
  echo "phi1e's levels fall outside the fine sweep"
  quit 1
end
set pin_gate = "$&pin_gate"
set pin_freeze = "$&pin_freeze"

* Take each slope across its level on the sampling edge
* Control-mode meas has no deriv, so each slope is 10 % of the supply over
* the time between the crossings 5 % either side of the level.
setplot $edge_plot
let step = 0.05*supply
let levels = vector(8)
let levels[0] = $pin_buffer + step
let levels[1] = $pin_buffer - step
let levels[2] = half + step
let levels[3] = half - step
let levels[4] = half + step
let levels[5] = half - step
let levels[6] = freeze + step
let levels[7] = freeze - step
let crossings = vector(8) - 1
let index = 0
while index < 8
  let level = levels[index]
  let crossing = -1
  if index < 2
    meas tran crossing when v(clk)=$&level fall=1 td=5n
  end
  if index >= 2 and index < 4
    meas tran crossing when v(xclocks.clk_n)=$&level rise=1 td=5n
  end
  if index >= 4
    meas tran crossing when v(phi1e)=$&level fall=1 td=5n
  end
  if crossing < 0
    echo "the sampling edge misses level $&level after 5 ns"
    quit 1
  end
  let crossings[index] = crossing
  let index = index + 1
end
let slopes = vector(4)
let index = 0
while index < 4
  let slopes[index] = 2*step/abs(crossings[2*index + 1] - crossings[2*index])
  let index = index + 1
end
let slope_pin = slopes[0]
let slope_buffer = slopes[1]
let slope_gate = slopes[2]
let slope_freeze = slopes[3]
set slope_pin = "$&slope_pin"
set slope_buffer = "$&slope_buffer"
set slope_gate = "$&slope_gate"
set slope_freeze = "$&slope_freeze"

* Pin and buffer noise with the buffer at its midpoint
* Each stage stands still at its trip level here, with its full dc gain and
* flicker noise from 1 kHz, so its noise bounds what the moving edge collects.
alter vclock dc = $pin_buffer
op
let level_error = abs(v(xclocks.clk_n) - $half)
if level_error > 0.1*$supply
  echo "the buffer is off its midpoint at the operating point"
  quit 1
end
noise v(clk) vclock dec 10 1k 1t 1
let pin_noise = onoise_total
set pin_noise = "$&pin_noise"
noise v(xclocks.clk_n) vclock dec 10 1k 1t 1
let buffer_power = onoise_total^2 - onoise_total_rclock^2 - onoise_total_rphi2^2
if buffer_power <= 0
  echo "the buffer's own noise is not positive"
  quit 1
end
set buffer_power = "$&buffer_power"

* Gate noise at each level, less the pin and buffer upstream
* The upstream terms are the pin's 50 ohm and the buffer's eight devices,
* which are counted as the stages before; the tie on phi2 is no part of the
* chip.
let pins = vector(2)
let pins[0] = $pin_gate
let pins[1] = $pin_freeze
let targets = vector(2)
let targets[0] = $half
let targets[1] = $freeze
let gate_powers = vector(2)
let index = 0
while index < 2
  let pin = pins[index]
  let target = targets[index]
  set pin = "$&pin"
  set target = "$&target"
  set powers_plot = "$curplot"
  alter vclock dc = $pin
  op
  let level_error = abs(v(phi1e) - $target)
  if level_error > 0.1*$supply
    echo "phi1e is off its level $target V at the operating point"
    quit 1
  end
  noise v(phi1e) vclock dec 10 1k 1t 1
  let upstream = onoise_total_rclock^2 + onoise_total_rphi2^2
  let upstream = upstream + onoise_total.m.xclocks.xclk_n.xmn.msky130_fd_pr__nfet_01v8^2
  let upstream = upstream + onoise_total.m.xclocks.xclk_n.xmp.msky130_fd_pr__pfet_01v8_hvt^2
  let own = onoise_total^2 - upstream
  if own <= 0
    echo "the gate's own noise is not positive at $target V"
    quit 1
  end
  set own = "$&own"
  setplot $powers_plot
  let gate_powers[index] = $own
  let index = index + 1
end
let gate_power = gate_powers[0]
let freeze_power = gate_powers[1]
set gate_power = "$&gate_power"
set freeze_power = "$&freeze_power"

* Turn each stage's noise into time through its slope
let pin_uv = 1e6*$pin_noise
let buffer_uv = 1e6*sqrt($buffer_power)
let gate_uv = 1e6*sqrt($gate_power)
let freeze_uv = 1e6*sqrt($freeze_power)
let source_fs = 1e15*$pin_noise/$slope_pin
let buffer_fs = 1e15*sqrt($buffer_power)/$slope_buffer
let gate_half_fs = 1e15*sqrt($gate_power)/$slope_gate
let gate_freeze_fs = 1e15*sqrt($freeze_power)/$slope_freeze
let gate_fs = max(gate_half_fs, gate_freeze_fs)
let phi1e_fs = sqrt(source_fs^2 + buffer_fs^2 + gate_fs^2)

* Refer the jitter to out on the 99 MHz tone
* The tone's rms slope is 2 pi f times 0.2 V over root two. The gain from vin
* to out is the beat bench's, 0.813 to 0.822 over the corners with the core
* extracted, and the highest is taken.
let tone_slope = 2*pi*99e6*0.2/sqrt(2)
let beat_gain = 0.822
let out_uv = 1e6*tone_slope*beat_gain*phi1e_fs*1e-15
let user_clock_uv = 1e6*tone_slope*beat_gain*2e-12
let clock_uv = sqrt(out_uv^2 + user_clock_uv^2)

let slope_pin_v_ns = 1e-9*$slope_pin
let slope_buffer_v_ns = 1e-9*$slope_buffer
let slope_gate_v_ns = 1e-9*$slope_gate
let slope_freeze_v_ns = 1e-9*$slope_freeze
echo "pin_level_v = $pin_buffer"
echo "pin_uv = $&pin_uv"
echo "buffer_uv = $&buffer_uv"
echo "gate_uv = $&gate_uv"
echo "freeze_uv = $&freeze_uv"
echo "slope_pin_v_ns = $&slope_pin_v_ns"
echo "slope_buffer_v_ns = $&slope_buffer_v_ns"
echo "slope_gate_v_ns = $&slope_gate_v_ns"
echo "slope_freeze_v_ns = $&slope_freeze_v_ns"
echo "source_fs = $&source_fs"
echo "buffer_fs = $&buffer_fs"
echo "gate_half_fs = $&gate_half_fs"
echo "gate_freeze_fs = $&gate_freeze_fs"
echo "gate_fs = $&gate_fs"
echo "phi1e_fs = $&phi1e_fs"
echo "out_uv = $&out_uv"
echo "user_clock_uv = $&user_clock_uv"
echo "clock_uv = $&clock_uv"
.endc
.end
