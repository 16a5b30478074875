trim logic search sequence
.param target=181

* Supply and stimulus
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
Rclk clk_src trim_clk 50
Vrst rst_src 0 pwl(0 0 120n 0 121n {vdd})
Rrst rst_src rst_n 50

* Decision pattern: bit 7-k of target is driven through the high half of trim_clk
* ahead of the falling edge at 275 ns + k x 100 ns.
Bpattern pattern 0 v={vdd*(floor(target/pow(2,7-min(max(floor((time-225n)/100n),0),7))) - 2*floor(target/pow(2,8-min(max(floor((time-225n)/100n),0),7))))}
Rdecision pattern decision 1k
Cdecision decision 0 20f

Xdut trim_clk rst_n decision strobe cal_sel cal_sel_b code0 code1 code2 code3 code4 code5 code6 code7 done vdd 0 trim_logic

* Next-stage loads
Cstrobe strobe 0 10f
Ccal_sel cal_sel 0 60f
Ccal_sel_b cal_sel_b 0 60f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Ccode6 code6 0 10f
Ccode7 code7 0 10f
Cdone done 0 10f

.include benches/search_model.inc

.control
set num_threads=1
save vdd code0 code1 code2 code3 code4 code5 code6 code7 done cal_sel strobe
tran 0.5n 1.2u

* Read the code in the held cycle and the flags after it
let code = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)+128*v(code7))/v(vdd)
meas tran code_held find code at=1.05u
meas tran sel_held find v(cal_sel) at=1.05u
meas tran done_held find v(done) at=1.05u
meas tran code_after find code at=1.15u
meas tran sel_after find v(cal_sel) at=1.15u
meas tran done_after find v(done) at=1.15u

* Time from the strobe to the search's last step, which the comparator must beat
meas tran strobe_rise when v(strobe)=0.5*v(vdd) rise=11
meas tran select_fall when v(cal_sel)=0.5*v(vdd) fall=1
let strobe_to_step = select_fall - strobe_rise

* Report
let supply = v(vdd)[0]
let final_code = floor(code_held + 0.5)
let done_high = (done_held lt 0.5*supply) * (done_after gt 0.5*supply) * (sel_held gt 0.5*supply) * (sel_after lt 0.5*supply) * (abs(code_after - code_held) lt 0.1)
echo "final_code = $&final_code"
echo "done_high = $&done_high"
let strobe_to_step_ns = strobe_to_step * 1e9
echo "strobe_to_step_ns = $&strobe_to_step_ns"
.endc
.end
