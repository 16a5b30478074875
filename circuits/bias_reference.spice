* Bias reference and vhold driver

* Constant-gm core with start-up
.subckt constant_gm_core gate_n gate_p vdd vss

* PMOS mirror
XMP1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ unit PMOS, 10 uA with |Vgs| under 0.9 V at ss_cold
XMP2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ matched unit

* NMOS pair, four to one
XMN1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ unit NMOS, 10 uA, 8/2 for four times the gate area of a 4/1 and a quarter of its flicker noise power
XMN2 gate_p gate_n degenerated vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ four matched units set K = 4
XMN3 gate_p gate_n degenerated vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matched unit
XMN4 gate_p gate_n degenerated vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matched unit
XMN5 gate_p gate_n degenerated vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matched unit
XRS degenerated vss vss sky130_fd_pr__res_high_po w=1 l=22 $ about 7.5 kohm sets 10 uA at tt

* Start-up branch
XMS1 startup vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, weak pull-up under 1 uA
XMS2 startup gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ unit, overpowers the pull-up once the core runs
XMS3 gate_p startup gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ injects while gate_n is low

* Wire loads
Ccw_gate_n gate_n vss 10f
Ccw_gate_p gate_p vss 10f
Ccw_degenerated degenerated vss 2f
Ccw_startup startup vss 2f

.ends constant_gm_core

* Single-stage amplifier driving vhold
.subckt vhold_amplifier plus minus out gate_n vdd vss

* Input pair
XM1 mirror plus tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ wide, near weak inversion at 80 uA; its gm sets how far the sampler's charge moves vhold with the beat
XM2 out minus tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ matched

* Mirror load
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ long for output resistance, 80 uA
XM4 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 $ matched

* Tail, thirty-two units, 320 uA: 80 uA left vhold following the beat by
* 81 mV per volt of input, 8 % of the gain, and 160 uA by 36 mV per volt
XM5 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM6 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM7 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM8 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM9 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM11 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM12 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM13 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM14 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM15 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM16 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM17 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM18 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM19 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM20 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA
XM21 tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=2 mult=2 $ two core units, 20 uA

* Start-up clamp
* Pulls vhold to about vtarget - Vth while the loop slews from zero and is
* off at every corner once vhold reaches its normal level.
XM10 vdd plus out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ charges the decoupling to the clamp level in tens of ns

* Wire loads
Ccw_mirror mirror vss 5f
Ccw_tail tail vss 5f
Ccw_out out vss 10f

.ends vhold_amplifier

* Follower replica and sense network
* The loop holds sum at the amplifier's plus input, which sets
* vhold = 1.471 V - 1.058 |Vgs| so that the signal follower output stays
* near 1.05 V for vin = 0.35 V and a plate gain of 0.95.
.subckt vhold_replica vhold sum gate_p vdd vss

* Current source, four units
XMR1 replica gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ core unit, 10 uA
XMR2 replica gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ core unit
XMR3 replica gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ core unit
XMR4 replica gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ core unit

* Replica follower, four units
* Four units at the follower current density halve the replica's noise
* voltage and carry the lower-valued input resistor's load.
XMF1 vss replica_gate replica replica sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ one follower unit
XMF2 vss replica_gate replica replica sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ one follower unit
XMF3 vss replica_gate replica replica sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ one follower unit
XMF4 vss replica_gate replica replica sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ one follower unit

* Gate divider, k = 2/5
XRA1 vhold upper1 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ 10 kohm unit, 100 kohm in all, 8 uA from the amplifier
XRA2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRA3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRA4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRA5 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRA6 upper5 replica_gate vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRB1 replica_gate lower1 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRB2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRB3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit
XRB4 lower3 vss vss sky130_fd_pr__res_high_po w=0.7 l=21 $ unit

* Replica input resistor, six units
* The sense resistors see a noise gain near 1.6 up to the loop crossover, so
* they are 5 kohm units. A divider of the same units would load the
* amplifier with 16 uA and cost 3 dB of loop gain.
XRI1 replica input1 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ 5 kohm unit, 30 kohm keeps the load near 1 uA of the replica's 40 uA
XRI2 input1 input2 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRI3 input2 input3 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRI4 input3 input4 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRI5 input4 input5 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRI6 input5 sum vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit

* Feedback resistor, eleven units
XRF1 vhold feedback1 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit, 11/6 of the input resistor
XRF2 feedback1 feedback2 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF3 feedback2 feedback3 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF4 feedback3 feedback4 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF5 feedback4 feedback5 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF6 feedback5 feedback6 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF7 feedback6 feedback7 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF8 feedback7 feedback8 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF9 feedback8 feedback9 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF10 feedback9 feedback10 vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit
XRF11 feedback10 sum vss sky130_fd_pr__res_high_po w=0.7 l=10.5 $ unit

* Wire loads
Ccw_replica replica vss 8f
Ccw_replica_gate replica_gate vss 5f
Ccw_sum sum vss 5f

.ends vhold_replica

* vhold decoupling
.subckt vhold_decoupling vhold vss
XC1 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF unit; fourteen keep the loop crossover, and with it the noise, where seven put it before the tail doubled
XC2 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC3 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC4 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC5 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC6 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC7 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC8 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC9 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC10 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC11 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC12 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC13 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
XC14 vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
.ends vhold_decoupling

* Top level
.subckt bias_reference vtarget vhold ibias_sf ibias_amp ibias_dac ibias_cmp vdd vss

Xcore gate_n gate_p vdd vss constant_gm_core

* Mirror outputs
XMO1 ibias_sf gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ core unit, sinks 10 uA
XMO2 ibias_amp gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ core unit, sources 10 uA
XMO3 ibias_dac gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ core unit, sources 10 uA
XMO4 ibias_cmp gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ core unit, sources 10 uA

* vhold loop
Xamplifier vtarget sum vhold gate_n vdd vss vhold_amplifier
Xreplica vhold sum gate_p vdd vss vhold_replica
Xdecoupling vhold vss vhold_decoupling

* Wire loads
Ccw_ibias_sf ibias_sf vss 20f
Ccw_ibias_amp ibias_amp vss 20f
Ccw_ibias_dac ibias_dac vss 20f
Ccw_ibias_cmp ibias_cmp vss 20f
Ccw_vtarget vtarget vss 5f

.ends bias_reference
