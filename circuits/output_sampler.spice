* second track-and-hold
.subckt output_sampler ybuf hold phi2e phi2e_b vdd vss

* transmission gate
XMN ybuf phi2e hold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 nf=1 $ 20 um with the pmos keeps the gate near 550 ohm at 0.85 V and ss_cold, under the follower's 0.7 kohm
XMP ybuf phi2e_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 $ carries the low end at the slow corners, where the nmos is near threshold; wider buys little, its own capacitance loads C2

* half-size dummies on hold
XMDN hold phi2e_b hold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 nf=1 $ half the nmos
XMDP hold phi2e hold vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ half the pmos

* dummy on ybuf
* While phi2e_b rises and the gate still conducts, the pmos couples about
* 75 fC onto ybuf and C2, and C2 kept a level-dependent part of it. A pmos on
* phi2e takes it back at the same edge. An nmos dummy here would also cancel
* the nmos's opposite charge, so there is none.
XMDY ybuf phi2e ybuf vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=0 as=6.96 pd=0 ps=48.58 nf=1 $ half the pmos, drawn on the gate's ybuf diffusion so that only its far side adds junction

* hold capacitor
XC2_1 hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ six 53 fF units, 0.32 pF keeps kT/C2 near 110 uV
XC2_2 hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2_3 hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2_4 hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2_5 hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2_6 hold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire load
Cw_hold hold vss 6f
.ends output_sampler
