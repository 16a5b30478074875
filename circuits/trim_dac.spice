* Trim DAC

.subckt trim_dac inm code0 code1 code2 code3 code4 code5 code6 code7 vtarget ibias sinkref sink_gate vdd vss
Xamplifier vtarget sense gate ibias vdd vss trim_reference_amplifier
Xcore inm code0 code1 code2 code3 code4 code5 code6 code7 gate sense sinkref sink_gate vdd vss trim_dac_core
.ends trim_dac

* Reference amplifier
.subckt trim_reference_amplifier vtarget sense gate ibias vdd vss
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2 $ 10 uA diode, two units of 5 uA
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 5 uA tail, sets the loop crossover on the source gates

* Sense on the diode side, so a rising sense raises the gate
XMsense mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ lvt keeps the tail in saturation with 0.9 V inputs
XMtarget gate vtarget tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches XMsense, vtarget sees a gate only
XMload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.5 uA mirror
XMload2 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XMload1

* Pull the gate down at power-up
* The tail alone slews the source gates, about 13 pF, for over 1.5 us after a
* supply step. The inverter runs from vtarget, so once sense reaches its level
* neither the inverter's PMOS nor the pull-down has any gate drive, and both
* carry leakage only.
XMkickp kick sense vtarget vtarget sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ own well on vtarget, so a vtarget that leads vdd biases no junction; long for under 1 nA at ff_hot
XMkickn kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak, puts the trip at 0.43 to 0.53 V of sense
XMpull gate kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 27 to 46 uA at full drive, several times the tail

* Estimated wire loads
Ccw_tail tail vss 3f
Ccw_mirror mirror vss 3f
Ccw_kick kick vss 2f
.ends trim_reference_amplifier

* Reference branch, level shift and sign-magnitude units
.subckt trim_dac_core inm code0 code1 code2 code3 code4 code5 code6 code7 gate sense sinkref sink_gate vdd vss

* Reference current, 0.9 V over 24 Rf units
XMreference sense gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=30 mult=30 $ 30 units carry 15 uA, so the 0.5 uA unit gives a 2.5 mV LSB and ±300 mV with 4 % to spare
Xresistor1 sense r8 vss trim_reference_resistor
Xresistor2 r8 r16 vss trim_reference_resistor
Xresistor3 r16 vss vss trim_reference_resistor

* Level shift at mid code
* The untrimmed chain sits about 100 mV above the target, so 40 units always
* feed inm and centre the search near code 128. The unit is short and wide
* for a Vdsat near 0.2 V, because inm reaches 1.25 V on a 1.62 V supply.
XMshift inm gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=40 mult=40 $ 20 uA, 100 mV through Rf

* Sink reference
* A gate_filter from sinkref to sink_gate keeps the diode's noise out of Rf.
XMsinkcopy sinkref gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=8 mult=8 $ 8 units, 4 uA into the sink diode
XMsinkref sinkref sinkref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=8 mult=8 $ 8 sink units as a diode

* Units by bit
* Above mid code (code7 high) the bits switch sources in, below it the
* inverted bits switch sinks in, and one more sink unit makes code 127 one
* LSB above code 128. Units not selected are off rather than dumped.
Xbit0 inm code0 code7 gate sink_gate vdd vss trim_dac_bit weight=1
Xbit1 inm code1 code7 gate sink_gate vdd vss trim_dac_bit weight=2
Xbit2 inm code2 code7 gate sink_gate vdd vss trim_dac_bit weight=4
Xbit3 inm code3 code7 gate sink_gate vdd vss trim_dac_bit weight=8
Xbit4 inm code4 code7 gate sink_gate vdd vss trim_dac_bit weight=16
Xbit5 inm code5 code7 gate sink_gate vdd vss trim_dac_bit weight=32
Xbit6 inm code6 code7 gate sink_gate vdd vss trim_dac_bit weight=64
Xlow code7 low vdd vss logic_inverter
XMlow_on inm low low_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as a bit-0 sink switch
XMlow low_node sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ one sink unit

* Estimated wire loads
Ccw_gate gate vss 20f
Ccw_sense sense vss 5f
Ccw_sinkref sinkref vss 3f
Ccw_sink_gate sink_gate vss 5f
Ccw_inm inm vss 15f
Ccw_low low vss 2f
.ends trim_dac_core

* One bit of sources and sinks
.subckt trim_dac_bit inm code sign gate sink_gate vdd vss weight=1
Xsource_select code sign source_select vdd vss logic_nand2
XMsource source_node gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m={weight} mult={weight} $ the reference's unit
XMsource_on source_node source_select inm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m={weight} mult={weight} $ width follows the weight; an lvt switch let an off unit push 10 uA into inm at ff_hot, and an hvt one cascoded the unit in mid-range
Xsink_select code sign sink_select vdd vss logic_nor2
XMsink_on inm sink_select sink_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m={weight} mult={weight} $ width follows the weight
XMsink sink_node sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m={weight} mult={weight} $ 0.5 uA unit; small, because the 128 units load the sink gate filter and slow the start-up
Ccw_source_select source_select vss 2f
Ccw_sink_select sink_select vss 2f
.ends trim_dac_bit

* Reference resistor, eight Rf units
.subckt trim_reference_resistor a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
XR8 n7 b vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ same unit as Rf
.ends trim_reference_resistor
