* Source follower buffer

.subckt source_follower y ybuf ibias source_gate vdd vss

* Mirror reference
XMREF ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ unit of the 10 uA reference, same unit as the sources

* Current source, sixteen units
XMSRC1 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ unit, sixteen give 160 uA; 24 um keeps the Vdsat low enough for ybuf up to 1.25 V at 1.62 V (vhold bench headroom margin)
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
XMSRC13 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC14 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC15 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit
XMSRC16 ybuf source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ matched unit

* Follower, body tied to its source
XMFOL1 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ unit, 10 uA; 16 units of 6 um bring the output resistance to 0.7 kohm at ss_cold for C2's time constant, copied four times by the vhold replica
XMFOL2 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL3 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL4 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL5 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL6 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL7 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL8 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL9 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL10 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL11 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL12 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL13 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL14 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL15 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
XMFOL16 vss y ybuf ybuf sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ matched unit
.ends source_follower
