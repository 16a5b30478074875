rodscope beat with the trim code set, one beat period of a 99 MHz tone
* The model bench runs this deck at the code it states and one code either
* side. It includes the top level with the search's cell replaced by
* trim_hold below, which holds the code and the signal leg as the search
* leaves them, so the record starts at 1.006 us, once bias and vhold have
* settled, instead of after a search.
.include circuits/rodscope.spice

* trim code, set by the model bench for each run
.param code=128

* search's place: strobe and output inverters of trim_logic, code from the parameter
.subckt trim_hold trim_clk rst_n decision strobe cal_sel cal_sel_b code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss
Xclk_a trim_clk clk_n vdd vss logic_inverter units=2
Xstrobe_a clk_n strobe_n vdd vss logic_inverter
Xstrobe_b strobe_n strobe vdd vss logic_inverter units=2
Xrst_a rst_n rst_b vdd vss logic_inverter
Xdec_a decision dec_n vdd vss logic_inverter
Vsel sel_a vss 0
Xsel_a sel_a sel_n vdd vss logic_inverter
Xsel_b sel_n cal_sel vdd vss logic_inverter units=2
Xsel_c cal_sel cal_sel_b vdd vss logic_inverter units=2
Vc0 c0_a vss {vdd*(floor(code/1) - 2*floor(code/2))}
Xc0_a c0_a c0_n vdd vss logic_inverter
Xc0_b c0_n code0 vdd vss logic_inverter units=2
Vc1 c1_a vss {vdd*(floor(code/2) - 2*floor(code/4))}
Xc1_a c1_a c1_n vdd vss logic_inverter
Xc1_b c1_n code1 vdd vss logic_inverter units=2
Vc2 c2_a vss {vdd*(floor(code/4) - 2*floor(code/8))}
Xc2_a c2_a c2_n vdd vss logic_inverter
Xc2_b c2_n code2 vdd vss logic_inverter units=2
Vc3 c3_a vss {vdd*(floor(code/8) - 2*floor(code/16))}
Xc3_a c3_a c3_n vdd vss logic_inverter
Xc3_b c3_n code3 vdd vss logic_inverter units=2
Vc4 c4_a vss {vdd*(floor(code/16) - 2*floor(code/32))}
Xc4_a c4_a c4_n vdd vss logic_inverter
Xc4_b c4_n code4 vdd vss logic_inverter units=2
Vc5 c5_a vss {vdd*(floor(code/32) - 2*floor(code/64))}
Xc5_a c5_a c5_n vdd vss logic_inverter
Xc5_b c5_n code5 vdd vss logic_inverter units=2
Vc6 c6_a vss {vdd*(floor(code/64) - 2*floor(code/128))}
Xc6_a c6_a c6_n vdd vss logic_inverter
Xc6_b c6_n code6 vdd vss logic_inverter units=2
Vc7 c7_a vss {vdd*(floor(code/128) - 2*floor(code/256))}
Xc7_a c7_a c7_n vdd vss logic_inverter
Xc7_b c7_n code7 vdd vss logic_inverter units=2
Vdone done_a vss {vdd}
Xdone_a done_a done_n vdd vss logic_inverter
Xdone_b done_n done vdd vss logic_inverter units=2
Ccw_cal_sel cal_sel vss 5f
Ccw_strobe strobe vss 5f
Ccw_cal_sel_b cal_sel_b vss 5f
.ends trim_hold

* supply and references
Vdd vdd 0 {vdd}
Vcal cal 0 0.35
Rcal cal vcal 50
Vtarget target 0 0.9
Rtarget target vtarget 1k

* 0.4 Vpp tone ahead of the 200 ohm
* The tone starts 72 degrees on, so the record from 1.006 us samples it at the
* same points as the beat bench's record from 1.806 us (0.8 us is 79.2 periods).
Vsource source 0 sin(0.35 0.2 99meg 0 0 72)
Rsource source vin 200

* clocks with real edges; the trim clock keeps strobing the comparator
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Vtrim trim_source 0 pulse(0 {vdd} 0.5u 200p 200p 49.8n 100n)
Rtrim trim_source trim_clk 50
Vreset rst_n 0 {vdd}

* chip and its load
Xdut vin vcal vtarget clk trim_clk rst_n out done vdd 0 rodscope
Cload out 0 2p
Cdone done 0 5f

* KLU runs this chain about 10% faster than the default solver.
.option klu

* The step is 50 ps, half the beat bench's. At 0.1 ns the first stage
* carried spurs near -64 dB that changed with the code, and the tt figure
* moved by up to 0.8 dB from one code to the next; at 50 ps codes 164 and
* 165 agree within 0.05 dB.
.control
set num_threads=1
save v(out) v(xdut.y) v(xdut.ybuf) v(xdut.hold) v(xdut.phi1) v(xdut.phi2e)
tran 50p 2.0u 0 50p
write beat.raw v(out) v(xdut.y) v(xdut.ybuf) v(xdut.hold) v(xdut.phi1) v(xdut.phi2e)
.endc
.end
