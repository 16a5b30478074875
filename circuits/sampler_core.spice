* first track-and-hold with its follower, drawn as one cell
.subckt sampler_core vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold y ybuf ibias source_gate vdd vss
* x is named here so that benches probe it as x of this cell, schematic or extracted
Xsampler vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold x y vdd vss input_sampler
Xfollower y ybuf ibias source_gate vdd vss source_follower
.ends sampler_core
