* Two-input NOR
.subckt logic_nor2 a b out vdd vss units=1
XMna out a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1 m={units} mult={units} $ the kit's standard-cell finger
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1 m={units} mult={units}
XMpa stack a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m={units} mult={units}
XMpb out b stack vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m={units} mult={units}
.ends logic_nor2
