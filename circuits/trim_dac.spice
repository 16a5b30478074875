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

* Reference branch, switched sources and sink
.subckt trim_dac_core inm code0 code1 code2 code3 code4 code5 code6 code7 gate sense sinkref sink_gate vdd vss

* Reference current, 0.9 V over 24 Rf units
XMreference sense gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=30 mult=30 $ 30 units carry 15 uA, so the 0.5 uA unit gives a 2.5 mV LSB and ±300 mV with 4 % to spare
Xresistor1 sense r8 vss trim_reference_resistor
Xresistor2 r8 r16 vss trim_reference_resistor
Xresistor3 r16 vss vss trim_reference_resistor

* Half-scale sink
* A gate_filter from sinkref to sink_gate keeps the diode's noise, copied
* sixteen times, out of Rf.
XMsinkcopy sinkref gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=8 mult=8 $ 8 units, 4 uA into the sink diode
XMsinkref sinkref sinkref ref_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 uA diode, long for output resistance
XRref1 ref_source ref_mid vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kohm unit, 80 kohm drops 0.32 V like the sink's 5 kohm
XRref2 ref_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XMsink inm sink_gate sink_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=16 mult=16 $ 64 uA half scale, long for output resistance

* Degenerate the sink
* gm times Rf is near two without it, so any gate noise doubles at out.
* Eight 40 kohm units in parallel keep the 1:16 ratio of the diode's 80 kohm.
XRsink1 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kohm unit, 5 kohm in all
XRsink2 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XRsink3 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XRsink4 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XRsink5 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XRsink6 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XRsink7 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XRsink8 sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=42

* Binary-weighted switched sources
* Each m copy is a unit, and mult scales its single mismatch draw to that of m independent units.
XMsource0 node0 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ LSB unit, long so it stays flat with 0.35 V across it
Xdriver0 code0 on0 off0 vdd vss trim_switch_driver
XMon0 node0 on0 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ width follows the weight, so every bit drops the same few mV
XMdump0 node0 off0 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches XMon0

XMsource1 node1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=2 mult=2 $ 2 units
Xdriver1 code1 on1 off1 vdd vss trim_switch_driver
XMon1 node1 on1 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=2 mult=2 $ width follows the weight, so every bit drops the same few mV
XMdump1 node1 off1 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=2 mult=2 $ matches XMon1

XMsource2 node2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=4 mult=4 $ 4 units
Xdriver2 code2 on2 off2 vdd vss trim_switch_driver
XMon2 node2 on2 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=4 mult=4 $ width follows the weight, so every bit drops the same few mV
XMdump2 node2 off2 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=4 mult=4 $ matches XMon2

XMsource3 node3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=8 mult=8 $ 8 units
Xdriver3 code3 on3 off3 vdd vss trim_switch_driver
XMon3 node3 on3 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=8 mult=8 $ width follows the weight, so every bit drops the same few mV
XMdump3 node3 off3 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=8 mult=8 $ matches XMon3

XMsource4 node4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=16 mult=16 $ 16 units
Xdriver4 code4 on4 off4 vdd vss trim_switch_driver
XMon4 node4 on4 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=16 mult=16 $ width follows the weight, so every bit drops the same few mV
XMdump4 node4 off4 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=16 mult=16 $ matches XMon4

XMsource5 node5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=32 mult=32 $ 32 units
Xdriver5 code5 on5 off5 vdd vss trim_switch_driver
XMon5 node5 on5 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=32 mult=32 $ width follows the weight, so every bit drops the same few mV
XMdump5 node5 off5 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=32 mult=32 $ matches XMon5

XMsource6 node6 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=64 mult=64 $ 64 units
Xdriver6 code6 on6 off6 vdd vss trim_switch_driver
XMon6 node6 on6 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=64 mult=64 $ width follows the weight, so every bit drops the same few mV
XMdump6 node6 off6 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=64 mult=64 $ matches XMon6

XMsource7 node7 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=128 mult=128 $ 128 units
Xdriver7 code7 on7 off7 vdd vss trim_switch_driver
XMon7 node7 on7 inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=128 mult=128 $ width follows the weight, so every bit drops the same few mV
XMdump7 node7 off7 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=128 mult=128 $ matches XMon7

* Estimated wire loads
Ccw_gate gate vss 20f
Ccw_sense sense vss 5f
Ccw_sinkref sinkref vss 3f
Ccw_sink_gate sink_gate vss 5f
Ccw_sink_source sink_source vss 10f
Ccw_inm inm vss 15f
.ends trim_dac_core

* Switch driver, both polarities
.subckt trim_switch_driver code on off vdd vss
XMn1 on code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, the trim clock is slow
XMp1 on code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ about twice the NMOS width
XMn2 off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum
XMp2 off on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ about twice the NMOS width
.ends trim_switch_driver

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
