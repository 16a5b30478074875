* Logic inverter
.subckt logic_inverter in out vdd vss units=1
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1 m={units} mult={units} $ the kit's standard-cell finger, units set the drive
XMp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m={units} mult={units} $ hvt finger as in the standard cells
.ends logic_inverter
