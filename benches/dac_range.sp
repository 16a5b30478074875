Trim DAC range and major-carry steps through the output amplifier

* Supplies and bias currents
Vdd vdd 0 {vdd}
Vss vss 0 0

* Bias currents and the comparator load run from their own supply, so power covers the amplifier and DAC alone
Vbench bench_supply 0 {vdd}
Iamp bench_supply ibias_amp 10u
Idac bench_supply ibias_dac 10u
Vtarget target 0 0.9
Rtarget target vtarget 1k

* Hold held at 1.05 V through the output sampler switch and C2
Vhold hold_source 0 1.05
Rhold hold_source hold 600
Chold hold vss 320f

* Code bits, set by the control block
Vcode0 code_source0 0 0
Vcode1 code_source1 0 0
Vcode2 code_source2 0 0
Vcode3 code_source3 0 0
Vcode4 code_source4 0 0
Vcode5 code_source5 0 0
Vcode6 code_source6 0 0
Vcode7 code_source7 0 0
Rcode0 code_source0 code0 1k
Rcode1 code_source1 code1 1k
Rcode2 code_source2 code2 1k
Rcode3 code_source3 code3 1k
Rcode4 code_source4 code4 1k
Rcode5 code_source5 code5 1k
Rcode6 code_source6 code6 1k
Rcode7 code_source7 code7 1k

* Amplifier in its loop with the DAC on inm
Xamplifier hold inm out ibias_amp ibias_amp_sink vdd vss output_amplifier
Xamplifier_filter ibias_amp ibias_amp_sink vss vss gate_filter
Xdac inm code0 code1 code2 code3 code4 code5 code6 code7 vtarget ibias_dac ibias_dac_sinkref ibias_dac_sink vdd vss trim_dac
Xdac_filter ibias_dac_sinkref ibias_dac_sink vss vss gate_filter
Cload out vss 2p
XMcomparator bench_supply out comparator_tail vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
Icomparator comparator_tail vss 5u

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"

* Step through the codes: centre, both ends, then each major carry as a pair
let results = vector(31)
let index = 0
foreach code 128 0 255 0 1 1 2 3 4 7 8 15 16 31 32 63 64 127 128 129 130 131 132 135 136 143 144 159 160 191 192
  let bit0 = floor($code/1) - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit5 = floor($code/32) - 2*floor($code/64)
  let bit6 = floor($code/64) - 2*floor($code/128)
  let bit7 = floor($code/128) - 2*floor($code/256)
  let level0 = bit0*$supply_v
  let level1 = bit1*$supply_v
  let level2 = bit2*$supply_v
  let level3 = bit3*$supply_v
  let level4 = bit4*$supply_v
  let level5 = bit5*$supply_v
  let level6 = bit6*$supply_v
  let level7 = bit7*$supply_v
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5
  alter vcode6 dc = $&level6
  alter vcode7 dc = $&level7
  op
  let op1.results[op1.index] = v(out)
  let op1.index = op1.index + 1
end
setplot op1

* Range about code 128; a higher code lowers out
let range_up = 1000*(results[1] - results[0])
let range_down = 1000*(results[0] - results[2])
let lsb = (results[1] - results[2])/255
let lsb_value = 1000*lsb

* Worst step error over the carries, in average steps
let worst = 0
let pair = 0
while pair < 14
  let first = 3 + 2*pair
  let second = 4 + 2*pair
  let step = results[first] - results[second]
  let step_error = abs(step/lsb - 1)
  if step_error > worst
    let worst = step_error
  end
  let pair = pair + 1
end

echo "range_up_mv = $&range_up"
echo "range_down_mv = $&range_down"
echo "lsb_mv = $&lsb_value"
echo "dnl_lsb = $&worst"

* Power at code 128
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0
alter vcode7 dc = $supply_v
op
let power = -1e6*v(vdd)*i(vdd)
echo "power_uw = $&power"
.endc
.end
