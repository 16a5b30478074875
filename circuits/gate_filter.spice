* Bias gate filter
.subckt gate_filter bias gate rail vss
XR1 bias middle vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kohm unit
XR2 middle gate vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 80 kohm in all
XC gate rail sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pF, pole near 1.6 MHz
Cw_middle middle vss 2f
Cw_gate gate vss 5f
.ends gate_filter
