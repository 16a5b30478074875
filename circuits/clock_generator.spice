* Non-overlapping clock phases
.subckt clock_generator clk phi1 phi1_b phi1e phi2 phi2_b phi2e phi2e_b vdd vss

* Input buffer
Xclk_n clk clk_n vdd vss logic_inverter units=4

* Sampling edge
* The falling clock edge opens M2 two gates after the pin, and every gate
* added here adds its own jitter to the sampling instant.
Xphi1e clk_n phi2 phi1e vdd vss logic_nor2 units=8 $ M2 gate and wire about 55 fF

* Phase 1 gate
* Three inverters hold the fall of phi1 back behind phi1e, while its rise
* follows the fall of phi2 through three gates.
Xclk_d1 clk_n clk_d1 vdd vss logic_inverter
Xclk_d2 clk_d1 clk_d2 vdd vss logic_inverter
Xclk_d3 clk_d2 clk_d3 vdd vss logic_inverter units=2
Xphi2_n phi2 phi2_n vdd vss logic_inverter units=2
Xgate1 clk_d3 phi2_n gate1 vdd vss logic_nand2 units=4

* Phase 1 drivers
Xphi1_1 gate1 phi1 vdd vss logic_inverter units=16 $ M1 gate about 350 fF
Xphi1_2 gate1 phi1 vdd vss logic_inverter units=16
Xphi1_3 gate1 phi1 vdd vss logic_inverter units=16
Xphi1_b clk_d3 phi2_n phi1_b vdd vss logic_nand2 units=4 $ dummy gate about 170 fF, edge lands on phi1's

* Late clock
* Phase 2 ends an RC delay after the rising clock edge, which shortens
* tracking and lengthens the hold phase without moving the sampling edge.
Xlate_drive clk_n late_in vdd vss logic_inverter units=4
XRlate late_in late vss sky130_fd_pr__res_high_po w=0.35 l=20 $ sets phi2 near 5.8 ns and phi1 near 3 ns at ss_cold, phi2e high 4.4 ns
XMlate_cap vdd late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ gate cap, see the phi2e delay
XMlate_reset late clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ empties the RC while the clock is low
Xlate_sq late late_sq vdd vss logic_inverter units=2
Xstop2 clk_n late_sq stop2 vdd vss logic_nor2 units=2
Xenable stop2 enable vdd vss logic_inverter units=4
Xstop2_late enable stop2_late vdd vss logic_inverter

* Phase 2 gate
Xgate2 stop2_late phi1 gate2 vdd vss logic_nor2 units=2

* Phase 2 chain
Xp2_a gate2 p2_a vdd vss logic_inverter units=4
Xp2_b p2_a p2_b vdd vss logic_inverter units=4
Xphi2_b p2_b vdd phi2_b vdd vss logic_nand2 units=4 $ M3 pmos gate about 45 fF
Xp2_c p2_b vdd p2_c vdd vss logic_nand2
Xphi2 p2_c phi2 vdd vss logic_inverter units=8 $ M3 nmos gate about 25 fF

* Delay for phi2e
* Both paths start at the fall of phi1 and pass the same gates, so only the
* RC sets the delay from phi2 to phi2e. The capacitor is a pmos gate that
* stays inverted while the RC rises to the inverter's threshold. A MIM
* capacitor would track the resistor across the corners, because the kit's
* slow corners take both high.
Xrc_drive phi1 rc_in vdd vss logic_inverter units=2
XRdelay rc_in rc vss sky130_fd_pr__res_high_po w=0.35 l=16.5 $ the ybuf dummy's gate on phi2e delays the rise, so the window regains it here
XMdelay_cap vdd rc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ about 100 fF
XMrc_reset rc phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ empties the RC while phi1 is high
Xrc_sq rc rc_sq vdd vss logic_inverter units=4
Xrc_sq2 rc_sq rc_sq2 vdd vss logic_inverter units=4

* Second track-and-hold phase
* Both phases come from one node: phi2e_b through a small inverter and its
* driver, phi2e through an always-on pass gate, which stands in for the small
* inverter's delay, and its driver. The gate's main devices then turn off
* together, before either dummy turns on; with phi2e_b a gate ahead, a main
* device's charge was left with no dummy to take it back.
Xp2e_c rc_sq2 enable p2e_c vdd vss logic_nand2 units=4
Xp2e_n p2e_c p2e_n vdd vss logic_inverter units=2
XMp2e_pass_n p2e_c vdd p2e_t vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68 nf=1 $ with the pfet, about one small inverter's delay into the driver
XMp2e_pass_p p2e_c vss p2e_t vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 nf=1
Xphi2e p2e_t phi2e vdd vss logic_inverter units=8
Xphi2e_b p2e_n phi2e_b vdd vss logic_inverter units=8

* Wire loads
Cw_phi1 phi1 vss 20f
Cw_phi1_b phi1_b vss 10f
Cw_phi1e phi1e vss 10f
Cw_phi2 phi2 vss 10f
Cw_phi2_b phi2_b vss 10f
Cw_phi2e phi2e vss 5f
Cw_phi2e_b phi2e_b vss 5f
Cw_rc rc vss 2f
Cw_late late vss 2f
.ends clock_generator
