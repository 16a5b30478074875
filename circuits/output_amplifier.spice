* Output amplifier

.subckt output_amplifier hold inm out ibias sink_gate vdd vss
Xopamp hold inm out ibias sink_gate vdd vss output_opamp
Xfeedback out inm vss output_feedback
.ends output_amplifier

* Two-stage Miller op-amp
.subckt output_opamp hold inm out ibias sink_gate vdd vss

* Bias mirror
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2 $ 10 uA diode, two units of 5 uA
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4 $ 20 uA tail, Vdsat near 0.15 V keeps the window low end
XMsink out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=32 mult=32 $ 160 uA, so the second stage keeps 96 uA when the DAC returns its full 64 uA through Rf at code 255

* The sink's gate comes through a gate_filter, because the sink copies the
* diode's noise sixteen times into out, above the loop's reach.

* Input pair
XMinp stage1 hold tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ weak inversion, low Vgs for the 0.85 V window end
XMinn mirror inm tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ matches XMinp

* First-stage load
XMload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 10 uA, L=1 for first-stage gain
XMload2 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matches XMload1

* Second stage
XMdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=32 mult=32 $ 32 load units, wide for gm at 96 uA (code 255) where the output pole sits lowest; Vdsat under 0.3 V for out up to 1.3 V at 224 uA (code 0)

* Miller compensation
XRz stage1 zero vss sky130_fd_pr__res_high_po w=1.41 l=14 $ about 3.5 kohm, well above 1/gm2 at 96 uA, so the left-half-plane zero lifts the margin at code 255
XCc zero out sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ about 2.3 pF, sets the 15 MHz closed loop with the pair gm

* Estimated wire loads
Ccw_tail tail vss 3f
Ccw_sink_gate sink_gate vss 5f
Ccw_mirror mirror vss 3f
Ccw_stage1 stage1 vss 5f
Ccw_zero zero vss 3f
Ccw_out out vss 20f
Ccw_hold hold vss 5f
.ends output_opamp

* Feedback resistor Rf
.subckt output_feedback out inm vss
XRf1 out middle vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ half of Rf, 2.5 kohm unit that the trim DAC reference copies
XRf2 middle inm vss sky130_fd_pr__res_high_po w=1.41 l=9.85 $ other half of Rf
Ccw_middle middle vss 2f
Ccw_inm inm vss 10f
.ends output_feedback
