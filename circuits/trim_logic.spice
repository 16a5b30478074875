* Trim logic
.subckt trim_logic trim_clk rst_n decision strobe cal_sel cal_sel_b code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss

* Strobe the comparator on the falling edge of trim_clk
Xclk_a trim_clk clk_n vdd vss logic_inverter units=2
Xstrobe_a clk_n strobe_n vdd vss logic_inverter
Xstrobe_b strobe_n strobe vdd vss logic_inverter units=2 $ drives the comparator's clock buffer

* Delay the search's clock behind the strobe
* The search takes each decision a few ns after the comparator latches it and
* sets the next code at once, so the output has almost a whole trim_clk period
* to settle before the next strobe.
XRdelay1 clk_n delay_mid vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kohm unit
XRdelay2 delay_mid clk_rc vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 80 kohm in all
XCdelay clk_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 5 ns at typical against a 1.3 ns decision
Xclk_b clk_rc clk_p vdd vss logic_inverter $ trim_clk's polarity, delayed

* Buffer inputs
Xrst_a rst_n rst_b vdd vss logic_inverter
Xrst_b rst_b rst_p vdd vss logic_inverter
Xdec_a decision dec_n vdd vss logic_inverter
Xdec_b dec_n dec_p vdd vss logic_inverter

* Run the search in Icarus
* The d_cosim model card (search) comes from the testbench, where signoff
* resolves the path of the compiled search.
Ain [clk_p rst_p dec_p] [clk_d rst_d dec_d] to_digital
Asearch [clk_d rst_d dec_d] [sel_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] search
Aout [sel_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] [sel_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a done_a] to_analog
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* Buffer outputs to full swing
Xsel_a sel_a sel_n vdd vss logic_inverter $ bridge sees one small gate
Xsel_b sel_n cal_sel vdd vss logic_inverter units=2 $ drives the mux transmission gates
Xsel_c cal_sel cal_sel_b vdd vss logic_inverter units=2 $ complement for the mux
Xc0_a c0_a c0_n vdd vss logic_inverter
Xc0_b c0_n code0 vdd vss logic_inverter units=2 $ drives one DAC switch
Xc1_a c1_a c1_n vdd vss logic_inverter
Xc1_b c1_n code1 vdd vss logic_inverter units=2
Xc2_a c2_a c2_n vdd vss logic_inverter
Xc2_b c2_n code2 vdd vss logic_inverter units=2
Xc3_a c3_a c3_n vdd vss logic_inverter
Xc3_b c3_n code3 vdd vss logic_inverter units=2
Xc4_a c4_a c4_n vdd vss logic_inverter
Xc4_b c4_n code4 vdd vss logic_inverter units=2
Xc5_a c5_a c5_n vdd vss logic_inverter
Xc5_b c5_n code5 vdd vss logic_inverter units=2
Xc6_a c6_a c6_n vdd vss logic_inverter
Xc6_b c6_n code6 vdd vss logic_inverter units=2
Xc7_a c7_a c7_n vdd vss logic_inverter
Xc7_b c7_n code7 vdd vss logic_inverter units=2
Xdone_a done_a done_n vdd vss logic_inverter
Xdone_b done_n done vdd vss logic_inverter units=2

* Wire loads
Ccw_cal_sel cal_sel vss 5f
Ccw_strobe strobe vss 5f
Ccw_clk_rc clk_rc vss 2f
Ccw_cal_sel_b cal_sel_b vss 5f
.ends
