* Source follower buffer

.subckt source_follower y ybuf ibias source_gate vdd vss

* Mirror reference
XMREF ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ unit of the 10 uA reference, same unit as the sources

* Current source, twelve units
XMSRC1 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ unit, twelve give 120 uA, 24 um keeps the follower's HD2 near -66 dB at ss_hot with ybuf up to 1.22 V
XMSRC2 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC3 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC4 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC5 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC6 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC7 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC8 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC9 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC10 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC11 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC12 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit

* Follower, body tied to its source
XMFOL1 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ unit, 10 uA, L 0.5 lifts the gain to 0.95, copied once by the vhold replica
XMFOL2 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL3 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL4 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL5 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL6 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL7 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL8 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL9 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL10 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL11 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
XMFOL12 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched unit
.ends source_follower
